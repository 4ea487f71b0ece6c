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

Kvco is negative because the varactor's gates sit on `vctrl` and its capacitance rises with it, so the detector drives the pump's sink from the PFD's `up`. The coil is a pi model inside `lc_vco`, because the PDK has no inductor.

The varactor is five segments a side of pfet_01v8 with their gates on `vctrl` and source and drain at vss. Each segment's n-well is coupled to its tank node through its own MIM and held at a supply tap (1/18 to 13/18 of vdd) through res_high_po, so each segment goes from depletion to accumulation as `vctrl` rises, at a level set by its tap. The sum gives a gain flat within 4 to 9 % over the lock span and a curve that falls from 0.05 V to vdd - 0.05 V at every corner (the notes headed VCO). The pump is a current-steering array: every unit stays biased, its code bit steers it at the drain to the output path or to a dummy path into the dump node, and the output meets `cp` and `dump` through saturated switch pairs.

| port of `lisfrac` | direction | use |
|---|---|---|
| `ref_in` | in | 100 MHz reference |
| `band0`..`band3` | in | VCO bank code, 0 is the lowest frequency |
| `code0`..`code7` | in | pump code, iref/5 a step (3.34, 4.08 and 5.10 µA at ss_hot, tt and ff_cold) |
| `nsel0`, `nsel1`, `carry` | in | divider modulus 16 + nsel + carry, taken at the div rising edge |
| `arm`, `ungated` | in | Change arm for the next falling reference edge, Change held open |
| `force`, `tap0`, `tap1` | in | filter forced to a ladder tap at 0.25, 0.444 or 0.639 of the supply (0.45, 0.80 or 1.15 V at 1.8 V) |
| `count_en`, `count_clear` | in | VCO cycle counter gate and clear |
| `vco_en`, `bias_en` | in | enables |
| `count_q0`..`count_q5` | out | VCO cycle count modulo 64 |
| `wide` | out | latest comparison outlasted about 1 ns, held to the next one |
| `ref_b` | out | logic clock, rising at the falling reference edge |
| `lo` | out | LO into the 200 fF mixer load |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

Buses are named bit by bit because brackets clash with the XSPICE vectors of the loop deck.

## Results

Every figure below comes from the schematic (no block is drawn yet) with junction areas and estimated wire loads. Unless a cell says otherwise it is from the spec stage of the CI run of commit 35d792c (`.ci/run` in a clean clone with an empty HOME, `signoff run signoff/lisfrac.toml`, 8 cores). The jitter is an estimate from .noise and the VCO's impulse sensitivity, not a simulation of random noise.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| lowest LO (`lo_low_edge`) | 850 MHz or lower | 772.9 | 723.0 | 824.2 | bench `vco` |
| highest LO (`lo_high_edge`) | 890 MHz or higher | 992.5 | 941.6 | 1043.6 | bench `vco` |
| least band overlap (`band_overlap`) | 20 % of a step or more | 109.7 | 94.5 | 126.6 | bench `vco` |
| VCO gain spread over the lock span (`kvco_flatness`) | 22 % or less | 4.0 | 10.5 | 5.3 | bench `vco` |
| lowest `vctrl` of a falling curve (`kvco_monotonic`) | 0.1 V or lower | 0.05 | 0.05 | 0.05 | bench `vco` |
| static phase offset at the lowest q = 20 code (78, 74, 81), worst of 0.4, 0.85 and 1.3 V, at the block's ports with `div` driven and loaded as in lisfrac, pump into the loop filter from the bias block (`static_phase_offset`, `static_phase_offset_corners`, ps) | 50 ps or less | 17.8 nominal; 4.5 to 32.3 over 20 mismatch samples | 12.7 nominal; 7.3 to 45.5 over 20 mismatch samples | 18.4 nominal; 6.4 to 27.2 over 20 mismatch samples | bench `detector` |
| `wide` at 1.5 ns lead and lag, and at 0.3 ns | 1, 1 and 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | bench `detector` |
| bias moved at the next comparison by the code step at q = 4 and q = 20 (`pump_code_step_q4`, `_q20`, mV), from code 31/4 to 31 and 175/20 to 175, the plan's codes rather than the logic's (17 and 86 at tt) | 10 mV or less | 31.5, 36.8 (missed) | 28.7, 32.9 (missed) | 28.8, 33.9 (missed) | bench `detector` |
| settled LO error, whole loop on transistors (`lock_transistors_typical`) | 20 ppm or less | 1.11 | | | bench `loop`, at the logic's code 17 |
| supply power in gated lock (`power`) | 20 mW or less | 8.22 | | | bench `loop`, at the logic's code 17 |
| miscounted divider periods in ten cycles (`ten_cycles_count`) | 0 | 0 | 0 | 0 | bench `loop`, at the logic's codes 17, 16 and 17 |
| pump correction of the right sign and size from a lead and a lag (`ten_cycles_correction`) | 1 | 1 | 1 | 1 | bench `loop`, at the logic's codes |
| pump's delivered fraction: slope within 25 ps of the static lag over code × iref/5, worse of the lowest and highest swept codes (`pump_delivered_fraction`) | 0.95 to 1.05 | 1.302 (missed) | 1.159 (missed) | 1.360 (missed) | bench `model` |
| settled LO error, behavioural VCO and dividers (`settling_behavioural`) | 20 ppm or less | 7.5 | 9.8 | 9.8 | bench `loop`, at the logic's codes |
| model against the deck after a phase step (`model_agreement`) | 20 % or less | 8.2 | 5.7 | 2.6 | bench `loop`, at the logic's codes |
| divider margin (`divider_margin`) | 10 % or more | 98.3 | 66.5 | 117.3 | bench `model` |
| bandwidth at the lock points of q = 4, 10, 20, farthest from 400 kHz (`bandwidth_q4`, `_q10`, `_q20`) | 320 to 480 kHz | 348.9, 363.9, 441.0 | 346.9, 340.4, 356.1 | 334.9, 374.6, 472.2 | bench `model`, `TRIM_A` 509 with the slope at the lock point (see Model) |
| lowest margin over those lock points (`phase_margin_q4`, `_q10`, `_q20`) | 50 degrees or more | 60.9, 59.1, 56.4 | 59.0, 59.4, 57.4 | 58.8, 58.5, 55.5 | bench `model` |
| lock time, worst over the channel set at four release phases and the hops (`lock_time`) | 30 µs or less | 28.5 | 28.8 | 27.9 | bench `model` |
| gated spur at 5 MHz, s/q = 1/20 (`spur_gated`), ungated beside it | -40 dBc or lower | -69.9 (-41.9 ungated) | -72.7 (-43.7) | -72.2 (-41.1) | bench `model` |
| LO jitter 10 kHz to 50 MHz, s/q = 1/20, estimate (`jitter`) | 3 ps rms or less | 1.72 | | | bench `model`'s noise runs at the logic's code 86 |
| logic bench failures and cases, unknown outputs after reset | 0, 8 or more, 0 | 0, 46, 0 | | | bench `logic` |

