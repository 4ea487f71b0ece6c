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

Every figure below comes from the schematic (no block is drawn yet) with junction areas and estimated wire loads, in the CI sign-off run of this revision (`signoff run signoff/lisfrac.toml` in a clean clone with an empty HOME). Random jitter and phase noise are not estimated yet.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| lowest LO (`lo_low_edge`) | 850 MHz or lower | 769.8 | 716.8 | 826.0 | bench `vco` |
| highest LO (`lo_high_edge`) | 890 MHz or higher | 975.6 | 919.8 | 1031.8 | bench `vco` |
| least band overlap (`band_overlap`) | 20 % of a step or more | 56.1 | 48.2 | 44.3 | bench `vco` |
| static phase offset at code 175, worst of 0.4, 0.85 and 1.3 V (`static_phase_offset`) | 50 ps or less | 8.2, and 23.2 over 20 mismatch samples | 19.4 | 7.5 | bench `detector` |
| `wide` at 1.5 ns lead and lag, and at 0.3 ns | 1, 1 and 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | bench `detector` |
| bias loops within 2 % from the start of a 1 µs supply ramp: `iref`, `vbp`, `vcn`, dump amplifier, VCO swing, `vforce` (µs) | 2 µs or less each | 1.08, 1.26, 1.27, 1.23, 0.99, 1.18 | 1.14, 1.40, 1.43, 1.37, 1.03, 1.34 | 0.99, 1.14, 1.15, 1.12, 0.99, 1.04 | bench `startup` |
| settled LO error, whole loop on transistors (`lock_transistors_typical`) | 20 ppm or less | 4.4 | | | bench `loop` |
| supply power in gated lock (`power`) | 20 mW or less | 6.49, over the last 0.12 µs of the settling run | | | bench `loop` |
| miscounted divider periods in ten cycles (`ten_cycles_count`) | 0 | 0 | 0 | 0 | bench `loop` |
| pump correction of the right sign and size from a lead and a lag (`ten_cycles_correction`) | 1 | 1 | 1 | 1 | bench `loop` |

Figures printed beside the rows, gating nothing:

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| VCO power (mW) | 3.95 | 3.03 | 5.05 | bench `vco` |
| divide-by-2 and LO buffer power (mW) | 0.13, 0.91 | 0.11, 0.83 | 0.15, 0.96 | bench `vco` |
| Kvco in band 8, 0.75 to 0.95 V (MHz/V) | -58.8 | -58.6 | -53.2 | bench `vco` |
| largest `vctrl` ripple, peak to peak (mV), at twice the VCO frequency | 149.8 | 118.0 | 172.6 | bench `vco` |
| detector and pump power at code 175, q = 20 (mW) | 1.71 | 1.35 | 2.18 | bench `detector` |
| preset band, `vctrl` (V) | 8, 0.950 | 12, 0.807 | 3, 1.034 | bench `loop` |
| Kvco at the lock point, Kvco between the taps (MHz/V) | -62.8, -48.3 | -63.5, -52.9 | -55.7, -38.2 | bench `loop` |
| pump code from the gain at the lock point, from the taps | 21, 27 | 21, 25 | 24, 35 | bench `loop` |
| filter charge over ten cycles against the code times the lags, from a 0.5 ns lag and a 0.5 ns lead | 0.62, 0.82 | 0.55, 0.57 | 0.73, 1.06 | bench `loop` |
| pump gain in the loop against the code, fixed charge a comparison (fC), static lag (ps) | 0.73, 4.1, 67 | 0.56, 0.5, 11 | 0.90, 7.7, 89 | bench `loop` |
| largest error of `vbp`, `vcn` and `iref` at the gated switch (mV) | 0.13 | 0.03 | 0.05 | bench `loop` |
| settling run: first lag, mean lag over the last window (ps) | 98, 65 | | | bench `loop` |

The settling run starts 30 ps beyond the static lag that the ten-cycle runs give and runs for the loop model's settling time plus 50 ns. In the CI run it started at a 98 ps lag against a static lag of 67 ps, the lag fell to 65 ps, and the LO error was 4.4 ppm over the last 0.12 µs of a 0.84 µs run. The design run before it gave the same figures, and `doc/plots/lock_transient.png` shows that design run, with `vctrl` as its 11 ns mean.

