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
.ic v(tankp)=0.67 v(tankn)=0.63
.ic v(cp)={control} v(vctrl)={control} v(xfilter.zero)={control}
.option method=trap

* WARM START
* The wells and band-switch nodes hang on the tank through their MIM and settle through their
* resistors over about 300 ns. The tank's mean falls by about 0.1 V once it oscillates, within 2 ns
* at tt but only after several nanoseconds at ss_hot, and pulls them with it, so a run from the
* operating point reads up to 1300 ppm off at 34 ns. The control block therefore runs 15 ns first
* and starts each of these nodes at twice its operating point less its mean over three tank cycles
* from 11 ns, and the same step then lands it close to its settled level.
.param start_wellp0=0 start_wellp1=0 start_wellp2=0 start_wellp3=0 start_wellp4=0
.param start_welln0=0 start_welln1=0 start_welln2=0 start_welln3=0 start_welln4=0
.param start_xp0=0 start_xp1=0 start_xp2=0 start_xp3=0
.param start_xn0=0 start_xn1=0 start_xn2=0 start_xn3=0
.ic v(xvco.wellp0)={start_wellp0} v(xvco.wellp1)={start_wellp1} v(xvco.wellp2)={start_wellp2} v(xvco.wellp3)={start_wellp3} v(xvco.wellp4)={start_wellp4}
.ic v(xvco.welln0)={start_welln0} v(xvco.welln1)={start_welln1} v(xvco.welln2)={start_welln2} v(xvco.welln3)={start_welln3} v(xvco.welln4)={start_welln4}
.ic v(xvco.xp0)={start_xp0} v(xvco.xp1)={start_xp1} v(xvco.xp2)={start_xp2} v(xvco.xp3)={start_xp3}
.ic v(xvco.xn0)={start_xn0} v(xvco.xn1)={start_xn1} v(xvco.xn2)={start_xn2} v(xvco.xn3)={start_xn3}

.control
set num_threads=1
set wr_vecnames=0
set slow = ( wellp0 wellp1 wellp2 wellp3 wellp4 welln0 welln1 welln2 welln3 welln4 xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 )

* operating point of the slow nodes
op
foreach node $slow
  let level = v(xvco.$node)
  alterparam start_$node = $&level
end
reset

* first run and compensated start, on a coarser step that is enough for the means
if $?cold = 0
  tran 20p 15n 0 20p
  meas tran tank_first when v(tankp)=v(tankn) rise=1 td=11n
  meas tran tank_last when v(tankp)=v(tankn) rise=4 td=11n
  foreach node $slow
    meas tran mean_$node avg v(xvco.$node) from=$&tank_first to=$&tank_last
    let level = 2*v(xvco.$node)[0] - mean_$node
    alterparam start_$node = $&level
  end
  reset
end

tran 9p $stop 0 9p
wrdata $outfile v(out) v(clk_b) i(vvco) i(vdiv) i(vbuf) v(vctrl) v(cp)
quit
.endc
.end
