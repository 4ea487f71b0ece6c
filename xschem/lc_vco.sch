v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {coil_pi.sym} 0 -900 0 0 {name=x1}
C {lab_pin.sym} 100 -890 0 1 {name=l1 lab=tankp}
C {lab_pin.sym} 100 -870 0 1 {name=l2 lab=tankn}
C {lab_pin.sym} 100 -850 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 100 -830 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -700 0 0 {name=M1 L=0.35 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -700 0 0 {name=l5 lab=tankn}
C {lab_pin.sym} -180 -670 0 1 {name=l6 lab=tankp}
C {lab_pin.sym} -180 -730 0 1 {name=l7 lab=top}
C {lab_pin.sym} -180 -700 0 1 {name=l8 lab=top}
T {lvt pair leaves 0.35 V on the top source at 1.71 V} -140 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=M2 L=0.35 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l9 lab=tankp}
C {lab_pin.sym} 220 -670 0 1 {name=l10 lab=tankn}
C {lab_pin.sym} 220 -730 0 1 {name=l11 lab=top}
C {lab_pin.sym} 220 -700 0 1 {name=l12 lab=top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -550 0 0 {name=M3 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -550 0 0 {name=l13 lab=tankn}
C {lab_pin.sym} -180 -580 0 1 {name=l14 lab=tankp}
C {lab_pin.sym} -180 -520 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 -550 0 1 {name=l16 lab=vss}
T {sets tank CM near 0.6 V} -140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -550 0 0 {name=M4 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -550 0 0 {name=l17 lab=tankp}
C {lab_pin.sym} 220 -580 0 1 {name=l18 lab=tankn}
C {lab_pin.sym} 220 -520 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -550 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -850 0 0 {name=M5 L=0.5 W=8 nf=1 mult=26 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -850 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 620 -820 0 1 {name=l22 lab=top}
C {lab_pin.sym} 620 -880 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -850 0 1 {name=l24 lab=vdd}
T {26x mirror, long L for output resistance} 660 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -850 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -850 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 920 -820 0 1 {name=l26 lab=nbias}
C {lab_pin.sym} 920 -880 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -850 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 900 -700 0 0 {name=R1 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -730 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 900 -670 0 0 {name=l30 lab=nref}
C {lab_pin.sym} 880 -700 0 0 {name=l31 lab=vss}
T {reference leg, 70 uA at tt} 930 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -580 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -580 0 0 {name=l32 lab=en}
C {lab_pin.sym} 920 -610 0 1 {name=l33 lab=nref}
C {lab_pin.sym} 920 -550 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 -580 0 1 {name=l35 lab=vss}
T {enable} 960 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -850 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -850 0 0 {name=l36 lab=en}
C {lab_pin.sym} 1220 -820 0 1 {name=l37 lab=nbias}
C {lab_pin.sym} 1220 -880 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 -850 0 1 {name=l39 lab=vdd}
T {turns the source off while en is low} 1260 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -700 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -730 0 0 {name=l40 lab=top}
C {lab_pin.sym} 600 -670 0 0 {name=l41 lab=vss}
T {holds the top node at 2f} 630 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C2 model=cap_mim_m3_1 W=20.0 L=20.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l42 lab=tankp}
C {lab_pin.sym} 0 -370 0 0 {name=l43 lab=tankn}
T {fixed part of the tank} 30 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -150 0 0 {name=C3 model=cap_mim_m3_1 W=7.2 L=7.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -180 0 0 {name=l44 lab=tankp}
C {lab_pin.sym} -700 -120 0 0 {name=l45 lab=xp0}
T {weight 1} -670 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -150 0 0 {name=C4 model=cap_mim_m3_1 W=7.2 L=7.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -180 0 0 {name=l46 lab=tankn}
C {lab_pin.sym} -500 -120 0 0 {name=l47 lab=xn0}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M10 L=0.15 W=14.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 0 0 0 {name=l48 lab=bandb0}
C {lab_pin.sym} -580 -30 0 1 {name=l49 lab=xp0}
C {lab_pin.sym} -580 30 0 1 {name=l50 lab=xn0}
C {lab_pin.sym} -580 0 0 1 {name=l51 lab=vss}
T {unit Q 24 at 1.75 GHz, on/off 5:1} -540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -700 150 0 0 {name=R2 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 120 0 0 {name=l52 lab=xp0}
C {lab_pin.sym} -700 180 0 0 {name=l53 lab=band0}
C {lab_pin.sym} -720 150 0 0 {name=l54 lab=vss}
T {lifts the off switch to vdd, one per unit keeps 7 ns} -670 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 150 0 0 {name=R3 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 120 0 0 {name=l55 lab=xn0}
C {lab_pin.sym} -500 180 0 0 {name=l56 lab=band0}
C {lab_pin.sym} -520 150 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 290 0 0 {name=M11p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 290 0 0 {name=l58 lab=band0}
C {lab_pin.sym} -580 320 0 1 {name=l59 lab=bandb0}
C {lab_pin.sym} -580 260 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -580 290 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 410 0 0 {name=M11n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 410 0 0 {name=l62 lab=band0}
C {lab_pin.sym} -580 380 0 1 {name=l63 lab=bandb0}
C {lab_pin.sym} -580 440 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -580 410 0 1 {name=l65 lab=vss}
T {minimum, static} -540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -150 0 0 {name=C5 model=cap_mim_m3_1 W=7.2 L=7.2 MF=2 spiceprefix=X}
C {lab_pin.sym} -300 -180 0 0 {name=l66 lab=tankp}
C {lab_pin.sym} -300 -120 0 0 {name=l67 lab=xp1}
T {weight 2} -270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -150 0 0 {name=C6 model=cap_mim_m3_1 W=7.2 L=7.2 MF=2 spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l68 lab=tankn}
C {lab_pin.sym} -100 -120 0 0 {name=l69 lab=xn1}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M13 L=0.15 W=14.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l70 lab=bandb1}
C {lab_pin.sym} -180 -30 0 1 {name=l71 lab=xp1}
C {lab_pin.sym} -180 30 0 1 {name=l72 lab=xn1}
C {lab_pin.sym} -180 0 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 150 0 0 {name=R4 W=0.35 L=64 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -300 120 0 0 {name=l74 lab=xp1}
C {lab_pin.sym} -300 180 0 0 {name=l75 lab=band1}
C {lab_pin.sym} -320 150 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 150 0 0 {name=R5 W=0.35 L=64 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -100 120 0 0 {name=l77 lab=xn1}
C {lab_pin.sym} -100 180 0 0 {name=l78 lab=band1}
C {lab_pin.sym} -120 150 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 290 0 0 {name=M14p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 290 0 0 {name=l80 lab=band1}
C {lab_pin.sym} -180 320 0 1 {name=l81 lab=bandb1}
C {lab_pin.sym} -180 260 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} -180 290 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 410 0 0 {name=M14n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 410 0 0 {name=l84 lab=band1}
C {lab_pin.sym} -180 380 0 1 {name=l85 lab=bandb1}
C {lab_pin.sym} -180 440 0 1 {name=l86 lab=vss}
C {lab_pin.sym} -180 410 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -150 0 0 {name=C7 model=cap_mim_m3_1 W=7.2 L=7.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l88 lab=tankp}
C {lab_pin.sym} 100 -120 0 0 {name=l89 lab=xp2}
T {weight 4} 130 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=C8 model=cap_mim_m3_1 W=7.2 L=7.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l90 lab=tankn}
C {lab_pin.sym} 300 -120 0 0 {name=l91 lab=xn2}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M16 L=0.15 W=14.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l92 lab=bandb2}
C {lab_pin.sym} 220 -30 0 1 {name=l93 lab=xp2}
C {lab_pin.sym} 220 30 0 1 {name=l94 lab=xn2}
C {lab_pin.sym} 220 0 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 150 0 0 {name=R6 W=0.35 L=64 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 100 120 0 0 {name=l96 lab=xp2}
C {lab_pin.sym} 100 180 0 0 {name=l97 lab=band2}
C {lab_pin.sym} 80 150 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R7 W=0.35 L=64 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 300 120 0 0 {name=l99 lab=xn2}
C {lab_pin.sym} 300 180 0 0 {name=l100 lab=band2}
C {lab_pin.sym} 280 150 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 290 0 0 {name=M17p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 290 0 0 {name=l102 lab=band2}
C {lab_pin.sym} 220 320 0 1 {name=l103 lab=bandb2}
C {lab_pin.sym} 220 260 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 220 290 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 410 0 0 {name=M17n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 410 0 0 {name=l106 lab=band2}
C {lab_pin.sym} 220 380 0 1 {name=l107 lab=bandb2}
C {lab_pin.sym} 220 440 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 220 410 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C9 model=cap_mim_m3_1 W=7.2 L=7.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l110 lab=tankp}
C {lab_pin.sym} 500 -120 0 0 {name=l111 lab=xp3}
T {weight 8} 530 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=C10 model=cap_mim_m3_1 W=7.2 L=7.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l112 lab=tankn}
C {lab_pin.sym} 700 -120 0 0 {name=l113 lab=xn3}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M19 L=0.15 W=14.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l114 lab=bandb3}
C {lab_pin.sym} 620 -30 0 1 {name=l115 lab=xp3}
C {lab_pin.sym} 620 30 0 1 {name=l116 lab=xn3}
C {lab_pin.sym} 620 0 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=R8 W=0.35 L=64 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 500 120 0 0 {name=l118 lab=xp3}
C {lab_pin.sym} 500 180 0 0 {name=l119 lab=band3}
C {lab_pin.sym} 480 150 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 150 0 0 {name=R9 W=0.35 L=64 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 700 120 0 0 {name=l121 lab=xn3}
C {lab_pin.sym} 700 180 0 0 {name=l122 lab=band3}
C {lab_pin.sym} 680 150 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 290 0 0 {name=M20p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 0 {name=l124 lab=band3}
C {lab_pin.sym} 620 320 0 1 {name=l125 lab=bandb3}
C {lab_pin.sym} 620 260 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 620 290 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 410 0 0 {name=M20n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 410 0 0 {name=l128 lab=band3}
C {lab_pin.sym} 620 380 0 1 {name=l129 lab=bandb3}
C {lab_pin.sym} 620 440 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 620 410 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 600 0 0 {name=C60 model=cap_mim_m3_1 W=21.0 L=21.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 570 0 0 {name=l301 lab=tankp}
C {lab_pin.sym} -800 630 0 0 {name=l302 lab=wellp0}
T {0.1 pF a device, four times its largest} -770 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 600 0 0 {name=M62 L=0.5 W=5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 600 0 0 {name=l303 lab=vctrl}
C {lab_pin.sym} -580 570 0 1 {name=l304 lab=vss}
C {lab_pin.sym} -580 630 0 1 {name=l305 lab=vss}
C {lab_pin.sym} -580 600 0 1 {name=l306 lab=wellp0}
T {gate on vctrl, source and drain at vss so it never inverts} -540 590 0 0 0.2 0.2 {}
T {well at 0.1 V, heavier since nothing lies below} -540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 600 0 0 {name=R70 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 570 0 0 {name=l307 lab=wellp0}
C {lab_pin.sym} -400 630 0 0 {name=l308 lab=bias0}
C {lab_pin.sym} -420 600 0 0 {name=l309 lab=vss}
T {20 kOhm, about 20 ns to settle} -370 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C61 model=cap_mim_m3_1 W=21.0 L=21.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l310 lab=tankn}
C {lab_pin.sym} 600 630 0 0 {name=l311 lab=welln0}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M63 L=0.5 W=5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l312 lab=vctrl}
C {lab_pin.sym} 820 570 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l315 lab=welln0}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R71 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l316 lab=welln0}
C {lab_pin.sym} 1000 630 0 0 {name=l317 lab=bias0}
C {lab_pin.sym} 980 600 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1000 0 0 {name=C62 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 970 0 0 {name=l319 lab=tankp}
C {lab_pin.sym} -800 1030 0 0 {name=l320 lab=wellp1}
C {sky130_fd_pr/pfet_01v8.sym} -600 1000 0 0 {name=M64 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 1000 0 0 {name=l321 lab=vctrl}
C {lab_pin.sym} -580 970 0 1 {name=l322 lab=vss}
C {lab_pin.sym} -580 1030 0 1 {name=l323 lab=vss}
C {lab_pin.sym} -580 1000 0 1 {name=l324 lab=wellp1}
T {well at 0.4 V, accumulation edge near 0.6 V} -540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 1000 0 0 {name=R72 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 970 0 0 {name=l325 lab=wellp1}
C {lab_pin.sym} -400 1030 0 0 {name=l326 lab=bias1}
C {lab_pin.sym} -420 1000 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C63 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l328 lab=tankn}
C {lab_pin.sym} 600 1030 0 0 {name=l329 lab=welln1}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M65 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l330 lab=vctrl}
C {lab_pin.sym} 820 970 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 820 1030 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l333 lab=welln1}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R73 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l334 lab=welln1}
C {lab_pin.sym} 1000 1030 0 0 {name=l335 lab=bias1}
C {lab_pin.sym} 980 1000 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1400 0 0 {name=C64 model=cap_mim_m3_1 W=17.2 L=17.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 1370 0 0 {name=l337 lab=tankp}
C {lab_pin.sym} -800 1430 0 0 {name=l338 lab=wellp2}
C {sky130_fd_pr/pfet_01v8.sym} -600 1400 0 0 {name=M66 L=0.5 W=5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 1400 0 0 {name=l339 lab=vctrl}
C {lab_pin.sym} -580 1370 0 1 {name=l340 lab=vss}
C {lab_pin.sym} -580 1430 0 1 {name=l341 lab=vss}
C {lab_pin.sym} -580 1400 0 1 {name=l342 lab=wellp2}
T {well at 0.7 V, accumulation edge near 0.9 V} -540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 1400 0 0 {name=R74 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 1370 0 0 {name=l343 lab=wellp2}
C {lab_pin.sym} -400 1430 0 0 {name=l344 lab=bias2}
C {lab_pin.sym} -420 1400 0 0 {name=l345 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C65 model=cap_mim_m3_1 W=17.2 L=17.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l346 lab=tankn}
C {lab_pin.sym} 600 1430 0 0 {name=l347 lab=welln2}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M67 L=0.5 W=5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l348 lab=vctrl}
C {lab_pin.sym} 820 1370 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 820 1430 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l351 lab=welln2}
C {sky130_fd_pr/res_high_po.sym} 1000 1400 0 0 {name=R75 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l352 lab=welln2}
C {lab_pin.sym} 1000 1430 0 0 {name=l353 lab=bias2}
C {lab_pin.sym} 980 1400 0 0 {name=l354 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1800 0 0 {name=C66 model=cap_mim_m3_1 W=18.6 L=18.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 1770 0 0 {name=l355 lab=tankp}
C {lab_pin.sym} -800 1830 0 0 {name=l356 lab=wellp3}
C {sky130_fd_pr/pfet_01v8.sym} -600 1800 0 0 {name=M68 L=0.5 W=5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 1800 0 0 {name=l357 lab=vctrl}
C {lab_pin.sym} -580 1770 0 1 {name=l358 lab=vss}
C {lab_pin.sym} -580 1830 0 1 {name=l359 lab=vss}
C {lab_pin.sym} -580 1800 0 1 {name=l360 lab=wellp3}
T {well at 1.0 V, accumulation edge near 1.2 V} -540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 1800 0 0 {name=R76 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 1770 0 0 {name=l361 lab=wellp3}
C {lab_pin.sym} -400 1830 0 0 {name=l362 lab=bias3}
C {lab_pin.sym} -420 1800 0 0 {name=l363 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=C67 model=cap_mim_m3_1 W=18.6 L=18.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l364 lab=tankn}
C {lab_pin.sym} 600 1830 0 0 {name=l365 lab=welln3}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M69 L=0.5 W=5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l366 lab=vctrl}
C {lab_pin.sym} 820 1770 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 820 1830 0 1 {name=l368 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l369 lab=welln3}
C {sky130_fd_pr/res_high_po.sym} 1000 1800 0 0 {name=R77 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l370 lab=welln3}
C {lab_pin.sym} 1000 1830 0 0 {name=l371 lab=bias3}
C {lab_pin.sym} 980 1800 0 0 {name=l372 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 2200 0 0 {name=C68 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 2170 0 0 {name=l373 lab=tankp}
C {lab_pin.sym} -800 2230 0 0 {name=l374 lab=wellp4}
C {sky130_fd_pr/pfet_01v8.sym} -600 2200 0 0 {name=M70 L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 2200 0 0 {name=l375 lab=vctrl}
C {lab_pin.sym} -580 2170 0 1 {name=l376 lab=vss}
C {lab_pin.sym} -580 2230 0 1 {name=l377 lab=vss}
C {lab_pin.sym} -580 2200 0 1 {name=l378 lab=wellp4}
T {well at 1.3 V, heavier to hold the gain to 1.4 V} -540 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 2200 0 0 {name=R78 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 2170 0 0 {name=l379 lab=wellp4}
C {lab_pin.sym} -400 2230 0 0 {name=l380 lab=bias4}
C {lab_pin.sym} -420 2200 0 0 {name=l381 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=C69 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l382 lab=tankn}
C {lab_pin.sym} 600 2230 0 0 {name=l383 lab=welln4}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=M71 L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2200 0 0 {name=l384 lab=vctrl}
C {lab_pin.sym} 820 2170 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 820 2230 0 1 {name=l386 lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l387 lab=welln4}
C {sky130_fd_pr/res_high_po.sym} 1000 2200 0 0 {name=R79 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2170 0 0 {name=l388 lab=welln4}
C {lab_pin.sym} 1000 2230 0 0 {name=l389 lab=bias4}
C {lab_pin.sym} 980 2200 0 0 {name=l390 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R90 W=0.35 L=28.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 1800 630 0 0 {name=l392 lab=bias4}
C {lab_pin.sym} 1780 600 0 0 {name=l393 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 760 0 0 {name=R91 W=0.35 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 730 0 0 {name=l394 lab=bias4}
C {lab_pin.sym} 1800 790 0 0 {name=l395 lab=bias3}
C {lab_pin.sym} 1780 760 0 0 {name=l396 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 920 0 0 {name=R92 W=0.35 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 890 0 0 {name=l397 lab=bias3}
C {lab_pin.sym} 1800 950 0 0 {name=l398 lab=bias2}
C {lab_pin.sym} 1780 920 0 0 {name=l399 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1080 0 0 {name=R93 W=0.35 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1050 0 0 {name=l400 lab=bias2}
C {lab_pin.sym} 1800 1110 0 0 {name=l401 lab=bias1}
C {lab_pin.sym} 1780 1080 0 0 {name=l402 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1240 0 0 {name=R94 W=0.35 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1210 0 0 {name=l403 lab=bias1}
C {lab_pin.sym} 1800 1270 0 0 {name=l404 lab=bias0}
C {lab_pin.sym} 1780 1240 0 0 {name=l405 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1400 0 0 {name=R95 W=0.35 L=5.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l406 lab=bias0}
C {lab_pin.sym} 1800 1430 0 0 {name=l407 lab=ladder_foot}
C {lab_pin.sym} 1780 1400 0 0 {name=l408 lab=vss}
T {taps at 1/18, 4/18, 7/18, 10/18 and 13/18 of vdd} 1830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=M80 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1560 0 0 {name=l409 lab=en}
C {lab_pin.sym} 1820 1530 0 1 {name=l410 lab=ladder_foot}
C {lab_pin.sym} 1820 1590 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 1820 1560 0 1 {name=l412 lab=vss}
T {ladder off with the VCO} 1860 1550 0 0 0.2 0.2 {}
T {well to substrate, about 2 fF a device, plus 3 fF of wire} -1200 1220 0 0 0.2 0.2 {}
C {capa.sym} -1200 1300 0 0 {name=C100 m=1 value=21f footprint=1206 device="wire load"}
C {lab_pin.sym} -1200 1270 0 0 {name=l413 lab=wellp0}
C {lab_pin.sym} -1200 1330 0 0 {name=l414 lab=vss}
C {capa.sym} -1120 1300 0 0 {name=C101 m=1 value=21f footprint=1206 device="wire load"}
C {lab_pin.sym} -1120 1270 0 0 {name=l415 lab=welln0}
C {lab_pin.sym} -1120 1330 0 0 {name=l416 lab=vss}
C {capa.sym} -1040 1300 0 0 {name=C102 m=1 value=13f footprint=1206 device="wire load"}
C {lab_pin.sym} -1040 1270 0 0 {name=l417 lab=wellp1}
C {lab_pin.sym} -1040 1330 0 0 {name=l418 lab=vss}
C {capa.sym} -960 1300 0 0 {name=C103 m=1 value=13f footprint=1206 device="wire load"}
C {lab_pin.sym} -960 1270 0 0 {name=l419 lab=welln1}
C {lab_pin.sym} -960 1330 0 0 {name=l420 lab=vss}
C {capa.sym} -880 1300 0 0 {name=C104 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} -880 1270 0 0 {name=l421 lab=wellp2}
C {lab_pin.sym} -880 1330 0 0 {name=l422 lab=vss}
C {capa.sym} -800 1300 0 0 {name=C105 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} -800 1270 0 0 {name=l423 lab=welln2}
C {lab_pin.sym} -800 1330 0 0 {name=l424 lab=vss}
C {capa.sym} -720 1300 0 0 {name=C106 m=1 value=17f footprint=1206 device="wire load"}
C {lab_pin.sym} -720 1270 0 0 {name=l425 lab=wellp3}
C {lab_pin.sym} -720 1330 0 0 {name=l426 lab=vss}
C {capa.sym} -640 1300 0 0 {name=C107 m=1 value=17f footprint=1206 device="wire load"}
C {lab_pin.sym} -640 1270 0 0 {name=l427 lab=welln3}
C {lab_pin.sym} -640 1330 0 0 {name=l428 lab=vss}
C {capa.sym} -560 1300 0 0 {name=C108 m=1 value=19f footprint=1206 device="wire load"}
C {lab_pin.sym} -560 1270 0 0 {name=l429 lab=wellp4}
C {lab_pin.sym} -560 1330 0 0 {name=l430 lab=vss}
C {capa.sym} -480 1300 0 0 {name=C109 m=1 value=19f footprint=1206 device="wire load"}
C {lab_pin.sym} -480 1270 0 0 {name=l431 lab=welln4}
C {lab_pin.sym} -480 1330 0 0 {name=l432 lab=vss}
C {capa.sym} -400 1300 0 0 {name=C110 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} -400 1270 0 0 {name=l433 lab=bias0}
C {lab_pin.sym} -400 1330 0 0 {name=l434 lab=vss}
C {capa.sym} -320 1300 0 0 {name=C111 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} -320 1270 0 0 {name=l435 lab=bias1}
C {lab_pin.sym} -320 1330 0 0 {name=l436 lab=vss}
C {capa.sym} -240 1300 0 0 {name=C112 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} -240 1270 0 0 {name=l437 lab=bias2}
C {lab_pin.sym} -240 1330 0 0 {name=l438 lab=vss}
C {capa.sym} -160 1300 0 0 {name=C113 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} -160 1270 0 0 {name=l439 lab=bias3}
C {lab_pin.sym} -160 1330 0 0 {name=l440 lab=vss}
C {capa.sym} -80 1300 0 0 {name=C114 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} -80 1270 0 0 {name=l441 lab=bias4}
C {lab_pin.sym} -80 1330 0 0 {name=l442 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -660 0 0 {name=M40p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -660 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1420 -630 0 1 {name=l151 lab=en_b}
C {lab_pin.sym} 1420 -690 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 1420 -660 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -540 0 0 {name=M40n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -540 0 0 {name=l154 lab=en}
C {lab_pin.sym} 1420 -570 0 1 {name=l155 lab=en_b}
C {lab_pin.sym} 1420 -510 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1420 -540 0 1 {name=l157 lab=vss}
T {minimum, static} 1460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -250 0 0 {name=C13 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l158 lab=tankp}
C {lab_pin.sym} 1200 -220 0 0 {name=l159 lab=sqp}
T {AC coupling} 1230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -370 0 0 {name=M41 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -370 0 0 {name=l160 lab=en_b}
C {lab_pin.sym} 1420 -340 0 1 {name=l161 lab=headp}
C {lab_pin.sym} 1420 -400 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1420 -370 0 1 {name=l163 lab=vdd}
T {supply switch, wide so the pull-up keeps up at ss} 1460 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=M42p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 0 {name=l164 lab=sqp}
C {lab_pin.sym} 1420 -220 0 1 {name=l165 lab=ampp}
C {lab_pin.sym} 1420 -280 0 1 {name=l166 lab=headp}
C {lab_pin.sym} 1420 -250 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -130 0 0 {name=M42n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -130 0 0 {name=l168 lab=sqp}
C {lab_pin.sym} 1420 -160 0 1 {name=l169 lab=ampp}
C {lab_pin.sym} 1420 -100 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1420 -130 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -190 0 0 {name=R12 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -220 0 0 {name=l172 lab=ampp}
C {lab_pin.sym} 1600 -160 0 0 {name=l173 lab=sqp}
C {lab_pin.sym} 1580 -190 0 0 {name=l174 lab=vss}
T {self bias at the trip point} 1630 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -190 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -190 0 0 {name=l175 lab=en_b}
C {lab_pin.sym} 1820 -220 0 1 {name=l176 lab=ampp}
C {lab_pin.sym} 1820 -160 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1820 -190 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=M44p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 40 0 0 {name=l179 lab=ampp}
C {lab_pin.sym} 1420 70 0 1 {name=l180 lab=drivep}
C {lab_pin.sym} 1420 10 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1420 40 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M44n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l183 lab=ampp}
C {lab_pin.sym} 1420 130 0 1 {name=l184 lab=drivep}
C {lab_pin.sym} 1420 190 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l186 lab=vss}
T {same ratio, so it trips at the bias point} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 40 0 0 {name=M45p L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 40 0 0 {name=l187 lab=drivep}
C {lab_pin.sym} 1720 70 0 1 {name=l188 lab=clk}
C {lab_pin.sym} 1720 10 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1720 40 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=M45n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 160 0 0 {name=l191 lab=drivep}
C {lab_pin.sym} 1720 130 0 1 {name=l192 lab=clk}
C {lab_pin.sym} 1720 190 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1720 160 0 1 {name=l194 lab=vss}
T {drives about 40 fF of clock inputs} 1760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -250 0 0 {name=C14 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -280 0 0 {name=l195 lab=tankn}
C {lab_pin.sym} 1800 -220 0 0 {name=l196 lab=sqn}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -370 0 0 {name=M51 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -370 0 0 {name=l197 lab=en_b}
C {lab_pin.sym} 2020 -340 0 1 {name=l198 lab=headn}
C {lab_pin.sym} 2020 -400 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2020 -370 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=M52p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 0 {name=l201 lab=sqn}
C {lab_pin.sym} 2020 -220 0 1 {name=l202 lab=ampn}
C {lab_pin.sym} 2020 -280 0 1 {name=l203 lab=headn}
C {lab_pin.sym} 2020 -250 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -130 0 0 {name=M52n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -130 0 0 {name=l205 lab=sqn}
C {lab_pin.sym} 2020 -160 0 1 {name=l206 lab=ampn}
C {lab_pin.sym} 2020 -100 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2020 -130 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -190 0 0 {name=R13 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -220 0 0 {name=l209 lab=ampn}
C {lab_pin.sym} 2200 -160 0 0 {name=l210 lab=sqn}
C {lab_pin.sym} 2180 -190 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -190 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -190 0 0 {name=l212 lab=en_b}
C {lab_pin.sym} 2420 -220 0 1 {name=l213 lab=ampn}
C {lab_pin.sym} 2420 -160 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2420 -190 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=M54p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 40 0 0 {name=l216 lab=ampn}
C {lab_pin.sym} 2020 70 0 1 {name=l217 lab=driven}
C {lab_pin.sym} 2020 10 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 2020 40 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=M54n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=l220 lab=ampn}
C {lab_pin.sym} 2020 130 0 1 {name=l221 lab=driven}
C {lab_pin.sym} 2020 190 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2020 160 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 0 0 {name=M55p L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 40 0 0 {name=l224 lab=driven}
C {lab_pin.sym} 2320 70 0 1 {name=l225 lab=clk_b}
C {lab_pin.sym} 2320 10 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 2320 40 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=M55n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 160 0 0 {name=l228 lab=driven}
C {lab_pin.sym} 2320 130 0 1 {name=l229 lab=clk_b}
C {lab_pin.sym} 2320 190 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2320 160 0 1 {name=l231 lab=vss}
C {capa.sym} -1200 1100 0 0 {name=C30 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} -1200 1070 0 0 {name=l232 lab=tankp}
C {lab_pin.sym} -1200 1130 0 0 {name=l233 lab=vss}
C {capa.sym} -1120 1100 0 0 {name=C31 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} -1120 1070 0 0 {name=l234 lab=tankn}
C {lab_pin.sym} -1120 1130 0 0 {name=l235 lab=vss}
C {capa.sym} -1040 1100 0 0 {name=C32 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} -1040 1070 0 0 {name=l236 lab=top}
C {lab_pin.sym} -1040 1130 0 0 {name=l237 lab=vss}
C {capa.sym} -960 1100 0 0 {name=C33 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} -960 1070 0 0 {name=l238 lab=nbias}
C {lab_pin.sym} -960 1130 0 0 {name=l239 lab=vss}
C {capa.sym} -720 1100 0 0 {name=C36 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -720 1070 0 0 {name=l244 lab=sqp}
C {lab_pin.sym} -720 1130 0 0 {name=l245 lab=vss}
C {capa.sym} -640 1100 0 0 {name=C37 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -640 1070 0 0 {name=l246 lab=sqn}
C {lab_pin.sym} -640 1130 0 0 {name=l247 lab=vss}
C {capa.sym} -560 1100 0 0 {name=C38 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -560 1070 0 0 {name=l248 lab=ampp}
C {lab_pin.sym} -560 1130 0 0 {name=l249 lab=vss}
C {capa.sym} -480 1100 0 0 {name=C39 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -480 1070 0 0 {name=l250 lab=ampn}
C {lab_pin.sym} -480 1130 0 0 {name=l251 lab=vss}
C {capa.sym} -400 1100 0 0 {name=C40 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -400 1070 0 0 {name=l252 lab=drivep}
C {lab_pin.sym} -400 1130 0 0 {name=l253 lab=vss}
C {capa.sym} -320 1100 0 0 {name=C41 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -320 1070 0 0 {name=l254 lab=driven}
C {lab_pin.sym} -320 1130 0 0 {name=l255 lab=vss}
C {capa.sym} -240 1100 0 0 {name=C42 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -240 1070 0 0 {name=l256 lab=clk}
C {lab_pin.sym} -240 1130 0 0 {name=l257 lab=vss}
C {capa.sym} -160 1100 0 0 {name=C43 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -160 1070 0 0 {name=l258 lab=clk_b}
C {lab_pin.sym} -160 1130 0 0 {name=l259 lab=vss}
C {capa.sym} -80 1100 0 0 {name=C44 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -80 1070 0 0 {name=l260 lab=xp0}
C {lab_pin.sym} -80 1130 0 0 {name=l261 lab=vss}
C {capa.sym} 0 1100 0 0 {name=C45 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 0 {name=l262 lab=xp1}
C {lab_pin.sym} 0 1130 0 0 {name=l263 lab=vss}
C {capa.sym} 80 1100 0 0 {name=C46 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 1070 0 0 {name=l264 lab=xp2}
C {lab_pin.sym} 80 1130 0 0 {name=l265 lab=vss}
C {capa.sym} 160 1100 0 0 {name=C47 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1070 0 0 {name=l266 lab=xp3}
C {lab_pin.sym} 160 1130 0 0 {name=l267 lab=vss}
C {capa.sym} 240 1100 0 0 {name=C48 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1070 0 0 {name=l268 lab=xn0}
C {lab_pin.sym} 240 1130 0 0 {name=l269 lab=vss}
C {capa.sym} 320 1100 0 0 {name=C49 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1070 0 0 {name=l270 lab=xn1}
C {lab_pin.sym} 320 1130 0 0 {name=l271 lab=vss}
C {capa.sym} 400 1100 0 0 {name=C50 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1070 0 0 {name=l272 lab=xn2}
C {lab_pin.sym} 400 1130 0 0 {name=l273 lab=vss}
C {capa.sym} 480 1100 0 0 {name=C51 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1070 0 0 {name=l274 lab=xn3}
C {lab_pin.sym} 480 1130 0 0 {name=l275 lab=vss}
T {estimated wire loads, 1 fF plus 0.1 fF/um} -1200 1020 0 0 0.2 0.2 {}
C {ipin.sym} -1400 -900 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -1400 -860 0 0 {name=p2 lab=band0}
C {ipin.sym} -1400 -820 0 0 {name=p3 lab=band1}
C {ipin.sym} -1400 -780 0 0 {name=p4 lab=band2}
C {ipin.sym} -1400 -740 0 0 {name=p5 lab=band3}
C {ipin.sym} -1400 -700 0 0 {name=p6 lab=en}
C {iopin.sym} -1400 -660 0 0 {name=p7 lab=tankp}
C {iopin.sym} -1400 -620 0 0 {name=p8 lab=tankn}
C {opin.sym} -1400 -580 0 0 {name=p9 lab=clk}
C {opin.sym} -1400 -540 0 0 {name=p10 lab=clk_b}
C {iopin.sym} -1400 -500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1400 -460 0 0 {name=p12 lab=vss}
