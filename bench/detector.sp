* gated detector with its product loads: loop filter on cp, bias block feeding the pump

* CORNER AND RUN
* Run from a folder holding corner.inc (models, cells, gated_detector and the kit buffer) and
* run.inc (start level and the divider, arm, ungated and code sources, and tstop as a control variable).
* div_src leads its port by the stage's delay, which the run include takes out.
.include corner.inc
.include run.inc

* SUPPLIES
vdd vdd 0 dc {vdd}
vss vss 0 0
vbench vbench 0 dc {vdd}

* REFERENCE THROUGH THE SOURCE IMPEDANCE
vref ref_src 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {t_ref/2-edge} {t_ref})
rref ref_src ref_in 300

* DIVIDER FROM A COPY OF THE COUNTERS' OUTPUT STAGE
* The stack stands for the counters' clocked pull-down of divb, and div carries the counters' own
* 5 fF and lisfrac's 10 fF of wire.
xstagep divb div_src vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xstagen divb div_src divbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xstagen2 divbn div_src vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
xlatchp latch divb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 mult=1 m=1
xlatchn latch divb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
cdivb divb vss 1.5f
xoutp div divb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xoutn div divb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cdiv_counters div vss 5f
cdiv_wire div vss 10f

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
.ic v(xdet.xpfd.uq)=0 v(xdet.xpfd.dq)=0 v(xdet.xpfd.w)=0 v(xdet.xflop.q1)=0 v(xdet.xflop.q2)=0 v(xdet.xflop.am1)=0

* KLU gave the same offsets to four digits as the default solver, for a fifth less CPU a mismatch sample
.option method=trap reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
option numdgt=9
tran 500p $tstop
wrdata detector.data i(vsense) i(vdd) v(wide) v(change) i(viref) v(xdet.xpump.vbp) v(xdet.xpump.vcn) v(iref) v(cp) v(xdet.xpump.dump) v(xdet.ref_g) v(xdet.div_g) v(ref_in) v(div)
quit
.endc
.end