In the CI run (schematic) the pump gives 0.73 of the code times the lag in the loop at tt (0.56 at ss_hot, 0.90 at ff_cold) and a fixed 4 fC a comparison, because while one half pumps alone the other half's current runs into the dump node, and the second switch then shares the difference with `cp` (see the design failures). The 9 pF reservoir on the dump node took that loss from 0.38 to 0.27 at tt (ten-cycle runs of the bench before and after the change, design runs, schematic), and the bench takes the pump's gain and the static lag from the leading and lagging runs.

Wall time of each bench in the CI run, from signoff's log:

| bench | minutes | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `vco` | 8 | 4.3 | 4.2 | 4.6 |
| `detector` (tt with its 20 mismatch samples) | 20 | 10.4 | 3.5 | 2.7 |
| `startup` | 30 | 13.5 | 11.8 | 15.9 |
| `loop` | 75 | 58.3 | 19.4 | 27.2 |

Each time runs from the bench's first run folder to its last log in `build/signoff/lisfrac/spec/`. The benches ran side by side, and the whole `.ci/run` took 64 minutes (3840 s), of which `signoff run` took 3814 s. The bench `loop` at tt runs its settling run after the ten-cycle runs, because it starts from the static lag they measure, so it carries 75 minutes rather than the 60 planned (52 minutes in a design run at tt with the other corners beside it).

Rows not listed are open and stand in `signoff/pending` with their reasons: the model, the trim, the sequencer, the lock detector, the logic bench, the flow, the bring-up code and the layout are not built yet.

## Loop runs

The bench `loop` (`bench/blocks/loop.py` with the plain decks `bench/loop*.sp`) runs the whole loop on transistors, with the accumulator in d_cosim under Icarus and every logic output through a `sky130_fd_sc_hd__buf_2`. At each corner it picks the band nearest the channel at mid control from short runs of the VCO with its real loads and the loop filter (three bands at a time), finds `vctrl` for the channel in that band, and measures the gain 0.1 V either side of that point. The pump code comes from the trim's formula with that local gain, and the code from the gain between the 0.45 and 1.25 V taps is printed beside it.

The dividers' dynamic nodes leave the whole loop without an operating point of its own, so the bias, pump, filter and VCO nodes are held by `.ic` at their own operating point, and the loop's operating point then converges without `uic`. The pump code is on from the start, and Change stays closed until the logic's first arm, so the loop is open until the gated switch. A probe run finds where the first gated comparison falls and how far the VCO is off, and the reference is moved so that the next runs start from the asked divider lag. The VCO's frequency before the switch is taken over one whole accumulator cycle (four divider periods), because the divider's load steps on the VCO's edges made a plain 30 ns window read up to 80 ppm apart for the same start. Every run starts its three filter nodes at one level, as the probe does, shifted so that the VCO ends at the channel once the nodes have shared the charge its start-up took from `vctrl`. Every run fails when the pump's `vbp` or `vcn` or the bias block's `iref` is more than 10 mV off its operating point just before the gated switch.

- Ten reference cycles from a 0.5 ns lag and from a 0.5 ns lead, at every corner, side by side: the VCO cycles of every divider period against the modulus asked, and the filter's charge against the pump code times the lags. `correction_right` is 1 only when both cases give charge of the sign that corrects the lag and a size within a factor of 2. A line through the two charges gives the pump's gain in the loop (`pump_gain_ratio`, against the code), its fixed charge a comparison and the static lag where the two cancel.
- The settling run at tt, once, after the ten-cycle runs, whose VCO frequency before the switch gives a second step of the start: from 30 ps beyond the static lag, with the C1 node preset for those 30 ps so that the loop model's slow mode is least excited (the model in `model/loop.py`, with the pump's gain in the loop), for the length at which the model's error falls under 20 ppm plus 50 ns and 0.6 µs at least, with the LO frequency and the supply power taken over the last 0.12 µs (three gated periods).

`doc/plots/tuning_curves.png` shows every band of the VCO at tt.

The behavioural stand-ins for the settling runs at every corner are in `bench/behav/`: a `d_osc` VCO fitted to the transistor VCO at the corner and a divider in the same d_cosim as the logic. The script that runs them, `bench/behav_loop.py`, still edits the former generated loop deck, so it does not run until it moves onto `bench/loop.sp`.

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

The pump's charge per comparison in the loop falls short of the code by about a quarter at tt, and its dump amplifier rings after acquisition-size pulses with the larger reservoir. The plan's code step at the gated switch kicks the pump's bias for about 100 ns, so the loop runs hold the code from the start. Each of these stands in `signoff/pending` with its figures.
