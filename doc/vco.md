# VCO

The VCO is a complementary cross-coupled LC oscillator under a pfet top mirror. The coil is a pi model with a Q of 10, because the PDK has no inductor. Coarse tuning comes from a 4-bit binary bank of cap_mim_m3_1 units switched by nfets, and fine tuning from a segmented pfet_01v8 varactor whose gates sit on `vctrl`. Two self-biased squaring inverters give `clk` to the prescaler and the frequency counter and `clk_b` to the divide-by-2, whose output drives the LO buffer and the 200 fF mixer load.

## Varactor

Each tank node carries five varactor segments. A segment is a group of pfet_01v8 devices (L = 0.5 µm, W = 5 µm) with the gates on `vctrl`, the source and drain at vss, and the well coupled to the tank node through its own MIM capacitor. The well is held through its own 20 kΩ res_high_po at a tap of a resistor ladder inside the VCO, so the segment's capacitance rises from depletion to accumulation as `vctrl` passes its tap by about 0.2 V. A higher `vctrl` therefore lowers the frequency, and Kvco is negative as before.

| segment | ladder tap | well at tt (operating point) | devices a side | coupling MIM (µm) |
|---|---|---|---|---|
| 0 | 1/18 of vdd | 0.118 V | 9 | 21.0 × 21.0 |
| 1 | 4/18 of vdd | 0.417 V | 5 | 15.7 × 15.7 |
| 2 | 7/18 of vdd | 0.716 V | 6 | 17.2 × 17.2 |
| 3 | 10/18 of vdd | 1.014 V | 7 | 18.6 × 18.6 |
| 4 | 13/18 of vdd | 1.313 V | 8 | 19.9 × 19.9 |

The segments' curves overlap, so their sum gives a nearly constant gain from about 0.35 to 1.4 V. Segment 0 is heavier because nothing sits below it, and segment 4 is heavier to hold the gain up to 1.4 V. The ladder is 108 kΩ from vdd to an nfet on `en`, so the taps scale with the supply like the bias block's taps. The nfet and the resistors' end resistance lift the taps by 13 to 18 mV at tt (operating point of a design run). Each tap feeds the same segment on both sides, so the fundamental cancels at the tap.

Source and drain sit at vss, so the channel never inverts (the gate is always above its source). The curve of each segment therefore only rises with `vctrl`, and the VCO has no turnover anywhere between the rails. The previous varactor had its wells on `vctrl` and its gates at vss, and its accumulation side gave a positive slope below about 0.47 V at ff_cold.

The well of each segment is a tank-side node in this design. Its junction to the substrate is not in the pfet model, so the schematic carries it as an estimated load of 2 fF a device plus 3 fF of wire on every well node. The fixed tank capacitor C2 was reduced from 22.32 to 20.0 µm square to give back the capacitance that the new segments added.

## Well swing

Each well carries the tank's swing through its MIM, at about 0.9 of the tank's own swing, on top of its tap. The pfet model holds the p+ source and drain junctions to the well but not the n-well to p-substrate diode, so a simulation cannot show a well below vss forward-biasing into the substrate and loading the tank. The wire loads on the well nodes stand in for that junction's capacitance only. We want every well within 0.3 V of the rails, where the diode stays off.

The extremes below are the worst of both tank sides over bands 0, 8 and 15 at 0.05 V, the search tap and vdd - 0.05 V. Every extreme fell in band 15 at 0.05 V, where the swing is largest.

| segment | tt (V) | ss_hot (V) | ff_cold (V) |
|---|---|---|---|
| 0 | -0.41 to 0.65 | -0.36 to 0.54 | -0.43 to 0.77 |
| 1 | -0.13 to 0.95 | -0.10 to 0.82 | -0.14 to 1.10 |
| 2 | 0.16 to 1.26 | 0.18 to 1.11 | 0.16 to 1.42 |
| 3 | 0.45 to 1.56 | 0.46 to 1.39 | 0.47 to 1.74 |
| 4 | 0.74 to 1.87 | 0.74 to 1.68 | 0.78 to 2.06 |

Segment 0 goes past -0.3 V at every corner, and in band 8 at tt it still reaches -0.32 V at the search tap. This is short of the roughly 0.5 V at which the well diode conducts, but it leaves no margin, so the bound is not met yet. Raising segment 0's tap to 3/18 of vdd holds its wells above -0.25 V at every corner, but its curve then piles onto segment 1's and the gain spread over the lock span grows to 16 % at tt and 37 % at ss_hot, so that change is not in this schematic. Segment 4 rises up to 0.17 V above vdd at ff_cold, which only reverse-biases the well's junctions further.

These figures come from design runs of the bench's own deck with the well nodes added to its output, at each corner's header, and not from the bench itself.

## Tuning

