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

Every figure below comes from the schematic (no block is drawn yet) with junction areas and estimated wire loads, in the CI run of `signoff run signoff/lisfrac.toml` unless the run column says otherwise.

RESULTS_TABLE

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
