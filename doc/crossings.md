# Corner crossings

The CI corners pair slow transistors with a low supply, heat and high passives (ss_hot), and fast transistors with a high supply, cold and low passives (ff_cold). The specification's ranges of 1.8 V ± 5 % and -40 to 85 °C also allow the crossings of those pairings. Before the corners count as closed, we ran the shortest bench of each block once at four crossings, outside CI. Every figure here comes from the schematic, with junction areas and estimated wire loads, in one run of `bench/crossings.py`, the command behind `make crossings`, at commit 97c6d4f. That design had the earlier varactor, with its wells on `vctrl`, and the source-switched pump, and its offset row is at code 175, not at the lowest q = 20 code. Only the bench `detector` at `ss_rc_low` has been run again since, on the steered pump with the sink drivers of commit 7167b15 (see Detector at ss_rc_low on the current pump). Every other figure here is of the design at commit 97c6d4f.

## Crossings

| crossing | transistors | supply | temperature | res and cap | coil_scale |
|---|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 °C | high | 1.03 |
| `ff_hot` | ff | 1.71 V | 85 °C | low | 0.97 |
| `ff_rc_high` | ff | 1.89 V | -40 °C | high | 0.97 |
| `ss_rc_low` | ss | 1.71 V | 85 °C | low | 1.03 |

The slow and fast crossings keep the passives and the coil of their CI corners. For the two passive crossings we chose the supply and temperature that hurt most:

- `ff_rc_high` stays at 1.89 V and -40 °C. The band overlap is the row where the MIM bank meets the pfet varactor, because the bank step grows with the MIM capacitance while the varactor's range is set by the transistors. In CI the least overlap and the smallest Kvco came at ff_cold (44.3 % and -53.2 MHz/V, against 56.1 % and -58.8 MHz/V at tt), so only the passives were changed.
- `ss_rc_low` stays at 1.71 V and 85 °C. Small capacitors raise the VCO's highest frequency while slow transistors at a low supply and heat should make the prescaler slowest, so we expected the least divider margin here. The bias loops had also started slowest at ss_hot in CI.

## Running

`bench/crossings.py` writes a header for each crossing in `build/work/crossings/header/`, laid out as signoff writes its own (the same models, mismatch switches off, `.option seed=1`, `.temp`, `vdd` and `coil_scale`). It reproduces the CI header of ss_hot line for line. In a design run `bench/measure` takes its header from `build/header/` by corner name and works in `build/work/<bench>/<corner>`, so the script sets the variables that signoff gives a command bench (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_CORNER`, `SIGNOFF_PROCESS`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_COIL_SCALE` and an empty `SIGNOFF_SEED`) and then calls the bench. The netlist holds every leaf cell of the library, and `HOME` points at a `.spiceinit` with signoff's ngspice settings.

Each crossing runs four benches in `build/work/crossings/<crossing>/<bench>/`:

- `vco` is the bench of the CI rows, with one ngspice at a time in place of three.
- `startup` is the deck `bench/startup.sp` behind the header and the netlist.
- `divider` is run as well, because the bench `vco` loads `clk` only with copies of the dividers' clock transistors and never checks a count.
- `detector` runs without mismatch samples.