The bias start-up rows (bench `startup`) and `model_assertions` (0 at every corner) passed in the same run. `doc/plots/phase_noise.png` splits the 1.83 ps estimate by source at the code the logic picks for 1/20 at tt (88): pump 1.77, filter resistors 0.25 and 0.24, PFD edges 0.21, VCO 0.18 ps and the rest under 0.12 ps (design run of bench `model` at tt at commit 23ae4e0 through `make phase-noise-plot`, schematic); the CI run of commit 35d792c gives 1.72 ps at the code the logic now picks there (86). The earlier pump gave 2.77 ps at its code near 175.

Over all 174 legal channels the bench `model` replays the logic's band choice and trim, and the bandwidth at every outcome's lock point lies within 338.3 to 441.0 kHz at tt, 335.1 to 382.3 kHz at ss_hot and 334.9 to 473.5 kHz at ff_cold, with 55.4 degrees or more (`TRIM_A` 509, the slope at the lock point).

The bench `detector` drives `div` from a copy of the counters' output stage with their 5 fF and lisfrac's 10 fF of wire, and reads the static offset at the block's ports, from the rise of `div` to that of `ref_in` at vdd/2. A short run with comparisons 20 ns apart finds the zero, and three comparisons within 20 ps of it, 100 ns apart (half the q = 20 period), give the line whose zero is the offset. Each run opens with one comparison at the middle lead that only settles the PFD. The spacing moves the zero a little. On the pump before its driver change, at ss_hot, code 75 and 0.4 V on `cp`, it read 48.0, 47.0 and 45.8 ps with comparisons 40, 100 and 200 ns apart (design runs of commit 2dfc21f, schematic). On today's pump the two worst of the 20 ss_hot mismatch samples read 35.5, 45.7 and 20.4 ps and 37.1, 43.9 and 22.1 ps at 0.4, 0.85 and 1.3 V with comparisons 200 ns apart (design runs of commit 7167b15), 35.7, 44.7 and 21.9 ps and 37.5, 43.0 and 23.6 ps with the bench as it is (100 ns apart), and 32.9, 43.2 and 20.3 ps and 34.1, 41.3 and 20.8 ps with comparisons 40 ns apart, which read low because the bias has not settled from the comparison before (design runs of the benches of commits 59e6f96 and 4fb3106, schematic). With comparisons 200 ns apart a sample took 6.0 CPU minutes at ss_hot on a loaded machine, and the 60 samples of CI would have kept the loop bench from starting for most of an hour. The bench as it is took 3.0 CPU minutes a sample with six ngspice on the machine, and 2.3 to 3.7 CPU minutes with KLU in the CI run of commit 35d792c.

Figures printed beside the rows, gating nothing:

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| VCO power (mW) | 3.98 | 3.06 | 5.08 | bench `vco` |
| divide-by-2 and LO buffer power (mW) | 0.13, 0.90 | 0.11, 0.87 | 0.15, 0.96 | bench `vco` |
| Kvco in band 8, 0.75 to 0.95 V (MHz/V) | -60.4 | -55.7 | -65.5 | bench `vco` |
| largest `vctrl` ripple, peak to peak (mV), at twice the VCO frequency | 96.5 | 75.2 | 108.9 | bench `vco` |
| detector and pump power at code 175, q = 20 (mW) | 2.30 | 1.81 | 2.98 | bench `detector` |
| static offset at code 175, above every code the logic picks (ps) | 63.6 | 52.3 | 56.7 | bench `detector` |
| VCO drift (kHz/°C) | -3.3 | 21.1 | -1.0 | bench `model` |
| pump's LSB, iref/5 (µA) | 4.08 | 3.34 | 5.10 | bench `model` |
| swept codes | 16, 17, 39, 43, 78, 80, 82, 87 | 15, 17, 37, 42, 74, 79, 84 | 16, 18, 41, 45, 81, 85, 87, 89 | bench `model` |
| pump's slope at lock (µA a code) at the lowest, third and highest swept code | 4.44, 4.78, 5.38 | 3.82, 3.67, 3.88 | 5.35, 6.01, 7.02 | bench `model` |
| pump's static lag (ps) and fixed charge (fC) at the lowest and highest swept codes | 46.7, -3.3; -16.0, 7.4 | 68.1, -3.9; -0.3, 0.1 | 59.7, -5.1; -11.2, 6.9 | bench `model` |
| pump's gain and fixed charge ungated, comparisons 10 ns apart at code 8 (fC) | 1.050, -2.5 | 1.040, -2.5 | 1.055, -3.4 | bench `model` |
| codes the logic picks at 1/4 and 1/20 | 17, 86 | 16, 82 | 17, 87 | bench `model` |
| lock from stored calibration, worst of the stored cases and four phases (µs) | 13.8 | 14.0 | 12.9 | bench `model` |
| preset band, `vctrl` (V) | 7, 0.673 | 11, 0.757 | 3, 0.926 | bench `loop` |
| Kvco at the lock point, Kvco between the gain taps (MHz/V) | -60.2, -58.9 | -66.0, -65.6 | -54.4, -54.9 | bench `loop` |
| ten-cycle line at ±0.5 ns over code × iref/5, static lag (ps) | 1.093, -54.2 | 1.081, -70.3 | 1.089, -59.1 | bench `loop` |
| pump curve's least and greatest slope over code × iref/5 | 1.03, 1.28 | 1.03, 1.21 | 0.99, 1.30 | bench `loop` |
| averaged loop model against the deck (%) | 5.9 | 13.1 | 20.3 | bench `loop` |
| VCO gain between the two probes (MHz/V), second probe's shift (mV), warm VCO off the channel at the preset (ppm) | -60.4, -33.7, -149 | -65.8, -26.0, 94 | -54.8, -29.2, 47 | bench `loop` |
| whole-loop settling run: first and last lag (ps), length (µs) | 13.0, -65.0, 1.06 | | | bench `loop` |
| filter fit: R1, C1, C2, R3 (kΩ, pF), C3 with the varactor at the preset (fF) | 36.9, 54.6, 2.22, 25.9, 882 | 42.8, 61.2, 2.49, 30.0, 908 | 31.0, 48.3, 1.97, 21.7, 1075 | bench `loop` |

Wall and CPU time of each bench in the CI run of commit 7df3feb (a clean clone with an empty HOME, started 23:45:06 UTC, 8 cores), wall from its command file's time to its log's last write in `build/signoff/lisfrac/`, CPU from the bench's own `cpu_minutes` figure (the bench process and its finished children). The bench `startup` is a plain deck and `logic` runs outside `bench/measure`, so neither prints its CPU. That run printed the same figures as the run of commit 35d792c behind the tables above, to the last digit of signoff's values.

| bench | minutes | wall tt | wall ss_hot | wall ff_cold | CPU tt | CPU ss_hot | CPU ff_cold |
|---|---|---|---|---|---|---|---|
| `vco` | 25 | 8.4 | 8.2 | 9.6 | 6.9 | 6.7 | 9.2 |
| `detector`, nominal runs | 35 a run | 11.8 | 12.5 | 16.4 | 12.0 | 10.1 | 10.2 |
| `detector`, 20 mismatch samples a corner (each a run) | 35 a run | 2.7 to 8.8 | 2.6 to 4.6 | 2.7 to 4.8 | 56.0 in all | 58.4 in all | 61.4 in all |
| `model` | 90 | 26.1 | 16.5 | 18.5 | 35.2 | 31.9 | 34.5 |
| `logic` (once) | 10 | 1.6 | | | | | |
| `startup` | 20 | 7.3 | 6.1 | 8.4 | | | |
| `loop` | 90 | 35.3 | 30.8 | 37.9 | 72.6 | 45.7 | 71.8 |
| faults: `vco` under `vco_bank_weight` | 25 | 6.2 | 3.8 | 5.3 | 6.9 | 6.3 | 8.8 |
| faults: `model` under `prescaler_slow` | 90 | 13.1 | 11.7 | 9.2 | 31.8 | 31.5 | 31.0 |
| faults: `logic` under `gain_sign` | 10 | 0.5 | | | | | |

