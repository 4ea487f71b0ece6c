* div2 with its loads, toggled by a clock of one frequency

* CORNER AND RUN
* Run from a folder holding corner.inc (models, netlists and standard cells) and run.inc
* (period and edge as parameters, tstep and tstop as control variables).
.include corner.inc
.include run.inc

* SUPPLIES
Vdiv vdd_div 0 dc {vdd}
Vbuf vdd_buf 0 dc {vdd}
Vlogic vlogic 0 dc {vdd}

* CLOCK THROUGH KIT INVERTERS
* inv_4 drives about as hard as the VCO's own squaring inverter on clk_b
Vclock clock_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
Xsource1 clock_src 0 0 vlogic vlogic clock_b sky130_fd_sc_hd__inv_2
Xsource2 clock_b 0 0 vlogic vlogic clk sky130_fd_sc_hd__inv_4

* DIVIDER AND ITS LOADS
Xdiv clk lo lo_b vdd_div 0 div2
Xbuf lo out vdd_buf 0 lo_buffer
Xcomplement lo_b 0 0 vlogic vlogic complement sky130_fd_sc_hd__inv_1
XCmixer out 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

* ESTIMATED WIRE LOADS
Cwire_clk clk 0 6f
Cwire_lo lo 0 4f
Cwire_out out 0 11f

.option method=trap
.control
set num_threads=1
set wr_vecnames=0
tran $tstep $tstop 0 $tstep
wrdata div2.txt v(clk) v(lo)
quit
.endc
.end
