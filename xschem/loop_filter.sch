v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1_1 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=cp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=r1_1}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {R1 10 units, 36.9k, zero at 79 kHz} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R1_2 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=r1_1}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=r1_2}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1_3 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 lab=r1_2}
C {lab_pin.sym} 840 30 0 0 {name=l8 lab=r1_3}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=R1_4 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l10 lab=r1_3}
C {lab_pin.sym} 1160 30 0 0 {name=l11 lab=r1_4}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=R1_5 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=r1_4}
C {lab_pin.sym} 1480 30 0 0 {name=l14 lab=r1_5}
C {lab_pin.sym} 1460 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1_6 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l16 lab=r1_5}
C {lab_pin.sym} 1800 30 0 0 {name=l17 lab=r1_6}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 0 0 0 {name=R1_7 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 lab=r1_6}
C {lab_pin.sym} 2120 30 0 0 {name=l20 lab=r1_7}
C {lab_pin.sym} 2100 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 0 0 0 {name=R1_8 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 -30 0 0 {name=l22 lab=r1_7}
C {lab_pin.sym} 2440 30 0 0 {name=l23 lab=r1_8}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R1_9 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l25 lab=r1_8}
C {lab_pin.sym} 200 330 0 0 {name=l26 lab=r1_9}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R1_10 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 270 0 0 {name=l28 lab=r1_9}
C {lab_pin.sym} 520 330 0 0 {name=l29 lab=zero}
C {lab_pin.sym} 500 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=30 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l31 lab=zero}
C {lab_pin.sym} 840 330 0 0 {name=l32 lab=vss}
T {C1 54.5p, 30 units of 30x30} 880 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 300 0 0 {name=C2 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l33 lab=cp}
C {lab_pin.sym} 1160 330 0 0 {name=l34 lab=vss}
T {C2 2.2p in one plate} 1200 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 300 0 0 {name=R3_1 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 270 0 0 {name=l35 lab=cp}
C {lab_pin.sym} 1480 330 0 0 {name=l36 lab=r3_1}
C {lab_pin.sym} 1460 300 0 0 {name=l37 lab=vss}
T {R3 7 units, 25.8k, same unit as R1, pole near 6.5 MHz with the varactor} 1520 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R3_2 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 0 {name=l38 lab=r3_1}
C {lab_pin.sym} 1800 330 0 0 {name=l39 lab=r3_2}
C {lab_pin.sym} 1780 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 300 0 0 {name=R3_3 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 270 0 0 {name=l41 lab=r3_2}
C {lab_pin.sym} 2120 330 0 0 {name=l42 lab=r3_3}
C {lab_pin.sym} 2100 300 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 300 0 0 {name=R3_4 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 270 0 0 {name=l44 lab=r3_3}
C {lab_pin.sym} 2440 330 0 0 {name=l45 lab=r3_4}
C {lab_pin.sym} 2420 300 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R3_5 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l47 lab=r3_4}
C {lab_pin.sym} 200 630 0 0 {name=l48 lab=r3_5}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=R3_6 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l50 lab=r3_5}
C {lab_pin.sym} 520 630 0 0 {name=l51 lab=r3_6}
C {lab_pin.sym} 500 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 600 0 0 {name=R3_7 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 570 0 0 {name=l53 lab=r3_6}
C {lab_pin.sym} 840 630 0 0 {name=l54 lab=vctrl}
C {lab_pin.sym} 820 600 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 900 0 0 {name=C3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l74 lab=vctrl}
C {lab_pin.sym} 520 930 0 0 {name=l75 lab=vss}
T {0.15p, the varactor adds 0.5p to 1.05p} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=MIn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=force}
C {lab_pin.sym} 860 870 0 0 {name=l77 lab=force_b}
C {lab_pin.sym} 860 930 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 860 900 0 0 {name=l79 lab=vss}
T {drives three switch gates} 880 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 900 0 0 {name=MIp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 900 0 0 {name=l80 lab=force}
C {lab_pin.sym} 1180 930 0 0 {name=l81 lab=force_b}
C {lab_pin.sym} 1180 870 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 900 0 0 {name=MZn L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 900 0 0 {name=l84 lab=force}
C {lab_pin.sym} 1500 870 0 0 {name=l85 lab=zero}
C {lab_pin.sym} 1500 930 0 0 {name=l86 lab=vforce}
C {lab_pin.sym} 1500 900 0 0 {name=l87 lab=vss}
T {under 300 ohm for C1, lvt pfet conducts at 1.19 V} 1520 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=MZp L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l88 lab=force_b}
C {lab_pin.sym} 1820 930 0 0 {name=l89 lab=zero}
C {lab_pin.sym} 1820 870 0 0 {name=l90 lab=vforce}
C {lab_pin.sym} 1820 900 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 900 0 0 {name=MCn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 900 0 0 {name=l92 lab=force}
C {lab_pin.sym} 2140 870 0 0 {name=l93 lab=cp}
C {lab_pin.sym} 2140 930 0 0 {name=l94 lab=vforce}
C {lab_pin.sym} 2140 900 0 0 {name=l95 lab=vss}
T {only C2 behind it} 2160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 900 0 0 {name=MCp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 900 0 0 {name=l96 lab=force_b}
C {lab_pin.sym} 2460 930 0 0 {name=l97 lab=cp}
C {lab_pin.sym} 2460 870 0 0 {name=l98 lab=vforce}
C {lab_pin.sym} 2460 900 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MVn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l100 lab=force}
C {lab_pin.sym} 220 1170 0 0 {name=l101 lab=vctrl}
C {lab_pin.sym} 220 1230 0 0 {name=l102 lab=vforce}
C {lab_pin.sym} 220 1200 0 0 {name=l103 lab=vss}
T {only C3 and the varactor} 240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MVp L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l104 lab=force_b}
C {lab_pin.sym} 540 1230 0 0 {name=l105 lab=vctrl}
C {lab_pin.sym} 540 1170 0 0 {name=l106 lab=vforce}
C {lab_pin.sym} 540 1200 0 0 {name=l107 lab=vdd}
C {capa.sym} 840 1200 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1170 0 0 {name=l108 lab=cp}
C {lab_pin.sym} 840 1230 0 0 {name=l109 lab=vss}
T {wire load estimate} 880 1130 0 0 0.2 0.2 {}
C {capa.sym} 1160 1200 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1160 1170 0 0 {name=l110 lab=vctrl}
C {lab_pin.sym} 1160 1230 0 0 {name=l111 lab=vss}
T {wire load estimate} 1200 1130 0 0 0.2 0.2 {}
C {capa.sym} 1480 1200 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1480 1170 0 0 {name=l112 lab=zero}
C {lab_pin.sym} 1480 1230 0 0 {name=l113 lab=vss}
T {wire load estimate} 1520 1130 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1170 0 0 {name=l114 lab=force_b}
C {lab_pin.sym} 1800 1230 0 0 {name=l115 lab=vss}
T {wire load estimate} 1840 1130 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=cp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -200 80 0 0 {name=p3 lab=force}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vforce}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
