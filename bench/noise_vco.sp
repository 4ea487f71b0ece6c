* lc_vco, div2 and lo_buffer with their loads, kicked or frozen at bias points

* CORNER AND RUN
* corner.inc holds the models, the cells and vco_clock_load. run.inc holds band0 to band3,
* control, the kick trains, and either the saved nodes of a transient or the held nodes with
* their values at every frozen bias point.
.include corner.inc
.include run.inc

* SUPPLIES
Vvco vdd_vco 0 dc {vdd}
Vdiv vdd_div 0 dc {vdd}
Vbuf vdd_buf 0 dc {vdd}
Vlogic vlogic 0 dc {vdd}

* CONTROL VOLTAGE
* The tap buffer's place is taken by a source through the tap resistance, and force holds vctrl,
* the pump node and C1 through the filter's switches, so the VCO runs free at one control level.
Vcontrol control_src 0 dc {control}
XRtap control_src vforce 0 sky130_fd_pr__res_high_po W=1 L=2.5 mult=1 m=1
Vforce force_src 0 dc {vdd}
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
Xnext clk vlogic vco_clock_load
Xcomplement lo_b 0 0 vlogic vlogic complement sky130_fd_sc_hd__inv_1
XCmixer out 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

* ESTIMATED WIRE LOADS
Cwire_clk clk 0 11f
Cwire_clkb clk_b 0 6f
Cwire_out out 0 11f
Cwire_cp cp 0 5f
Cwire_vctrl vctrl 0 8f

* CHARGE KICKS
* Short current pulses into tankp or into the tail node, spaced a whole number of cycles plus a
* fraction so that the train walks once across the cycle. The sources are open at DC and silent
* in .noise.
Ikick 0 tankp pulse(0 {kick_tank} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})
Ikick_tail 0 xvco.top pulse(0 {kick_tail} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

* NOISE INPUT
* .noise needs an input source; only the output density is used. The sweep keeps every
* device's own contribution. The flicker of M1 and M3 and the whole of M1 and M2 are written
* apart, so that the tail's own share of the current into the tail node can be found.
Vnoise noise_in 0 dc 0 ac 1
Rnoise noise_in 0 1k

* START
* As in the VCO bench: a 40 mV kick across the tank after the operating point.
.ic v(tankp)=0.67 v(tankn)=0.63
.ic v(cp)={control} v(vctrl)={control} v(xfilter.zero)={control}
.option method=trap

* RUNS
* A transient writes its saved nodes. Otherwise each frozen point of run.inc is set in turn,
* and the current and the noise density into its output are written.
.control
set num_threads=1
if transient
  tran $step $stop 0 $step
  set filetype=binary
  write noise_vco.raw
else
  let k = 0
  while k < points
    let row = point_$&k
    let j = 0
    while j < nodes
      let value = row[j]
      alter vhold_$&j dc = $&value
      let j = j + 1
    end
    let output = outputs[k]
    op
    set source = vhold_$&output
    let current = i($source)
    echo "hold_current_$&k = $&current"
    setplot const
    noise v(sense_$&output) vnoise dec 10 1e3 1e10 1
    setplot previous
    set wr_vecnames=0
    wrdata density_$&k onoise_spectrum
    wrdata flicker_$&k onoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xvco.xm3.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8_lvt onoise.m.xvco.xm2.msky130_fd_pr__pfet_01v8_lvt
    setplot const
    destroy all
    let k = k + 1
  end
end
quit
.endc
.end
