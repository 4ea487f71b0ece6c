* lc_vco, div2 and lo_buffer with their loads, at one band and control level

* CORNER AND POINT
* Run from a point folder. vco_corner.spice in the folder above holds the models, the netlists and
* vco_clock_load, and vco_point.spice holds band0 to band3, control, force, outfile and stop, and
* sets cold for a run from the operating point without the warm start.
.include ../vco_corner.spice
.include vco_point.spice

* SUPPLIES
Vvco vdd_vco 0 dc {vdd}
Vdiv vdd_div 0 dc {vdd}
Vbuf vdd_buf 0 dc {vdd}
Vlogic vlogic 0 dc {vdd}

* CONTROL VOLTAGE
* With force high the tap buffer holds vctrl, the pump node and C1 through the filter's switches,
* as in calibration. With force low the filter holds vctrl on its own capacitors, as in lock.
Vcontrol control_src 0 dc {control}
XRtap control_src vforce 0 sky130_fd_pr__res_high_po W=1 L=2.5 mult=1 m=1
Vforce force_src 0 dc {force*vdd}
XRforce force_src force 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1
Xfilter cp vctrl force vforce vlogic 0 loop_filter

* BAND INPUTS
Vband0 band0_src 0 dc {band0*vdd}
XRband0 band0_src band0 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1
Vband1 band1_src 0 dc {band1*vdd}
XRband1 band1_src band1 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1
Vband2 band2_src 0 dc {band2*vdd}
XRband2 band2_src band2 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1
Vband3 band3_src 0 dc {band3*vdd}
XRband3 band3_src band3 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1
Ven en_src 0 dc {vdd}
XRen en_src en 0 sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1

* PATH UNDER TEST
Xvco vctrl band0 band1 band2 band3 en tankp tankn clk clk_b vdd_vco 0 lc_vco
Xdiv clk_b lo lo_b vdd_div 0 div2
Xbuf lo out vdd_buf 0 lo_buffer

* NEXT STAGES
* clk drives the gates of the prescaler's and the frequency counter's first stages
Xnext clk vlogic vco_clock_load
Xcomplement lo_b 0 0 vlogic vlogic complement sky130_fd_sc_hd__inv_1
XCmixer out 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

* ESTIMATED WIRE LOADS
Cwire_clk clk 0 11f
Cwire_clkb clk_b 0 6f
Cwire_out out 0 11f
Cwire_cp cp 0 5f
Cwire_vctrl vctrl 0 8f

* START
* A kick of 40 mV across the tank leaves about 7 mA in the coil after the operating point, close
* to the final swing. A larger step stalls the time step in the first nanosecond. The filter nodes
* are held at the control level in the operating point, because with force low nothing else sets them.
.param start_tankp=0.67 start_tankn=0.63 start_top=0
.ic v(tankp)={start_tankp} v(tankn)={start_tankn} v(xvco.top)={start_top}
.ic v(cp)={control} v(vctrl)={control} v(xfilter.zero)={control}
.option method=trap

* WARM START
* Once the tank oscillates its mean falls by about 0.1 V, within 2 ns at tt and 14 ns at ss_hot.
* Started at the operating point, the varactor wells and band-switch nodes follow that step through
* their MIM and take about 300 ns to come back through their resistors, and a 34 ns run reads
* 1000 ppm low. The control block therefore runs 15 ns first and starts the tank and the tail node
* top at their means over three tank cycles, and every other node at its operating point.

.control
set num_threads=1
set wr_vecnames=0

* operating point of top
op
let level = v(xvco.top)
alterparam start_top = $&level
reset

* first run and warm start, on a coarser step that is enough for the means
if $?cold = 0
  tran 20p 15n 0 20p
  meas tran tank_first when v(tankp)=v(tankn) rise=1 td=11n
  meas tran tank_last when v(tankp)=v(tankn) rise=4 td=11n
  meas tran mean_tankp avg v(tankp) from=$&tank_first to=$&tank_last
  meas tran mean_tankn avg v(tankn) from=$&tank_first to=$&tank_last
  meas tran mean_top avg v(xvco.top) from=$&tank_first to=$&tank_last
  let middle = (mean_tankp + mean_tankn)/2
  let level = middle + 0.02
  alterparam start_tankp = $&level
  let level = middle - 0.02
  alterparam start_tankn = $&level
  let level = mean_top
  alterparam start_top = $&level
  reset
end

tran 9p $stop 0 9p
wrdata $outfile v(out) v(clk_b) i(vvco) i(vdiv) i(vbuf) v(vctrl) v(cp)
quit
.endc
.end
