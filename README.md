# Lisfrac

Lisfrac is a fractional-N LO synthesizer IP for an 868 MHz short-range transceiver on SKY130, supplied from 1.8 V ± 5 % over -40 to 85 °C. A 100 MHz reference locks an LC VCO at 1.70 to 1.78 GHz, and a TSPC divide-by-2 gives the LO at 850 to 890 MHz. The feedback divider runs at N = 17 or 18 under the carry of a modulo-q accumulator, so the VCO sits at (17 + s/q) × 100 MHz with q from 4 to 20.

The loop uses gated phase comparison. Two pass-transistor multiplexers hold the reference and the divided clock at ground until Change opens them. Change rises at a falling reference edge once every q reference cycles and falls at the next falling divider edge, retimed by a transistor flop beside the multiplexers. The PFD therefore compares once per fraction period, always at the same accumulator state, and the accumulator's phase ramp never reaches the pump.

## Block diagram

```
             +------------------------------- gated_detector --------------------------------+
 ref_in ---> ref_buffer --ref--> gate_mux --ref_g--> pfd --up/dn--> charge_pump --cp----------+--> loop_filter --vctrl--> lc_vco
             |     |                 ^ change         |  wide         ^ code (bench preset)   |       ^ force, vforce       |
             |     |      div --> gate_mux --div_g----+               | iref                  |       |                     +--clk_b--> div2 --> lo_buffer --> lo
             |     +--> change_flop (ref, div, arm, ungated)          +-- bias (iref, taps) --+-------+                     +--clk--> freq_counter --> count_q
             +--ref_b--> logic: accumulator and Change arm (carry, nsel, arm, ungated)                                      +--clk--> prescaler45 --> counters --> div
```

Kvco is negative because the varactor's well sits on `vctrl`, so the detector drives the pump's sink from the PFD's `up`. The coil is a pi model inside `lc_vco`, because the PDK has no inductor.

| port of `lisfrac` | direction | use |
|---|---|---|
| `ref_in` | in | 100 MHz reference |
| `band0`..`band3` | in | VCO bank code, 0 is the lowest frequency |
| `code0`..`code7` | in | pump code, 4 µA a step |
| `nsel0`, `nsel1`, `carry` | in | divider modulus 16 + nsel + carry, taken at the div rising edge |
| `arm`, `ungated` | in | Change arm for the next falling reference edge, Change held open |
| `force`, `tap0`, `tap1` | in | filter forced to the tap (0.45, 0.85 or 1.25 V at 1.8 V) |
| `count_en`, `count_clear` | in | VCO cycle counter gate and clear |
| `vco_en`, `bias_en` | in | enables |
| `count_q0`..`count_q5` | out | VCO cycle count modulo 64 |
| `wide` | out | latest comparison outlasted about 1 ns, held to the next one |
| `ref_b` | out | logic clock, rising at the falling reference edge |
| `lo` | out | LO into the 200 fF mixer load |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

Buses are named bit by bit because brackets clash with the XSPICE vectors of the loop deck.

## Results

Every figure below comes from the schematic (no block is drawn yet) with junction areas and estimated wire loads. The tt and ff_cold figures come from the CI sign-off run (`signoff run signoff/lisfrac.toml` in a clean clone). The ss_hot figures of the bench `loop` come from `signoff sim signoff/lisfrac.toml loop --corner ss_hot`, because in that CI run the probe at ss_hot stalled at its first time step, which the bench now handles (see the design failures).

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| lowest LO (`lo_low_edge`) | 850 MHz or lower | 769.8 | 716.8 | 826.0 | bench `vco` |
| highest LO (`lo_high_edge`) | 890 MHz or higher | 975.6 | 919.9 | 1031.5 | bench `vco` |
| least band overlap (`band_overlap`) | 20 % of a step or more | 56.2 | 48.6 | 42.6 | bench `vco` |
| static phase offset at code 175, worst of 0.4, 0.85 and 1.3 V (`static_phase_offset`) | 50 ps or less | 6.9, and 21.4 over 20 mismatch samples | 13.8 | 9.1 | bench `detector` |
| `wide` at 1.5 ns lead and lag, and at 0.3 ns | 1, 1 and 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | bench `detector` |
| settled LO error, whole loop on transistors (`lock_transistors_typical`) | 20 ppm or less | 1707 (not met, in signoff/pending) | | | bench `loop` |
| supply power in gated lock (`power`) | 20 mW or less | 6.0, taken over the last 0.4 us of the settling run, which did not lock | | | bench `loop` |
| miscounted divider periods in ten cycles (`ten_cycles_count`) | 0 | 0 | 0 | 0 | bench `loop` |
| pump correction of the right sign and size (`ten_cycles_correction`) | 1 | 1 | 1 | 1 | bench `loop` |