The whole `.ci/run` took 5812 s (96.9 minutes): the spec stage 4482 s (74.7 minutes) and the faults stage 1257 s (21.0 minutes). The benches that print their CPU took about 639 CPU minutes (523 in the spec stage and 116 in the faults stage), over the 400 aimed for; the same benches took 609 in the run of commit 35d792c (90.0 minutes) and 645 in that of commit 70ec522 (99.0 minutes), so the machine's own pace moves them by about a tenth. Every ngspice run of the benches holds one of as many core slots as the machine has cores (`core_slot` in `bench/common.py`, lock files in the temporary folder), so the benches side by side never run more simulators than cores. signoff queues the runs in the order of the rows that first need them: `vco` and `model` start at once beside the first detector samples, the loop benches start 36 minutes in, behind the detector's 60 samples, and end the spec stage. A bench's wall time holds its waits for core slots: in the run of commit 70ec522 the bench `vco` took 14.4 minutes for 6.9 CPU minutes beside the pools of bench `model`, against 8.4 here, so each bench's `minutes` is about twice the most it took. In the faults stage signoff ran two corners of each fault at a time, so bench `model` ran there in two rounds of about 12 and 9 minutes. The bench `loop`'s whole-loop settling run at tt is one ngspice of 27 minutes here (29 in the run of commit 70ec522), from 8 minutes into the bench. Since the run of commit db10931 only the bench minutes changed in CI; the sample runs of `bench/crossings.py` run by hand, outside CI, and its unit tests take under a second.

## Loop runs

The bench `loop` (`bench/blocks/loop.py` with the plain decks `bench/loop*.sp`, and `bench/loop_setup.py` for what its transistor and behavioural runs share) runs the whole loop on transistors, with the accumulator in d_cosim under Icarus and every logic output through a `sky130_fd_sc_hd__buf_2`. Every run of the bench takes the band and code that the logic's own calibration gives at its corner, worked on short runs of the VCO with its real loads and the loop filter held at a tap through the filter's force switch, as the sequencer holds it:

- The band comes from a copy of the sequencer's band search on runs at the mid tap (16/36 of the supply): binary over the four bits from band 8, 64-cycle counts for the first two bits and 128-cycle counts after, then one count of the neighbour on the target's side, keeping the nearer. Only the bands the search visits are run.
- The gain count is the 320-cycle count at the low tap (9/36 of the supply) less the count at the high tap (23/36) in that band.
- The code comes from `lisfrac_trim` itself, compiled with a small driver (`bench/trim_driver.sv`) and run in Icarus at modulus 69, q = 4, that gain count and the reset value of `TRIM_A`, which the bench reads from `rtl/lisfrac_ctrl.sv`. Its `code_full` is the code of every gated run and its `code_acquire` (code/q) the code of the acquisition case.

A gate can give its count on either side of its fractional cycle, the upper count with a chance equal to the fraction, since the VCO's phase at the gate's opening is uniform. The bench follows both counts at every count with their chances through the search, the gain counts and the trim, as the replay of bench `model` follows both, and runs at the band and code with the largest chance. It fails unless they hold more than half the chance, the rest being other bands, other codes and calibration errors. It prints the counts of the likeliest search, the band, the likeliest pair of tap counts behind the gain count, the code and code/q, their chance, and the code of the replay's `trim_code` on the same gain count, and fails when that differs from the code in Icarus (checked at every gain count followed). The bench then runs the chosen band's mid tap and gain taps again with the filter left floating, finds `vctrl` for the channel from those three points and measures the gain 0.1 V either side of that point for the loop model. The runs hold `ungated` low and the code fixed from the start, so no transistor run goes through the logic's ungated acquisition and its code step at the gated switch (design review, R24, not built). The loop model behind the presets and `model_error_pct` takes the corner's own filter, fitted to an AC run of `loop_filter` in the same bench, with the varactor's capacitance at the preset `vctrl`.

| corner | band | counts at the low and high taps | gain count | code, code/q | chance | run |
|---|---|---|---|---|---|---|
| tt | 7 | 5559, 5428 | 131 | 17, 4 | 1 | design run of commit 7035ace, schematic |
| ss_hot | 11 | 5585, 5446 | 139 | 16, 4 | 1 | design run of commit 7035ace, schematic |
| ff_cold | 3 | 5596, 5469 | 127 | 18, 4 | 0.928 | design run of commit 444b700, schematic |

At tt and ss_hot every rounding of the counts gave the same band and code. Those runs were made at commit 7035ace, which failed wherever any rounding changed the band or code, so today's rule gives the same band and code there with a chance of 1. At ff_cold the gain count is 129 and the code 17 when the low tap's count rounds up and the high tap's down. Those rows are of earlier trims. At `TRIM_A` 509, in the CI run of commit 35d792c, the bench ran codes 17, 16 and 17, each with a chance of 1 (gain counts 131, 139 and 127), the codes the replay of bench `model` picks at 1/4 in the same run, and the results above come from them. Before, the bench computed its code from the plan's constants (35 µA per unit of q at 38 MHz/V) and ran 22, 20 and 24, about 1.3 times the product's gain. The design runs (`signoff sim` of bench `loop`, schematic, commits as in the table above, one ngspice in the pool beside the behavioural thread under `nice` on a shared machine, so their wall times don't compare with CI's) gave these rows and figures at the logic's code:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `count_errors`, `correction_right` | 0, 1 | 0, 1 | 0, 1 |
| `settle_ppm`, behavioural (ppm) | 7.71 | 9.40 | 10.74 |
| behavioural run's length and the model's settling time (µs) | 3.37, 3.32 | 2.82, 2.77 | 3.56, 3.51 |
| `model_error_pct` (%) | 9.64 | 4.75 | 2.76 |
| `full_lock_ppm` (ppm), whole-loop settling run's first and last lag (ps) and length (µs) | 1.97; 13.0, -77.1, 1.06 | | |
| `power_mw` (mW) | 8.22 | | |
| ten-cycle line over code × 4 µA, its static lag (ps) | 1.109, -62.7 | 0.889, -86.5 | 1.394, -56.0 |
| acquisition case at code 4: lowest `vctrl` (V), turned back toward lock | | | 0.235, 1 |
| `cpu_minutes`, wall minutes | 56.9, 49.3 | 53.0, 44.0 | 59.2, 47.9 |

At tt the bench took 56.9 CPU minutes, more than the 54.4 of the CI run of commit 38b4131. The whole-loop settling run's length comes from the loop model at the code in use and grew from 0.93 to 1.06 µs at code 17, and the behavioural run grew from 2.2 to 3.37 µs, about 2 and 2.6 CPU minutes as estimated from the runs' times. Bounding the behavioural run can't take that back: the settling run alone adds about 2 minutes, and the behavioural deck was still 19.5 ppm off at 2.2 µs at tt. At ss_hot and ff_cold it took 53.0 and 59.2 CPU minutes against 74.8 and 83.3.

