# VCO

The VCO is a complementary cross-coupled LC oscillator under a pfet top mirror. The coil is a pi model with a Q of 10, because the PDK has no inductor. Coarse tuning comes from a 4-bit binary bank of cap_mim_m3_1 units switched by nfets, and fine tuning from a pair of pfet_01v8 varactors. Each varactor gate is coupled to the tank through MIM and held at vss through res_high_po, and the wells sit on `vctrl`, so a higher `vctrl` lowers the frequency and Kvco is negative. Two self-biased squaring inverters give `clk` to the prescaler and the frequency counter and `clk_b` to the divide-by-2, whose output drives the LO buffer and the 200 fF mixer load.

## Tuning

We run every band at 0.4, 0.85 and 1.3 V of `vctrl`, and the middle band (8) also at 0.75 and 0.95 V for Kvco. At tt the band step grows from 18.5 to 32.7 MHz at the VCO from band 0 to band 15, and a band spans 31.7 to 51.9 MHz over the control range, so adjacent bands overlap.

All figures below are from the schematic, with junction areas and estimated wire loads, in the runs `signoff sim signoff/lisfrac.toml vco --corner C` of the bench `vco` at each corner.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest LO (MHz) | 850 or lower | 769.8 | 716.8 | 826.0 |
| highest LO (MHz) | 890 or higher | 975.6 | 919.8 | 1031.8 |
| least band overlap (% of step) | 20 or more | 56.1 | 48.2 | 44.3 |
| Kvco in band 8, 0.75 to 0.95 V (MHz/V) | | -58.8 | -58.6 | -53.2 |
| VCO power in band 8 at 0.85 V (mW) | | 3.95 | 3.03 | 5.05 |
| divide-by-2 and LO buffer power (mW) | | 0.13, 0.91 | 0.11, 0.83 | 0.15, 0.96 |
| largest `vctrl` ripple, peak to peak (mV) | | 149.8 | 118.0 | 172.6 |
| ripple rate over the VCO frequency | | 2.00 | 2.00 | 2.00 |

The bench also writes the band table and the tuning-curve plot into its run folder (`vco_bands.csv`, `vco_tuning.png`).

## Bench

The bench is a plain deck, one run per point. Each run holds the VCO, the divide-by-2 and the LO buffer with their real loads: copies of the clock-side transistors of the prescaler and the frequency counter on `clk`, an inverter on `lo_b` and the mixer's MIM on the LO. The band bits and the enable come through res_high_po from DC sources, as from a buffer's output.

`vctrl` comes from the real loop filter. With `force` high the filter's switches tie `vctrl`, the pump node and the C1 node to a tap source behind 2.5 squares of res_high_po, as in calibration, and these runs give the frequency and the power. With `force` low the filter holds `vctrl` on its own capacitors, as in lock, and these runs give the ripple. The tank starts from its operating point with a 40 mV kick, and the first 14 ns are skipped.

Each forced point must show a settled LO (its two half windows within 500 ppm of each other), two `clk_b` cycles for each LO cycle over the window, and an LO reaching within 10 % of each rail. A point that fails any check stops the bench.

The bench runs 59 points on three ngspice processes. In the runs above it took 125 s at tt, 132 s at ss_hot and 159 s at ff_cold.

## Ripple on `vctrl`

The tank's common mode swings at twice the VCO frequency and reaches `vctrl` through the varactors' gate-to-well capacitance, against C3, the wells' junctions and the wiring. We take the ripple in bands 0, 8 and 15 at each control level, with the filter floating, and report the largest peak-to-peak swing within one VCO cycle. In every run the ripple is largest at 0.85 V, where the varactors' C-V curve is steepest.

| band, 0.4 / 0.85 / 1.3 V (mV) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 53 / 133 / 84 | 34 / 57 / 41 | 48 / 165 / 112 |
| 8 | 46 / 143 / 81 | 55 / 96 / 65 | 67 / 168 / 115 |
| 15 | 39 / 150 / 81 | 59 / 118 / 66 | 88 / 173 / 117 |

These come from the same sign-off runs. With the filter floating, `vctrl` also drifts by up to 40 mV within the run, because the start-up moves charge through the wells. The measurement takes that drift out cycle by cycle.

The spur model of bench `model` leaves the ripple out, because it is locked to twice the carrier (below).

## Local capacitance at the wells

The design review (R14) asks whether a capacitor at the varactor wells is worth adding, with R3 resized to keep the R3-C3 pole at 6 MHz. We added a MIM capacitor at `vctrl` in a design run of the bench deck at tt, with the sign-off ngspice settings, in bands 0, 8 and 15. The ripple falls as 0.47 pF / (0.47 pF + C), so about 0.47 pF already loads `vctrl` at twice the VCO frequency. R3, the loop's bandwidth and phase margin, |Z| at 5 MHz and the jitter from R3 come from a continuous-time estimate of the loop with the landed filter values (R1 36.6 kΩ, C1 54.5 pF, C2 2.2 pF, R3 47.6 kΩ, C3 0.56 pF with the varactors), scaled to 480 kHz of bandwidth. They are not a simulation of the sampled loop.

| added C (pF) | MIM area (µm²) | R3 (kΩ) | ripple, band 8 at 0.85 V (mV) | bandwidth | phase margin | \|Z\| at 5 MHz | jitter from R3 (ps rms) |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 47.6 | 143 | 480 kHz | 59.9° | 8.75 kΩ | 0.30 |
| 0.5 | 250 | 25.1 | 69 | -2.3 % | -2.2° | -1.1 dB | 0.22 |
| 1 | 500 | 17.1 | 46 | -4.4 % | -4.2° | -2.1 dB | 0.18 |
| 2 | 1000 | 10.4 | 27 | -8.5 % | -7.7° | -3.7 dB | 0.14 |
| 4 | 2000 | 5.8 | 15 | -16 % | -13.3° | -6.4 dB | 0.10 |

In the forced runs of that design run, going from no capacitor to 4 pF moved the VCO by -0.11 MHz in band 15 at 0.4 V, -0.18 MHz in band 8 at 0.85 V and -0.62 MHz in band 0 at 1.3 V. These shifts are well under a band step.

We do not add the capacitor now, for these reasons:

- The ripple is locked to the carrier at exactly twice its frequency in every run. It puts no sideband at the 5 MHz comparison offset nor anywhere in the 10 kHz to 50 MHz jitter band. Its first-order effect is a static shift of at most 0.6 MHz, which the tuning curves and Kvco above already contain.
- The spur gain from the capacitor comes from the lower |Z| at 5 MHz, which is the filter's own attenuation and not the ripple. That choice belongs with the loop filter and the spur model, beside the higher zero that the settling runs call for.
- The cost is in the loop. A capacitor large enough to matter is no longer small against C2, so it lowers the bandwidth and the phase margin that the model's rows will hold, and every one of those rows is still open.
- Jitter from R3 falls by 0.12 ps at 1 pF. In the 1.5 ps budget that is under 0.02 ps.
- The area is not the obstacle. Even 4 pF is under a tenth of C1's 27 000 µm².

If the spur model shows that the AM-to-PM term matters, the size to take is 1 pF (22 µm square) with R3 at 17.1 kΩ. That divides the ripple by three for about 4° of phase margin.
