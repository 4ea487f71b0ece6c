* gated detector with its product loads: loop filter on cp, bias block feeding the pump

* CORNER AND RUN
* Run from a folder holding corner.inc (models, cells, gated_detector and the kit buffer) and
* run.inc (start level and the divider, arm, ungated and code sources, and tstop as a control variable).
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
xungated ungated_src vss vss vbench vbench ungated sky130_fd_sc_hd__buf_2
xcode0 code0_src vss vss vbench vbench code0 sky130_fd_sc_hd__buf_2
xcode1 code1_src vss vss vbench vbench code1 sky130_fd_sc_hd__buf_2
xcode2 code2_src vss vss vbench vbench code2 sky130_fd_sc_hd__buf_2
xcode3 code3_src vss vss vbench vbench code3 sky130_fd_sc_hd__buf_2
xcode4 code4_src vss vss vbench vbench code4 sky130_fd_sc_hd__buf_2
xcode5 code5_src vss vss vbench vbench code5 sky130_fd_sc_hd__buf_2
xcode6 code6_src vss vss vbench vbench code6 sky130_fd_sc_hd__buf_2
xcode7 code7_src vss vss vbench vbench code7 sky130_fd_sc_hd__buf_2

* BIAS BLOCK FEEDING THE PUMP
* It has a supply source of its own, so the supply figure is the detector's alone.
ven en_src 0 dc {vdd}
ren en_src en 1k
vdd_bias vdd_bias 0 dc {vdd}
xbias en vss vss iref_bias vforce_bias vdd_bias vss bias
viref iref_bias iref 0
cw_iref iref vss 10f
cw_vforce vforce_bias vss 10f

* DETECTOR AND ITS LOGIC LOADS
xdet ref_in div arm ungated code0 code1 code2 code3 code4 code5 code6 code7 iref cp ref ref_b wide change
+ up dn vdd vss gated_detector
xlogic_clock ref_b vss vss vbench vbench ref_b_load sky130_fd_sc_hd__buf_2
xlogic_wide wide vss vss vbench vbench wide_load sky130_fd_sc_hd__buf_2

* LOOP FILTER, NOT FORCED
* The tap is held at the start level, so the open force switches see no voltage across them.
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
set wr_singlescale
option numdgt=9
tran 500p $tstop
wrdata detector.data i(vsense) i(vdd) v(wide) v(change) i(viref) v(xdet.xpump.vbp) v(xdet.xpump.vcn) v(iref) v(cp) v(xdet.xpump.dump) v(xdet.ref_g) v(xdet.div_g)
quit
.endc
.end
