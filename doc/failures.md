# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Oscillator path

- **Non-monotonic tuning, partly positive Kvco.** With the varactor gate tied to the tank (common mode near 0.6 V) the pfet sat at the bottom of its C-V curve. The gate is now coupled through MIM and held at vss by res_high_po.
- **No oscillation with a regular-Vt pair.** The complementary pair under a top mirror had no headroom (0.46 mA). The pair and the mirror are lvt devices.
- **0.16 V swing at ss_hot in band 0.** The top mirror was in triode with 0.25 V across it. The pair is 32/64 um and the mirror is made of 8 um units.
- **Lowest LO of 852 MHz at ff_cold.** The tank moves -6.9 % and +7.2 % over the corners, more than the planned 5.5 %. The bank spans 1.54 to 1.95 GHz at tt.
- **Frequency drifting inside the measurement window.** The varactor gate bias (80 ns) and the bank bias (30 ns) were slow RCs. The gate resistor is 3.7 kOhm and every bank unit has its own bias resistor.
- **Time step stalled at start.** A 0.4 V differential initial condition put 73 mA in the coil. Benches and the loop start the tank from its operating point with a 40 mV kick.
- **Divide-by-2 miscounted at ss, 1.71 V, -40 C.** `clk_b` swung only 0.6 to 1.7 V. The squarer has a third stage and a 6 um header.
- **LO buffer rise of 177 ps against a 112 ps fall.** The pfets are now 4, 10 and 24 um.
- **VCO load underestimated.** Inverter stand-ins for the clocked inputs were too light. The bench copies the clock-side transistors of the prescaler and the counter.

- **Ripple harmonic lost on one disturbed cycle.** The crossing hysteresis was a quarter of the largest cycle's swing, so one large cycle hid the normal ripple. It is now a quarter of the median cycle's swing.
- **Floating `vctrl` drift read as ripple.** With the filter floating, `vctrl` drifts by up to 40 mV in a run of the bench `vco` (schematic) as the start-up moves charge through the wells. Each cycle's swing is taken after removing the line through its end values.
- **Design runs 2 MHz low at the top LO against sign-off.** A design run of the bench `vco` at tt (schematic) gave 973.4 MHz against 975.6 MHz under `signoff sim`. Design runs read no `.spiceinit`, so ngspice ran without the HSPICE compatibility mode that signoff sets. Design runs now get the same settings.

- **Varactor turned over inside the control range.** With the wells on `vctrl` and the gates held at vss, the pfet's accumulation side gives a rising capacitance at low `vctrl`, so the tuning curve peaked near 0.4 V at tt and between 0.4 and 0.55 V at ff_cold (tank fit of bench `model` over 0.05 V to vdd - 0.05 V, schematic). Any gate level between the rails leaves that turnover in range. The gates are now on `vctrl` with source and drain at vss, and the wells sit on supply taps through their MIM, so each segment only goes from depletion to accumulation as `vctrl` rises.
- **First varactor segments pulled the bank down 5 %.** The segments' MIM, junctions and well loads add fixed tank capacitance, and band 8 came to 1647 MHz at 0.8 V where 1730 MHz was wanted (design sweep of band 8 at tt, schematic). The fixed tank MIM went from 22.32 to 20.0 um square.
- **Gain drooped at the top of the span.** With segment weights of 9, 6, 6, 6 and 7 devices the band-8 gain at tt fell from -55.5 MHz/V at 0.5 V to -44.7 MHz/V at 1.25 to 1.4 V (design sweeps, schematic). Weights of 9, 5, 6, 7 and 8 give -57.4 to -63.3 MHz/V over 0.35 to 1.4 V.
- **Fault copy read as not measured.** On the copy with the bank's weight-8 pair drawn with ten units, the VCO bench stopped where a band's lock span ran past the end of its curve, so `band_overlap` was never judged. The lock span is now cut at the curve's end and flagged, and the fault fails `band_overlap` at -31.1 % at tt.

- **VCO block runs read low from the operating point.** The tank's first step drags the wells and band-switch nodes through their MIM, and the 34 ns runs read 1111 to 1331 ppm low at tt, 884 to 995 at ss_hot and 212 to 342 at ff_cold in band 8 against 1 µs runs (`bench/vco_settled.py`, schematic). A well compensation from a 5 ns first run with its window from 2 ns still read 684 to 822 ppm low at ss_hot, where the tank's mean settles only after several nanoseconds, and starting the tank and `top` at their running means with the wells at the operating point read 256 to 289 ppm high at ff_cold. The VCO deck now runs 15 ns first and starts each of the 18 slow nodes at twice its operating point less its mean over three tank cycles from 11 ns, which reads within 165 ppm at every corner (design runs of commit 0bf8a23).
- **Well compensation missed in the loop's preset deck.** Under `uic` with the filter floating, a 5 ns first run read 1360 ppm low and a 12 ns one 640 ppm high, because the dip of `vctrl` was compensated as well (design runs at tt, band 8, schematic). The preset deck starts the tank, the coil's inner node and `top` at their running means from a 12 ns first run instead, which read 23 ppm low against a 1 µs run.

## Gated detector

