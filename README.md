# Lisfrac

Lisfrac is a fractional-N LO synthesizer IP for an 868 MHz short-range transceiver on SKY130, supplied from 1.8 V ± 5 % over -40 to 85 °C. A 100 MHz reference locks an LC VCO at 1.70 to 1.78 GHz, and a TSPC divide-by-2 gives the LO at 850 to 890 MHz. The feedback divider runs at N = 17 or 18 under the carry of a modulo-q accumulator, so the VCO sits at (17 + s/q) × 100 MHz with q from 4 to 20.

The loop uses gated phase comparison. Two pass-transistor multiplexers hold the reference and the divided clock at ground until Change opens them. Change rises at a falling reference edge once every q reference cycles and falls at the next falling divider edge, retimed by a transistor flop beside the multiplexers. The PFD therefore compares once per fraction period, always at the same accumulator state, and the accumulator's phase ramp never reaches the pump.

## Block diagram

```
                 +---------------------------- gated_detector ----------------------------+
 ref_in --> ref_buffer --ref--> gate_mux --ref_g--> pfd --up/dn--> charge_pump --cp-------+--> loop_filter --vctrl--> lc_vco
                 |                   ^ change            |  wide        ^ code              |       ^ force, vforce     |  clk, clk_b
                 |   div --> gate_mux --div_g------------+              |                   |       |                   +--> div2 --> lo_buffer --> lo
                 |            change_flop (ref, div, arm, ungated)      |                   |     bias (iref, taps)     +--> freq_counter --> count_q
                 v ref_b                                                |                   |                           +--> prescaler45 --> counters --> div
   logic on ref_b: accumulator and Change arm (carry, nsel, arm, ungated); band, code, force and taps preset by the bench for now
```

Kvco is negative (the varactor's well sits on `vctrl`), so the detector drives the pump's sink from the PFD's `up`.

## Results

Every figure below comes from the schematic (no block is drawn yet) with junction areas and estimated wire loads. The run that made each is named in the last column; `signoff run` is the CI run of `make test`, and its log and `spec/table.md` stand in `build/signoff/lisfrac/`.

RESULTS_TABLE

Rows not listed here are open and stand in `signoff/pending` with their reasons: the model, the trim, the sequencer, the lock detector, the logic bench, the flow, the bring-up code and the layout are not built yet.

## Use

`signoff` is a tool this project needs: it runs every bench at the corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; the items still open are listed in `signoff/pending`, and `signoff run` ends with `SIGNOFF OPEN` while any of them fails.

Two commands do all the set-up on a fresh machine with the tools of the `chip` image:

| command | what it does |
|---|---|
| `make loop` | builds the netlists and the logic, runs the whole loop at typical on transistors, prints its figures and writes `doc/plots/lock_transient.png` |
| `make test` | builds everything, runs the unit tests (pytest, which also runs the Icarus benches) and `signoff run` on each configuration in `signoff/`; this is what `.ci/run` calls |

## Tree

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol per cell; `make` netlists them into `build/netlist/` |
| `rtl/` | synthesisable SystemVerilog of the logic |
| `tb/` | Icarus testbenches of the logic |
| `bench/` | the block benches (`bench/measure BENCH [CORNER]`), their measurements and the behavioural stand-ins |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests of every measurement, with their inputs in `tests/cases/` |
