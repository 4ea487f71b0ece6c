* behavioural lc_vco for the settling runs
* The run include defines the d_osc model vco_curve with the band's fitted vctrl-to-frequency table.

.subckt lc_vco_behav vctrl clk vdd vss

* OSCILLATOR
* clk is a digital node. It feeds the behavioural dividers only, so it is not bridged to an analog
* net, because every bridged VCO edge would add a breakpoint to the transistor part of the deck.
aosc vctrl clk vco_curve

* VARACTOR LOAD ON VCTRL
* A copy of the transistor VCO's varactor pair with the tank side of each coupling cap on vss,
* so the filter's vctrl pole sees the control-side capacitance it was drawn for.
xcp vss gatep sky130_fd_pr__cap_mim_m3_1 W=30.7 L=30.7 MF=1 m=1
xmp vctrl gatep vctrl vctrl sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=18 m=18
xrp vss gatep vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
xcn vss gaten sky130_fd_pr__cap_mim_m3_1 W=30.7 L=30.7 MF=1 m=1
xmn vctrl gaten vctrl vctrl sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=18 m=18
xrn vss gaten vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
* gate wire loads as in lc_vco
cwp gatep vss 3f
cwn gaten vss 3f
.ends
