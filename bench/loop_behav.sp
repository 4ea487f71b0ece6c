* Lisfrac loop with behavioural VCO and dividers, gated at s/q = 1/4
* corner.inc: models, cells, parents and standard cells
* run.inc: band, code, reference delay, ungated, run length, the VCO table, the logic image and the starting node voltages
.include corner.inc
.include run.inc
.include behav/vco_behav.sp
.include behav/lisfrac_behav.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vss vss 0 0

* REFERENCE
* 100 ps edges through 200 ohm
vref ref_src 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref ref_src ref_in 200

* BAND
vband0 band0_src 0 {band0*vdd}
rband0 band0_src band0 1k
vband1 band1_src 0 {band1*vdd}
rband1 band1_src band1 1k
vband2 band2_src 0 {band2*vdd}
rband2 band2_src band2 1k
vband3 band3_src 0 {band3*vdd}
rband3 band3_src band3 1k

* PUMP CODE
vcode0 code0_src 0 {code0*vdd}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {code1*vdd}
rcode1 code1_src code1 1k
vcode2 code2_src 0 {code2*vdd}
rcode2 code2_src code2 1k
vcode3 code3_src 0 {code3*vdd}
rcode3 code3_src code3 1k
vcode4 code4_src 0 {code4*vdd}
rcode4 code4_src code4 1k
vcode5 code5_src 0 {code5*vdd}
rcode5 code5_src code5 1k
vcode6 code6_src 0 {code6*vdd}
rcode6 code6_src code6 1k
vcode7 code7_src 0 {code7*vdd}
rcode7 code7_src code7 1k

* STATIC CONTROLS
vforce force_src 0 0
rforce force_src force 1k
vtap0 tap0_src 0 {vdd}
rtap0 tap0_src tap0 1k
vtap1 tap1_src 0 0
rtap1 tap1_src tap1 1k
vcount_en count_en_src 0 0
rcount_en count_en_src count_en 1k
vcount_clear count_clear_src 0 {vdd}
rcount_clear count_clear_src count_clear 1k
vvco_en vco_en_src 0 {vdd}
rvco_en vco_en_src vco_en 1k
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
* Change stays closed until the logic's first arm, as in the transistor loop, unless the run
* holds ungated high for acquisition
vungated ungated_src 0 {ungated*vdd}
rungated ungated_src ungated 1k

* IP
xtop ref_in band0 band1 band2 band3 code0 code1 code2 code3 code4 code5 code6 code7
+ nsel0 nsel1 carry arm ungated force tap0 tap1 count_en count_clear vco_en bias_en
+ count_q0 count_q1 count_q2 count_q3 count_q4 count_q5 wide ref_b lo vdd vss vco_d div_d lisfrac_behav

* LOGIC AND DIVIDERS
* One d_cosim instance runs the accumulator and the behavioural dividers, because ngspice
* fails with two in one deck. It takes the VCO clock and returns div beside the logic outputs.
vrst rst_n 0 pwl(0 0 {ref_delay+2n} 0 {ref_delay+2.05n} {vdd})
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
abridge_in [rst_n ref_b logic_high logic_low] [rst_d clk_d high_d low_d] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* din: rst_n, clk, gated, q4..q0 = 00100, s4..s0 = 00001, vco
alogic [rst_d clk_d high_d low_d low_d high_d low_d low_d low_d low_d low_d low_d high_d vco_d]
+ [carry_r nsel1_r nsel0_r arm_r ungated_r div_d] accumulator

* The cosim's own delay is kept short so ngspice never steps back past one of its inputs, and
* these buffers bring the logic outputs to the transistor loop's 200 ps.
abuf_carry carry_r carry_d logic_delay
abuf_nsel1 nsel1_r nsel1_d logic_delay
abuf_nsel0 nsel0_r nsel0_d logic_delay
abuf_arm arm_r arm_d logic_delay
abuf_ungated ungated_r ungated_d logic_delay
.model logic_delay d_buffer(rise_delay=100p fall_delay=100p)

abridge_out [carry_d nsel1_d nsel0_d arm_d ungated_d] [carry_a nsel1_a nsel0_a arm_a ungated_a] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

* every logic output that reaches the IP goes through a kit buffer
xbuf_carry carry_a 0 0 vdl vdl carry sky130_fd_sc_hd__buf_2
xbuf_nsel1 nsel1_a 0 0 vdl vdl nsel1 sky130_fd_sc_hd__buf_2
xbuf_nsel0 nsel0_a 0 0 vdl vdl nsel0 sky130_fd_sc_hd__buf_2
xbuf_arm arm_a 0 0 vdl vdl arm sky130_fd_sc_hd__buf_2

* PFD RESET
.ic v(xtop.xdet.xpfd.uq)=0 v(xtop.xdet.xpfd.dq)=0

* RUN
* trap with a 20 ps step ceiling, below the cosim delay; no uic, so the start is an
* operating point with the .ic nodes held
.option method=trap klu
.tran {step} {stop} 0 {step}

.control
set num_threads=1
* wrdata's default six digits repeat time points past 1 us
set numdgt=12
run
wrdata loop.dat v(xtop.xdet.ref_g) v(xtop.xdet.div_g) v(xtop.vctrl) v(xtop.cp) v(xtop.xfilt.zero) v(xtop.div) v(carry) v(ungated_a) v(xtop.ref) v(xtop.xdet.div_buf) v(xtop.xdet.xpump.vbp) v(xtop.xdet.xpump.vcn) v(xtop.iref)
.endc
.end
