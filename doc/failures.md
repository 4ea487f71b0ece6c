# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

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

## Loop bench

- **Operating point never converged for the whole loop.** The TSPC dividers' dynamic nodes have no DC path, and gmin and source stepping fail before a slow transient operating point. The loop runs start with `uic` from preset filter and tank voltages.
- **Pump dragged cp 100 mV at start with code 0.** The pump's internal nodes start at 0 V under `uic` and share charge with cp. The probe run measures each filter node's start-up step and the final runs start from the preset less that step.