The dividers' dynamic nodes leave the whole loop without an operating point of its own, so the bias, pump, filter and VCO nodes are held by `.ic` at their own operating point, and the loop's operating point then converges without `uic`. The VCO's slow nodes are held at the levels they reach once it oscillates instead, from a 400 ns run of the VCO with its loads and the filter forced to the lock level (`bench/vco_warm.sp`, beside the last preset runs): the varactor wells, their ladder, the band-switch nodes, the tail node `top` and the tank's mean, which sits 0.14 V below its operating point. Started at its operating point, the VCO pulled its wells down through their capacitors as it started and drifted by about 3700 ppm over the next 400 ns (see the design failures). In the product the VCO has run for microseconds of calibration before the loop acquires. The pump code is on from the start, and Change stays closed until the logic's first arm, so the loop is open until the gated switch. Two probe runs, with the filter nodes started 25 mV apart, find where the first gated comparison falls and how far the VCO is off, and the VCO's gain between them over the same start-up sets the start of the next runs; the reference is moved so that those runs start from the asked divider lag. The VCO's frequency before the switch is taken over one whole accumulator cycle (four divider periods), because the divider's load steps on the VCO's edges made a plain 30 ns window read up to 80 ppm apart for the same start. Every run starts its three filter nodes at one level, as the probe does, shifted so that the VCO ends at the channel once the nodes have shared the charge its start-up took from `vctrl`. Every run fails when the pump's `vbp` or `vcn` or the bias block's `iref` is more than 10 mV off its operating point just before the gated switch.

