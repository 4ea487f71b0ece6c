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

Every figure below comes from the schematic (no block is drawn yet) with junction areas and estimated wire loads, in the CI sign-off run of commit b9e13a6 (`signoff run signoff/lisfrac.toml` in a clean clone with an empty HOME); the design runs of the same code gave the same figures. The jitter is an estimate from .noise and the VCO's impulse sensitivity, not a simulation of random noise.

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
| settled LO error, behavioural VCO and dividers (`settling_behavioural`) | 20 ppm or less | 9.1 | 12.6 | 9.4 | bench `loop` |
| model against the deck after a phase step (`model_agreement`) | 20 % or less | 15.3 | 35.6 (missed) | 24.0 (missed) | bench `loop` |
| divider margin (`divider_margin`) | 10 % or more | 104.0 | 72.1 | 122.5 | bench `model` |
| bandwidth at s/q = 1/4, 7/10, 1/20, lowest local gain (`bandwidth_q4`, `_q10`, `_q20`) | 320 to 480 kHz | 41.1, 47.7, 47.6 (missed) | 142.1, 167.7, 159.2 (missed) | 42.3, 43.4, 42.9 (missed) | bench `model` |
| same, highest local gain | | 406.7, 404.1, 610.1 | 436.2, 497.6, 511.7 | 373.9, 392.5, 389.3 | bench `model` |
| phase margin, worse of the two gains (`phase_margin_q4`, `_q10`, `_q20`) | 50 degrees or more | 25.8, 29.1, 29.0 (missed) | 57.9, 54.5, 53.3 | 20.4, 20.9, 20.6 (missed) | bench `model` |
| lock time, worst of the channel set (`lock_time`) | 30 µs or less | 26.0 | 26.4 | 32.2 (missed, 0/4) | bench `model` |
| assertions in the real-number models (`model_assertions`) | 0 | 0 | 0 | 0 | bench `model` |
| gated spur at 5 MHz, s/q = 1/20 (`spur_gated`), ungated beside it | -40 dBc or lower | -86.1 (-37.1 ungated) | -88.8 (-40.5) | -87.6 (-40.3) | bench `model` |
| LO jitter 10 kHz to 50 MHz, s/q = 1/20, estimate (`jitter`) | 3 ps rms or less | 2.77 | | | bench `model` |
| logic bench failures and cases, unknown outputs after reset | 0, 8 or more, 0 | 0, 15, 0 | | | bench `logic` |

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

Wall time of each bench in the CI run of this revision's code (commit b9e13a6), from signoff's log:

| bench | minutes | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `vco` | 12 | 7.3 | 6.8 | 8.0 |
| `detector` (tt with its 20 mismatch samples) | 30 | 19.2 | 3.8 | 4.5 |
| `model` | 30 | 16.1 (with the noise runs) | 12.2 | 12.4 |
| `logic` (once) | 15 | 2.3 | | |
| `startup` | 30 | 18.7 | 16.2 | 22.1 |
| `loop` | 75 | 63.8 | 24.6 | 33.0 |

Each time runs from the bench's first run folder to its last log in `build/signoff/lisfrac/spec/`. signoff took the bench `model` and the detector's samples first and started the bench `loop` 12 minutes in, so its spec stage took 4563 s (76 minutes). The three faults then took 818 s, and the whole `.ci/run` took about 91 minutes, over the 75 minutes aimed for and under the hard limit of 120. It ended `SIGNOFF OPEN` with every failure on the pending list, and every fault was caught. The `minutes` of `vco` and `detector` were raised after this run, because they came within a minute of their limits under the heavier load.

The shortest bench of each block also ran once outside CI at four crossings of the corners (slow and cold, fast and hot at 1.71 V, and the passives against the transistors both ways), and every row held there (`doc/crossings.md`, `make crossings`).

Rows missed above, and rows not listed, stand in `signoff/pending` with their figures and reasons: the lock flag in the whole transistor run, the flow, the bring-up code and the layout are not built yet.

## Loop runs

