* gated detector into the loop filter, for the pump's charge in the loop

* CORNER AND RUN
* Run from a folder holding corner.inc (models, netlists and standard cells) and run.inc (the
* reference timing, the start level, the code bits and the iref resistor as parameters, the divider
* and arm sources, and tstop as a control variable).
.include corner.inc
.include run.inc

* SUPPLIES
vdd vdd 0 dc {vdd}
vss vss 0 0
vbench vbench 0 dc {vdd}

* REFERENCE AND DIVIDER THROUGH THE SOURCE IMPEDANCE
vref ref_src 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {t_ref/2-edge} {t_ref})
rref ref_src ref_in 300
rdiv div_src div 300

* LOGIC OUTPUTS THROUGH KIT BUFFERS
xarm arm_src vss vss vbench vbench arm sky130_fd_sc_hd__buf_2
xungated vss vss vss vbench vbench ungated sky130_fd_sc_hd__buf_2

* CODE
vcode0 code0 0 dc {vdd*code0}
vcode1 code1 0 dc {vdd*code1}
vcode2 code2 0 dc {vdd*code2}
vcode3 code3 0 dc {vdd*code3}
vcode4 code4 0 dc {vdd*code4}
vcode5 code5 0 dc {vdd*code5}
vcode6 code6 0 dc {vdd*code6}
vcode7 code7 0 dc {vdd*code7}

* PUMP REFERENCE, THE DETECTOR BENCH'S RESISTOR FROM THE SUPPLY
xriref vbench iref vss sky130_fd_pr__res_high_po W=0.35 L={iref_length} mult=1 m=1

* DETECTOR AND ITS LOGIC LOADS
xdet ref_in div arm ungated code0 code1 code2 code3 code4 code5 code6 code7 iref cp ref ref_b wide change
+ up dn vdd vss gated_detector
xlogic_clock ref_b vss vss vbench vbench ref_b_load sky130_fd_sc_hd__buf_2
xlogic_wide wide vss vss vbench vbench wide_load sky130_fd_sc_hd__buf_2

* LOOP FILTER, NOT FORCED
* The tap is held at the start level, so the open switches see no voltage across them.
vsense cp cp_filter 0
xfilt cp_filter vctrl force vforce vdd vss loop_filter
vtap tap_src 0 dc {start}
xrtap tap_src vforce vss sky130_fd_pr__res_high_po W=1 L=2.5 mult=1 m=1
vforce force_src 0 dc 0
xrforce force_src force vss sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1

.ic v(cp)={start} v(cp_filter)={start} v(xfilt.zero)={start} v(vctrl)={start}
.ic v(xdet.xpfd.uq)=0 v(xdet.xpfd.dq)=0 v(xdet.xpfd.w)=0 v(xdet.xflop.q1)=0 v(xdet.xflop.q2)=0

.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_vecnames=0
option numdgt=9
tran 500p $tstop
wrdata pump.txt i(vsense) v(cp)
quit
.endc
.end