- Ten reference cycles from a 0.5 ns lag and from a 0.5 ns lead, at every corner, side by side: the VCO cycles of every divider period against the modulus asked, and the filter's charge against the pump code times the lags. `correction_right` is 1 only when both cases give charge of the sign that corrects the lag and a size within a factor of 2. A line through the two charges gives the pump's gain in the loop (`pump_gain_ratio`, against the code), its fixed charge a comparison and the static lag where the two cancel.
- The settling run at tt, once, beside the ten-cycle runs, from the probe's start: from a 15 ps lag, with the C1 node preset for those 15 ps so that the loop model's slow mode is least excited (the model in `model/loop.py`, at the code's nominal current), for the length at which the model's error from 45 ps falls under 20 ppm plus 50 ns and 0.6 µs at least. The 45 ps allow for the loop's static lag of up to 30 ps, which the ten-cycle runs measure only later. The LO frequency and the supply power are taken over the last 0.12 µs (three gated periods).

In the CI run of commit 3250d7c the settling run went from a 12 ps lag to a 485 ps lead and ended 95.6 ppm slow, because every loop run started the VCO at its operating point and the VCO drifted up by about 3700 ppm over its first 400 ns while the loop chased it (see the design failures). From the warm start, in the CI run of commit 19b1be3 the settling run went from a 27.5 ps lag to a 66.3 ps lead, near the static lag of 52.7 ps that the ten-cycle runs give, and ended 2.4 ppm slow over the last 0.12 µs of 0.94 µs, at 8.22 mW, and `model_error_pct` against it was 10.0 %. A design run of the bench at tt before it (`signoff sim`, schematic) gave the same figures. The probes found the warm VCO 1779 to 2931 ppm faster than the cold preset runs, and their shift corrected it. With the VCO deck's warm start the preset runs moved, and in the CI run of commit 968e675 the settling run went from a 14.1 ps lag to a 61.3 ps lead and ended 12.1 ppm slow over the last 0.12 µs of 0.93 µs, at 8.23 mW, with `model_error_pct` at 12.1 %.

`doc/plots/tuning_curves.png` shows every band of the VCO at tt.

`doc/plots/lock_transient.png` shows the divider lag and `vctrl` of the settling run at tt in the CI run of commit 968e675 (schematic), drawn by `bench/plot_loop.py` from the run's folder, as `make loop` draws it after its own run whatever the rows gave.

A start-up run with the whole `lisfrac_ctrl` in d_cosim, entering ungated acquisition from stored calibration through the registers, has been built and run once at tt outside the tree. It entered acquisition 13 cycles after `enable` but reached no gated switch within 1.5 µs, because the start wait forces the filter toward the mid tap (see the design failures), so `lock_flag_typical` stays open and the settling run above stays.

- The behavioural settling run at every corner, beside the probe and the ten-cycle runs: the plain deck `bench/loop_behav.sp` is `bench/loop.sp` with a `d_osc` VCO fitted to the corner's VCO preset points and the dividers in the logic's d_cosim (`bench/behav/`), around the transistor detector, pump, filter and bias. It runs from a 0.2 ns lag and gives `settle_ppm` over the last 0.12 µs. Its length comes from the averaged loop model at the code in use (the corner's filter fit, the code on the corner's LSB and the fitted VCO's gain): the time after which the model's error from 0.3 ns, the lag and 0.1 ns for the static lag it settles toward, stays under 15 ppm, plus 50 ns, within 1.6 to 4.0 µs. The upper bound holds the bench's CPU time within the CI run of commit 38b4131. It was a fixed 2.2 µs at the plan's codes, which ended 20.88 ppm off at ss_hot at code 16 (see the design failures). `model_error_pct` compares `vctrl` of a sampled loop model (with the corner's filter fit, and in the behavioural run that run's fitted VCO gain) with the deck after the same step, over one comparison period, against the deck's peak excursion (the whole-loop run at tt, the behavioural run elsewhere). The model's pump gives one charge at each comparison, interpolated from the mean charge against the mean lag of six ten-cycle runs (±0.5 ns, 0.2 and 0.1 ns, and the static lag ±13 ps), because the pump's charge bends at zero lag and one averaged gain missed the transistor loop by 20.2 % at ff_cold. The averaged model is printed beside it as `averaged_model_error_pct`.
- The acquisition case at ff_cold, on the behavioural thread after the settling run: ungated at code/q from the low tap, with the divider 7.5 ns late so that the pump drives `vctrl` down first, for 1.2 µs. It prints the lowest `vctrl` reached, whether the loop turned back toward lock, and the lowest `vctrl` from which the fitted curve's slope keeps its sign.

## Logic

`lisfrac_ctrl` (`rtl/`) is clocked by `ref_b`, so its edges are the falling reference edges, and every output to the analog blocks is a flop. `wide` and `count_q` pass through two-flop synchronizers. The sequencer runs the loop open with the filter forced, then closes it:

1. Bias and VCO on, filter forced to the mid tap, pump at code 0, for the start wait (100 cycles at reset).
2. Band search, binary over four bits, then one count of the neighbour on the target's side, keeping the nearer. The first two counts are 64 reference cycles and the rest 128, because a coarse decision next to a boundary ends on the adjacent band, which the neighbour count corrects. A count is 64 times the falling edges of the synchronized `count_q5` plus the six bits read after `count_en` has fallen, and it is compared as count × q against the window times (q × nint + s).
3. Gain: 320 cycles at the low and at the high gain tap (0.25 and 0.639 of the supply). The difference is the count at the low tap minus the count at the high one, because Kvco is negative. Every lock point lies between the two taps, where the varactor's gain is flat within 4 to 9 %, so the difference is the gain the loop will see, and 320 cycles give 90 counts or more.
4. Trim: code = A × (q × nint + s) / gain, rounded and clamped to 1 to 255, with A from `TRIM_A` (see the model for how it is centred).
5. Ungated acquisition at code/q with Change held open, until `wide` has stayed low for the acquisition count (500 cycles at reset). It starts from the mid tap when the band's count at the mid tap is below the target, and from the high tap otherwise, so the VCO always starts slow of the target; the low tap is never a start. While ungated only the comparison at the state that gated mode will use counts, because the accumulator's ramp moves the other comparisons by up to a VCO period.
6. Gated switch at the next arm, with the code stepped to its full value at the same edge. `wide` is ignored for two cycles after `ungated` falls, the synchronizer's latency, so the last ungated comparisons can't send the loop back.
7. Lock. The gated settle count and the `QUIET` count (350 cycles each at reset) both run from the gated switch, and any wide comparison restarts `QUIET`. `lock` is asserted once both have passed. A gated comparison with `wide` high returns to step 5 at once and, once locked, sets the sticky `lost`. A reacquisition without lock within 2400 cycles restarts at step 2, and no lock within 64 µs of the start ends in `cal_error` 4.

In the loop's slow tail 20 ppm at 1/4 is about 0.6 mV on C1, held by a mean lag of about 0.01 ps, so no phase window can tell a settled loop from one 100 ppm off. The wait after the switch is what makes `lock` sound, and `SETTLE` and `QUIET` refuse any count shorter than the least values of the sweep below (the logic bench's least counts). Counted from the start of acquisition, as first built, a long acquisition used up the quiet count before the switch, and `lock` came 25 to 180 cycles after it while the code step still swung the LO by +350 and -215 ppm. With `force_ungated` set the loop acquires, then settles ungated for the same two counts before `lock`. Setting or clearing `force_ungated` while locked drops `lock` without setting `lost`, and goes to ungated acquisition or to the gated switch. Every valid `CHANNEL` write while enabled restarts at step 1.

| address | register | fields |
|---|---|---|
| 0x00 | `CTRL` | [0] `enable`, [1] `start` (write 1 to recalibrate), [2] `force_ungated`, [3] `irq_en`; while a refused channel stands, neither `enable` from idle nor `start` starts the loop |
| 0x04 | `CHANNEL` | [4:0] `nint` (reset 17), [9:5] `s`, [14:10] `q` (reset 4); applied only for 4 ≤ q ≤ 20, s < q and N in 17.0 to 17.8, and a valid write while enabled restarts the loop |
| 0x08 | `TRIM` | [7:0] `code_override`, [11:8] `band_override`, [12] `code_override_en`, [13] `band_override_en`, [15:14] start tap of a stored start (0 low, 1 mid, 2 high, 3 none, reset 1); the next start takes the enables and clears them |
| 0x0C | `STATUS` | [0] `lock`, [1] `lost` (write 1 to clear), [2] `cal_done`, [5:3] `cal_error`, [9:6] `band`, [10] `gated`, [14:11] sequencer state |
| 0x10 | `GAIN` | [11:0] last gain count difference |
| 0x14 | `TRIM_A` | [11:0] trim constant A, 4 fractional bits (reset 509, 31.8125) |
| 0x18 | `CODE` | [7:0] pump code applied now, [9:8] start tap of the last calibration or stored start |
| 0x1C | `SETTLE` | [4:0] start wait in units of 4 cycles (reset 25, least 12, 48 cycles), [9:5] acquisition count in units of 20 cycles (reset 25, least 24, 480 cycles), [14:10] gated settle count in units of 25 cycles from the gated switch (reset 14, least 12, 300 cycles); a write with any field below its least value is not applied and sets `cal_error` 6 |
| 0x20 | `QUIET` | [5:0] the lock detector's quiet wait in units of 25 cycles from the gated switch (reset 14, least 12, 300 cycles); a write below the least value is not applied and sets `cal_error` 6 |

A start is `enable` from idle, `CTRL.start`, or a valid `CHANNEL` write while enabled. To relock from stored calibration, software reads the band from `STATUS` and the code and start tap from `CODE` while locked gated, writes them to `TRIM` with both enables set, and then writes `CHANNEL` or `CTRL.start` (or sets `enable`). That start takes the enables, so `TRIM` reads them back as 0 once the start has begun, and a later `CHANNEL` write without a new `TRIM` write calibrates in full. During a stored start the filter is forced to the stored tap for the start wait, and with tap 3 it is not forced at all, so acquisition begins from the level the filter holds (a lock point held since the last lock, or a preset). A stored start that finds no lock within 2400 cycles of its acquisition falls back to a full calibration, with the 64 µs clock started again. The least values are the shortest counts that locked soundly in the sweep of the real-number models (see the logic bench below).

| `cal_error` | meaning |
|---|---|
| 1 | band search ended at band 0 with the count above the target |
| 2 | band search ended at band 15 with the count below the target |
| 3 | gain count difference, or that of the target's half, outside 20 to 400 |
| 4 | no lock within 64 µs |
| 5 | channel out of range, not applied; it stands until the next valid `CHANNEL` write, and no start is taken meanwhile, while a loop already running keeps its channel and lock |
| 6 | `SETTLE` or `QUIET` write with a field below its least value, not applied |

Yosys maps the logic to 3737 cells of `sky130_fd_sc_hd` at tt, 392 of them flops, in 30 463 µm² (synthesis only, before the flow). `make synth-check` fails on a latch, and `make lint` runs Verilator's lint.

## Model

The bench `model` (`bench/blocks/model.py`) runs short block decks at the corner and writes a parameter file of `name value` lines (`model/params.py`): the VCO's 16 bands at eleven control levels from 0.05 V to vdd - 0.05 V, fitted level by level to 48 forced points, its drift per degree, the filter fitted to an AC run of `loop_filter`, the varactor's capacitance at two levels, the taps and the forced settling, the pump's zero-lag charge with `cp` held, its gain and fixed charge at lock (below), its charge per half with `cp` at 0.1 to 0.4 V, its gain and fixed charge with Change held open and comparisons 10 ns apart at code 8 (from the detector bench's product deck), the PFD's reset width and `wide` window, the dividers' delay, width and highest toggle rate.

