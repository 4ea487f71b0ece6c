* Lisfrac VCO preset: VCO with its real loads and the loop filter, started from the preset, floating or forced there
* corner.inc: models and cells; run.inc: band bits, force switch and level, measurement window and the starting node voltages
.include corner.inc
.include run.inc

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vforce vforce 0 {force_level}
vforce_en force 0 {forced*vdd}
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vband3 band3 0 {band3*vdd}

* VCO AND ITS LOADS
xvco vctrl band0 band1 band2 band3 en tankp tankn clk clk_b vdd vss lc_vco
xfilt cp vctrl force vforce vdd vss loop_filter
xdiv2 clk_b lo_int lo_b vdd vss div2
xlobuf lo_int lo vdd vss lo_buffer
xmixer lo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xpre clk mc pclk vdd vss prescaler45
xcnt pclk vdd vss vss mc div vdd vss counters
xfc clk vss vdd q0 q1 q2 q3 q4 q5 vdd vss freq_counter

* WARM START
* Under uic the tank's mean takes about 8 ns to fall to its running level, and the wells and vctrl
* follow it through their capacitors. The control block runs 12 ns first and then starts the tank
* and the tail node top at their means over three tank cycles, so the wells stay near their
* operating point, which is close to where they settle. The tank is kicked 40 mV apart here, and
* these lines come after run.inc's, so they hold in both runs.
.param kick=0.04
.param start_tankp=0 start_tankn=0 start_mid=0 start_top=0
.ic v(tankp)={start_tankp} v(tankn)={start_tankn} v(xvco.x1.mid)={start_mid} v(xvco.top)={start_top}

* RUN
.option method=trap klu
.tran {step} {stop} 0 {step} uic

.csparam step={step}
.csparam kick={kick}
.csparam half={vdd/2}
.csparam window_start={window_start}
.csparam window_stop={stop}
.csparam cycles={cycles}
.csparam last_rise={cycles+1}

.control
set num_threads=1

* operating point
op
let level = v(tankp) + kick/2
alterparam start_tankp = $&level
let level = v(tankn) - kick/2
alterparam start_tankn = $&level
let level = v(xvco.x1.mid)
alterparam start_mid = $&level
let level = v(xvco.top)
alterparam start_top = $&level
reset

* first run and warm start
tran $&step 12n 0 $&step uic
meas tran tank_first when v(tankp)=v(tankn) rise=1 td=9n
meas tran tank_last when v(tankp)=v(tankn) rise=4 td=9n
meas tran mean_tankp avg v(tankp) from=$&tank_first to=$&tank_last
meas tran mean_tankn avg v(tankn) from=$&tank_first to=$&tank_last
meas tran mean_top avg v(xvco.top) from=$&tank_first to=$&tank_last
let middle = (mean_tankp + mean_tankn)/2
let level = middle + kick/2
alterparam start_tankp = $&level
let level = middle - kick/2
alterparam start_tankn = $&level
alterparam start_mid = $&middle
let level = mean_top
alterparam start_top = $&level
reset

run
meas tran t_first when v(clk)=$&half rise=1 td=$&window_start
meas tran t_last when v(clk)=$&half rise=$&last_rise td=$&window_start
meas tran vctrl_mean avg v(vctrl) from=$&window_start to=$&window_stop
let frequency = cycles/(t_last - t_first)
print frequency
.endc
.end