Figures printed beside the rows, gating nothing:

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| VCO power (mW) | 3.95 | 3.03 | 5.05 | bench `vco` |
| divide-by-2 and LO buffer power (mW) | 0.13, 0.92 | 0.11, 0.83 | 0.15, 1.00 | bench `vco` |
| Kvco at band mid-range (MHz/V) | -59.4 | -59.4 | -52.5 | bench `vco` |
| detector and pump power at code 175, q = 20 (mW) | 1.70 | 1.35 | 2.17 | bench `detector` |
| charge 20 cycles after a 3 ns divider lag (pC), wrong way | -1.83, no | -1.51, no | -2.30, no | bench `detector` |
| preset band, vctrl (V) | 8, 0.950 | 12, 0.807 | 3, 1.034 | bench `loop` |
| local Kvco at lock, Kvco between the taps (MHz/V) | -54.2, -48.3 | -52.4, -52.9 | -54.4, -38.2 | bench `loop` |
| pump code from the trim's formula | 27 | 25 | 35 | bench `loop` |
| filter charge over the ten cycles (fC), against the code times the lags | -123, 0.77 | -158, 0.88 | -98, 0.64 | bench `loop` |
| first lag of the settling run (ps) | 102 | | | bench `loop` |

The bench `loop` at tt took about 87 minutes of wall time in that run (its folder from 10:01 to 11:28), on one core for the preset and the probe and two for the ten-cycle and settling runs (design-review finding R8). That is over the 20 minutes aimed for, because the whole transistor loop costs about 3 s of one core per simulated ns with 50 steps a VCO cycle, and the settling run needs about 1.5 us.

The 3 ns lag case gives the right-way charge at every corner: this detector opens Change about 0.5 ns after the falling reference edge, so a 3 ns lag pulse has already ended. The wrong-way charge of design-review finding R4 appears at 3.5 ns (+23 pC over 40 ns at tt, in a design run of the detector deck at 3.5 ns that is not part of the bench), and `wide` is high in both cases.


Rows not listed are open and stand in `signoff/pending` with their reasons: the model, the trim, the sequencer, the lock detector, the logic bench, the flow, the bring-up code and the layout are not built yet.

## Loop runs

The bench `loop` (`bench/blocks/loop.py`) runs the whole loop on transistors, with the accumulator in d_cosim under Icarus and every logic output through a `sky130_fd_sc_hd__buf_2`. At each corner it presets the band and `vctrl` from short runs of the VCO with its real loads and the loop filter, and sets the pump code with the trim's formula from the gain between the 0.45 and 1.25 V taps. The bias, pump and VCO start from their own operating point, because the dividers' dynamic nodes leave the whole loop without one. A probe run with the pump idle then finds where the first gated comparison falls, and the reference is moved so that the next runs start from the asked divider lag.

- Ten reference cycles from a 0.5 ns lag, at every corner: the VCO cycles of every divider period against the modulus asked, and the filter's charge, whose sign must speed the VCO and whose size must lie within a factor of 2 of the pump code times the lag.
- The settling run at tt: 1.4 µs of the whole loop in gated mode at s/q = 1/4 from a lag of about 80 ps, with the LO frequency and the supply power taken over the last 0.4 µs.

`doc/plots/lock_transient.png` shows the comparison errors and `vctrl` of the settling run, and `doc/plots/tuning_curves.png` every band of the VCO at tt.

The behavioural stand-ins for the settling runs at every corner are in `bench/behav/`: a `d_osc` VCO fitted to the transistor VCO at the corner and a divider in the same d_cosim as the logic.

## Use

`signoff` is a tool this project needs: it runs every bench at the corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. The items still open are listed in `signoff/pending`, and `signoff run` ends with `SIGNOFF OPEN` while any of them fails.

Two commands do all the set-up on a fresh machine with the tools of the `chip` image:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, builds the netlists and the logic, runs the bench `loop` at tt through `signoff sim`, prints its figures and writes `doc/plots/lock_transient.png` |
| `make test` | the same set-up, then the unit tests (pytest, which also runs the Icarus benches) and `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

`python3 bench/measure BENCH CORNER` runs one bench outside signoff for design work, with a corner header copied from a `signoff sim` run into `build/header/`.

## Tree

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol per cell; `make` netlists them into `build/netlist/` |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `tb/` | Icarus testbenches of the logic |
| `bench/` | the block benches, their measurements and the behavioural stand-ins |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests of every measurement, with their inputs in `tests/cases/` |

## Open

The whole transistor loop at tt does not lock yet. From a 102 ps lag the first comparisons pull the divider edge in, but after about 0.3 us the divider leads more and more (1.7 ns at 1.4 us), `vctrl` keeps falling and the VCO runs 1707 ppm fast. The ten-cycle runs show the right charge for a lagging divider at every corner, so the pump's answer to a leading divider, or a pull-down on the filter in gated mode, is the first thing to examine.