- The real-number models (`model/rn/`, one file a block) wrap `lisfrac_ctrl` and read that file. The VCO is modelled by its phase on a 0.5 ns step, with divider and counter edges placed at interpolated times, and the filter takes the pump's charge exactly. The tuning curve between grid points is a monotone cubic over the whole span `vctrl` can reach, so the models never extrapolate. While gated the pump takes the gain and fixed charge at lock at the code in use, and while ungated the 10 ns figures, each scaled by the compliance table when `cp` is low. Assertions count a lock more than 20 ppm off, `vctrl` outside 0.4 to 1.3 V in lock, a rising Change while a clock is high and an unknown code. They run in Icarus and build in Verilator.
- The bench runs a cold start from enable at 1/4, 7/10, 1/20, 3/8, 8/20, 0/4 and a channel midway between two bands at the corner, each from four reference phases at the release of acquisition (the divider moved on by 0, 0.25, 0.5 and 0.75 of a period), and the hops 1/4 to 13/20 and back from the same four phases (`tb/tb_channels.sv`). `lock_time` is the worst time to within 20 ppm with `lock` asserted and held 10 µs, and `model_assertions` counts over every run. The bench also writes the out-of-range channel 19/20 (N = 17.95) while locked at 1/20, from the same four phases, and fails unless the write is refused with `cal_error` 5 and 1/20 stays in lock through a 10 µs hold. It restarts every channel of the set from stored calibration (its own cold start's band, code and start tap in `TRIM`, `SETTLE` at reset) at the four phases and prints `stored_lock_us`, the worst of them, beside `lock_time` with no limit, and it writes 17/19 (N = 17.895) before `enable` and fails unless the write is refused and the loop never starts. Every wait of the testbench is bounded in reference cycles and every Icarus run has a time-out, and either failure fails the bench. The cold starts of 1/20 are the first stages of the refused-hop and stored-relock runs, which begin with them, so they are not run again on their own, and the Icarus runs start longest first.
- The bandwidth and phase-margin rows are taken at the lock point of every legal channel of q = 4, 10 and 20 (4, 9 and 17 channels), with the band, code and locked `vctrl` that the real-number models give there, at the local gain and varactor capacitance of that point. `bw_qQ_khz` is the channel farthest from 400 kHz, with the lowest and highest printed beside it, and `pm_qQ_deg` is the lowest margin. `model/replay.py` replays the band search, the gain counts and the trim's integer arithmetic on the model's curves for all 174 legal channels, following both roundings of every count. The bench fails when a row channel's band and code from the real-number models are not among the replay's outcomes, and prints the worst bandwidth and margin over every outcome beside the rows.
- The pump's gain at lock comes from gated comparisons through the detector's product deck (the multiplexers, the bias block and the loop filter, with real clock edges, and `div` driven by a copy of the counters' output stage with their 5 fF and lisfrac's 10 fF), 12 cycles apart, at the codes in use at the corner: the lowest and highest code the replay gives over the 174 channels and over the channels of each of q = 4, 10 and 20, and the codes of the two q = 20 lock points that a flat pump gain ranks lowest and highest in bandwidth, seven or eight codes in all. The lowest, the highest and the code nearest their geometric mean each have a coarse run at 0 and ±50 ps, whose points give a first static lag (extrapolated along the two outer points when it lies beyond them, 200 ps at most), and a fine run at five leads about it. The other codes skip the coarse run: their first run places the five fine leads, and any coarse lead within 25 ps, about the lag interpolated linearly in 1/code between those three. Another fine run is added, three at most, while fewer than five comparisons lie within 25 ps of the lag. Each run opens with one comparison, 12 cycles ahead, whose charge is dropped. Every comparison's lead is measured where the PFD sees it, from the rise of `div_g` to that of `ref_g` at vdd/2 (positive when the divider leads), and a fine run asks for its leads less the mean difference found so far, so that they land about the measured lag. The bench takes the corner's LSB (iref/5 from the same run) and, against the measured lead, the static lag and the line through the comparisons within 25 ps of it. In lock each comparison sees that lag and a few picoseconds about it, so the loop's gain is the slope at the zero of a parabola through the same comparisons, with the fixed charge of the line of that slope through that zero. The loop model and the real-number pump interpolate both linearly over the code, between swept codes of the same q for every row channel. `pump_delivered_fraction` is the line's slope over code × iref/5, as its row reads, the worse of the lowest and highest codes. The bench fails when its replay gives a lower q = 20 code than the detector bench's committed offset code for the corner.
- `TRIM_A` is 509 (31.8125). `rows.balance_trim` takes the A, within 16 of the one that puts the geometric mean of the lowest and highest bandwidth over every lock point of all 174 channels at the three corners at 400 kHz (`rows.centre_trim`), that leaves the largest margin to the nearer of 320 and 480 kHz. The lowest bandwidth is a q = 4 channel whose code near 16 moves in steps with A, while the highest (q = 20) moves almost smoothly. The committed files are those of the design runs of bench `model` at commit c84e3a5 with `TRIM_A` at 509, the slope at the lock point in the models and the pump's sink drivers of commit 7167b15. On them the loop model (`model/rows.py`, over every replayed outcome of the 174 channels at the three corners) gives 335.1 to 473.5 kHz at 509, 4.7 % and 1.4 % inside the limits, and bench `model` in the CI run of commit 35d792c gives 334.9 to 473.5 kHz. The balanced A on them is 499 (328.6 to 465.3 kHz, 2.7 % and 3.1 %), with lowest q = 20 codes 76, 72 and 79; it was not taken, because the files were not swept at 499 (their swept codes must be the replay's at the `TRIM_A` in use) and the detector's offset has not been run at those lower codes. `python3 bench/regenerate.py` runs bench `model` at tt, ss_hot and ff_cold through `signoff sim` side by side, writes the three committed files with their first line, sets and commits the balanced `TRIM_A` and runs the corners again (two passes unless `--passes` says otherwise), and writes the detector bench's offset codes, the replay's lowest q = 20 codes on the final files (78, 74 and 81 at tt, ss_hot and ff_cold now). It stops on uncommitted changes, so every file names a commit that holds its run.
- The Python loop model (`model/sampled.py`, `model/rows.py`) takes the exact sampled loop, one charge impulse per comparison into the filter and VCO. The gated spur (`model/spur.py`) comes from the pump's charge moment and leakage through the filter, and the ungated spur from the accumulator's ramp at code/q, both at the lock point of 1/20. At tt the jitter estimate (`model/jitter.py`) integrates the VCO's phase noise from its impulse sensitivity (20 charge kicks in one transient) and .noise of its devices, the pump's noise current while on, the filter resistors, the edge jitter of the reference buffer, divider and PFD, the reference and the LO buffer, each through its loop transfer (`bench/blocks/noise.py`, decks `bench/noise_*.sp`).