- **Change rose again after its reset.** The reset reached only the output gate, and the weak keeper could not restore the slave during the short pulse. The reset now pulls the latch storage nodes.
- **Array current 9 % below the reference.** The code switches dropped 7 mV under sources with 0.17 V of overdrive. The reference diodes have the same switch in series.
- **Dump node 29 mV below cp.** A single-stage amplifier could not supply the up and down current difference. A class-A second stage with Miller compensation was added.
- **18 ps of offset from skewed phases.** `up_b` and `dn_b` reached the pump 20 ps before `up` and `dn`. The PFD output stage has a cross-coupled pair and was resized, leaving under 9 ps of skew.
- **No PFD pulses.** The cross-coupled pair, reached through the pass gate, held the flop's NOR latch. Two buffer inverters now sit between them.
- **Charge per comparison moved 5 to 10 fC with the time step.** The detector bench runs at reltol 1e-4, checked against a 5 ps fixed step.
- **41 ps offset in one mismatch sample.** The dump amplifier's native pair (5/0.9) left dump 20 mV below cp. The pair is 8 x (5/0.9) and the mirror 4/4.
- **`wide` low at a 1.5 ns lead at ss_hot.** t_win was 1.75 ns. The RC resistor went from 16 to 8 um.
- **Change stalled at 0.7 V when it opened during a div pulse.** The master of the clearing flop fought its reset pull-down. Its data is now q1 and the master pull-down is gone.
- **Steered pump behind fixed cascodes.** A first current-steering pump with its output switches behind fixed-gate cascodes let the idle side's source node drift by about 0.5 V, which gave 55 to 128 ps of offset and 0.58 of the code (design runs of the detector on the loop filter and bias block at tt, schematic). The output now meets `cp` and `dump` through saturated switch pairs whose gates swing between a rail and a bias.
- **Fixed charge from slow switch gates.** Slow nfet gate drivers left +115 fC a comparison until the pull-up was strengthened (same design runs).
- **Delivered fraction 0.90 to 0.94 at code 175 and 1.07 at code 30 (open).** The output switches' source nodes follow `cp` by about a fifth of its step during a pulse, so the selected units' drain capacitance takes part of the current and returns it to `dump`. Longer switches raised the gain only at tt: L = 0.18 um gave 1.03 there but +47 fC at ff_cold, about 53 ps of offset (design runs, schematic). The row `pump_delivered_fraction` stays open.
- **Code step still moves `vcn` by 22 to 31 mV (open).** `vcn` is both the switch rail and the dummy path's gate bias, so a code step moves it for up to 73 ns (bench `detector`, schematic, every corner). It was 180 mV with the source-switched pump.
- **Third attempt: cascoded units, code step met, offset and fraction not (open).** Every unit got its own cascode, the reference diodes were cascoded to the units' drain voltage, the switch rail was split from a quiet cascode bias `vcn`, the code inverters were scaled with their bit (the pfet switches of bit 7 had turned on 2 ns after their dummy switches turned off, which kicked `vbp`), and the output pairs and their drivers were made faster. In `signoff sim` of the bench `detector` at the three corners (schematic, not committed) the code step moved the bias by 4.9 to 9.3 mV at q = 4 and 4.0 to 7.2 mV at q = 20, and the delivered fraction was 0.996 to 1.001 at code 30, but 0.934 to 0.944 at code 175, and the static offset was 80.9 ps at ss_hot. The faster drivers traded the code-175 fraction for fixed charge (up to -71 fC a comparison in design runs of the bench's `fraction` case at tt, schematic), and the raised switch rail moved the offset by about 30 ps. The remaining deficit at code 175 is the output pairs' finite gain against the step of `cp` during a pulse. The pump is unchanged, and `pump_delivered_fraction`, `pump_code_step_q4` and `pump_code_step_q20` stay open after three attempts.
- **Fourth attempt: the third's array with the committed rail, drivers tuned (open).** The cascoded array, the scaled code inverters and the quiet cascode bias (`Ccbc` 7 pF) were kept, with the switch rail back at its committed level. Two driver sets went through `signoff sim` of the bench `detector` at the three corners (schematic, no mismatch samples, not committed). The first (the pfet dump-side pull-up at W = 4, the nfet lvt pull-up at 4.5) gave code steps of 1.9 to 3.7 mV, fractions of 1.035 to 1.055 at code 30 and 0.914 to 0.955 at code 175, and 22.0, 26.6 and 40.5 ps of static offset at tt, ss_hot and ff_cold. The second (every driver fast, pairs at L = 0.21) gave 1.002 to 1.007 at code 30 but 0.931 to 0.941 at code 175, and 20.1, 39.6 and 27.6 ps. Probe runs at tt (design runs of a copy of the detector deck, schematic) show why the fraction at the loop's codes is worse than the bench's 0.5 ns case: each half delivers about 53 ps more effective width in a long pulse than in the 0.3 ns reset pulse, a fixed charge per comparison, so at code 20 the first set gave 1.27 at 0.1 ns and 1.12 at 0.25 ns. Driver changes move both codes together; the loss of about 9 % at code 175 is the output pairs' finite gain against the step of `cp`, and the corner spread of the offset follows the pfet half's charge in the reset pulse. The start-up of the first set at tt took 1.96 us for `vcn` against the 2 us row (`signoff sim` of the bench `startup` at tt, schematic), because the 7 pF bias charges from 8 uA. Neither set holds the offset margin and the fraction together, so the pump is unchanged. The next attempt should start from the second set with more start-up current on `vcn`, and judge every variant at 0.1 ns lags too.
- **Fifth attempt: faster sink gate drivers, bend gone, offset lost (open).** Probe runs of the detector's product deck at tt (design runs, schematic, `cp` at 0.85 V, nine comparisons from -0.5 to +0.5 ns, 24 cycles apart) showed that at zero lag the sink half turns on about 100 ps after the source half, because `gn_dump` falls slowly through its weak pull-down (1.13 to 0.31 V in about 250 ps). The overshoot of `gn_cp` comes at turn-off, not turn-on: it reaches 1.22 V against `vcn` at 1.13 V when `dn_b` rises, and the sink current spikes to 1.35 mA. On the committed pump the slope within 25 ps of the static lag was 1.21 of code x iref/5 at code 175 and 1.16 at code 24, with 1.25 and 1.03 below and above zero lag at code 175 and 1.47 and 1.15 at code 24. Pull-downs of W 1, L 0.15 and lvt pull-ups of W 2 on the sink drivers straightened the slopes to 0.92 and 0.94 at code 175 and 0.94 and 0.99 at code 24, but the charge at zero lag rose to +148 and +14.5 fC, so the static lag went to -200 and -136 ps and the variant was not taken. At code 175 long pulses deliver 0.89 of the code against 1.01 to 1.05 at code 24. About 0.06 of that is DC (the units give 0.94 of the LSB, and the sink's switch node idles at 0.23 V against 0.37 V at code 24); the rest was not traced. Only tt was run. The next attempt should keep the sink's faster turn-on and restore the balance of the two halves' charge in the reset pulse (the source half's drivers, or a matched delay), judging the offset first.
- **Static offset over mismatch missed at ss_hot with `div` driven as lisfrac drives it.** The offset row drew its 20 samples at tt alone, and the bench drove `div` through 300 Ω with no wire load, where lisfrac drives it from the counters' output inverter (pfet W 4, nfet W 2) with their own 5 fF and 10 fF of wire. The bench now drives and loads `div` that way and reads the offset at the block's ports at q = 20 spacing. At ss_hot it gave 46.0, 41.5 and 26.2 ps at 0.4, 0.85 and 1.3 V at code 75 (design run of `signoff sim` of the bench `detector`, commit 2dfc21f, schematic), 7 ps more than at the PFD's inputs, and one mismatch sample gave 67.0 ps. Most of it is the pump's: at zero lag at the PFD's inputs a comparison leaves -10.2 fC, because the sink half turns on about 75 ps after the source half and then tails for about 250 ps after the reset, with a spike to twice its current as `dn_b` kicks `gn_cp` above `vcn` through the pull-up's gate capacitance (probe run at ss_hot, below). Probe runs of a copy of the product deck (design runs, schematic, comparisons 40 ns apart, `cp` at 0.4 V, codes 79, 75 and 82) gave 8.4, 46.4 and -5.5 ps at tt, ss_hot and ff_cold. The three attempts below change the sink's gate drivers (`Mgnc_p`, `Mgnc_n` and their dump-side copies) in the same probe runs.
- **First attempt at the offset: smaller sink pull-ups (not taken).** W 3.5 in place of 4 moved every corner by 20 to 30 ps together: 16.4 and -0.7 ps at ss_hot (0.4 and 1.3 V), -18.0 at tt and -26.6 at ff_cold. The 43 ps between ss_hot and ff_cold stayed, which leaves no room for the mismatch spread, so it was not taken.
- **Second attempt at the offset: fast sink pull-downs with larger pull-ups (not taken).** Pull-downs of L 0.15 at W 0.42, 1 and 2 in place of W 0.42, L 0.5 end the sink with the reset. They gave 26.1 and -13.4, -1.3 and -25.1, and -19.7 and -34.9 ps at ss_hot and ff_cold, so the spread between the corners fell from 52 to 39.5, 24 and 15 ps, and tt went to -37.8 ps at W 2. Pull-ups of W 5 with the W 2 pull-downs centred them: 19.6 and 6.3 ps at ss_hot (0.4 and 1.3 V), -3.8 and -1.9 at tt and -5.9 and 7.0 at ff_cold. With pull-ups of W 4.75, five mismatch samples at ss_hot (design run of `signoff sim`, schematic, bench of commit 6c0c293) gave 16.9 to 54.7 ps, worst at 0.85 V. The input buffers moved the offset by -7 to +12 ps of that, and the PFD and pump did the rest, so it was not taken.
- **Third attempt at the offset: fast sink pull-downs, pull-ups of W 4.5 (taken).** The sink's pull-downs are W 2, L 0.15 and its lvt pull-ups W 4.5, L 0.35, on both the `cp` and the dump side. Over 20 mismatch samples (design runs of `signoff sim` of the bench `detector` at commit 7167b15, schematic) the offset was 7.4 to 45.7 ps at ss_hot, worst at 0.85 V in one sample, with -37.4 ps the worst of the other sign, at 1.3 V. At ff_cold it was 6.4 to 27.4 ps, worst at 0.4 V. At tt only 8 of the 20 samples were run (1 to 6, 19 and 20), which gave 5.7 to 29.9 ps. Nominal, the offset was 18.5, 12.4 and 18.7 ps at tt, ss_hot and ff_cold. The bench's other rows held at every corner (the `wide` flags, the 3 ns lag's charge and dump settling, and 2.30, 1.81 and 2.98 mW), and so did the start-up rows (bench `startup`, `vcn` within 1.74 us at ss_hot). The code steps grew to 28.7 to 31.5 mV at q = 4 and 32.9 to 36.8 mV at q = 20, two rows that were open before. At code 175, above every code the logic picks, the offset went to -62.7, -51.3 and -56.2 ps, because the source's charge in the reset pulse now grows faster with the code than the sink's. At ss_hot the fraction at ±0.5 ns went from 1.074 to 1.090 at code 30 and from 0.954 to 0.979 at code 175, and the static lag at code 75 from 46.0 to 12.4 ps, so the pump's gain at lock must be measured again by the bench `model`.
- **Offset samples at whole q = 20 periods cost too much CPU.** With three comparisons 200 ns apart a mismatch sample took 6.0 CPU minutes at ss_hot and 7.2 at ff_cold (design runs of commit 7167b15 on a loaded machine). The 60 samples of CI come before the loop bench in the run order, so in the CI run of commit 59e6f96 (comparisons 100 ns apart after a probe run 40 ns apart, 5.1 CPU minutes a sample at tt) the loop had not started after 35 minutes, and that run was stopped. A tail cure, comparisons 40 ns apart with the last one's charge over the rest of its period added to each, read 0.5 to 3.1 ps low on the two worst ss_hot samples, and plain comparisons 40 ns apart read 2 to 4 ps low on four samples, because the bias has not settled from the comparison before, so neither was taken. The probe run's comparisons now come 20 ns apart and the offset's three comparisons 100 ns apart, which read within 1.5 ps of whole periods on the two samples (the worst level 1.0 ps lower) for 3.0 CPU minutes a sample (design runs of the bench of commit 4fb3106, schematic).
- **A comparison before the first one at ss_hot, from the Change flop's start.** With the sink drivers of commit 7167b15, bench `model`'s compliance run at 0.2 V at ss_hot found `cp` 14.5 mV low at its first comparison (the spec stage of the CI run of commit 408edb2), and the bench failed. Change rose 0.5 ns into the run and let the first reference and divider edges through, because the decks gave the flop's slave an initial level but left its master's storage node `am1` to the operating point, which settled it high. The detector decks now start `am1` low, as `arm` is. The compliance levels then opened at 0.1000, 0.2000, 0.3000 and 0.4000 V (design run at ss_hot on that CI run's header, schematic).

## Bias start-up

- **Pump bias stuck with `vbp` at the supply (design review, R11).** `vbp` comes from the diode Mpd through the cascode Mnmc, whose gate `vcn` is made by Mpb from `vbp`. With `vbp` at the supply and `vcn` low nothing conducts, and an operating point finds only the good state. In design runs of the schematic pump and bias at tt, from a 1 us ramp of every supply and enable with `cp` held at 0.9 V and `uic`, `vbp` ended at 1.785 V and `vcn` at 0.129 V after 4 us (the operating point is 0.548 V and 1.122 V). The pump now has a start-up: Mkp, one array unit on `vbp`, against Mkn, 3 uA from `iref`, makes `bias_ok`, and while it is low Mkick pulls `vbp` down with 85 to 190 uA. At the operating point `bias_ok` sits near the supply and Mkick leaks under 3 pA, so the operating point and the code-27 currents are unchanged to six digits. The same ramp now ends at 0.548 V and 1.122 V, with both nodes within 2 % by 1.26 us at tt, 1.40 us at ss_hot and 1.15 us at ff_cold. Released from the stuck state at full supply they settle in 0.22 to 0.39 us. The bench `startup` covers it at every corner. Run at tt with the pump as it was, the same bench reports `vbp`, `vcn` and `dump` never settling (2.5 us, the end of the run).
- **VCO idle through most of the start-up run.** The tank is symmetric and ngspice devices are silent, so the oscillation grew only from rounding error and began anywhere from 0.8 to 1.35 us, depending on the time step. The bench `startup` injects a seeded random current of about the tank's thermal noise (1 uA rms held for 100 ps), and the swing then follows the supply.

## Loop filter and bias

- **Beta multiplier biased wrongly, Iref loop at the rail.** pfet_01v8 with L of 0.35 um or more has a threshold near 1 V in the kit's models. Every analog pfet in the bias is now pfet_01v8_lvt.
- **Netlist refused with "device already exists".** ngspice names are case-insensitive, so the inverter `MEn` and the ladder switch `MEN` clashed. The switch was renamed `MLS`.
- **Low tap 21 mV off in the first buffer.** The mirror drain voltages of the simple differential stage differ. Wide lvt mirrors now have their diode node near the tap each half serves, with longer input and mirror L.
- **Taps 3 to 9 mV off with both buffer halves on.** The half outside its input range kept a few uA of imbalance. The tap decoder now turns on one half only.
- **Iref amplifier offset of 6 mV.** DIBL in the L = 0.5 input pair. The pair is now L = 4 with a wide load.
- **Force settling of 1.10 us at ss_hot.** Too little gm and slew with a 120 uA tail. The tail is 150 uA and the input pair's W/L doubled.
- **Force settling of 1.22 us at ss, -40 C, 1.71 V, res and cap high.** The standard pfet switch on C1 barely conducted at 1.19 V. The filter switches use lvt pfets.
- **C3 drawn 0.36 pF.** It assumed 0.2 pF of varactor, but the VCO's varactor pair adds 0.23 to 0.75 pF at vctrl. C3 is now 0.15 pF.
- **Iref x R1 spread of 2.7 % over mismatch.** The 16/2 output mirror. A 32/4 mirror gives 1.3 %.

## Accumulator and Change arm

- **Reset test read known outputs as unknown.** `$isunknown` on a concatenation returned 1 in Icarus 13 with every bit known. The outputs are packed into one vector and tested with a reduction.
- **Flops stayed unknown in the testbench.** A reset low from time 0 gives no negative edge for the asynchronous reset. The testbench starts `rst_n` unknown, so the assertion is an edge.
- **Logic outputs 1 ns late in the loop deck.** d_cosim's default delay is 1 ns. The model card sets `delay=200p`.

## Dividers

- **Counter ran modulo 2, div every 9 VCO cycles.** In the bit-1 TSPC flop the clocked pfet sat at the top of the XOR pull-up, and a precharged stack node shared charge onto the first-stage output. In every TSPC first stage the clocked pfet now sits next to the output node, and in the second stage the clocked nfet is at the bottom.
- **freq_counter stage 0 failed at 2.2 GHz at ss_hot.** Two series pfets (one the clear device) pulled its output up, and a NOR gate drove its clock with slow edges. A small input inverter, a local buffer, a NAND clock gate and a stronger stage-0 pull-up fixed it; stage 0 has no clear pfet because its clock is low during clear.
- **ngspice stopped at ss on a kit delay cell.** `sky130_fd_sc_hd__dlygate4sd3_1` fails BSIM4's parameter check on its long hvt devices. The divider bench uses `dlymetal6s6s_1` for the carry delay.
- **First div pulse 5 VCO cycles wide.** Its pclk period always held the first swallow. div now comes from the count-0 period, never swallowed for nsel up to 2, and the modulus is latched at the div rising edge.

## Loop bench

- **Operating point never converged for the whole loop.** The TSPC dividers' dynamic nodes have no DC path, and gmin and source stepping fail before a slow transient operating point. The analog blocks' nodes are now held by `.ic` at their own operating point, found in a deck of the bias, pump, filter and VCO alone, and the whole loop's operating point then converges with dynamic gmin stepping. The loop runs no longer use `uic`.
- **Pump bias dead under `uic`.** Under `uic` BSIM4 takes its first charges from zero terminal voltages, not from the `.ic`, so the pump's `vbp` was 2.07 V at the first time point and its bias loop stayed in its dead state (design review, R11). Only the sink half answered, so the settling run drifted 1707 ppm fast while a ten-cycle run from a lag still passed. The pump has a start-up, the loop runs start from an operating point, and every loop run checks `vbp`, `vcn` and `iref` against their operating point at the first gated comparison.
- **Timestep too small at the first point without `uic`.** The 40 mV differential kick on the tank, held by `.ic` in the operating point, put a DC current of about 1e8 A through the coil (probe run of the bench at tt, schematic). The tank now starts balanced at its operating point, and a 50 fC current pulse across it starts the oscillation.
- **Pump bias kicked by the code step (open).** Stepping the code from 0 to 21 at the gated switch moved `vbp` by +45 mV, `vcn` by -180 mV and `iref` by -60 mV, recovering over about 100 ns, so the bias check failed at the first gated comparison (ten-cycle runs at tt, schematic). The source nodes of the units that are off sag toward `vbp` plus a threshold, and when their switches close they pull `vbp` up through the gate capacitance. In design runs of the schematic pump alone at tt (`up` held, `cp` at 0.9 V) a step from 0 to 27 raised `vbp` by 64 mV and left 61 uA 30 ns later and 94 uA 250 ns later against 105 uA, and a step from 8 to 175 raised it by 190 mV, which also fires the start-up's kick. Possible fixes are a capacitor from `vbp` to the supply, or units that stay biased and are steered at the drain. The loop runs now hold the code from the start and keep Change closed until the logic's first arm, so the loop is open until the gated switch. The plan's code step at the gated switch stays open in the pending list.
- **Pump dragged cp 100 mV at start with code 0.** The pump's internal nodes start at 0 V under `uic` and share charge with cp. The probe run measures each filter node's start-up step and the final runs start from the preset less that step.
- **Ripple on vctrl hid the pump's charge.** vctrl carries 0.12 to 0.17 V peak to peak at twice the VCO frequency from the varactors (bench `vco`), so reading it at an instant gave charge errors of 60 fC against 50 fC a comparison. The filter nodes are averaged over 11 ns quiet windows between comparisons.
- **First comparison at a lag 50 ps off the one asked.** The preset's frequency correction moves the divider edges during the 140 ns start-up. The probe's lag is corrected by the correction's ppm times that time (0.6 of it under `uic`, whose start took part of the time), and each run accepts a tolerance around the lag asked.
- **No reference edge at the probe's first comparison at ff_cold.** The divider pulse led by 3.4 ns, so it was high when Change opened and closed Change before `ref_g` rose (the case of design-review finding R4). The probe then takes the lag at the multiplexers' inputs, whose paths are drawn alike (they agree with the gated edges within 0.1 ps in the ten-cycle runs at tt).
- **First gated comparison delivers about 60 % of its charge.** The code steps from zero 3.7 ns before the compared edge, as the sequencer will do, and the source-switched unit sources are still settling. Later comparisons deliver 80 to 120 %. The sequencer should step the code before the gated switch.
- **First time step stalled at ss_hot.** With the kit's models under the HSPICE compatibility mode, a device's internal source node takes no initial condition, and the VCO squarer's node preset from the operating point stalled the step at t = 0. Where that happens the run starts again with only the VCO's slow bias nodes preset.
- **Settled LO error over 20 ppm after 1.4 us at tt.** The zero at 80 kHz leaves a closed-loop pole near 100 kHz, so the frequency error after a phase step swings through zero near 1.2 us and then decays with a time constant of about 1.3 us. The loop also settles toward its own static phase offset of a few tens of ps, so a small preset lag does not shorten the tail. The behavioural settling run at tt (behavioural VCO and dividers, schematic detector, filter and bias; `bench/behav_loop.py tt --lags 0.08`, an estimate for the transistor loop) gave +64, -9 and -44 ppm over 0.4 us windows ending 1.0, 1.2 and 1.4 us after an 80 ps lag. Running the whole transistor loop for the 3 to 4 us the tail needs costs about 3 hours of one core, over the CI budget. Raising the zero, which the plan names as the lever for lock time, is the fix to try next, with the loop model checking the phase margin.
- **Filter start read after the pump had acted.** The probe, whose first comparison falls at a 4.5 ns lag, pumps as soon as Change opens on a divider pulse, and reading the filter at the compared edge set `cp` 0.1 V low in the next runs. The probe's filter nodes and VCO frequency are now read before the gated switch, and the runs then land within 16 ps of the lag asked at tt.
- **PFD flop set by the operating point.** With Change closed both PFD inputs stay low until the gated switch, and the operating point left the up flop set, so the pump sank its full current for 140 ns and `cp` fell to 0.08 V. The loop deck starts both flops reset by `.ic`.
- **Ten cycles from a lag passed with a dead source half.** The check ran only a lagging divider, which the sink answers (design review, R12). Ten cycles now run from a 0.5 ns lead and a 0.5 ns lag, and both must give charge of the right sign within a factor of 2 of the code times the lags.
- **Settling run spent its length reaching the loop's static lag.** From a 50 ps lag the divider lag rose to about 197 ps over 1.1 us, because the pump gives a fixed charge at each comparison besides its answer to the lag, and the loop settles where the two cancel. The LO error was -11 ppm over the last 0.2 us only 1.15 us after the first comparison (design run of the bench at tt, schematic). That run also took 51 minutes of settling alone, over the CI budget.
- **Static lag moved between runs.** The settling run was then started 30 ps beyond a static lag of 195 ps, with the C1 node preset for the 30 ps and a run of 0.96 us. In `signoff sim` of the bench at tt (schematic), where the preset came out 13 mV higher, the lag fell from 232 to 180 ps and was still falling, and the LO error was 77.4 ppm over the last 0.12 us (82.7 ppm in the CI run, whose run is 0.80 us). A static lag set by a fixed charge against a small code moves with the operating point, so it can't be a constant of the bench. The bench now fits the pump's gain and fixed charge to the leading and lagging ten-cycle runs and starts the settling run 30 ps beyond the lag where they cancel, after those runs.
- **Settling run started 100 ppm off the channel.** With the static lag from the ten-cycle runs (72 ps at tt, with the 9 pF reservoir) the lag still rose from 110 to 138 ps and the LO error was 16.8 ppm over the last 0.12 us of a 0.84 us run (design run of the bench at tt, schematic). The VCO ran 100 ppm slow at the first comparison. The probe's frequency came from a 30 ns window of VCO edges, whose two end edges carry the divider's load steps, and two runs from the same start read -1 and -84 ppm. The runs also started the filter nodes apart, so they kept sharing charge after the switch. The frequency is now taken over one whole accumulator cycle (four divider periods), both runs read -10 ppm, every run starts its filter nodes at one level as the probe does, and the ten-cycle runs give a second, local step of the start before the settling run. The next design run of the bench at tt (schematic) started 98 ps from a static lag of 67 ps, the lag fell to 65 ps, and the LO error was 4.4 ppm over the last 0.12 us of a 0.84 us run.
- **Pump charge per comparison below code times lag.** In the ten-cycle runs of the bench at tt (schematic) the filter took 0.48 of the code times the lag for a 0.5 ns lag and 0.76 for a lead, while the gated detector with `cp` held gave 0.8 to 0.95. While one half pumps alone, the other half's current runs into the dump node, so in a 0.5 ns pulse `dump` rose 23 mV while `cp` fell 19 mV. When the second switch joined, its sum node (the source side carries the drains of all 255 units) shared that difference with `cp`. With `cp` held nothing moved, so the detector bench never saw it. In a design deck of the gated detector into the real filter with ideal edges at tt (schematic), the pump gave -18.3 fC at a 0.5 ns lag, +34.0 fC at a 0.5 ns lead and +6.3 fC at zero lag, which is 0.62 of the code's gain and a fixed charge at each comparison from the switching at the end of the reset pulse. `Cd` went from 1.8 to 9 pF, so a lone pulse moves `dump` about 5 mV, and the same deck gave -22.7, +35.4 and +6.1 fC (0.69 of the code). The fixed charge remains, and the loop bench now measures the pump's gain and fixed charge from its lead and lag runs.
- **Dump amplifier rings with the 9 pF reservoir.** The larger load brings the output pole down under the Miller stage's crossover. In copies of the detector bench's cases deck at tt (schematic, detector with its 50 pF load), `dump` swings -51, +19 and -7 mV after a 3 ns lag and takes 163 ns to come within 1 mV, against 54 ns with 1.8 pF, and 40 ns after a 1.5 ns lead it is 43 mV above `cp` where it was 3 mV below. Pulses in lock are tens of ps and leave under 2 mV, so lock at tt is not affected, but acquisition-size pulses share charge at the next comparison. A Miller capacitor of 5.4 pF instead of 1.25 pF removed the ringing but left 10 mV 40 ns after a 0.3 ns lag. The steered pump takes a 5 pF Miller capacitor, so `dump` no longer rings, but after a 3 ns lag it is slew-limited and still about 35 mV off `cp` at the next q = 20 comparison (bench `detector` cases at tt, schematic). With saturated output switches that offset is not expected to move the charge on `cp`, which was not measured.
- **Settling run over CI's time.** A second alignment pass reran the whole settling run, and the bench carried `minutes = 150` (design review, R13). Only the short runs align in two passes. The settling run runs once, from a lag with the C1 node preset along the loop's fast modes so the slow pole is barely excited, for a length set by the loop model.
- **Whole-loop run twice as slow, and past the CI limit.** With the segmented varactor and the steered pump the whole loop at tt costs 2.7 s of one idle core per simulated ns (a design run of a 12 ns copy of the settling deck at tt, schematic, took 1122 steps and 4670 Newton iterations in 31.9 s, most of it in device evaluation), against about 1.2 s before. The settling run followed the ten-cycle runs, because it started from the static lag they measure, so in the CI run of commit c4f26ec it started 62 minutes in and was stopped by the bench's 85-minute limit. The settling run now starts from a 15 ps lag right after the probe, beside the ten-cycle runs, with its length from the loop model at the code's nominal current for 45 ps (the 15 ps and up to 30 ps of static lag), and the bench `loop` at tt is the only bench left at normal priority.
- **Settling run beside the ten-cycle runs ended 151 ppm off.** Started from the probe's start alone, the settling run went from a 37 ps lag to a 476 ps lead over 1.02 us, and the LO was 150.6 ppm slow over its last 0.12 us (`signoff sim` of the bench `loop` at tt, schematic). The probe's VCO was 890 ppm off before the switch, and the shift taken with the preset's gain of 62 MHz/V left about 4 mV, which the ten-cycle runs had corrected as a second step (with 53 MHz/V between them and the probe). Two probes now start 25 mV apart side by side, and the gain between them sets the shift.
- **VCO frequency drifts 2300 ppm after its start.** With two probes the settling run still went from a 12 ps lag to a 485 ps lead, `vctrl` rose 42 mV, and the LO was 95.6 ppm slow over the last 0.12 us of a 0.94 us run (CI run of commit 3250d7c, bench `loop` at tt, schematic). The LO ran 234 ppm fast at the first comparison and 1080 ppm fast 240 ns later. A 400 ns run of the VCO with its loads and the filter forced to the lock level (design run of `bench/vco_warm.sp` at band 7, tt, schematic, started under `uic` from the operating point with the tank kick) shows the cause. Once the tank oscillates its mean sits at 0.596 V against 0.732 V at the operating point, and `top` at 1.297 V against 1.440 V. The varactor wells follow that step through their capacitors (`wellp0` from 0.118 to a mean of 0.035 V at 20 ns), and their resistors and the ladder bring them back with a time constant of about 100 ns, so the VCO rose from 1721.7 to 1728.1 MHz between 20 and 390 ns. Every loop run started the VCO from its operating point 150 ns before the first comparison, so the loop chased that drift. The loop bench now runs that 400 ns warm-up beside its last preset runs and starts every loop run with the wells, the ladder, the band-switch nodes, `top` and the tank's mean held at their means over its last 20 ns. In an open-loop design run from that start (whole loop at tt, band 7, schematic, no comparison for 250 ns) the LO moved from 864.77 to 864.43 MHz between 30 and 230 ns while `vctrl` rose 15 mV as the filter nodes met, which accounts for it at the VCO's gain. The product's VCO has run for microseconds of calibration by the time the loop acquires, so this start is the product's. The tuning curves of the bench `vco` come from 34 ns runs started near the operating point and still carry part of the drift (their tank starts at 0.65 V), so they read low by about 0.15 % (an estimate scaled from the same warm-up run, not measured). The VCO deck now starts warm (see the oscillator path).
- **Warm start stopped the first step.** The first warm start held both tank nodes at the mean and left the coil's inner node at its operating point, 0.14 V apart across the coil's inductance. The operating point then put up to 7e8 A through the coil and the first time step failed, in some runs and not others (probe and settling runs in design runs of the bench `loop` at tt, `signoff sim`, schematic). Only `tankp` and the coil's inner node are held now, at the same level, and the other side is left free.
- **Device bypass changed the loop.** `.option bypass=1` halved the cost of the first 12 ns of the settling deck (27.7 s against 49.6 s), but over 60 ns the LO period came out 1190 ps against 1160 ps and `vctrl` differed by up to 0.92 V from the same deck without it (design runs of a copy of the settling deck at tt, schematic). It is not used.

- **Start-up run from stored calibration lost its preset.** A start-up deck carrying the whole `lisfrac_ctrl` in d_cosim (registers written through the bus: 1/4, band 7 and code 17 stored, `SETTLE` 0x0442, `QUIET` 2) started from the filter preset at 0.677 V with the first ungated comparison about 0.3 ns late. The start wait forces the filter toward the mid tap under stored calibration too, and the stored code's division holds the start for 13 cycles, so `vctrl` reached about 0.79 V, acquisition began about 3300 ppm slow, `wide` stayed high and no gated switch came within the 1.5 µs run, which ended 616 ppm off with `lock` low (design run of bench `loop` at tt with that deck, schematic, 86.6 CPU minutes). In the real-number models the same start switches 2.9 µs after enable and is within 20 ppm from 7.3 µs. A copy of the sequencer that leaves the filter unforced during a stored start switched at 0.56 µs and was within 20 ppm from 1.85 µs, because ungated acquisition at code/q holds a different static lag from the gated loop and the code step swings the LO from +350 to -215 ppm. Neither fits a CI run yet, so the deck is not in the tree and the whole-loop settling run stays.
- **Behavioural settling short at the logic's code at ss_hot.** With the code the logic computes (16 at ss_hot, where the plan's constants gave 20) the behavioural settling run's fixed 2.2 µs ended 20.88 ppm off (design run of bench `loop` at ss_hot, schematic). The averaged loop model at that code is under 20 ppm 1.40 µs after the 0.2 ns lag, so its settling time alone would have cut the run shorter still. The loop settles toward its static lag on the other side of zero (the run below ended at a lag of -102.8 ps), and the model's tail runs below the deck's. The run's length is now where the model from 0.3 ns (the lag and 0.1 ns of static lag) stays under 15 ppm, plus 50 ns, within 1.6 to 4.0 µs. At ss_hot that gave 2.82 µs, and the LO error over 0.12 µs windows was -22.4 ppm at 2.2 µs and -9.4 ppm at the run's end (design run of bench `loop` at ss_hot, commit 7035ace, schematic, with that run's filter fit, LSB of 3.34 µA and fitted gain of -65.6 MHz/V in the model).
- **Gain count one count from another code on floating taps.** The first design run with the logic's calibration counted the gain taps on the preset runs, whose filter is started at the tap and left floating, and `vctrl` ended 15 and 30 mV below the low and high taps at ss_hot. The gates held 5588.47 and 5451.79 cycles, so the gain count was 136 (code 17) or 137 and 138 (code 16) as the gates' phases fall, and the bench stopped (design run of bench `loop` at ss_hot, commit af9ad42, schematic). The logic counts with the filter forced to the tap. The calibration's runs now hold the filter at the tap through its force switch, and the same taps gave 5585.03 and 5446.08 cycles, a gain count of 139 and code 16 for every rounding (commit 7035ace). The preset's floating runs stay for the lock point and the filter's start.
- **Calibration stopped at ff_cold on a rounding with a chance of 7 %.** The bench first failed wherever any rounding of the counts gave another band or code. At ff_cold the gain taps held 5596.41 and 5468.82 cycles, so the gain count is 127 or 128 (code 18) unless the low tap's count rounds up and the high tap's down (129, code 17, a chance of 0.072), and the bench stopped before its first loop run (design run of bench `loop` at ff_cold, commit 7035ace, schematic). A code spans about seven gain counts at q = 4 and three gain counts are possible, so such a split comes at about one corner in three. The bench now weighs both counts of every gate by their chances and runs at the likeliest band and code, and fails when they hold half the chance or less.

## Logic and model

- **Counts 64 low after a clear.** In the real-number counter model `en` rose in the same time step as `clear` fell, so the count's first wrap was lost and a band count read 64 low (logic bench case `count_at_wrap`, band 8 chosen where 7 was right). The sequencer now leaves one idle cycle between `count_clear` and `count_en`, so the counter's asynchronous clear has been released before the gate opens.
- **Code held into the forced filter.** After a lock the sequencer kept the full code while the filter was forced for a new band search, so the pump pushed 181 units into the force switch every cycle and pulled `vctrl` off the tap, and the restart after a channel hop ended in `cal_error` 3 (logic bench case `channel_hop`). The code is now 0 whenever the filter is forced.
- **Never switched to gated at ff_cold.** While ungated, every reference edge is compared and the accumulator's ramp moves the lag by up to a VCO period (0.57 ns). With the fixed charge against code/q the lag reached the PFD's `wide` window less its reset width (about 0.45 ns at ff_cold), so `wide` came every few cycles and restarted the acquisition count for ever at 7/10 and 1/20 (channel runs of the real-number models with the ff_cold parameters of bench `model`). Only the comparison at the state that gated mode will use now counts while ungated, which is the same lag the gated loop will see.
- **Lock time over 30 us.** With the plan's 10 us of acquisition and 3 us of gated settling, lock came at 29.5 to 34.1 us at tt and up to 45 us at ff_cold, where 0/4 locks at 0.66 V on the flat part of the varactor (channel runs of the real-number models). The trim now takes the gain of the half of the control range that holds the target, acquisition starts from the tap nearest the target, the first two band counts are 64 cycles, and the settle counts are 500 and 250 cycles, the shortest that gave no lock assertion at any corner (400 and 220 fired two at ss_hot, 8/20).
- **Local Kvco spread far beyond the plan's.** The varactor's tuning curve is an S: the local gain runs from -5 to -76 MHz/V over 0.4 to 1.3 V (tank fit of bench `model` at ff_cold, band 8), where the plan allowed for 1.1 to 1.4 times the secant. No trim from counts can hold the bandwidth within 20 % over that range, so the bandwidth and phase-margin rows at the lowest local gain miss. A flatter varactor (segments whose gates sit at offset biases) is the fix, and it is not built yet.
- **Positive Kvco from the grid polynomial.** A quartic through the five grid points of a band overshot near 0.4 V, where the curve is flat, and gave a small positive slope. The model now interpolates the grid with a monotone cubic (Fritsch and Carlson's slopes), which keeps the sign of the slope.
- **Gated switch refused at q = 4 with the loop's fixed charge.** With the fixed charge into the real filter at code 175 (8.5 fC at tt) applied at every comparison, ungated acquisition at code/q held a static lag near 0.45 ns, and the first gated comparisons set `wide`, so 1/4 and 7/10 fell back every 5 us and never locked (channel runs of the real-number models with that parameter file at tt and ff_cold). Into the real filter the fixed charge grows with the code (4.1 fC at code 30 and 8.5 fC at code 175 at tt, bench `model`), so the parameter file now carries it as a line in the code and the pump model applies it at the code in use.
- **Loop model off the behavioural run at the outer corners.** The loop model of the bench `loop` takes the ten-cycle pump line and the filter values landed at tt, and missed the behavioural settling run by 35.6 % at ss_hot and 24.0 % at ff_cold (15.3 % against the whole loop at tt). Over the settling lags the pump's gain is 0.63 and 0.87 of the code rather than the 0.56 and 0.90 of the 0.5 ns line, and the corners' resistors and capacitors move the filter by about 14 %; scaling the filter's RC by 1.3 alone took ss_hot to 23.6 % (design runs of the bench, schematic). The loop bench now fits the filter at its own corner and takes its own pump line, which brought the behavioural runs to 19.5 and 19.9 % on the earlier pump (design runs of the bench, schematic). With the steered pump the ten-cycle line at 0.5 ns gives 0.89 and 1.38 of the code at ss_hot and ff_cold, and the model misses by 27.9 and 23.8 % (CI run of commit c4f26ec), because the pump's charge depends on the lag as well as on the code. This stays open with the pump's delivered fraction.
- **Trim from half the control range, after the varactor was flattened.** The trim doubled the gain of the half of the range that held the target, which only halved the counts once the varactor's gain was flat. It now takes the whole count difference between the gain taps over 320 cycles (90 counts or more at the least gain), and the taps moved to 0.25, 0.444 and 0.639 of the supply to bracket every lock point.
- **Lock asserted 20 to 24 ppm off.** With the segmented varactor, the steered pump and the trim constant at 41.8, the 250 gated cycles before `lock` let 9 of 15 logic-bench cases fire the lock assertion (logic bench with the typical parameter file of bench `model` at tt). The gated settle is now 350 cycles, and every lock case passes with no assertion.
- **Acquisition held `wide` at code 4.** After a step past the band's reach, the warm-up case relocked in frequency in band 11 at code 4, but `wide` never fell in ungated acquisition, and the calibration timed out (logic bench at tt). The pump model applied the gated fixed charge of the line through codes 30 and 175 to ungated comparisons 10 ns apart (-7.7 fC at code 4, a 0.49 ns static lag), where the product deck gives -3.1 fC at code 8. The model bench now takes the ungated pump's gain and fixed charge from the detector's product deck with Change held open, and the pump model uses them while ungated.
- **Lock asserted 21 ppm off at short settle counts.** `lock` needed only the gated settle count with `wide` low, and `wide` (about 0.45 ns past the reset) allows hundreds of ppm while the loop settles along its slow zero. A relock from stored calibration with 40 acquisition and 25 settle cycles switched at +477 ppm, `lock` rose 25 cycles later at 21 ppm off, and the error then grew to about 190 ppm (logic bench at tt, real-number models). `lock` now also waits for 800 cycles without a wide comparison, whatever `SETTLE` holds. 400 cycles failed on four of five channels at tt and 600 passed all five.
- **Start-tap rule described wrongly, and the nearest tap slower.** With 320-cycle gain counts the start-tap sums reduced to the mid tap when its count is below the target and the high tap otherwise, while the comment and the README described the nearest tap. The nearest tap over equal windows gave worst lock times of 28.40, 28.83 and 28.00 µs against 28.01, 27.06 and 27.25 µs at tt, ss_hot and ff_cold (channel set of bench `model`, real-number models, patched copy). The PFD runs through the forced steps and leaves the high-tap gain count in the state a slow VCO gives, so a start fast of the target first pumps the wrong way until the phase slips: 11 of 16 mid-tap starts at tt went down to 0.34 to 0.55 V and +8000 to +17800 ppm, and none of the high-tap starts did. The rule as built stays, and the code and the README now state it.
- **Channel harness hung on a refused channel write.** After a hop the testbench waited with no limit for the filter to be forced, and an out-of-range write is refused without a restart, so the run hung; Icarus had no time-out either. Every wait of the testbench is now bounded in reference cycles, a refusal is reported as its own result, and each Icarus run has a time-out from its simulated length.
- **Lock time taken without the hold.** The channel harness took a lock time when the LO happened to be in lock at the end of the stage, without the 10 µs hold. No figure moved, since every channel locked well before 80 µs. A lock time now needs the whole hold inside the stage.
- **Loop model off the transistor loop at ff_cold by the pump's bend.** With one gain, the small-signal line within 25 ps of the static lag, the model missed the behavioural settling run by 20.72 % at ff_cold (bench `loop`, design run of commit 0e41293, schematic). The pump gives much more charge per ps on the lagging side of zero lag (36.9 fC at 200 ps and 23.5 fC at 97 ps, where the line gives 32.8 and 18.5 fC), and the averaged model spreads the first comparisons' charge over time. Sampling alone with the same line gave 13.2 %, and a curve through only the ±0.5 ns and small-lag runs 15.0 to 15.2 % (offline replays of the saved run, model only). The loop model now takes one charge a comparison from a curve through six ten-cycle runs (±0.5 ns, 0.2 and 0.1 ns, and the static lag ±13 ps), which gave 2.28 % at ff_cold, 11.36 % at tt and 4.94 % at ss_hot (design runs of commits 4f7aa63 and bb81b2d, schematic).
- **Bandwidth over the limit at the pump's gain at lock.** With the trim constant at 669 and the gain swept near the static lag (1.13 to 1.24 of iref/5 at tt), q = 20 came to 529.9 kHz at tt and the channels up to 600 kHz at ff_cold (bench `model`, schematic, commits 25186af and 6313392), because the old rows took one gain of 0.906 × 4.33 µA a code from a line through ±0.5 ns at code 175. `TRIM_A` went to 522, centred on the swept gain, which gave 341 to 469 kHz over every lock point at the three corners (commit fca580d).
- **First comparison of a sweep run reads low.** The first gated comparison after a run's start read 0.5 fC low at code 113 at tt (+1.08 against +1.58 fC at zero lead, bench `model`, schematic, commit 25186af), from a start-up effect of the product deck that we have not traced. Every sweep run now opens with a comparison whose charge is dropped.
- **Harness test's synthetic loop too slow after the trim moved.** The channel harness's unit tests kept a synthetic pump of 2.92 µA a code while the trim constant fell to 522, so their loop ran at about 0.6 of the product's gain, and a lock came 24.5 ppm off at 1/20 even after 800 quiet cycles (Icarus, synthetic parameters). The synthetic pump now takes 4.8 µA a code, near the swept gain at tt. A loop that far below its bandwidth is outside the bandwidth rows, but the lock detector does not guard against it.
- **Logic bench hung on the gain-sign fault.** The stored-relock cases waited for ungated acquisition with no limit, and with the gain's sign slipped every calibration ends in `cal_error` 3, so the patched run never finished and took the bench past its 15 minutes. The wait is now bounded at 60 µs like the lock waits, and a case that never reaches acquisition fails.
- **Stale-wide cases read a parameter the pump model no longer had.** After the pump model took its gain at lock, the stale-wide cases still scaled their extra charge by the old LSB parameter, and the logic bench stopped at compilation in the CI run of commit 968e675. They now scale by the pump's unit current, as the ungated pump model does.
- **Patched gain-sign bench still past its minutes.** With the stored-relock wait bounded, the cases added for stale `wide`, the start tap and stored calibration still waited out their time-outs one after another under the slipped sign, and the patched bench ran past 15.7 minutes. Every wait of `tb_logic` now ends at a `cal_error` or the FAIL state, and the stored-calibration cases stop when the first calibration never locks. The patched bench now takes 55 s with 29 failures besides the two listed misses.
- **Lock at the transistor run's short counts before the loop settles.** With `SETTLE` 0x0442 and `QUIET` 2 (50 cycles), a relock from stored calibration at 1/4 locked 142.8 ppm off, 3.05 µs after the write, from a filter preset at the 0.638 V lock voltage with a 300 ps lag (logic bench at tt, real-number models). The start wait forces the filter toward the mid tap whatever it held, so `vctrl` reaches about 0.705 V, ungated acquisition at code 4 sees `wide` for about 2.6 µs, and the gated switch comes about 460 ppm off. A preset held through to acquisition still locked 223 to 549 ppm off for lags of -500 to +500 ps, and `QUIET` 4 to 16 locked 34 to 122 ppm off; 20 (500 cycles) was the shortest within 20 ppm, at 7.4 µs (design runs of the same case). No change of the logic makes a short `QUIET` sound from this start, so the two short cases stay as listed misses.
- **Pump sweep fitted against the lead set at its sources.** The sweep fitted each comparison's charge against the lead its sources were given, while the lead at the PFD's inputs (`div_g` to `ref_g` at vdd/2) differs from it by -0.57 to +0.80 ps over the swept codes at the three corners (design runs of bench `model` at commits 0b6a09b and 0555661, schematic). The difference grows by about 1.3 ps over the fine leads at ff_cold's lowest code (17), so the slope within 25 ps of the static lag fell from 5.63 µA a code (CI run of commit 38b4131) to 5.43 once fitted against the measured lead, and the model's bandwidth at 0/4 with it. We have not traced whether the difference comes from the circuit or from the simulator's time points. The sweep now measures every comparison's lead at the multiplexers' outputs and fits the static lag, the slope and the fixed charge against it, and `TRIM_A` was centred again (522 to 516).
- **Bench `model` over its CPU in loaded design runs.** With the sweep fitted against the measured lead and `TRIM_A` at 522 the bench took 31.5, 31.1 and 33.4 CPU minutes at tt, ss_hot and ff_cold, against 30.6, 28.7 and 30.5 in the CI run of commit 38b4131, while other runs kept five to seven cores of the machine busy (design runs of commits 0b6a09b and 0555661, schematic). The ngspice runs are the same in number and length, and the next runs at tt and ss_hot took 26.5 and 22.9 CPU minutes for the same work, so the excess came from the load and not from the two probes added to the product deck. No run was shortened.
- **Lock counted from acquisition.** `QUIET` counted from the start of acquisition or the last wide comparison, so with a long acquisition (`SETTLE` 0x07F9, 620 cycles) it was long done at the gated switch and `lock` came 25 to 180 cycles after it, while the code step at the switch swings the LO by +350 and -215 ppm (design review, R36). `QUIET` now counts reference cycles from the switch, `lock` waits for it and for the gated settle count, and under `force_ungated` the loop settles ungated for the same wait after its acquisition. `SETTLE` and `QUIET` writes below the least values are refused with `cal_error` 6.
- **Locks off at counts one unit below the least values.** In the sweep of `make lock-minima` (channel set of the bench `model` at the three committed parameter files, 108 runs a setting, real-number models, design runs on the tree committed as 27c4e27) a start wait of 44 cycles left 13/20 at ff_cold in a wrong band 17 500 ppm off at every phase, and 40 cycles left 1/4 at ff_cold 41 100 ppm off, because the first band count began before the bias block was ready. An acquisition of 460 cycles locked 1/4 at ss_hot 20.7 to 20.9 ppm off, 420 cycles 23.5, 360 cycles 28.6 and 240 cycles 44.3 ppm off. A gated settle or `QUIET` of 275 cycles (the other at 25) locked 1/4 at ss_hot 22.3 to 22.5 ppm off, and with the reset start wait and acquisition 275 cycles gave 21.3, 250 cycles 24.5 (1/4 at ss_hot) and 175 cycles 22.1 ppm off (the hop to 13/20 at tt). The least values are the next unit up (48, 480, 300 and 300 cycles), with no margin.
- **Stored calibration carried to the next channel.** The override enables stayed set, so a `CHANNEL` write after a stored relock restarted the new channel in the stored band at the stored code (code 17 at q = 20 where the trim gives 88, design review, R37), and a stored band that no longer reached its channel was retried until `cal_error` 4 at 64 µs. A start now takes the enables and clears them, `TRIM` holds the start tap, and a stored start with no lock within 2400 cycles of its acquisition falls back to a full calibration. The stale-band cases now end in a band search and a lock 52 µs after the start (logic bench at tt).
- **Stored code read back as code/q.** `CODE` read the code applied at that moment, so under `force_ungated` software storing it stored code/q, and every relock from it ran ungated at that code divided by q again (code 1 instead of 4 at 1/4) and timed out into a full calibration, 51.3 to 52.1 µs after enable (sweep of the least values under `force_ungated`, real-number models, before the fix). `CODE` [7:0] now reads the trim's or the stored code whatever the mode, and the same sweep then relocked within 18.6 µs.
- **Mode changes while locked.** `LOCKED` had no `force_ungated` branch, so setting it kept `lock` high through the change of static lag, and clearing it left the loop ungated for good (design review, R38). Either change now drops `lock` without setting `lost`, to ungated acquisition or to the gated switch.
- **Refused channel forgotten at enable.** A channel refused before `enable` set `cal_error` 5, the start cleared it, and the loop locked the reset channel 0/4 with `cal_error` 0, which the channel harness printed under the asked channel's name (design review, R39). A refusal now stands until the next valid `CHANNEL` write and holds off every start, the harness names the channel the logic holds and reports a refused cold start as a refusal, and the bench `model` fails unless 17/19 written before `enable` is refused with the loop never started.
- **Channel harness moved by a bus read.** A read of `CHANNEL` added to each result line moved the next stage's start by three reference cycles against the accumulator, and the hop from 1/4 to 13/20 at ss_hot and release 0.25 locked in 27.83 µs against 26.43 µs. The line now takes the channel from the register block's outputs, and every lock time of the old logic came back to the nanosecond.
- **Pump slope interpolated across q on a deck that drove `div` differently.** The pump sweep of bench `model` ran three codes (16, 38 and 91 at ff_cold) on the detector's product deck, which drove `div` through 300 Ω with no wire load, and the models interpolated the slope between them, so every row channel but the ends took a slope from codes of another q. A review of the q = 20 channels at ff_cold on `gated_detector` wired as in lisfrac found 622 to 644 µA at codes 82 to 87 and bandwidths of 460 to 507 kHz, against the model's 557 µA at code 82 and 462.4 kHz. The sweep now runs on the deck with `div` from a copy of the counters' output stage and its 5 fF and 10 fF, at the span of each row q and at the q = 20 lock points a flat gain ranks lowest and highest (seven or eight codes), and the models interpolate between codes of the same q. That bench does not reproduce the review's slope: at ff_cold it gives 6.59 µA a code at code 82 (540 µA, static lag -0.65 ps at the PFD's inputs) and `bw_q20_khz` 445.2 kHz, 336.6 to 463.0 kHz over every lock point (design run of commit cf82635, schematic). A dense run at code 82 (21 leads 2.5 ps apart at the PFD's inputs, -26 to +22 ps) shows the bend: 650 to 710 µA a side with the divider lagging by more than 10 ps, 400 to 600 µA with it leading, and 565 to 588 µA fitted within 5 to 25 ps of the lag, 570 µA with `cp` at 0.70 V instead of 0.85 V (design runs of the sweep's deck at commit cf82635, schematic). Single charges scatter by about 0.2 fC, so a five-point slope moves by about 3 % with where its leads fall (540 to 573 µA at code 82 in these runs). On the files of those runs `rows.balance_trim`, which takes the A with the largest margin to the nearer of 320 and 480 kHz, gave 515 (336.6 to 451.1 kHz over the three corners) where the centred A was 521, and `TRIM_A` went from 516 to 515. Swept again at 515 (design runs of commit 8dfc7b4, schematic), every lock point of the three corners lies within 336.6 to 459.1 kHz, with 55.3 degrees or more.
- **Loop models took the pump's line, not its slope at the lock point.** The line through the comparisons within 25 ps of the static lag averages the charge's bend. At ff_cold the slope steepens on the lag side (code 81: 631 µA between -26 and -15 ps, 574 µA between -15 and -5 ps, 517 µA above), and the slope at the zero of a parabola through the same comparisons was 2.0 to 2.9 % above the line at the q = 20 codes (design runs of bench `model` at commit 5cb90ad, schematic). With it the highest lock-point bandwidth at `TRIM_A` 509 rose from 458.7 to about 470 kHz (analysis of those runs' points). The loop models now take the parabola's slope and the delivered fraction keeps the line, as its row reads.
- **Offset codes replayed at a stale trim.** `bench/regenerate.py` set `TRIM_A` on `model/replay.py` after `model/rows.py` had bound its default on import, so it wrote the offset codes of `TRIM_A` 515 (79, 75 and 82) over files swept at 509, and bench `model` failed its offset-code check at every corner (replay 78 below 79 at tt, design runs of commit 5cb90ad). The replay and the trim searches of `model/rows.py` now read `TRIM_A` when called, not on import.

## CI time

- **Landing CI past its hard limit.** The whole `.ci/run` of commit 1fbdb62 ran past CI's 120 minutes in its landing run, where that of commit e780189, with the same benches, had taken 113.4. signoff runs one bench a core, and most benches ran three or four ngspice each, so through most of the run about three simulators shared each of the 8 cores. The bench `loop` at ss_hot took 14.4 minutes of wall time and 35.4 CPU minutes in a design run with four other cores busy (commit 1fbdb62, schematic), against 46.6 and 74.8 in the CI run of commit 38b4131; twelve copies of one ss_hot offset run of the detector deck beside the loop bench took 38 to 42 s of CPU each, where four took 32 to 36 s (design runs of commit 1fbdb62, schematic). Every ngspice run of the benches now holds one of as many core slots as the machine has cores, the pools of the benches `loop` and `model` went from three to four runs, and the detector deck takes KLU, which gave the same offsets to four digits for 2.35 rather than 2.96 CPU minutes a mismatch sample at ss_hot (two samples, design runs of `signoff sim` at commit 1fbdb62, schematic). The CI run of commit 35d792c took 90.0 minutes and about 609 CPU minutes of the benches; KLU in the VCO deck gave the same figures for the same CPU (7.22 against 7.27 minutes at tt, design runs of bench `vco` at commit 1fbdb62, schematic), so it was not taken.

- **A bench's time-out behind the core slots.** The landing run of commit db10931 failed after 94.5 minutes (5671 s): `band_overlap` failed in the spec stage, so the fault `vco_bank_weight` could catch nothing. The part of that run's output on record names no cause. The row's figures were 94.5 to 126.6 % against 20 % in the CI run of commit 35d792c, so we read it as the bench `vco` stopped at its 15 minutes: in that run it took 10.3 to 11.7 minutes of wall time for 6.6 to 9.0 CPU minutes, about 4 minutes a corner waiting for core slots behind the three pools of four of bench `model`, which start beside it, and the slots are taken by whoever looks first, not in turn. Each bench's `minutes` is now about twice the most it took in that run (`vco` 25, `detector` 35, `startup` 20). The CI run of commit 70ec522, with those minutes, passed; there the bench `vco` took 14.4 and 14.1 minutes at tt and ss_hot for 6.9 and 6.3 CPU minutes, within a minute of the old 15; in that of commit 7df3feb it took 8.2 to 9.6 minutes.

## Static offset at the crossing ss_rc_low

- **Offset over mismatch past the limit at ss_rc_low.** At the crossing ss_rc_low (ss, 1.71 V, 85 °C, passives low), at code 67, the bench `detector` gave 38.8 ps of static offset nominal and 18.8 to 70.2 ps over 20 mismatch samples, 8 of them over 50 ps (design runs of `bench/crossings.py` at commit 70ec522, schematic); ss_hot gave 12.7 ps nominal and 7.3 to 45.5 ps (CI run of commit 35d792c). Cause, as far as traced: the nominal offset, not the spread; its fixed charge at zero lag at code 30 is -9.48 fC against -6.05 fC at ss_hot, and the crossing's larger pump LSB (4.44 against 3.34 µA) does not make up for it. Fix: none yet; the row stays under `crossings` in the pending list with these figures.