Two benches run side by side, so never more than two ngspice run at once. The script writes `results.csv` (every row against its limit) and `times.csv` (each bench's wall time), and exits non-zero when a bench fails or a row is missed.

## Results

Every row is held to the specification's limit. The divider margin is the prescaler's highest passing rate over twice the highest LO, from the benches `divider` and `vco` of the same crossing. The divide-by-2 has no rate sweep here, but every forced point of the bench `vco` checks that it divides the VCO at that crossing.

| row | limit | ss_cold | ff_hot | ff_rc_high | ss_rc_low | run |
|---|---|---|---|---|---|---|
| lowest LO (`lo_low_edge`, MHz) | 850 or lower | 720.6 pass | 822.5 pass | 741.2 pass | 802.6 pass | `vco` |
| highest LO (`lo_high_edge`, MHz) | 890 or higher | 930.3 pass | 1030.2 pass | 948.5 pass | 1006.5 pass | `vco` |
| least band overlap (`band_overlap`, % of step) | 20 or more | 39.5 pass | 76.3 pass | 30.1 pass | 77.7 pass | `vco` |
| static phase offset at code 175, worst of 0.4, 0.85 and 1.3 V (ps) | 50 or less | 14.6 pass | 13.9 pass | 9.5 pass | 29.1 pass | `detector` |
| `wide` at 1.5 ns lead and lag, and at 0.3 ns | 1, 1 and 0 | 1, 1, 0 pass | 1, 1, 0 pass | 1, 1, 0 pass | 1, 1, 0 pass | `detector` |
| within 2 % from the start of a 1 µs supply ramp: `iref`, `vbp`, `vcn`, dump amplifier, VCO swing, `vforce` (µs) | 2 or less each | 1.25, 1.47, 1.46, 1.42, 1.00, 1.40 pass | 1.00, 1.21, 1.22, 1.16, 1.00, 1.07 pass | 1.07, 1.22, 1.25, 1.28, 0.99, 1.30 pass | 1.07, 1.31, 1.32, 1.24, 1.00, 1.13 pass | `startup` |
| miscounted divider periods, wrong counter reads | 0 and 0 | 0, 0 pass | 0, 0 pass | 0, 0 pass | 0, 0 pass | `divider` |
| prescaler rate over twice the highest LO (`divider_margin`, %) | 10 or more | 53.8 pass | 93.2 pass | 147.5 pass | 57.3 pass | `divider` and `vco` |

Figures printed beside the rows, from the same runs:

| figure | ss_cold | ff_hot | ff_rc_high | ss_rc_low | run |
|---|---|---|---|---|---|
| Kvco in band 8, 0.75 to 0.95 V (MHz/V) | -53.4 | -65.3 | -50.1 | -64.3 | `vco` |
| VCO power in band 8 at 0.85 V (mW) | 2.63 | 4.15 | 4.24 | 3.55 | `vco` |
| largest `vctrl` ripple, peak to peak (mV) | 109.9 | 141.0 | 146.6 | 139.3 | `vco` |
| `iref` at the operating point (µA) | 17.5 | 21.9 | 19.2 | 22.2 | `startup` |
| VCO tank swing, rms (V) | 0.51 | 0.70 | 0.69 | 0.69 | `startup` |
| prescaler and frequency counter highest rate (MHz) | 2861, 2963 | 3981, 3981 | 4694, 4694 | 3166, 3064 | `divider` |
| charge after a 3 ns lag, q = 20 (pC) | -1.63 | -2.04 | -1.84 | -2.11 | `detector` |
| detector and pump power at code 175 (mW) | 1.32 | 1.70 | 1.67 | 1.74 | `detector` |

We note the following about these runs:

- `ff_rc_high` gave the least band overlap of any corner so far (30.1 % against 44.3 % at ff_cold), with the smallest Kvco (-50.1 MHz/V), as expected when the MIM step grows against a fast varactor. It passes with 10 points to spare.
- The static phase offset is largest at `ss_rc_low` (29.1 ps at 1.3 V on `cp`, against 19.4 ps at ss_hot in CI). At tt the 20 mismatch samples of CI moved the worst offset from 8.2 to 23.2 ps. No mismatch run was made at a crossing, so the offset at `ss_rc_low` with mismatch is not known.
- The start-up is slowest at `ss_cold` (1.47 µs for `vbp`, against 1.40 µs at ss_hot), where `iref` is lowest. At `ss_rc_low` the low resistors raise `iref` to 22.2 µA, so its start-up came faster than at ss_hot, not slower as we had expected.
- The prescaler is slowest at `ss_cold` (2861 MHz), not at `ss_rc_low`, so the least divider margin is 53.8 % at `ss_cold`.
- The lowest LO is nearest its limit at `ff_hot` (822.5 MHz, 27.5 MHz below 850).

The benches `loop`, `model` and the noise benches were not run at the crossings, and neither were the detector's mismatch samples or a rate sweep of the divide-by-2.

## Detector at ss_rc_low on the current pump

We ran the bench `detector` at `ss_rc_low` on the pump of commit 7167b15, at commit 70ec522 with `bench/crossings.py` (schematic): the nominal run with `--crossing ss_rc_low --bench detector` (one ngspice at a time, 8.3 minutes) and 20 mismatch samples with `--samples 20` added, seeded 1 to 20 as signoff seeds its own (eight at a time, about 10 minutes). It drives `div` as lisfrac does and reads the offset at the block's ports. The crossing has no replay of the logic's calibration, so the offset runs at code 67: the logic's code follows its gain count and nothing of the pump, and ss_hot's lowest q = 20 code of 74, scaled by the band-8 Kvco at ss_hot and `ss_rc_low` at commit 97c6d4f (-58.6 and -64.3 MHz/V), gives 67. A lower code means less pump current for the same fixed charge, so it is the harder case.

| row | limit | `ss_rc_low` |
|---|---|---|
| static phase offset at code 67, worst of 0.4, 0.85 and 1.3 V, nominal (ps) | 50 or less | 38.8 pass (38.6, 38.8 and 10.1) |
| the same over 20 mismatch samples (ps) | 50 or less | 18.8 to 70.2, miss (8 samples over 50) |
| `wide` at 1.5 ns lead and lag, and at 0.3 ns | 1, 1 and 0 | 1, 1, 0 pass |
| bias moved by the code step at q = 4 and q = 20 (mV) | 10 or less | 39.4, 45.2 miss |
| static offset at code 175 (ps) | | 35.3 |
| charge after a 3 ns lag, q = 20 (pC) | | -1.41 |
| fixed charge at zero lag, code 30 (fC) | | -9.48 |
| detector and pump power at code 175 (mW) | | 2.39 |
| pump LSB, iref/5 (µA) | | 4.44 |

The worst samples are worst at 0.4 and 0.85 V on `cp` (70.2 and 69.3 ps in sample 18, against 44.8 ps at 1.3 V), as the nominal run is. The nominal offset here is about three times ss_hot's (12.7 ps at code 74 in the CI run of commit 35d792c), and the mismatch spread about the same (ss_hot's 20 samples: 7.3 to 45.5 ps in that run), so the miss comes from the nominal offset at the crossing. Its fixed charge at zero lag at code 30 is -9.48 fC, against -6.05 fC at ss_hot (bench `detector` in the CI run of commit 70ec522), and the low resistors' larger pump LSB (4.44 against 3.34 µA) does not make up for it at code 67; we have not traced the fixed charge further. The offset at `ss_rc_low` stays open under `crossings` in the pending list with these figures, beside the code steps, which miss at every corner.

## Wall time

That run took 76 minutes from start to end, two benches at a time, while other simulations shared the machine. Minutes of each bench, from `times.csv`:

| bench | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| `startup` | 13.7 | 15.0 | 14.5 | 11.5 |
| `vco` (one ngspice) | 7.3 | 7.6 | 7.8 | 7.1 |
| `divider` | 11.6 | 12.2 | 11.1 | 10.3 |
| `detector` (no mismatch samples) | 2.9 | 2.9 | 2.8 | 2.3 |
