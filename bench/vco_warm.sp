* Lisfrac VCO warm-up: VCO with its real loads and the filter forced to the lock level, run until its slow nodes settle
* corner.inc: models and cells; run.inc: band bits, level, run length and the starting node voltages
.include corner.inc
.include run.inc

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vlevel vforce_set 0 {level}
vforce_en force 0 {vdd}
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vband3 band3 0 {band3*vdd}

* VCO AND ITS LOADS
xvco vctrl band0 band1 band2 band3 en tankp tankn clk clk_b vdd vss lc_vco
xfilt cp vctrl force vforce_set vdd vss loop_filter
xdiv2 clk_b lo_int lo_b vdd vss div2
xlobuf lo_int lo vdd vss lo_buffer
xmixer lo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xpre clk mc pclk vdd vss prescaler45
xcnt pclk vdd vss vss mc div vdd vss counters
xfc clk vss vdd q0 q1 q2 q3 q4 q5 vdd vss freq_counter

* RUN
.option method=trap klu
.tran {step} {stop} 0 {step} uic

.csparam window_start={window_start}
.csparam window_stop={stop}

* The well and band-switch nodes ride on the tank through their capacitors, so their level is
* the mean over the last window. The tank's own mean is below its operating point, and the
* wells follow that step through their capacitors before their resistors pull them back.
.control
set num_threads=1
run
meas tran bias0 avg v(xvco.bias0) from=$&window_start to=$&window_stop
meas tran bias1 avg v(xvco.bias1) from=$&window_start to=$&window_stop
meas tran bias2 avg v(xvco.bias2) from=$&window_start to=$&window_stop
meas tran bias3 avg v(xvco.bias3) from=$&window_start to=$&window_stop
meas tran bias4 avg v(xvco.bias4) from=$&window_start to=$&window_stop
meas tran ladder_foot avg v(xvco.ladder_foot) from=$&window_start to=$&window_stop
meas tran wellp0 avg v(xvco.wellp0) from=$&window_start to=$&window_stop
meas tran wellp1 avg v(xvco.wellp1) from=$&window_start to=$&window_stop
meas tran wellp2 avg v(xvco.wellp2) from=$&window_start to=$&window_stop
meas tran wellp3 avg v(xvco.wellp3) from=$&window_start to=$&window_stop
meas tran wellp4 avg v(xvco.wellp4) from=$&window_start to=$&window_stop
meas tran welln0 avg v(xvco.welln0) from=$&window_start to=$&window_stop
meas tran welln1 avg v(xvco.welln1) from=$&window_start to=$&window_stop
meas tran welln2 avg v(xvco.welln2) from=$&window_start to=$&window_stop
meas tran welln3 avg v(xvco.welln3) from=$&window_start to=$&window_stop
meas tran welln4 avg v(xvco.welln4) from=$&window_start to=$&window_stop
meas tran xp0 avg v(xvco.xp0) from=$&window_start to=$&window_stop
meas tran xp1 avg v(xvco.xp1) from=$&window_start to=$&window_stop
meas tran xp2 avg v(xvco.xp2) from=$&window_start to=$&window_stop
meas tran xp3 avg v(xvco.xp3) from=$&window_start to=$&window_stop
meas tran xn0 avg v(xvco.xn0) from=$&window_start to=$&window_stop
meas tran xn1 avg v(xvco.xn1) from=$&window_start to=$&window_stop
meas tran xn2 avg v(xvco.xn2) from=$&window_start to=$&window_stop
meas tran xn3 avg v(xvco.xn3) from=$&window_start to=$&window_stop
meas tran top avg v(xvco.top) from=$&window_start to=$&window_stop
meas tran nbias avg v(xvco.nbias) from=$&window_start to=$&window_stop
meas tran tankp avg v(tankp) from=$&window_start to=$&window_stop
meas tran tankn avg v(tankn) from=$&window_start to=$&window_stop
.endc
.end