We run every band at 0.4, 0.85 and 1.3 V of `vctrl`, and the middle band (8) also at 0.75 and 0.95 V. Bands 0, 8 and 15 also run at 0.05, 0.25, 0.55, 0.7, 1.0, 1.15 and 1.45 V and at vdd - 0.05 V, which is the whole span that the pump and the tap buffer can drive. A band step is 18.5 to 34.1 MHz at the VCO over the corners, and it is 0.38 to 0.47 V of `vctrl` in every band, because the gain grows with the band as the step does.

All figures below are from the schematic, with junction areas and estimated wire loads, in the runs `signoff sim signoff/lisfrac.toml vco --corner C` of the bench `vco` at each corner on commit e093105 (the bench's later change only clips a lock span that runs past the curve, which none of these runs did).

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest LO (MHz) | 850 or lower | 772.1 | 723.4 | 823.7 |
| highest LO (MHz) | 890 or higher | 991.9 | 940.4 | 1043.9 |
| least band overlap (% of step) | 20 or more | 111.2 | 96.4 | 126.4 |
| gain spread over the lock span (%) | | 4.4 | 8.3 | 4.8 |
| lowest `vctrl` down to which the slope stays negative (V) | | 0.05 | 0.05 | 0.05 |
| Kvco in band 8, 0.75 to 0.95 V (MHz/V) | | -61.0 | -55.6 | -65.5 |
| VCO power in band 8 at 0.85 V (mW) | | 3.98 | 3.07 | 5.08 |
| divide-by-2 and LO buffer power (mW) | | 0.13, 0.90 | 0.11, 0.86 | 0.15, 0.96 |
| largest `vctrl` ripple, peak to peak (mV) | | 98.0 | 77.5 | 110.2 |
| ripple rate over the VCO frequency | | 2.00 | 2.00 | 2.00 |

Local gain between adjacent dense levels, from the same runs (MHz/V, at the interval's midpoint):

| band | corner | 0.15 V | 0.33 V | 0.48 V | 0.63 V | 0.78 V | 0.93 V | 1.08 V | 1.23 V | 1.38 V | top |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | tt | -32.6 | -41.6 | -46.0 | -46.1 | -44.5 | -44.8 | -45.5 | -45.3 | -42.1 | -30.5 |
| 8 | tt | -43.6 | -54.6 | -61.1 | -63.5 | -61.6 | -60.9 | -61.3 | -60.6 | -55.0 | -40.4 |
| 15 | tt | -58.7 | -72.7 | -82.1 | -87.8 | -87.5 | -84.5 | -84.6 | -82.4 | -74.7 | -56.1 |
| 8 | ss_hot | -33.3 | -47.3 | -55.9 | -58.2 | -56.1 | -55.8 | -56.9 | -56.7 | -54.1 | -44.3 |
| 8 | ff_cold | -51.2 | -60.5 | -66.3 | -68.2 | -66.1 | -65.4 | -65.3 | -63.7 | -56.6 | -38.9 |

The top interval runs from 1.45 V to vdd - 0.05 V. From a 1 µs supply ramp (bench `startup` at tt, `signoff sim signoff/lisfrac.toml startup --corner tt`, schematic), the tank's swing settles within 2 % in 0.99 µs from the start of the ramp (1.05 µs at ss_hot; ff_cold not run). The well nodes were not probed; their RC of about 20 ns is an estimate, short against the ramp. The bench also writes the band table, the dense curves and a tuning plot into its run folder (`vco_bands.csv`, `vco_dense.csv`, `vco_tuning.png`). `make tuning-plot` runs every band at tt at 21 levels from 0.05 V to vdd - 0.05 V outside CI and draws `doc/plots/tuning_curves.png`, with the local gain beneath. In its run on the schematic above (1361 s on three processes), every one of the 320 intervals had a negative slope, from -23.9 to -88.6 MHz/V.

## Lock span and gain spread

The band search forces `vctrl` to the search tap (0.444 of vdd) and keeps the band whose frequency there lies within 0.6 band step of the target. The loop can therefore lock anywhere within 0.6 step of the search-tap frequency, and we take the lock span as the `vctrl` range over which the band lies within 0.75 band step either side of that frequency. The span is 1.5 band steps of `vctrl` wide, centred where the search tap puts the band, and it leaves a margin of 0.15 step at each end.

- The band step is the larger distance to a neighbouring band at the search tap, interpolated in the three-level table.
- The span ends are found on the dense curve of the band, by linear interpolation. A curve that turns over above the search tap fails the bench. A span that runs past the end of the curve is clipped there and flagged in the bench's log, because a band too narrow for its step is what the overlap row judges.
- The gain spread is the largest over the smallest magnitude of the local gains whose intervals have their midpoint inside the span, less one, in percent. The figure is the worst of bands 0, 8 and 15.
- The monotonic figure is the lowest level down to which every interval above it, up to vdd - 0.05 V, has a negative slope. A zero slope counts as the wrong sign. The figure is the highest of bands 0, 8 and 15.

In the runs above the lock span was 0.49 to 1.12 V at tt, 0.42 to 1.11 V at ss_hot and 0.55 to 1.13 V at ff_cold.

## Capacitance on `vctrl`

The gates load `vctrl` with their gate-to-well capacitance, since the wells are held at AC ground by the tank and the ladder at loop frequencies. We measured it with a small-signal AC run at 1 MHz, at the operating point of `lc_vco` alone (band 8, VCO not oscillating) and at each level, in design runs outside the bench. The oscillation's swing is not in these figures.

| corner | 0.05 V | 0.45 V | search tap | 1.15 V | vdd - 0.05 V |
|---|---|---|---|---|---|
| tt | 0.36 pF | 0.58 pF | 0.79 pF | 1.01 pF | 1.36 pF |
| ss_hot | 0.35 pF | 0.52 pF | 0.73 pF | 0.98 pF | 1.29 pF |
| ff_cold | 0.39 pF | 0.63 pF | 0.85 pF | 1.04 pF | 1.38 pF |

This is about twice the 0.23 to 0.75 pF of the previous varactor, because a constant gain over twice the span needs about twice the capacitance swing. The loop filter's R3-C3 pole must be set with it.

## Bench

The bench is a plain deck, one run per point. Each run holds the VCO, the divide-by-2 and the LO buffer with their real loads: copies of the clock-side transistors of the prescaler and the frequency counter on `clk`, an inverter on `lo_b` and the mixer's MIM on the LO. The band bits and the enable come through res_high_po from DC sources, as from a buffer's output.

`vctrl` comes from the real loop filter. With `force` high the filter's switches tie `vctrl`, the pump node and the C1 node to a tap source behind 2.5 squares of res_high_po, as in calibration, and these runs give the frequency and the power. With `force` low the filter holds `vctrl` on its own capacitors, as in lock, and these runs give the ripple. The tank starts from its operating point with a 40 mV kick. When the tank starts, its mean falls by about 0.1 V and drags the varactor wells and the band-switch nodes through their MIM, and their resistors take about 300 ns to bring them back. A first 15 ns run therefore gives the mean of each of those 18 nodes over three tank cycles from 11 ns, and the measured run starts each of them at twice its operating point less that mean. The first 14 ns are skipped. In band 8 at 0.40, 0.85 and 1.30 V the runs read within 165 ppm of a 1 µs run at every corner, where a start from the operating point read 212 to 1331 ppm low (`bench/vco_settled.py`, design runs of commit 0bf8a23, schematic). The check runs by hand and not in CI.

Each forced point must show a settled LO (its two half windows within 500 ppm of each other), two `clk_b` cycles for each LO cycle over the window, and an LO reaching within 10 % of each rail. A point that fails any check stops the bench.

The bench runs 83 points on three ngspice processes. In the runs above it took 359 s at tt, 280 s at ss_hot and 338 s at ff_cold, on a machine shared with other runs (load average about 14 on 8 cores).

## Ripple on `vctrl`

The tank's common mode swings at twice the VCO frequency and reaches `vctrl` through the varactors' gate-to-well capacitance, against C3 and the wiring. We take the ripple in bands 0, 8 and 15 at each control level, with the filter floating, and report the largest peak-to-peak swing within one VCO cycle. The ripple is now largest at 0.4 V.

| band, 0.4 / 0.85 / 1.3 V (mV) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 84 / 75 / 72 | 42 / 39 / 38 | 103 / 85 / 75 |
| 8 | 90 / 76 / 69 | 64 / 59 / 57 | 106 / 86 / 75 |
| 15 | 98 / 81 / 68 | 78 / 69 / 61 | 110 / 88 / 74 |

These come from the waveforms of the same sign-off runs. The measurement takes the drift of the floating `vctrl` out cycle by cycle.

The spur model of bench `model` leaves the ripple out, because it is locked to twice the carrier.

## Local capacitance at `vctrl`

The design review (R14) asked whether a capacitor at `vctrl` is worth adding, with R3 resized to keep the R3-C3 pole at 6 MHz. The study was made on the previous varactor, where about 0.47 pF loaded `vctrl` at twice the VCO frequency, and found that a capacitor buys little: the ripple is locked to the carrier at exactly twice its frequency, it puts no sideband at the comparison offset, and a capacitor large enough to matter lowers the bandwidth and the phase margin. The new varactor already puts 0.5 to 1.05 pF on `vctrl` over the lock span and has a smaller ripple, so no capacitor is added.
