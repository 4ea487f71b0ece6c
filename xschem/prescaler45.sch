v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=mc}
C {opin.sym} -200 -120 0 0 {name=p3 lab=pclk}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
T {FLOP A  (stage one is nand of bb and c)} 40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 420 0 0 {name=l1 lab=bb}
C {lab_pin.sym} 220 450 0 0 {name=l2 lab=a1p}
C {lab_pin.sym} 220 390 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 420 0 0 {name=l4 lab=vdd}
T {three-high pull-up, wide for 2.2 GHz at ss_hot} 160 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 420 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 420 0 0 {name=l5 lab=c}
C {lab_pin.sym} 380 450 0 0 {name=l6 lab=a1p}
C {lab_pin.sym} 380 390 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 380 420 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 540 450 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 540 390 0 0 {name=l11 lab=a1p}
C {lab_pin.sym} 540 420 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 420 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 420 0 0 {name=l13 lab=bb}
C {lab_pin.sym} 700 390 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 700 450 0 0 {name=l15 lab=a1n}
C {lab_pin.sym} 700 420 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l17 lab=c}
C {lab_pin.sym} 860 390 0 0 {name=l18 lab=a1n}
C {lab_pin.sym} 860 450 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 860 420 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1020 450 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 1020 390 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 420 0 0 {name=l24 lab=vdd}
T {fast evaluate and output into bb and flop b} 960 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 420 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 1180 390 0 0 {name=l26 lab=a2}
C {lab_pin.sym} 1180 450 0 0 {name=l27 lab=a2n}
C {lab_pin.sym} 1180 420 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 420 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 420 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1340 390 0 0 {name=l30 lab=a2n}
C {lab_pin.sym} 1340 450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1340 420 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 420 0 0 {name=M9 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 420 0 0 {name=l33 lab=a2}
C {lab_pin.sym} 1500 450 0 0 {name=l34 lab=a}
C {lab_pin.sym} 1500 390 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1500 420 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 420 0 0 {name=M10 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 1660 390 0 0 {name=l38 lab=a}
C {lab_pin.sym} 1660 450 0 0 {name=l39 lab=an}
C {lab_pin.sym} 1660 420 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=M11 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 420 0 0 {name=l41 lab=a2}
C {lab_pin.sym} 1820 390 0 0 {name=l42 lab=an}
C {lab_pin.sym} 1820 450 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1820 420 0 0 {name=l44 lab=vss}
T {FLOP B} 40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=M12 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 640 0 0 {name=l45 lab=a}
C {lab_pin.sym} 220 670 0 0 {name=l46 lab=b1p}
C {lab_pin.sym} 220 610 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 640 0 0 {name=l48 lab=vdd}
T {stacked pull-up twice the pull-down} 160 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 640 0 0 {name=M13 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 640 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 380 670 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 380 610 0 0 {name=l51 lab=b1p}
C {lab_pin.sym} 380 640 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 640 0 0 {name=l53 lab=a}
C {lab_pin.sym} 540 610 0 0 {name=l54 lab=b1}
C {lab_pin.sym} 540 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 640 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 640 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 700 670 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 700 610 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 700 640 0 0 {name=l60 lab=vdd}
T {b drives three gates} 640 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 640 0 0 {name=l61 lab=b1}
C {lab_pin.sym} 860 610 0 0 {name=l62 lab=b2}
C {lab_pin.sym} 860 670 0 0 {name=l63 lab=b2n}
C {lab_pin.sym} 860 640 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=M17 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 640 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 1020 610 0 0 {name=l66 lab=b2n}
C {lab_pin.sym} 1020 670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 640 0 0 {name=M18 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 640 0 0 {name=l69 lab=b2}
C {lab_pin.sym} 1180 670 0 0 {name=l70 lab=b}
C {lab_pin.sym} 1180 610 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 640 0 0 {name=M19 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 640 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 1340 610 0 0 {name=l74 lab=b}
C {lab_pin.sym} 1340 670 0 0 {name=l75 lab=bn}
C {lab_pin.sym} 1340 640 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 640 0 0 {name=M20 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 640 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 1500 610 0 0 {name=l78 lab=bn}
C {lab_pin.sym} 1500 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1500 640 0 0 {name=l80 lab=vss}
T {FLOP C  (modulus gate)} 40 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 860 0 0 {name=l81 lab=b}
C {lab_pin.sym} 220 890 0 0 {name=l82 lab=c1p}
C {lab_pin.sym} 220 830 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 860 0 0 {name=l84 lab=vdd}
T {mc is slow, b arrives late} 160 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 860 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 860 0 0 {name=l85 lab=mc}
C {lab_pin.sym} 380 890 0 0 {name=l86 lab=c1p}
C {lab_pin.sym} 380 830 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 380 860 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 860 0 0 {name=M23 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 860 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 540 890 0 0 {name=l90 lab=c1}
C {lab_pin.sym} 540 830 0 0 {name=l91 lab=c1p}
C {lab_pin.sym} 540 860 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 860 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 860 0 0 {name=l93 lab=b}
C {lab_pin.sym} 700 830 0 0 {name=l94 lab=c1}
C {lab_pin.sym} 700 890 0 0 {name=l95 lab=c1n}
C {lab_pin.sym} 700 860 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 860 0 0 {name=l97 lab=mc}
C {lab_pin.sym} 860 830 0 0 {name=l98 lab=c1n}
C {lab_pin.sym} 860 890 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 860 860 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 860 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 860 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 1020 890 0 0 {name=l102 lab=c2}
C {lab_pin.sym} 1020 830 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1020 860 0 0 {name=l104 lab=vdd}
T {c feeds one nand input} 960 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 860 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 860 0 0 {name=l105 lab=c1}
C {lab_pin.sym} 1180 830 0 0 {name=l106 lab=c2}
C {lab_pin.sym} 1180 890 0 0 {name=l107 lab=c2n}
C {lab_pin.sym} 1180 860 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 860 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 860 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 1340 830 0 0 {name=l110 lab=c2n}
C {lab_pin.sym} 1340 890 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1340 860 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 860 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 860 0 0 {name=l113 lab=c2}
C {lab_pin.sym} 1500 890 0 0 {name=l114 lab=c}
C {lab_pin.sym} 1500 830 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1500 860 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 860 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 860 0 0 {name=l117 lab=clk}
C {lab_pin.sym} 1660 830 0 0 {name=l118 lab=c}
C {lab_pin.sym} 1660 890 0 0 {name=l119 lab=cn}
C {lab_pin.sym} 1660 860 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 860 0 0 {name=l121 lab=c2}
C {lab_pin.sym} 1820 830 0 0 {name=l122 lab=cn}
C {lab_pin.sym} 1820 890 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1820 860 0 0 {name=l124 lab=vss}
T {LOOP INVERTER AND PCLK DRIVER} 40 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=M32 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1080 0 0 {name=l125 lab=b}
C {lab_pin.sym} 220 1110 0 0 {name=l126 lab=bb}
C {lab_pin.sym} 220 1050 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 220 1080 0 0 {name=l128 lab=vdd}
T {loop inverter, kept light} 160 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1080 0 0 {name=M33 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1080 0 0 {name=l129 lab=b}
C {lab_pin.sym} 380 1050 0 0 {name=l130 lab=bb}
C {lab_pin.sym} 380 1110 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 380 1080 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1080 0 0 {name=M34 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1080 0 0 {name=l133 lab=bb}
C {lab_pin.sym} 540 1110 0 0 {name=l134 lab=pclkb}
C {lab_pin.sym} 540 1050 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 540 1080 0 0 {name=l136 lab=vdd}
T {small first stage off the loop} 480 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1080 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1080 0 0 {name=l137 lab=bb}
C {lab_pin.sym} 700 1050 0 0 {name=l138 lab=pclkb}
C {lab_pin.sym} 700 1110 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 700 1080 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1080 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1080 0 0 {name=l141 lab=pclkb}
C {lab_pin.sym} 860 1110 0 0 {name=l142 lab=pclk}
C {lab_pin.sym} 860 1050 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 860 1080 0 0 {name=l144 lab=vdd}
T {drives four counter clocks} 800 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1080 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1080 0 0 {name=l145 lab=pclkb}
C {lab_pin.sym} 1020 1050 0 0 {name=l146 lab=pclk}
C {lab_pin.sym} 1020 1110 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1020 1080 0 0 {name=l148 lab=vss}
T {WIRE LOADS} 40 1180 0 0 0.3 0.3 {}
C {capa.sym} 200 1300 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1270 0 0 {name=l149 lab=a1}
C {lab_pin.sym} 200 1330 0 0 {name=l150 lab=vss}
C {capa.sym} 360 1300 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 1270 0 0 {name=l151 lab=a2}
C {lab_pin.sym} 360 1330 0 0 {name=l152 lab=vss}
C {capa.sym} 520 1300 0 0 {name=C3 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 1270 0 0 {name=l153 lab=a}
C {lab_pin.sym} 520 1330 0 0 {name=l154 lab=vss}
C {capa.sym} 680 1300 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 1270 0 0 {name=l155 lab=b1}
C {lab_pin.sym} 680 1330 0 0 {name=l156 lab=vss}
C {capa.sym} 840 1300 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1270 0 0 {name=l157 lab=b2}
C {lab_pin.sym} 840 1330 0 0 {name=l158 lab=vss}
C {capa.sym} 1000 1300 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1270 0 0 {name=l159 lab=b}
C {lab_pin.sym} 1000 1330 0 0 {name=l160 lab=vss}
C {capa.sym} 1160 1300 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1160 1270 0 0 {name=l161 lab=c1}
C {lab_pin.sym} 1160 1330 0 0 {name=l162 lab=vss}
C {capa.sym} 1320 1300 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 1270 0 0 {name=l163 lab=c2}
C {lab_pin.sym} 1320 1330 0 0 {name=l164 lab=vss}
C {capa.sym} 1480 1300 0 0 {name=C9 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1480 1270 0 0 {name=l165 lab=c}
C {lab_pin.sym} 1480 1330 0 0 {name=l166 lab=vss}
C {capa.sym} 1640 1300 0 0 {name=C10 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1640 1270 0 0 {name=l167 lab=bb}
C {lab_pin.sym} 1640 1330 0 0 {name=l168 lab=vss}
C {capa.sym} 1800 1300 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1270 0 0 {name=l169 lab=pclkb}
C {lab_pin.sym} 1800 1330 0 0 {name=l170 lab=vss}
C {capa.sym} 1960 1300 0 0 {name=C12 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1960 1270 0 0 {name=l171 lab=pclk}
C {lab_pin.sym} 1960 1330 0 0 {name=l172 lab=vss}
C {capa.sym} 2120 1300 0 0 {name=C13 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2120 1270 0 0 {name=l173 lab=clk}
C {lab_pin.sym} 2120 1330 0 0 {name=l174 lab=vss}
C {capa.sym} 2280 1300 0 0 {name=C14 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2280 1270 0 0 {name=l175 lab=mc}
C {lab_pin.sym} 2280 1330 0 0 {name=l176 lab=vss}