The bench `loop` (`bench/blocks/loop.py` with the plain decks `bench/loop*.sp`) runs the whole loop on transistors, with the accumulator in d_cosim under Icarus and every logic output through a `sky130_fd_sc_hd__buf_2`. At each corner it picks the band nearest the channel at mid control from short runs of the VCO with its real loads and the loop filter (three bands at a time), finds `vctrl` for the channel in that band, and measures the gain 0.1 V either side of that point. The pump code comes from the trim's formula with that local gain, and the code from the gain between the 0.45 and 1.25 V taps is printed beside it.

The dividers' dynamic nodes leave the whole loop without an operating point of its own, so the bias, pump, filter and VCO nodes are held by `.ic` at their own operating point, and the loop's operating point then converges without `uic`. The pump code is on from the start, and Change stays closed until the logic's first arm, so the loop is open until the gated switch. A probe run finds where the first gated comparison falls and how far the VCO is off, and the reference is moved so that the next runs start from the asked divider lag. The VCO's frequency before the switch is taken over one whole accumulator cycle (four divider periods), because the divider's load steps on the VCO's edges made a plain 30 ns window read up to 80 ppm apart for the same start. Every run starts its three filter nodes at one level, as the probe does, shifted so that the VCO ends at the channel once the nodes have shared the charge its start-up took from `vctrl`. Every run fails when the pump's `vbp` or `vcn` or the bias block's `iref` is more than 10 mV off its operating point just before the gated switch.

- Ten reference cycles from a 0.5 ns lag and from a 0.5 ns lead, at every corner, side by side: the VCO cycles of every divider period against the modulus asked, and the filter's charge against the pump code times the lags. `correction_right` is 1 only when both cases give charge of the sign that corrects the lag and a size within a factor of 2. A line through the two charges gives the pump's gain in the loop (`pump_gain_ratio`, against the code), its fixed charge a comparison and the static lag where the two cancel.
- The settling run at tt, once, after the ten-cycle runs, whose VCO frequency before the switch gives a second step of the start: from 30 ps beyond the static lag, with the C1 node preset for those 30 ps so that the loop model's slow mode is least excited (the model in `model/loop.py`, with the pump's gain in the loop), for the length at which the model's error falls under 20 ppm plus 50 ns and 0.6 µs at least, with the LO frequency and the supply power taken over the last 0.12 µs (three gated periods).

`doc/plots/tuning_curves.png` shows every band of the VCO at tt.

- The behavioural settling run at every corner, beside the probe and the ten-cycle runs: the plain deck `bench/loop_behav.sp` is `bench/loop.sp` with a `d_osc` VCO fitted to the corner's VCO preset points and the dividers in the logic's d_cosim (`bench/behav/`), around the transistor detector, pump, filter and bias. It runs 2.2 µs from a 0.2 ns lag and gives `settle_ppm` over the last 0.12 µs. `model_error_pct` compares `vctrl` of the loop model (with the ten-cycle pump line) with the deck after the same step, over one comparison period, against the deck's peak excursion (the whole-loop run at tt, the behavioural run elsewhere).

## Logic

`lisfrac_ctrl` (`rtl/`) is clocked by `ref_b`, so its edges are the falling reference edges, and every output to the analog blocks is a flop. `wide` and `count_q` pass through two-flop synchronizers. The sequencer runs the loop open with the filter forced, then closes it:

