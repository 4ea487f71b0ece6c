* lisfrac with behavioural VCO and dividers, transistors elsewhere
* The run include defines the d_osc model vco_curve. The dividers run in the deck's one d_cosim instance,
* which takes the digital VCO clock vco_d and returns div_d.

.subckt lisfrac_behav ref_in band0 band1 band2 band3 code0 code1 code2 code3 code4 code5 code6 code7
+ nsel0 nsel1 carry arm ungated force tap0 tap1 count_en count_clear vco_en bias_en
+ count_q0 count_q1 count_q2 count_q3 count_q4 count_q5 wide ref_b lo vdd vss vco_d div_d

* TRANSISTOR BLOCKS
xdet ref_in div arm ungated code0 code1 code2 code3 code4 code5 code6 code7 iref cp ref ref_b wide change
+ up dn vdd vss gated_detector
xfilt cp vctrl force vforce vdd vss loop_filter
xbias bias_en tap0 tap1 iref vforce vdd vss bias

* WIRE LOADS
* estimated, as in lisfrac
cw3 div vss 10f
cw4 cp vss 5f
cw5 vctrl vss 8f
cw6 iref vss 10f
cw8 ref_b vss 10f

* BEHAVIOURAL VCO
xvco vctrl vco_d vdd vss lc_vco_behav

* DIVIDER OUTPUT
adac [div_d] [div_a] divider_out
.model divider_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=40p t_fall=40p)
* div is a bridge output, so it reaches the detector through a kit buffer
xbuf div_a vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* UNUSED OUTPUTS
* The LO and the frequency counter are not modelled as nets here. The cosim logs the LO edges.
vlo lo vss 0
vq0 count_q0 vss 0
vq1 count_q1 vss 0
vq2 count_q2 vss 0
vq3 count_q3 vss 0
vq4 count_q4 vss 0
vq5 count_q5 vss 0
.ends