With the segmented varactor the local gain at the lock points of the row channels runs -58 to -66 MHz/V at tt. The bench `model` on the committed files and `TRIM_A` 509, with the slope at the lock point in the models, gave these figures in the spec stage of the CI run of commit 35d792c (schematic):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `bw_q4_khz`, `bw_q10_khz`, `bw_q20_khz` | 348.9, 363.9, 441.0 | 346.9, 340.4, 356.1 | 334.9, 374.6, 472.2 |
| `pm_q4_deg`, `pm_q10_deg`, `pm_q20_deg` | 60.9, 59.1, 56.4 | 59.0, 59.4, 57.4 | 58.8, 58.5, 55.5 |
| bandwidth over every lock point of the 174 channels (kHz), lowest margin there (degrees) | 338.3 to 441.0, 56.1 | 335.1 to 382.3, 57.3 | 334.9 to 473.5, 55.4 |
| `lock_time_us` | 28.55 | 28.79 | 27.94 |
| `pump_fraction_worst` | 1.302 | 1.159 | 1.360 |
| swept codes | 16, 17, 39, 43, 78, 80, 82, 87 | 15, 17, 37, 42, 74, 79, 84 | 16, 18, 41, 45, 81, 85, 87, 89 |
| slope at lock at each (µA a code) | 4.44, 4.51, 4.78, 4.84, 5.36, 5.33, 5.43, 5.38 | 3.82, 3.89, 3.67, 3.70, 3.86, 3.87, 3.88 | 5.35, 5.43, 6.01, 6.10, 6.99, 7.10, 7.07, 7.02 |
| codes the logic picks at 1/4 and 1/20, lowest q = 20 code | 17, 86, 78 | 16, 82, 74 | 17, 87, 81 |
| `spur_gated_dbc` | -69.9 | -72.7 | -72.2 |
| `jitter_ps` (estimate, at the logic's code 86) | 1.72 | | |
| `divider_margin_pct` | 98.3 | 66.5 | 117.3 |
| `assertion_failures` | 0 | 0 | 0 |
| CPU and wall minutes | 33.3, 16.6 | 32.8, 16.0 | 33.3, 21.5 |

The pump sweep's lanes took 1061, 1419 and 1582 s at tt, ss_hot and ff_cold in that run.
In the design runs of commit 8dfc7b4 (`TRIM_A` 515, the line's slope, before the sink drivers of commit 7167b15) the lanes took 1167, 1070 and 1043 s at tt, ss_hot and ff_cold for seven or eight codes, where three codes with a coarse and a fine run each take about half of that, so the sweep at the codes in use adds about 6 to 9 CPU minutes a corner (more on the loaded machine). The runs at commit 097aba8, with three codes on a quieter machine, took 26.5, 22.9 and 22.6 CPU minutes.

## Logic bench and faults

`bench/logic` runs `tb/tb_logic.sv`, a self-checking bench of 38 cases around the real-number models with the typical parameter file (`tests/cases/model_params_tt.txt`), the two stale-`wide` cases and the two cases at the least counts again with the ss_hot and ff_cold files, 46 in all (each file written by the bench `model` in the run its first line names), and the reset test `tb/tb_reset.sv`, which fails on any unknown output. The list runs in three slices side by side, with the corner cases beside them. The bench holds the list of cases and fails on a missing, extra or reordered one. Every wait of the testbench ends at a `cal_error` or the FAIL state, and every Icarus run has a time-out. A case that fails on the product as it stands would be a listed miss, which prints, stays out of `failures`, and fails the bench once it passes. No case is listed now.

| cases | what they check |
|---|---|
| `lock_1_4`, `gated_0_4`, `gated_8_20`, `gated_2_6`, `midway_bands` | lock from enable, gated, and midway between two bands |
| `lowest_gain`, `count_at_wrap` | the varactor's swing at 0.47 of typical, and a count next to a wrap of the counter |
| `gated_fallback` | a 3 ns kick while gated goes back to ungated and relocks |
| `bad_channels`, `channel_hop` | six channel writes out of range while locked, and a hop from 1/20 to 4/5 |
| `warm_up` | a drift after calibration, then a step past the band's reach back to the band search |
| `no_varactor_gain`, `beyond_band_15`, `below_band_0` | calibrations that can't succeed |
| `force_ungated` | the loop held ungated from enable |
| `stale_wide_1_4`, `stale_wide_3_8` | an ungated lag of 0.3 ns against ff_cold's `wide` window (0.44 ns past the reset): the switch holds |
| `tap_1_4_below`, `tap_1_4_above`, `tap_1_20_below`, `tap_1_20_above` | the mid-tap count 1.5 counts either side of the target picks the mid and the high start tap |
| `stored_1_4`, `stored_1_20`, and `_short` | a relock from stored calibration (band, code and start tap read back) through `CTRL.start` at reset counts; the `_short` cases first write `SETTLE` 0x0442, which must be refused with `cal_error` 6 and leave the register as it was |
| `stored_reach`, `stored_reach_short` (also `QUIET` 2) | a stored band whose reach ends 0.2 % short of the channel falls back to a band search and locks, with no `cal_error` and no lock more than 20 ppm off |
| `preset_1_4`, `preset_1_4_short`, `mid_1_4_short` | a relock from stored calibration from the filter preset at the lock voltage (or the mid tap) with a 300 ps lag after the transistor start-up run's `SETTLE` 0x0442 (and `QUIET` 2), both refused: lock within 20 ppm at the kept counts, held 10 µs |
| `preset_1_4_unforced` | the same with start tap 3 at reset counts: the filter keeps the preset through the start wait |
| `stored_hop` | 1/4 stored and relocked, then 1/20 written alone: a band search and a lock at 1/20's own trim code |
| `stored_channel` | 1/4's values written to `TRIM` while at 1/20, then `CHANNEL` 1/4: a relock with no band search at the stored band and code |
| `ungated_set`, `ungated_clear` | `force_ungated` set while locked gated and cleared while locked ungated: `lock` falls, the other mode locks within 20 ppm, `lost` stays 0 |
| `refused_before_enable` | 17/19 written before `enable`: neither `enable` nor `start` starts the loop, `cal_error` 5 stands, then 1/4 locks |
| `minima`, `minima_long` | writes one unit below each least value refused, then a cold start of 1/4 and a relock from its stored calibration from enable at every least value, and with the longest acquisition (620 cycles), each held 10 µs |
| `stale_wide_*`, `minima_*` with `_ss_hot`, `_ff_cold` | the stale-`wide` and least-count cases with the corner's parameter file |

In a design run of the bench at commit 27c4e27 (Icarus, real-number models, 3.1 CPU minutes and 1.1 minutes of wall time, three runs at a time) all 46 cases passed and the reset test left no unknown output. At tt the relocks from stored calibration through `CTRL.start` took 11.1 and 11.3 µs at 1/4 and 1/20 against about 25 µs from enable. The transistor start-up run's `SETTLE` 0x0442 and `QUIET` 2 lie below the least values and are now refused, and the preset relocks at the kept counts asserted `lock` 11.1 µs after the start with the LO 7.0 and 6.9 ppm off, from the preset and from the mid tap, where the short counts had asserted it 142.8 and 144.5 ppm off. With start tap 3 the filter held the preset's 0.638 V to acquisition, and lock came 9.6 µs after the start. The stale stored band fell back to a band search 25.8 µs after its start (the start wait and 2400 cycles) and locked in band 9 26.3 µs later. At the least values the cold start of 1/4 locked within 20 ppm after 24.8, 26.9 and 25.5 µs and its relock from enable after 14.8, 18.4 and 14.3 µs at tt, ss_hot and ff_cold, both held 10 µs with no assertion.

The segmented varactor drifts by only about 2.7 kHz/°C (bench `model` at tt), so `warm_up` slows the VCO by the first build's -197 kHz/°C over 125 °C in 100 µs, which the band's reach holds, and then steps it by 1.5 band steps. `vctrl` runs below 0.4 V in lock during the drift and the LO leaves 20 ppm before `wide` drops the lock, so the model's assertions fire there, and the case is judged on the relocks and the restart. The stale-`wide` cases add a fixed charge to every ungated comparison so that the mean lag is 0.3 ns, and one of the last two ungated comparisons is then wide in every run. A copy of the sequencer without the two ignored cycles fell back four and five times and never locked. In design runs with each corner's parameter file every case passed except `lowest_gain` with the ss_hot file, which locks at 0.246 V and fires the `vctrl` range assertion (the same with the logic before these changes), so the bench runs the other cases with the typical file only.

### Least counts

The least values of `SETTLE` and `QUIET` come from `make lock-minima` (`model/lock_minima.py`), which runs the channel set of the bench `model` in Icarus at each of the three committed parameter files with the counts driven past the register block: cold starts of 1/4, 7/10, 1/20, 3/8, 8/20, 0/4 and the corner's midway channel (2/4, 7/20 and 2/5 at tt, ss_hot and ff_cold), each relocked from its own stored band, code and start tap from enable, and the hops 1/4 to 13/20 and back, each at the release phases 0, 0.25, 0.5 and 0.75, 108 runs a setting. A setting is sound when every stage locks within 20 ppm and holds 10 µs and `lock` is never asserted with the LO more than 20 ppm off (the model's `lock_off` assertion). Each field was searched with the others at their least values, and the gated settle and `QUIET`, which both count from the switch and both gate `lock`, each with the other at 1, so that either alone makes `lock` sound. Searches repeat until no least value moves. Each least value is the shortest sound one, with no margin added. A setting stops at its first unsound run, and the table gives the first faults found (real-number models, design runs on the tree committed as 27c4e27).

| field | least value (cycles) | one unit shorter | other fields while searched |
|---|---|---|---|
| start wait | 12 (48) | 11 (44): 13/20 cold start at ff_cold never locked, 17 500 to 17 600 ppm off at every phase; 10 (40): 1/4 at ff_cold never locked, 41 100 ppm off | acquisition 25 and 24, gated settle and `QUIET` 12 |
| acquisition | 24 (480) | 23 (460): 1/4 cold start at ss_hot locked 20.7 to 20.9 ppm off; 21 (420) 23.5, 18 (360) 28.6 and 12 (240) 44.3 ppm off | start 12, gated settle and `QUIET` 12 |
| gated settle | 12 (300) | 11 (275): 1/4 cold start at ss_hot locked 22.3 to 22.5 ppm off | start 12, acquisition 24, `QUIET` 1 |
| `QUIET` | 12 (300) | 11 (275): 1/4 cold start at ss_hot locked 22.3 to 22.5 ppm off | start 12, acquisition 24, gated settle 1 |

With start wait and acquisition at reset (100 and 500 cycles) and `QUIET` at 1, the gated settle's search gave the same least value: 12 sound, 11 locked 21.3 ppm off and 10 (250 cycles) 24.5 ppm off at 1/4 at ss_hot, and 7 (175 cycles) 22.1 ppm off on the 13/20 hop at tt. A start wait of 44 cycles or less lets the first band count begin before the bias block is ready (0.5 µs after `bias_en` in the models), so the search ends in a wrong band. Every field at its least value, the longest acquisition (620 cycles) with the other fields at their least values, the least values under `force_ungated` and the reset values were all sound in all 108 runs:

| setting | `lock_time` ss_hot, tt, ff_cold (µs) | worst stored relock from enable (µs) |
|---|---|---|
| reset values (100, 500, 350 and 350 cycles) | 28.75, 28.40, 27.97 | 13.88, 13.56, 12.88 |
| least values (48, 480, 300 and 300 cycles) | 27.38, 27.33, 26.51 | 18.64, 16.96, 14.56 |
| least values, acquisition 620 cycles | 28.78, 28.73, 27.91 | 20.04, 18.36, 15.96 |
| least values, forced ungated | 27.44, 27.16, 26.50 | 18.64, 16.76, 14.48 |

The reset values keep the lock instant of the logic before `QUIET` counted from the switch, because the 800 quiet cycles from acquisition were always done by the end of the gated settle: cold starts and hops at ss_hot gave the same lock times to the nanosecond (28.599, 28.009 and 28.439 µs for 1/4, 8/20 and 1/4 to 13/20). The stored relocks from enable at the least start wait are slower than at reset, because their acquisition begins before the bias block is ready.

| fault | slip | caught by | checked |
|---|---|---|---|
| `vco_bank_weight` | the weight-8 pair of the VCO bank drawn with ten units | `band_overlap` | bench `vco` at tt on a patched copy |
| `prescaler_slow` | one clock pfet of the prescaler at L = 0.5 instead of 0.15 | `divider_margin` at ss_hot (-8.4 % in the CI run of commit 19b1be3) | prescaler bisection at ss_hot, tt and ff_cold on a patched copy |
| `gain_sign` | the gain count taken as high tap minus low tap | `logic_bench_failures` (43 failures of 46, in 23 s) | `bench/logic` on a patched copy of commit 27c4e27 |

## Use

`signoff` is a tool this project needs: it runs every bench at the corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. The items still open are listed in `signoff/pending`, and `signoff run` ends with `SIGNOFF OPEN` while any of them fails.

Two commands do all the set-up on a fresh machine with the tools of the `chip` image:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, builds the netlists and the logic, runs the bench `loop` at tt through `signoff sim`, prints its figures and writes `doc/plots/lock_transient.png` |
| `make test` | the same set-up, then the unit tests (pytest, which also runs the Icarus benches) and `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

`signoff sim` exits with 1 when any row of its bench is missed or not measured, and `make loop` still draws the plot and then fails with that status. While `lock_flag_typical` stands pending (the bench `loop` prints no `full_lock_flag`), `make loop` therefore always ends in an error, with that row shown as not measured in the sim's table (`spec/table.md` in its run folder), and every other row of the bench judged as usual.

`python3 bench/measure BENCH CORNER` runs one bench outside signoff for design work, with a corner header copied from a `signoff sim` run into `build/header/`.
On a machine with fewer cores, `LISFRAC_LOOP_POOL` (1 to 4) sets how many ngspice runs the bench `loop` keeps in its pool beside the behavioural thread in design runs. CI never sets it, and the pool then holds four. Whatever the pools, every ngspice run of the benches waits for one of as many core slots as the machine has cores (lock files in `lisfrac-cores` under the temporary folder), so benches run side by side, and design runs in other work trees, share the cores.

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

The pump's charge bends at zero lag: near the static lag, where the settled loop works, its slope is 1.10 to 1.36 of code × iref/5 over the corners (bench `model`), where the plan's bandwidth budget allows 0.95 to 1.05. The loop model and the bandwidth rows take the measured gain, and the trim constant holds the bandwidth, so the loop's gain is controlled, but the pump row stays open. A code step at the gated switch still moves `vcn` by 22 to 33 mV, because `vcn` is both the output switches' rail and the dummy path's gate bias. Five attempts at the pump are recorded in the design failures. `lock` can't be sound within the 1.2 µs planned for the start-up run on transistors, because it needs 800 quiet cycles. The lowest varactor segment's wells swing to about -0.4 V, past the 0.3 V margin we keep from the n-well diode, and the tap that cures it costs the gain's flatness (the notes headed VCO). The crossing runs have not been repeated on the segmented varactor and the steered pump, except the bench `detector` at `ss_rc_low`, which gave 38.8 ps of static offset nominal and up to 70.2 ps over 20 mismatch samples at its estimated lowest q = 20 code of 67, past the 50 ps limit (Corner crossings). Each of these stands in `signoff/pending` with its figures, beside the parts not built yet: the logic's own start-up sequence in the whole transistor run and its lock flag, the flow, the bring-up code and the layout.