1. Bias and VCO on, filter forced to the mid tap, pump at code 0: 100 cycles.
2. Band search, binary over four bits, then one count of the neighbour on the target's side, keeping the nearer. The first two counts are 64 reference cycles and the rest 128, because a coarse decision next to a boundary ends on the adjacent band, which the neighbour count corrects. A count is 64 times the falling edges of the synchronized `count_q5` plus the six bits read after `count_en` has fallen, and it is compared as count × q against the window times (q × nint + s).
3. Gain: 256 cycles at the 0.45 V and at the 1.25 V tap. The difference is the count at 0.45 V minus the count at 1.25 V, because Kvco is negative.
4. Trim: code = A × (q × nint + s) / gain, rounded and clamped to 1 to 255, with A = 50.3 (`TRIM_A`). The gain is that of the half of the control range that holds the target (low to mid tap, or mid to high tap, from the band's own mid-tap count), doubled to the scale of the full difference, because the varactor's slope varies about threefold over the range.
5. Ungated acquisition at code/q from the tap nearest the target, with Change held open, until `wide` has stayed low for 500 cycles. While ungated only the comparison at the state that gated mode will use counts, because the accumulator's ramp moves the other comparisons by up to a VCO period.
6. Gated switch at the next arm, with the code stepped to its full value at the same edge, then `lock` after 250 cycles with `wide` low. A gated comparison with `wide` high returns to step 5 at once and, once locked, sets the sticky `lost`. A reacquisition without lock within 2000 cycles restarts at step 2, and no lock within 64 µs of the start ends in `cal_error` 4.

The 500 and 250 cycles are the shortest that gave no lock assertion in the channel runs of the real-number models at every corner (400 and 220 fired two at ss_hot). Every valid `CHANNEL` write while enabled restarts at step 1.

| address | register | fields |
|---|---|---|
| 0x00 | `CTRL` | [0] `enable`, [1] `start` (write 1 to recalibrate), [2] `force_ungated`, [3] `irq_en` |
| 0x04 | `CHANNEL` | [4:0] `nint` (reset 17), [9:5] `s`, [14:10] `q` (reset 4); applied only for 4 ≤ q ≤ 20, s < q and N in 17.0 to 17.8 |
| 0x08 | `TRIM` | [7:0] `code_override`, [11:8] `band_override`, [12] `code_override_en`, [13] `band_override_en` |
| 0x0C | `STATUS` | [0] `lock`, [1] `lost` (write 1 to clear), [2] `cal_done`, [5:3] `cal_error`, [9:6] `band`, [10] `gated`, [14:11] sequencer state |
| 0x10 | `GAIN` | [11:0] last gain count difference |
| 0x14 | `TRIM_A` | [11:0] trim constant A, 4 fractional bits (reset 805) |
| 0x18 | `CODE` | [7:0] pump code applied now |

| `cal_error` | meaning |
|---|---|
| 1 | band search ended at band 0 with the count above the target |
| 2 | band search ended at band 15 with the count below the target |
| 3 | gain count difference, or that of the target's half, outside 20 to 400 |
| 4 | no lock within 64 µs |
| 5 | channel out of range, not applied |

Yosys maps the logic to 3737 cells of `sky130_fd_sc_hd` at tt, 392 of them flops, in 30 463 µm² (synthesis only, before the flow). `make synth-check` fails on a latch, and `make lint` runs Verilator's lint.

## Model

The bench `model` (`bench/blocks/model.py`) runs short block decks at the corner and writes a parameter file of `name value` lines (`model/params.py`): the VCO's 16 bands at five control levels from a tank fit to 24 forced points (62 to 149 ppm worst error), its drift per degree, the filter fitted to an AC run of `loop_filter`, the varactor wells, the taps and the forced settling, the pump's LSB and zero-lag charge with `cp` held, its gain and fixed charge into the real filter at codes 30 and 175, the PFD's reset width and `wide` window, the dividers' delay, width and highest toggle rate.

- The real-number models (`model/rn/`, one file a block) wrap `lisfrac_ctrl` and read that file. The VCO is modelled by its phase on a 0.5 ns step, with divider and counter edges placed at interpolated times, and the filter takes the pump's charge exactly. The tuning curve between grid points is a monotone cubic, because the varactor's curve is flat near 0.4 V and a spline turns its slope round there. Assertions count a lock more than 20 ppm off, `vctrl` outside 0.4 to 1.3 V in lock, a rising Change while a clock is high and an unknown code. They run in Icarus and build in Verilator.
- The bench runs a cold start from enable at 1/4, 7/10, 1/20, 3/8, 8/20, 0/4 and a channel midway between two bands at the corner (`tb/tb_channels.sv`). `lock_time` is the worst time to within 20 ppm with `lock` asserted and held 10 µs.
- The Python loop model (`model/sampled.py`, `model/rows.py`) takes the exact sampled loop, one charge impulse per comparison into the filter and VCO, with the band and code the logic chose, at the highest and lowest local Kvco over 0.4 to 1.3 V with the wells' capacitance there. The gated spur (`model/spur.py`) comes from the pump's charge moment and leakage through the filter, and the ungated spur from the accumulator's ramp at code/q. At tt the jitter estimate (`model/jitter.py`) integrates the VCO's phase noise from its impulse sensitivity (20 charge kicks in one transient) and .noise of its devices, the pump's noise current while on, the filter resistors, the edge jitter of the reference buffer, divider and PFD, the reference and the LO buffer, each through its loop transfer (`bench/blocks/noise.py`, decks `bench/noise_*.sp`).

In the design runs the logic picked codes of 29 to 32 at q = 4 and 150 to 232 at q = 20. The bandwidth holds at the highest local gain (374 to 610 kHz, with 52 to 60 degrees) but falls to 41 to 168 kHz at the lowest, at 0.4 V, where the varactor's local gain is only -2 to -19 MHz/V against -58 to -69 MHz/V in the middle of the range. No trim from counts can cover that spread, so the bandwidth rows and the phase margin at tt and ff_cold miss until the varactor is flattened. The same flat end makes 0/4 at ff_cold, which locks at 0.67 V in band 1, the slowest channel (32.2 µs).

`doc/plots/phase_noise.png` shows the jitter estimate by source at tt (2.77 ps rms at the highest local gain, 2.02 ps at the lowest).

## Logic bench and faults

`bench/logic` runs `tb/tb_logic.sv`, a self-checking bench of 15 cases around the real-number models with the typical parameter file (`tests/cases/model_params_tt.txt`, written by the bench `model` at tt), and the reset test `tb/tb_reset.sv`, which fails on any unknown output. The cases are lock at 1/4, gated lock at 0/4, 8/20 and 2/6, a channel midway between two bands, the lowest gain, a count next to a wrap of the counter, a 3 ns kick while gated (back to ungated and relock), six channel writes out of range, a hop from 1/20 to 4/5, a warm-up of the VCO after calibration that sends it back to the band search, three calibrations that can't succeed (no varactor gain, a target beyond band 15, below band 0) and `force_ungated`. In the warm-up case `vctrl` runs below 0.4 V for a while before `wide` drops the lock, and the model's assertions fire there; the case is judged on the restart and the relock. The last run took 91 s and gave 0 failures of 15 cases and no unknown output.

| fault | slip | caught by | checked |
|---|---|---|---|
| `vco_bank_weight` | the weight-8 pair of the VCO bank drawn with ten units | `band_overlap` | bench `vco` at tt on a patched copy |
| `prescaler_slow` | one clock pfet of the prescaler at L = 0.5 instead of 0.15 | `divider_margin` at ss_hot (-5.4 %) | prescaler bisection at ss_hot, tt and ff_cold on a patched copy |
| `gain_sign` | the gain count taken as high tap minus low tap | `logic_bench_failures` (12 of 15 cases fail) | `bench/logic` on a patched copy |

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
| `model/` | the Python loop model, the parameter file and, in `model/rn/`, the real-number models |
| `tb/` | Icarus testbenches of the logic and of the logic with the real-number models |
| `bench/` | the block benches, their measurements and the behavioural stand-ins |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests of every measurement, with their inputs in `tests/cases/` and the faults' patches in `tests/faults/` |

## Open

The varactor's tuning curve is flat near 0.4 V, so the loop's bandwidth there falls to about a tenth of its value in the middle of the range, and the bandwidth and phase-margin rows, and the lock time at ff_cold, miss until the varactor is flattened (segments whose gates sit at offset biases). The loop model of the bench `loop` misses the behavioural run at ss_hot and ff_cold, because it still takes the filter values landed at tt. The pump's charge per comparison in the loop falls short of the code by about a quarter at tt, and its dump amplifier rings after acquisition-size pulses with the larger reservoir. The plan's code step at the gated switch kicks the pump's bias for about 100 ns, so the transistor loop runs hold the code from the start, while the logic steps it as the plan does. Each of these stands in `signoff/pending` with its figures.
