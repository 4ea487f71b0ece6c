* Lisfrac bias loops from a supply ramp: bias, pump and dump amplifier, tap buffer and VCO

* SUPPLY
* 0 to vdd in 1 us. The DC value serves the operating point that every figure is judged against.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

* CONTROLS
* Enables, force at the mid tap, pump code 27 and an idle PFD, as in the first step of calibration.
* Every static input rises with the supply through 1k, as a register output would.
vhigh high 0 dc {vdd} pwl(0 0 1u {vdd})
rbias_en high bias_en 1k
rvco_en high vco_en 1k
rforce high force 1k
rtap0 high tap0 1k
rtap1 vss tap1 1k
rup vss up 1k
rup_b high up_b 1k
rdn vss dn 1k
rdn_b high dn_b 1k
rcode0 high code0 1k
rcode1 high code1 1k
rcode2 vss code2 1k
rcode3 high code3 1k
rcode4 high code4 1k
rcode5 vss code5 1k
rcode6 vss code6 1k
rcode7 vss code7 1k
rband0 vss band0 1k
rband1 vss band1 1k
rband2 vss band2 1k
rband3 high band3 1k
rmc vss mc 1k

* BLOCKS
xbias bias_en tap0 tap1 iref_bias vforce vdd vss bias
viref iref_bias iref 0
xpump up up_b dn dn_b code0 code1 code2 code3 code4 code5 code6 code7 iref cp vdd vss charge_pump
xfilt cp vctrl force vforce vdd vss loop_filter
xvco vctrl band0 band1 band2 band3 vco_en tankp tankn clk clk_b vdd vss lc_vco

* NEXT STAGES OF THE VCO
xdiv2 clk_b lo lo_b vdd vss div2
xpre clk mc pclk vdd vss prescaler45

* ESTIMATED WIRE LOADS
* as in the top cell, with the gates of the later stages added: frequency counter on clk (3 fF),
* LO buffer on lo (4 fF) and counters on pclk (20 fF)
cw_clk clk vss 8f
cw_clkb clk_b vss 3f
cw_lo lo vss 14f
cw_lob lo_b vss 5f
cw_pclk pclk vss 30f
cw_cp cp vss 5f
cw_vctrl vctrl vss 8f
cw_iref iref vss 10f

* TANK NOISE
* ngspice devices are silent, and the symmetric tank would wait on rounding error to start.
* A seeded random current near the tank's estimated thermal noise (2e-22 A2/Hz, so 1 uA rms
* held for 100 ps) starts it as noise would.
inoise tankp tankn dc 0 trrandom(2 100p 0 1u)

.option method=trap klu

.control
set num_threads=1
save v(xpump.vbp) v(xpump.vcn) i(viref) v(xpump.dump) v(vforce) v(tankp) v(tankn)

* OPERATING POINT
op
set op_iref = $&i(viref)
set op_vbp = $&v(xpump.vbp)
set op_vcn = $&v(xpump.vcn)
set op_dump = $&v(xpump.dump)
set op_vforce = $&v(vforce)
let op_iref_ua = $op_iref * 1e6
echo "op_iref_ua = $&op_iref_ua"
echo "op_vbp = $op_vbp"
echo "op_vcn = $op_vcn"
echo "op_dump = $op_dump"
echo "op_vforce = $op_vforce"

* RAMP
* 10 ps output grid for the swing windows. Inner steps follow the truncation error (about 35 ps
* while the tank swings), and the swing came within 1 % of a run at a fixed 20 ps step.
tran 10p 2.5u 0 1n

* BIAS NODES
* time of the last sample outside 2 % of the operating point
let outside = abs(i(viref) - $op_iref) gt 0.02 * abs($op_iref)
let startup_iref_us = vecmax(time * outside) * 1e6
let outside = abs(v(xpump.vbp) - $op_vbp) gt 0.02 * abs($op_vbp)
let startup_vbp_us = vecmax(time * outside) * 1e6
let outside = abs(v(xpump.vcn) - $op_vcn) gt 0.02 * abs($op_vcn)
let startup_vcn_us = vecmax(time * outside) * 1e6
let outside = abs(v(xpump.dump) - $op_dump) gt 0.02 * abs($op_dump)
let startup_dump_us = vecmax(time * outside) * 1e6
let outside = abs(v(vforce) - $op_vforce) gt 0.02 * abs($op_vforce)
let startup_vforce_us = vecmax(time * outside) * 1e6
echo "startup_iref_us = $&startup_iref_us"
echo "startup_vbp_us = $&startup_vbp_us"
echo "startup_vcn_us = $&startup_vcn_us"
echo "startup_dump_us = $&startup_dump_us"
echo "startup_vforce_us = $&startup_vforce_us"

* TANK SWING
* The operating point of an oscillator has no swing, so the rms swing over 20 ns windows is held
* against its mean over the last 200 ns. The window spans 34 VCO cycles, so its ripple stays under 1 %.
linearize v(tankp) v(tankn)
let swing_square = (v(tankp) - v(tankn)) * (v(tankp) - v(tankn))
let points = length(swing_square)
let running = avg(swing_square) * (vector(points) + 1)
let width = 2000
let swing_rms = sqrt((running[width, points - 1] - running[0, points - 1 - width]) / width)
let window_end = time[width, points - 1]
let last = length(swing_rms)
let swing_final = mean(swing_rms[last - 20000, last - 1])
let outside = abs(swing_rms - swing_final) gt 0.02 * swing_final
let startup_vco_us = vecmax(window_end * outside) * 1e6
echo "vco_swing_rms = $&swing_final"
echo "startup_vco_us = $&startup_vco_us"

.endc
.end
