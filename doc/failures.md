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

- **Operating point never converged for the whole loop.** The TSPC dividers' dynamic nodes have no DC path, and gmin and source stepping fail before a slow transient operating point. The loop runs start with `uic` from preset filter and tank voltages.
- **Pump dragged cp 100 mV at start with code 0.** The pump's internal nodes start at 0 V under `uic` and share charge with cp. The probe run measures each filter node's start-up step and the final runs start from the preset less that step.
- **Ripple on vctrl hid the pump's charge.** vctrl carries about 0.2 V peak to peak at twice the VCO frequency from the varactors, so reading it at an instant gave charge errors of 60 fC against 50 fC a comparison. The filter nodes are averaged over 11 ns quiet windows between comparisons.
- **First comparison at a lag 50 ps off the one asked.** The preset's frequency correction moves the divider edges during the 140 ns start-up. The probe's lag is corrected by 0.6 of the correction's ppm times that time, and each run accepts a tolerance around the lag asked.
- **No reference edge at the probe's first comparison at ff_cold.** The divider pulse led by 3.4 ns, so it was high when Change opened and closed Change before `ref_g` rose (the case of design-review finding R4). The probe then takes the compared edge from the ungated cycles and the divider's lag from its own output.
- **First gated comparison delivers about 60 % of its charge.** The code steps from zero 3.7 ns before the compared edge, as the sequencer will do, and the source-switched unit sources are still settling. Later comparisons deliver 80 to 120 %. The sequencer should step the code before the gated switch.
- **First time step stalled at ss_hot.** With the kit's models under the HSPICE compatibility mode, a device's internal source node takes no initial condition, and the VCO squarer's node preset from the operating point stalled the step at t = 0. Where that happens the run starts again with only the VCO's slow bias nodes preset.
- **Settled LO error over 20 ppm after 1.4 us at tt.** The zero at 80 kHz leaves a closed-loop pole near 100 kHz, so the frequency error after a phase step swings through zero near 1.2 us and then decays with a time constant of about 1.3 us. The loop also settles toward its own static phase offset of a few tens of ps, so a small preset lag does not shorten the tail. The behavioural settling run at tt (behavioural VCO and dividers, schematic detector, filter and bias; `bench/behav_loop.py tt --lags 0.08`, an estimate for the transistor loop) gave +64, -9 and -44 ppm over 0.4 us windows ending 1.0, 1.2 and 1.4 us after an 80 ps lag. Running the whole transistor loop for the 3 to 4 us the tail needs costs about 3 hours of one core, over the CI budget. Raising the zero, which the plan names as the lever for lock time, is the fix to try next, with the loop model checking the phase margin.
- **Whole transistor loop at tt drifts instead of locking (open).** In the CI settling run the divider lag went from +102 ps to -1.7 ns over 1.4 us while vctrl fell steadily and the LO ran 1707 ppm fast, although the ten-cycle run showed the right charge for a lagging divider. The cause (the pump's answer to a leading divider, or a pull-down on the filter in gated mode) is not found yet, and the row stays in the pending list.
