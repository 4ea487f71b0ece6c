v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MEn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {minimum logic} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MEp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 860 -30 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {5 uA core, L=2 for mirror accuracy} 880 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MB2 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1180 -30 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
T {K=4} 1200 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=RS1 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -30 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 1480 30 0 0 {name=l18 lab=rs_1}
C {lab_pin.sym} 1460 0 0 0 {name=l19 lab=vss}
T {18.5k sets 5 uA} 1520 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RS2 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l20 lab=rs_1}
C {lab_pin.sym} 1800 30 0 0 {name=l21 lab=rs_2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 0 0 0 {name=RS3 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 lab=rs_2}
C {lab_pin.sym} 2120 30 0 0 {name=l24 lab=rs_3}
C {lab_pin.sym} 2100 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 0 0 0 {name=RS4 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 -30 0 0 {name=l26 lab=rs_3}
C {lab_pin.sym} 2440 30 0 0 {name=l27 lab=rs_4}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RS5 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l29 lab=rs_4}
C {lab_pin.sym} 200 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 300 0 0 {name=MB3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 540 330 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 540 270 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 540 300 0 0 {name=l35 lab=vdd}
T {lvt, pfet_01v8 at L=2 needs 1 V} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=MB4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 860 330 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 860 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 300 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 300 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 1180 330 0 0 {name=l41 lab=su}
C {lab_pin.sym} 1180 270 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=vdd}
T {weak pull-up, under 1 uA} 1200 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 300 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1500 270 0 0 {name=l45 lab=su}
C {lab_pin.sym} 1500 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1500 300 0 0 {name=l47 lab=vss}
T {holds su low once running} 1520 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MS3 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l48 lab=su}
C {lab_pin.sym} 1820 270 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1820 330 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l51 lab=vss}
T {kicks vbp at start} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 300 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 300 0 0 {name=l52 lab=en_b}
C {lab_pin.sym} 2140 270 0 0 {name=l53 lab=su}
C {lab_pin.sym} 2140 330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2140 300 0 0 {name=l55 lab=vss}
T {off state} 2160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 300 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 300 0 0 {name=l56 lab=en_b}
C {lab_pin.sym} 2460 270 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 2460 330 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2460 300 0 0 {name=l59 lab=vss}
T {off state} 2480 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l60 lab=en}
C {lab_pin.sym} 220 630 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 220 570 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=RL1 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l65 lab=lad35}
C {lab_pin.sym} 500 600 0 0 {name=l66 lab=vss}
T {36 units, taps at 9, 16, 23, pump set at 15} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 600 0 0 {name=RL2 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 570 0 0 {name=l67 lab=lad35}
C {lab_pin.sym} 840 630 0 0 {name=l68 lab=lad34}
C {lab_pin.sym} 820 600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 600 0 0 {name=RL3 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 570 0 0 {name=l70 lab=lad34}
C {lab_pin.sym} 1160 630 0 0 {name=l71 lab=lad33}
C {lab_pin.sym} 1140 600 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 600 0 0 {name=RL4 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 570 0 0 {name=l73 lab=lad33}
C {lab_pin.sym} 1480 630 0 0 {name=l74 lab=lad32}
C {lab_pin.sym} 1460 600 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RL5 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l76 lab=lad32}
C {lab_pin.sym} 1800 630 0 0 {name=l77 lab=lad31}
C {lab_pin.sym} 1780 600 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 600 0 0 {name=RL6 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 570 0 0 {name=l79 lab=lad31}
C {lab_pin.sym} 2120 630 0 0 {name=l80 lab=lad30}
C {lab_pin.sym} 2100 600 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 600 0 0 {name=RL7 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 570 0 0 {name=l82 lab=lad30}
C {lab_pin.sym} 2440 630 0 0 {name=l83 lab=lad29}
C {lab_pin.sym} 2420 600 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=RL8 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l85 lab=lad29}
C {lab_pin.sym} 200 930 0 0 {name=l86 lab=lad28}
C {lab_pin.sym} 180 900 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 900 0 0 {name=RL9 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 870 0 0 {name=l88 lab=lad28}
C {lab_pin.sym} 520 930 0 0 {name=l89 lab=lad27}
C {lab_pin.sym} 500 900 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 900 0 0 {name=RL10 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 870 0 0 {name=l91 lab=lad27}
C {lab_pin.sym} 840 930 0 0 {name=l92 lab=lad26}
C {lab_pin.sym} 820 900 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 900 0 0 {name=RL11 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 870 0 0 {name=l94 lab=lad26}
C {lab_pin.sym} 1160 930 0 0 {name=l95 lab=lad25}
C {lab_pin.sym} 1140 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 900 0 0 {name=RL12 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 870 0 0 {name=l97 lab=lad25}
C {lab_pin.sym} 1480 930 0 0 {name=l98 lab=lad24}
C {lab_pin.sym} 1460 900 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=RL13 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l100 lab=lad24}
C {lab_pin.sym} 1800 930 0 0 {name=l101 lab=vhigh}
C {lab_pin.sym} 1780 900 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 900 0 0 {name=RL14 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 870 0 0 {name=l103 lab=vhigh}
C {lab_pin.sym} 2120 930 0 0 {name=l104 lab=lad22}
C {lab_pin.sym} 2100 900 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 900 0 0 {name=RL15 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 870 0 0 {name=l106 lab=lad22}
C {lab_pin.sym} 2440 930 0 0 {name=l107 lab=lad21}
C {lab_pin.sym} 2420 900 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RL16 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l109 lab=lad21}
C {lab_pin.sym} 200 1230 0 0 {name=l110 lab=lad20}
C {lab_pin.sym} 180 1200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RL17 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1170 0 0 {name=l112 lab=lad20}
C {lab_pin.sym} 520 1230 0 0 {name=l113 lab=lad19}
C {lab_pin.sym} 500 1200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1200 0 0 {name=RL18 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1170 0 0 {name=l115 lab=lad19}
C {lab_pin.sym} 840 1230 0 0 {name=l116 lab=lad18}
C {lab_pin.sym} 820 1200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 1200 0 0 {name=RL19 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 1170 0 0 {name=l118 lab=lad18}
C {lab_pin.sym} 1160 1230 0 0 {name=l119 lab=lad17}
C {lab_pin.sym} 1140 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 1200 0 0 {name=RL20 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1170 0 0 {name=l121 lab=lad17}
C {lab_pin.sym} 1480 1230 0 0 {name=l122 lab=vmid}
C {lab_pin.sym} 1460 1200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RL21 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l124 lab=vmid}
C {lab_pin.sym} 1800 1230 0 0 {name=l125 lab=vset}
C {lab_pin.sym} 1780 1200 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 1200 0 0 {name=RL22 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 1170 0 0 {name=l127 lab=vset}
C {lab_pin.sym} 2120 1230 0 0 {name=l128 lab=lad14}
C {lab_pin.sym} 2100 1200 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 1200 0 0 {name=RL23 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 1170 0 0 {name=l130 lab=lad14}
C {lab_pin.sym} 2440 1230 0 0 {name=l131 lab=lad13}
C {lab_pin.sym} 2420 1200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=RL24 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1470 0 0 {name=l133 lab=lad13}
C {lab_pin.sym} 200 1530 0 0 {name=l134 lab=lad12}
C {lab_pin.sym} 180 1500 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1500 0 0 {name=RL25 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1470 0 0 {name=l136 lab=lad12}
C {lab_pin.sym} 520 1530 0 0 {name=l137 lab=lad11}
C {lab_pin.sym} 500 1500 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1500 0 0 {name=RL26 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1470 0 0 {name=l139 lab=lad11}
C {lab_pin.sym} 840 1530 0 0 {name=l140 lab=lad10}
C {lab_pin.sym} 820 1500 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 1500 0 0 {name=RL27 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 1470 0 0 {name=l142 lab=lad10}
C {lab_pin.sym} 1160 1530 0 0 {name=l143 lab=vlow}
C {lab_pin.sym} 1140 1500 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 1500 0 0 {name=RL28 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1470 0 0 {name=l145 lab=vlow}
C {lab_pin.sym} 1480 1530 0 0 {name=l146 lab=lad8}
C {lab_pin.sym} 1460 1500 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=RL29 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l148 lab=lad8}
C {lab_pin.sym} 1800 1530 0 0 {name=l149 lab=lad7}
C {lab_pin.sym} 1780 1500 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 1500 0 0 {name=RL30 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 1470 0 0 {name=l151 lab=lad7}
C {lab_pin.sym} 2120 1530 0 0 {name=l152 lab=lad6}
C {lab_pin.sym} 2100 1500 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 1500 0 0 {name=RL31 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 1470 0 0 {name=l154 lab=lad6}
C {lab_pin.sym} 2440 1530 0 0 {name=l155 lab=lad5}
C {lab_pin.sym} 2420 1500 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=RL32 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1770 0 0 {name=l157 lab=lad5}
C {lab_pin.sym} 200 1830 0 0 {name=l158 lab=lad4}
C {lab_pin.sym} 180 1800 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1800 0 0 {name=RL33 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1770 0 0 {name=l160 lab=lad4}
C {lab_pin.sym} 520 1830 0 0 {name=l161 lab=lad3}
C {lab_pin.sym} 500 1800 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1800 0 0 {name=RL34 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1770 0 0 {name=l163 lab=lad3}
C {lab_pin.sym} 840 1830 0 0 {name=l164 lab=lad2}
C {lab_pin.sym} 820 1800 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 1800 0 0 {name=RL35 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 1770 0 0 {name=l166 lab=lad2}
C {lab_pin.sym} 1160 1830 0 0 {name=l167 lab=lad1}
C {lab_pin.sym} 1140 1800 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 1800 0 0 {name=RL36 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 1770 0 0 {name=l169 lab=lad1}
C {lab_pin.sym} 1480 1830 0 0 {name=l170 lab=lad0}
C {lab_pin.sym} 1460 1800 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MLS L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1800 0 0 {name=l172 lab=en}
C {lab_pin.sym} 1820 1770 0 0 {name=l173 lab=lad0}
C {lab_pin.sym} 1820 1830 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l175 lab=vss}
T {Ron 0.05 % of the ladder} 1840 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1800 0 0 {name=MT0n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1800 0 0 {name=l176 lab=tap0}
C {lab_pin.sym} 2140 1770 0 0 {name=l177 lab=tap0_b}
C {lab_pin.sym} 2140 1830 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 2140 1800 0 0 {name=l179 lab=vss}
T {decoder, minimum logic} 2160 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1800 0 0 {name=MT0p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1800 0 0 {name=l180 lab=tap0}
C {lab_pin.sym} 2460 1830 0 0 {name=l181 lab=tap0_b}
C {lab_pin.sym} 2460 1770 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 2460 1800 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MT1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l184 lab=tap1}
C {lab_pin.sym} 220 2070 0 0 {name=l185 lab=tap1_b}
C {lab_pin.sym} 220 2130 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2100 0 0 {name=MT1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2100 0 0 {name=l188 lab=tap1}
C {lab_pin.sym} 540 2130 0 0 {name=l189 lab=tap1_b}
C {lab_pin.sym} 540 2070 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 540 2100 0 0 {name=l191 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2100 0 0 {name=MNLpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2100 0 0 {name=l192 lab=tap1}
C {lab_pin.sym} 860 2130 0 0 {name=l193 lab=MNL_mid}
C {lab_pin.sym} 860 2070 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 860 2100 0 0 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2100 0 0 {name=MNLpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2100 0 0 {name=l196 lab=tap0}
C {lab_pin.sym} 1180 2130 0 0 {name=l197 lab=sel_low}
C {lab_pin.sym} 1180 2070 0 0 {name=l198 lab=MNL_mid}
C {lab_pin.sym} 1180 2100 0 0 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2100 0 0 {name=MNLna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2100 0 0 {name=l200 lab=tap1}
C {lab_pin.sym} 1500 2070 0 0 {name=l201 lab=sel_low}
C {lab_pin.sym} 1500 2130 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1500 2100 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MNLnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2100 0 0 {name=l204 lab=tap0}
C {lab_pin.sym} 1820 2070 0 0 {name=l205 lab=sel_low}
C {lab_pin.sym} 1820 2130 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2100 0 0 {name=MTLn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2100 0 0 {name=l208 lab=sel_low}
C {lab_pin.sym} 2140 2070 0 0 {name=l209 lab=sel_low_b}
C {lab_pin.sym} 2140 2130 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 2140 2100 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2100 0 0 {name=MTLp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2100 0 0 {name=l212 lab=sel_low}
C {lab_pin.sym} 2460 2130 0 0 {name=l213 lab=sel_low_b}
C {lab_pin.sym} 2460 2070 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 2460 2100 0 0 {name=l215 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MNHpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2400 0 0 {name=l216 lab=tap1_b}
C {lab_pin.sym} 220 2430 0 0 {name=l217 lab=MNH_mid}
C {lab_pin.sym} 220 2370 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 220 2400 0 0 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=MNHpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2400 0 0 {name=l220 lab=tap0}
C {lab_pin.sym} 540 2430 0 0 {name=l221 lab=sel_high}
C {lab_pin.sym} 540 2370 0 0 {name=l222 lab=MNH_mid}
C {lab_pin.sym} 540 2400 0 0 {name=l223 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MNHna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2400 0 0 {name=l224 lab=tap1_b}
C {lab_pin.sym} 860 2370 0 0 {name=l225 lab=sel_high}
C {lab_pin.sym} 860 2430 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 860 2400 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2400 0 0 {name=MNHnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2400 0 0 {name=l228 lab=tap0}
C {lab_pin.sym} 1180 2370 0 0 {name=l229 lab=sel_high}
C {lab_pin.sym} 1180 2430 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2400 0 0 {name=MTHn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2400 0 0 {name=l232 lab=sel_high}
C {lab_pin.sym} 1500 2370 0 0 {name=l233 lab=sel_high_b}
C {lab_pin.sym} 1500 2430 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 1500 2400 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MTHp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2400 0 0 {name=l236 lab=sel_high}
C {lab_pin.sym} 1820 2430 0 0 {name=l237 lab=sel_high_b}
C {lab_pin.sym} 1820 2370 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 1820 2400 0 0 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2400 0 0 {name=MGLn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2400 0 0 {name=l240 lab=sel_low}
C {lab_pin.sym} 2140 2370 0 0 {name=l241 lab=vlow}
C {lab_pin.sym} 2140 2430 0 0 {name=l242 lab=vsel}
C {lab_pin.sym} 2140 2400 0 0 {name=l243 lab=vss}
T {no DC current, minimum size} 2160 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2400 0 0 {name=MGLp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2400 0 0 {name=l244 lab=sel_low_b}
C {lab_pin.sym} 2460 2430 0 0 {name=l245 lab=vlow}
C {lab_pin.sym} 2460 2370 0 0 {name=l246 lab=vsel}
C {lab_pin.sym} 2460 2400 0 0 {name=l247 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=MGMn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2700 0 0 {name=l248 lab=tap0}
C {lab_pin.sym} 220 2670 0 0 {name=l249 lab=vmid}
C {lab_pin.sym} 220 2730 0 0 {name=l250 lab=vsel}
C {lab_pin.sym} 220 2700 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2700 0 0 {name=MGMp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2700 0 0 {name=l252 lab=tap0_b}
C {lab_pin.sym} 540 2730 0 0 {name=l253 lab=vmid}
C {lab_pin.sym} 540 2670 0 0 {name=l254 lab=vsel}
C {lab_pin.sym} 540 2700 0 0 {name=l255 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2700 0 0 {name=MGHn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2700 0 0 {name=l256 lab=sel_high}
C {lab_pin.sym} 860 2670 0 0 {name=l257 lab=vhigh}
C {lab_pin.sym} 860 2730 0 0 {name=l258 lab=vsel}
C {lab_pin.sym} 860 2700 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2700 0 0 {name=MGHp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2700 0 0 {name=l260 lab=sel_high_b}
C {lab_pin.sym} 1180 2730 0 0 {name=l261 lab=vhigh}
C {lab_pin.sym} 1180 2670 0 0 {name=l262 lab=vsel}
C {lab_pin.sym} 1180 2700 0 0 {name=l263 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2700 0 0 {name=MTN L=2 W=2 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2700 0 0 {name=l264 lab=vbn}
C {lab_pin.sym} 1500 2670 0 0 {name=l265 lab=tn}
C {lab_pin.sym} 1500 2730 0 0 {name=l266 lab=tns}
C {lab_pin.sym} 1500 2700 0 0 {name=l267 lab=vss}
T {150 uA tail, slews 57p at 2.6 V/us} 1520 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2700 0 0 {name=MSN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2700 0 0 {name=l268 lab=sel_low_b}
C {lab_pin.sym} 1820 2670 0 0 {name=l269 lab=tns}
C {lab_pin.sym} 1820 2730 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1820 2700 0 0 {name=l271 lab=vss}
T {one half works at a time, no offset} 1840 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 2700 0 0 {name=MN1 L=1 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2700 0 0 {name=l272 lab=vsel}
C {lab_pin.sym} 2140 2670 0 0 {name=l273 lab=an}
C {lab_pin.sym} 2140 2730 0 0 {name=l274 lab=tn}
C {lab_pin.sym} 2140 2700 0 0 {name=l275 lab=vss}
T {lvt, W/L 80 for gm at 75 uA} 2160 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 2700 0 0 {name=MN2 L=1 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2700 0 0 {name=l276 lab=vforce}
C {lab_pin.sym} 2460 2670 0 0 {name=l277 lab=vforce}
C {lab_pin.sym} 2460 2730 0 0 {name=l278 lab=tn}
C {lab_pin.sym} 2460 2700 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3000 0 0 {name=MP3 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 3000 0 0 {name=l280 lab=an}
C {lab_pin.sym} 220 3030 0 0 {name=l281 lab=an}
C {lab_pin.sym} 220 2970 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 220 3000 0 0 {name=l283 lab=vdd}
T {diode near the high tap, low offset} 240 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3000 0 0 {name=MP4 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 3000 0 0 {name=l284 lab=an}
C {lab_pin.sym} 540 3030 0 0 {name=l285 lab=vforce}
C {lab_pin.sym} 540 2970 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 540 3000 0 0 {name=l287 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3000 0 0 {name=MTP L=2 W=4 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3000 0 0 {name=l288 lab=vbp}
C {lab_pin.sym} 860 3030 0 0 {name=l289 lab=tp}
C {lab_pin.sym} 860 2970 0 0 {name=l290 lab=tps}
C {lab_pin.sym} 860 3000 0 0 {name=l291 lab=vdd}
T {150 uA tail} 880 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3000 0 0 {name=MSP L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3000 0 0 {name=l292 lab=sel_low_b}
C {lab_pin.sym} 1180 3030 0 0 {name=l293 lab=tps}
C {lab_pin.sym} 1180 2970 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l295 lab=vdd}
T {p half at the low tap only} 1200 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 3000 0 0 {name=MP1 L=1 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 3000 0 0 {name=l296 lab=vsel}
C {lab_pin.sym} 1500 3030 0 0 {name=l297 lab=ap}
C {lab_pin.sym} 1500 2970 0 0 {name=l298 lab=tp}
C {lab_pin.sym} 1500 3000 0 0 {name=l299 lab=vdd}
T {lvt, W/L 160 for gm at 75 uA} 1520 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3000 0 0 {name=MP2 L=1 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3000 0 0 {name=l300 lab=vforce}
C {lab_pin.sym} 1820 3030 0 0 {name=l301 lab=vforce}
C {lab_pin.sym} 1820 2970 0 0 {name=l302 lab=tp}
C {lab_pin.sym} 1820 3000 0 0 {name=l303 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 3000 0 0 {name=MN3 L=1 W=120 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 3000 0 0 {name=l304 lab=ap}
C {lab_pin.sym} 2140 2970 0 0 {name=l305 lab=ap}
C {lab_pin.sym} 2140 3030 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 2140 3000 0 0 {name=l307 lab=vss}
T {diode near the low tap, low offset} 2160 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 3000 0 0 {name=MN4 L=1 W=120 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 3000 0 0 {name=l308 lab=ap}
C {lab_pin.sym} 2460 2970 0 0 {name=l309 lab=vforce}
C {lab_pin.sym} 2460 3030 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 2460 3000 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3300 0 0 {name=MFD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3300 0 0 {name=l312 lab=en_b}
C {lab_pin.sym} 220 3270 0 0 {name=l313 lab=vforce}
C {lab_pin.sym} 220 3330 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 220 3300 0 0 {name=l315 lab=vss}
T {holds vforce low while off} 240 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3300 0 0 {name=MTV L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 3300 0 0 {name=l316 lab=vbn}
C {lab_pin.sym} 540 3270 0 0 {name=l317 lab=tv}
C {lab_pin.sym} 540 3330 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 540 3300 0 0 {name=l319 lab=vss}
T {10 uA tail} 560 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 3300 0 0 {name=MV1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3300 0 0 {name=l320 lab=vset}
C {lab_pin.sym} 860 3270 0 0 {name=l321 lab=av}
C {lab_pin.sym} 860 3330 0 0 {name=l322 lab=tv}
C {lab_pin.sym} 860 3300 0 0 {name=l323 lab=vss}
T {L=4 against DIBL offset} 880 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 3300 0 0 {name=MV2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 3300 0 0 {name=l324 lab=isense}
C {lab_pin.sym} 1180 3270 0 0 {name=l325 lab=vgi}
C {lab_pin.sym} 1180 3330 0 0 {name=l326 lab=tv}
C {lab_pin.sym} 1180 3300 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 3300 0 0 {name=MV3 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 3300 0 0 {name=l328 lab=av}
C {lab_pin.sym} 1500 3330 0 0 {name=l329 lab=av}
C {lab_pin.sym} 1500 3270 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 1500 3300 0 0 {name=l331 lab=vdd}
T {wide, av sits near vgi} 1520 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3300 0 0 {name=MV4 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3300 0 0 {name=l332 lab=av}
C {lab_pin.sym} 1820 3330 0 0 {name=l333 lab=vgi}
C {lab_pin.sym} 1820 3270 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 1820 3300 0 0 {name=l335 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 3300 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 0 {name=l336 lab=vgi}
C {lab_pin.sym} 2120 3330 0 0 {name=l337 lab=vss}
T {0.85p compensation} 2160 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 3300 0 0 {name=MVI L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 3300 0 0 {name=l338 lab=vgi}
C {lab_pin.sym} 2460 3270 0 0 {name=l339 lab=pd}
C {lab_pin.sym} 2460 3330 0 0 {name=l340 lab=isense}
C {lab_pin.sym} 2460 3300 0 0 {name=l341 lab=vss}
T {lvt keeps vgi under 1.45 V} 2480 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 3600 0 0 {name=RR1 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3570 0 0 {name=l342 lab=isense}
C {lab_pin.sym} 200 3630 0 0 {name=l343 lab=rr_1}
C {lab_pin.sym} 180 3600 0 0 {name=l344 lab=vss}
T {same units as R1} 240 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 3600 0 0 {name=RR2 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3570 0 0 {name=l345 lab=rr_1}
C {lab_pin.sym} 520 3630 0 0 {name=l346 lab=rr_2}
C {lab_pin.sym} 500 3600 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 3600 0 0 {name=RR3 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3570 0 0 {name=l348 lab=rr_2}
C {lab_pin.sym} 840 3630 0 0 {name=l349 lab=rr_3}
C {lab_pin.sym} 820 3600 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 3600 0 0 {name=RR4 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 3570 0 0 {name=l351 lab=rr_3}
C {lab_pin.sym} 1160 3630 0 0 {name=l352 lab=rr_4}
C {lab_pin.sym} 1140 3600 0 0 {name=l353 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 3600 0 0 {name=RR5 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 3570 0 0 {name=l354 lab=rr_4}
C {lab_pin.sym} 1480 3630 0 0 {name=l355 lab=rr_5}
C {lab_pin.sym} 1460 3600 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 3600 0 0 {name=RR6 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3570 0 0 {name=l357 lab=rr_5}
C {lab_pin.sym} 1800 3630 0 0 {name=l358 lab=rr_6}
C {lab_pin.sym} 1780 3600 0 0 {name=l359 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 3600 0 0 {name=RR7 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 3570 0 0 {name=l360 lab=rr_6}
C {lab_pin.sym} 2120 3630 0 0 {name=l361 lab=rr_7}
C {lab_pin.sym} 2100 3600 0 0 {name=l362 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 3600 0 0 {name=RR8 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 3570 0 0 {name=l363 lab=rr_7}
C {lab_pin.sym} 2440 3630 0 0 {name=l364 lab=rr_8}
C {lab_pin.sym} 2420 3600 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 3900 0 0 {name=RR9 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3870 0 0 {name=l366 lab=rr_8}
C {lab_pin.sym} 200 3930 0 0 {name=l367 lab=rr_9}
C {lab_pin.sym} 180 3900 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 3900 0 0 {name=RR10 W=1 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3870 0 0 {name=l369 lab=rr_9}
C {lab_pin.sym} 520 3930 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 500 3900 0 0 {name=l371 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3900 0 0 {name=MPD L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3900 0 0 {name=l372 lab=pd}
C {lab_pin.sym} 860 3930 0 0 {name=l373 lab=pd}
C {lab_pin.sym} 860 3870 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 860 3900 0 0 {name=l375 lab=vdd}
T {1:1 to iref, 128 um2 for 0.7 % matching} 880 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 3900 0 0 {name=MPO L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 3900 0 0 {name=l376 lab=pd}
C {lab_pin.sym} 1180 3930 0 0 {name=l377 lab=iref}
C {lab_pin.sym} 1180 3870 0 0 {name=l378 lab=vdd}
C {lab_pin.sym} 1180 3900 0 0 {name=l379 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3900 0 0 {name=MVD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3900 0 0 {name=l380 lab=en_b}
C {lab_pin.sym} 1500 3870 0 0 {name=l381 lab=vgi}
C {lab_pin.sym} 1500 3930 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 1500 3900 0 0 {name=l383 lab=vss}
T {off state} 1520 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3900 0 0 {name=MPX L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3900 0 0 {name=l384 lab=en}
C {lab_pin.sym} 1820 3930 0 0 {name=l385 lab=pd}
C {lab_pin.sym} 1820 3870 0 0 {name=l386 lab=vdd}
C {lab_pin.sym} 1820 3900 0 0 {name=l387 lab=vdd}
C {capa.sym} 2120 3900 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2120 3870 0 0 {name=l388 lab=vsel}
C {lab_pin.sym} 2120 3930 0 0 {name=l389 lab=vss}
T {wire load estimate} 2160 3830 0 0 0.2 0.2 {}
C {capa.sym} 2440 3900 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2440 3870 0 0 {name=l390 lab=vforce}
C {lab_pin.sym} 2440 3930 0 0 {name=l391 lab=vss}
T {wire load estimate} 2480 3830 0 0 0.2 0.2 {}
C {capa.sym} 200 4200 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 4170 0 0 {name=l392 lab=vbn}
C {lab_pin.sym} 200 4230 0 0 {name=l393 lab=vss}
T {wire load estimate} 240 4130 0 0 0.2 0.2 {}
C {capa.sym} 520 4200 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 4170 0 0 {name=l394 lab=vbp}
C {lab_pin.sym} 520 4230 0 0 {name=l395 lab=vss}
T {wire load estimate} 560 4130 0 0 0.2 0.2 {}
C {capa.sym} 840 4200 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 4170 0 0 {name=l396 lab=vgi}
C {lab_pin.sym} 840 4230 0 0 {name=l397 lab=vss}
T {wire load estimate} 880 4130 0 0 0.2 0.2 {}
C {capa.sym} 1160 4200 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1160 4170 0 0 {name=l398 lab=isense}
C {lab_pin.sym} 1160 4230 0 0 {name=l399 lab=vss}
T {wire load estimate} 1200 4130 0 0 0.2 0.2 {}
C {capa.sym} 1480 4200 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1480 4170 0 0 {name=l400 lab=pd}
C {lab_pin.sym} 1480 4230 0 0 {name=l401 lab=vss}
T {wire load estimate} 1520 4130 0 0 0.2 0.2 {}
C {capa.sym} 1800 4200 0 0 {name=CW8 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 4170 0 0 {name=l402 lab=iref}
C {lab_pin.sym} 1800 4230 0 0 {name=l403 lab=vss}
T {wire load estimate} 1840 4130 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {ipin.sym} -200 40 0 0 {name=p2 lab=tap0}
C {ipin.sym} -200 80 0 0 {name=p3 lab=tap1}
C {opin.sym} -200 120 0 0 {name=p4 lab=iref}
C {opin.sym} -200 160 0 0 {name=p5 lab=vforce}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
