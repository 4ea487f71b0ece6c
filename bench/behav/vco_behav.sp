* behavioural lc_vco for the settling runs
* The run include defines the d_osc model vco_curve with the band's fitted vctrl-to-frequency table.

.subckt lc_vco_behav vctrl clk vdd vss

* OSCILLATOR
* clk is a digital node. It feeds the behavioural dividers only, so it is not bridged to an analog
* net, because every bridged VCO edge would add a breakpoint to the transistor part of the deck.
aosc vctrl clk vco_curve

* VARACTOR LOAD ON VCTRL
* A copy of the transistor VCO's five varactor segments a side, their well ladder and the wells'
* junction loads, with the tank side of each coupling cap on vss, so the filter's vctrl pole sees
* the gate capacitance it was drawn for.
XC60 vss wellp0 sky130_fd_pr__cap_mim_m3_1 W=21.0 L=21.0 MF=1 m=1
XM62 vss vctrl vss wellp0 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=9 m=9
XR70 bias0 wellp0 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC61 vss welln0 sky130_fd_pr__cap_mim_m3_1 W=21.0 L=21.0 MF=1 m=1
XM63 vss vctrl vss welln0 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=9 m=9
XR71 bias0 welln0 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC62 vss wellp1 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XM64 vss vctrl vss wellp1 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=5 m=5
XR72 bias1 wellp1 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC63 vss welln1 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XM65 vss vctrl vss welln1 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=5 m=5
XR73 bias1 welln1 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC64 vss wellp2 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
XM66 vss vctrl vss wellp2 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XR74 bias2 wellp2 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC65 vss welln2 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
XM67 vss vctrl vss welln2 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XR75 bias2 welln2 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC66 vss wellp3 sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1 m=1
XM68 vss vctrl vss wellp3 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=7 m=7
XR76 bias3 wellp3 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC67 vss welln3 sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1 m=1
XM69 vss vctrl vss welln3 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=7 m=7
XR77 bias3 welln3 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC68 vss wellp4 sky130_fd_pr__cap_mim_m3_1 W=19.9 L=19.9 MF=1 m=1
XM70 vss vctrl vss wellp4 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XR78 bias4 wellp4 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XC69 vss welln4 sky130_fd_pr__cap_mim_m3_1 W=19.9 L=19.9 MF=1 m=1
XM71 vss vctrl vss welln4 sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XR79 bias4 welln4 vss sky130_fd_pr__res_high_po W=0.35 L=18.7 mult=1 m=1
XR90 bias4 vdd vss sky130_fd_pr__res_high_po W=0.35 L=28.0 mult=1 m=1
XR91 bias3 bias4 vss sky130_fd_pr__res_high_po W=0.35 L=16.8 mult=1 m=1
XR92 bias2 bias3 vss sky130_fd_pr__res_high_po W=0.35 L=16.8 mult=1 m=1
XR93 bias1 bias2 vss sky130_fd_pr__res_high_po W=0.35 L=16.8 mult=1 m=1
XR94 bias0 bias1 vss sky130_fd_pr__res_high_po W=0.35 L=16.8 mult=1 m=1
XR95 ladder_foot bias0 vss sky130_fd_pr__res_high_po W=0.35 L=5.6 mult=1 m=1
XM80 ladder_foot vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
C100 wellp0 vss 21f m=1
C101 welln0 vss 21f m=1
C102 wellp1 vss 13f m=1
C103 welln1 vss 13f m=1
C104 wellp2 vss 15f m=1
C105 welln2 vss 15f m=1
C106 wellp3 vss 17f m=1
C107 welln3 vss 17f m=1
C108 wellp4 vss 19f m=1
C109 welln4 vss 19f m=1
C110 bias0 vss 4f m=1
C111 bias1 vss 4f m=1
C112 bias2 vss 4f m=1
C113 bias3 vss 4f m=1
C114 bias4 vss 4f m=1
.ends
