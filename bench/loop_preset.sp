* Lisfrac VCO preset: VCO with its real loads and the loop filter, started from the preset and left floating
* corner.inc: models and cells; run.inc: band bits, measurement window and the starting node voltages
.include corner.inc
.include run.inc

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vforce vforce 0 {vdd*16/36}
vforce_en force 0 0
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
* As in the VCO deck, the wells and band-switch nodes start at twice their operating point less
* their mean over three tank cycles of a first 5 ns run. These lines come after run.inc's, so
* they hold these nodes in both runs.
.param start_wellp0=0 start_wellp1=0 start_wellp2=0 start_wellp3=0 start_wellp4=0
.param start_welln0=0 start_welln1=0 start_welln2=0 start_welln3=0 start_welln4=0
.param start_xp0=0 start_xp1=0 start_xp2=0 start_xp3=0
.param start_xn0=0 start_xn1=0 start_xn2=0 start_xn3=0
.ic v(xvco.wellp0)={start_wellp0} v(xvco.wellp1)={start_wellp1} v(xvco.wellp2)={start_wellp2} v(xvco.wellp3)={start_wellp3} v(xvco.wellp4)={start_wellp4}
.ic v(xvco.welln0)={start_welln0} v(xvco.welln1)={start_welln1} v(xvco.welln2)={start_welln2} v(xvco.welln3)={start_welln3} v(xvco.welln4)={start_welln4}
.ic v(xvco.xp0)={start_xp0} v(xvco.xp1)={start_xp1} v(xvco.xp2)={start_xp2} v(xvco.xp3)={start_xp3}
.ic v(xvco.xn0)={start_xn0} v(xvco.xn1)={start_xn1} v(xvco.xn2)={start_xn2} v(xvco.xn3)={start_xn3}

* RUN
.option method=trap klu
.tran {step} {stop} 0 {step} uic

.csparam step={step}
.csparam half={vdd/2}
.csparam window_start={window_start}
.csparam window_stop={stop}
.csparam cycles={cycles}
.csparam last_rise={cycles+1}

.control
set num_threads=1
set slow = ( wellp0 wellp1 wellp2 wellp3 wellp4 welln0 welln1 welln2 welln3 welln4 xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 )

* operating point of the slow nodes
op
foreach node $slow
  let level = v(xvco.$node)
  alterparam start_$node = $&level
end
reset

* first run and compensated start
tran $&step 5n 0 $&step uic
meas tran tank_first when v(tankp)=v(tankn) rise=1 td=2n
meas tran tank_last when v(tankp)=v(tankn) rise=4 td=2n
foreach node $slow
  meas tran mean_$node avg v(xvco.$node) from=$&tank_first to=$&tank_last
  let level = 2*v(xvco.$node)[0] - mean_$node
  alterparam start_$node = $&level
end
reset

run
meas tran t_first when v(clk)=$&half rise=1 td=$&window_start
meas tran t_last when v(clk)=$&half rise=$&last_rise td=$&window_start
meas tran vctrl_mean avg v(vctrl) from=$&window_start to=$&window_stop
let frequency = cycles/(t_last - t_first)
print frequency
.endc
.end
