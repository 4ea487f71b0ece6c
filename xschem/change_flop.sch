v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=div}
C {ipin.sym} -300 80 0 0 {name=p3 lab=arm}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ungated}
C {opin.sym} -300 160 0 0 {name=p5 lab=change}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mac1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=ackn}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd}
T {pfet twice nfet, equal edges} -30 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=Mac1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 260 270 0 1 {name=l6 lab=ackn}
C {lab_pin.sym} 260 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=Mac2p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l9 lab=ackn}
C {lab_pin.sym} 500 330 0 1 {name=l10 lab=ackp}
C {lab_pin.sym} 500 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 500 300 0 1 {name=l12 lab=vdd}
T {pfet twice nfet, equal edges} 450 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=Mac2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l13 lab=ackn}
C {lab_pin.sym} 740 270 0 1 {name=l14 lab=ackp}
C {lab_pin.sym} 740 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=Mat1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l17 lab=ackp}
C {lab_pin.sym} 980 270 0 1 {name=l18 lab=am1}
C {lab_pin.sym} 980 330 0 1 {name=l19 lab=arm}
C {lab_pin.sym} 980 300 0 1 {name=l20 lab=vss}
T {pass gate, pfet twice nfet} 930 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mat1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l21 lab=ackn}
C {lab_pin.sym} 1220 330 0 1 {name=l22 lab=am1}
C {lab_pin.sym} 1220 270 0 1 {name=l23 lab=arm}
C {lab_pin.sym} 1220 300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=Mag1pa L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 300 0 0 {name=l25 lab=am1}
C {lab_pin.sym} 1460 330 0 1 {name=l26 lab=am2}
C {lab_pin.sym} 1460 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 300 0 1 {name=l28 lab=vdd}
T {stacked nfets doubled} 1410 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=Mag1pb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 300 0 0 {name=l29 lab=q2_b}
C {lab_pin.sym} 1700 330 0 1 {name=l30 lab=am2}
C {lab_pin.sym} 1700 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=Mag1na L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 0 {name=l33 lab=am1}
C {lab_pin.sym} 1940 270 0 1 {name=l34 lab=am2}
C {lab_pin.sym} 1940 330 0 1 {name=l35 lab=ag1_x}
C {lab_pin.sym} 1940 300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=Mag1nb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 300 0 0 {name=l37 lab=q2_b}
C {lab_pin.sym} 2180 270 0 1 {name=l38 lab=ag1_x}
C {lab_pin.sym} 2180 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2180 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mak1p L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=am2}
C {lab_pin.sym} 20 530 0 1 {name=l42 lab=am3}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vdd}
T {weak keeper, L=0.3} -30 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=Mak1n L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 500 0 0 {name=l45 lab=am2}
C {lab_pin.sym} 260 470 0 1 {name=l46 lab=am3}
C {lab_pin.sym} 260 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 260 500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=Mat2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 500 0 0 {name=l49 lab=ackn}
C {lab_pin.sym} 500 470 0 1 {name=l50 lab=am1}
C {lab_pin.sym} 500 530 0 1 {name=l51 lab=am3}
C {lab_pin.sym} 500 500 0 1 {name=l52 lab=vss}
T {pass gate, pfet twice nfet} 450 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=Mat2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 500 0 0 {name=l53 lab=ackp}
C {lab_pin.sym} 740 530 0 1 {name=l54 lab=am1}
C {lab_pin.sym} 740 470 0 1 {name=l55 lab=am3}
C {lab_pin.sym} 740 500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=Mat3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 500 0 0 {name=l57 lab=ackn}
C {lab_pin.sym} 980 470 0 1 {name=l58 lab=as1}
C {lab_pin.sym} 980 530 0 1 {name=l59 lab=am2}
C {lab_pin.sym} 980 500 0 1 {name=l60 lab=vss}
T {pass gate, pfet twice nfet} 930 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mat3p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l61 lab=ackp}
C {lab_pin.sym} 1220 530 0 1 {name=l62 lab=as1}
C {lab_pin.sym} 1220 470 0 1 {name=l63 lab=am2}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 500 0 0 {name=Mag2pa L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 500 0 0 {name=l65 lab=as1}
C {lab_pin.sym} 1460 530 0 1 {name=l66 lab=ag2_x}
C {lab_pin.sym} 1460 470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1460 500 0 1 {name=l68 lab=vdd}
T {stacked pfets 4x nfet} 1410 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 500 0 0 {name=Mag2pb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 500 0 0 {name=l69 lab=q2}
C {lab_pin.sym} 1700 530 0 1 {name=l70 lab=q1}
C {lab_pin.sym} 1700 470 0 1 {name=l71 lab=ag2_x}
C {lab_pin.sym} 1700 500 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 500 0 0 {name=Mag2na L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 500 0 0 {name=l73 lab=as1}
C {lab_pin.sym} 1940 470 0 1 {name=l74 lab=q1}
C {lab_pin.sym} 1940 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1940 500 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 500 0 0 {name=Mag2nb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 500 0 0 {name=l77 lab=q2}
C {lab_pin.sym} 2180 470 0 1 {name=l78 lab=q1}
C {lab_pin.sym} 2180 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2180 500 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mak2p L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l81 lab=q1}
C {lab_pin.sym} 20 730 0 1 {name=l82 lab=as2}
C {lab_pin.sym} 20 670 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l84 lab=vdd}
T {weak keeper, L=0.3} -30 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 0 {name=Mak2n L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 700 0 0 {name=l85 lab=q1}
C {lab_pin.sym} 260 670 0 1 {name=l86 lab=as2}
C {lab_pin.sym} 260 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 260 700 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=Mat4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 700 0 0 {name=l89 lab=ackp}
C {lab_pin.sym} 500 670 0 1 {name=l90 lab=as1}
C {lab_pin.sym} 500 730 0 1 {name=l91 lab=as2}
C {lab_pin.sym} 500 700 0 1 {name=l92 lab=vss}
T {pass gate, pfet twice nfet} 450 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=Mat4p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 700 0 0 {name=l93 lab=ackn}
C {lab_pin.sym} 740 730 0 1 {name=l94 lab=as1}
C {lab_pin.sym} 740 670 0 1 {name=l95 lab=as2}
C {lab_pin.sym} 740 700 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=Mar1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 700 0 0 {name=l97 lab=q2}
C {lab_pin.sym} 980 670 0 1 {name=l98 lab=am1}
C {lab_pin.sym} 980 730 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 980 700 0 1 {name=l100 lab=vss}
T {reset forces both latches, not only the output gate} 930 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=Mar2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l101 lab=q2_b}
C {lab_pin.sym} 1220 730 0 1 {name=l102 lab=as1}
C {lab_pin.sym} 1220 670 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 700 0 1 {name=l104 lab=vdd}
T {slave reset} 1170 745 0 0 0.15 0.15 {}
C {capa.sym} 1440 700 0 0 {name=Cw27 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 670 0 1 {name=l105 lab=ackn}
C {lab_pin.sym} 1440 730 0 1 {name=l106 lab=vss}
C {capa.sym} 1680 700 0 0 {name=Cw28 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 670 0 1 {name=l107 lab=ackp}
C {lab_pin.sym} 1680 730 0 1 {name=l108 lab=vss}
C {capa.sym} 1920 700 0 0 {name=Cw29 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 670 0 1 {name=l109 lab=am1}
C {lab_pin.sym} 1920 730 0 1 {name=l110 lab=vss}
C {capa.sym} 2160 700 0 0 {name=Cw30 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 670 0 1 {name=l111 lab=am2}
C {lab_pin.sym} 2160 730 0 1 {name=l112 lab=vss}
C {capa.sym} 0 900 0 0 {name=Cw31 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 1 {name=l113 lab=as1}
C {lab_pin.sym} 0 930 0 1 {name=l114 lab=vss}
T {flop b takes q1 as data, so its master holds 0 while change is low and needs no pull-down} -300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 900 0 0 {name=Mbc1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 900 0 0 {name=l115 lab=div}
C {lab_pin.sym} 260 930 0 1 {name=l116 lab=bckn}
C {lab_pin.sym} 260 870 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 260 900 0 1 {name=l118 lab=vdd}
T {pfet twice nfet, equal edges} 210 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=Mbc1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 900 0 0 {name=l119 lab=div}
C {lab_pin.sym} 500 870 0 1 {name=l120 lab=bckn}
C {lab_pin.sym} 500 930 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 500 900 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=Mbc2p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 900 0 0 {name=l123 lab=bckn}
C {lab_pin.sym} 740 930 0 1 {name=l124 lab=bckp}
C {lab_pin.sym} 740 870 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 740 900 0 1 {name=l126 lab=vdd}
T {pfet twice nfet, equal edges} 690 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=Mbc2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 900 0 0 {name=l127 lab=bckn}
C {lab_pin.sym} 980 870 0 1 {name=l128 lab=bckp}
C {lab_pin.sym} 980 930 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 980 900 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mbt1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l131 lab=bckp}
C {lab_pin.sym} 1220 870 0 1 {name=l132 lab=bm1}
C {lab_pin.sym} 1220 930 0 1 {name=l133 lab=q1}
C {lab_pin.sym} 1220 900 0 1 {name=l134 lab=vss}
T {pass gate, pfet twice nfet} 1170 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=Mbt1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 900 0 0 {name=l135 lab=bckn}
C {lab_pin.sym} 1460 930 0 1 {name=l136 lab=bm1}
C {lab_pin.sym} 1460 870 0 1 {name=l137 lab=q1}
C {lab_pin.sym} 1460 900 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 900 0 0 {name=Mbg1pa L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 900 0 0 {name=l139 lab=bm1}
C {lab_pin.sym} 1700 930 0 1 {name=l140 lab=bm2}
C {lab_pin.sym} 1700 870 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1700 900 0 1 {name=l142 lab=vdd}
T {stacked nfets doubled} 1650 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 900 0 0 {name=Mbg1pb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 900 0 0 {name=l143 lab=q1}
C {lab_pin.sym} 1940 930 0 1 {name=l144 lab=bm2}
C {lab_pin.sym} 1940 870 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1940 900 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 900 0 0 {name=Mbg1na L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 900 0 0 {name=l147 lab=bm1}
C {lab_pin.sym} 2180 870 0 1 {name=l148 lab=bm2}
C {lab_pin.sym} 2180 930 0 1 {name=l149 lab=bg1_x}
C {lab_pin.sym} 2180 900 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mbg1nb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l151 lab=q1}
C {lab_pin.sym} 20 1070 0 1 {name=l152 lab=bg1_x}
C {lab_pin.sym} 20 1130 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 1100 0 0 {name=Mbk1p L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1100 0 0 {name=l155 lab=bm2}
C {lab_pin.sym} 260 1130 0 1 {name=l156 lab=bm3}
C {lab_pin.sym} 260 1070 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 260 1100 0 1 {name=l158 lab=vdd}
T {weak keeper, L=0.3} 210 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1100 0 0 {name=Mbk1n L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1100 0 0 {name=l159 lab=bm2}
C {lab_pin.sym} 500 1070 0 1 {name=l160 lab=bm3}
C {lab_pin.sym} 500 1130 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 500 1100 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=Mbt2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1100 0 0 {name=l163 lab=bckn}
C {lab_pin.sym} 740 1070 0 1 {name=l164 lab=bm1}
C {lab_pin.sym} 740 1130 0 1 {name=l165 lab=bm3}
C {lab_pin.sym} 740 1100 0 1 {name=l166 lab=vss}
T {pass gate, pfet twice nfet} 690 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=Mbt2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1100 0 0 {name=l167 lab=bckp}
C {lab_pin.sym} 980 1130 0 1 {name=l168 lab=bm1}
C {lab_pin.sym} 980 1070 0 1 {name=l169 lab=bm3}
C {lab_pin.sym} 980 1100 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=Mbt3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l171 lab=bckn}
C {lab_pin.sym} 1220 1070 0 1 {name=l172 lab=bs1}
C {lab_pin.sym} 1220 1130 0 1 {name=l173 lab=bm2}
C {lab_pin.sym} 1220 1100 0 1 {name=l174 lab=vss}
T {pass gate, pfet twice nfet} 1170 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=Mbt3p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1100 0 0 {name=l175 lab=bckp}
C {lab_pin.sym} 1460 1130 0 1 {name=l176 lab=bs1}
C {lab_pin.sym} 1460 1070 0 1 {name=l177 lab=bm2}
C {lab_pin.sym} 1460 1100 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=Mbg2pa L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1100 0 0 {name=l179 lab=bs1}
C {lab_pin.sym} 1700 1130 0 1 {name=l180 lab=bg2_x}
C {lab_pin.sym} 1700 1070 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1700 1100 0 1 {name=l182 lab=vdd}
T {stacked pfets 4x nfet} 1650 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1100 0 0 {name=Mbg2pb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1100 0 0 {name=l183 lab=q1_b}
C {lab_pin.sym} 1940 1130 0 1 {name=l184 lab=q2}
C {lab_pin.sym} 1940 1070 0 1 {name=l185 lab=bg2_x}
C {lab_pin.sym} 1940 1100 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1100 0 0 {name=Mbg2na L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1100 0 0 {name=l187 lab=bs1}
C {lab_pin.sym} 2180 1070 0 1 {name=l188 lab=q2}
C {lab_pin.sym} 2180 1130 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2180 1100 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mbg2nb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l191 lab=q1_b}
C {lab_pin.sym} 20 1270 0 1 {name=l192 lab=q2}
C {lab_pin.sym} 20 1330 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 0 0 {name=Mbk2p L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1300 0 0 {name=l195 lab=q2}
C {lab_pin.sym} 260 1330 0 1 {name=l196 lab=bs2}
C {lab_pin.sym} 260 1270 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 260 1300 0 1 {name=l198 lab=vdd}
T {weak keeper, L=0.3} 210 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=Mbk2n L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1300 0 0 {name=l199 lab=q2}
C {lab_pin.sym} 500 1270 0 1 {name=l200 lab=bs2}
C {lab_pin.sym} 500 1330 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 500 1300 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=Mbt4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1300 0 0 {name=l203 lab=bckp}
C {lab_pin.sym} 740 1270 0 1 {name=l204 lab=bs1}
C {lab_pin.sym} 740 1330 0 1 {name=l205 lab=bs2}
C {lab_pin.sym} 740 1300 0 1 {name=l206 lab=vss}
T {pass gate, pfet twice nfet} 690 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=Mbt4p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1300 0 0 {name=l207 lab=bckn}
C {lab_pin.sym} 980 1330 0 1 {name=l208 lab=bs1}
C {lab_pin.sym} 980 1270 0 1 {name=l209 lab=bs2}
C {lab_pin.sym} 980 1300 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=Mbr2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l211 lab=q1}
C {lab_pin.sym} 1220 1330 0 1 {name=l212 lab=bs1}
C {lab_pin.sym} 1220 1270 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1220 1300 0 1 {name=l214 lab=vdd}
T {slave reset} 1170 1345 0 0 0.15 0.15 {}
C {capa.sym} 1440 1300 0 0 {name=Cw57 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1270 0 1 {name=l215 lab=bckn}
C {lab_pin.sym} 1440 1330 0 1 {name=l216 lab=vss}
C {capa.sym} 1680 1300 0 0 {name=Cw58 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1270 0 1 {name=l217 lab=bckp}
C {lab_pin.sym} 1680 1330 0 1 {name=l218 lab=vss}
C {capa.sym} 1920 1300 0 0 {name=Cw59 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 1270 0 1 {name=l219 lab=bm1}
C {lab_pin.sym} 1920 1330 0 1 {name=l220 lab=vss}
C {capa.sym} 2160 1300 0 0 {name=Cw60 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 1270 0 1 {name=l221 lab=bm2}
C {lab_pin.sym} 2160 1330 0 1 {name=l222 lab=vss}
C {capa.sym} 0 1500 0 0 {name=Cw61 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1470 0 1 {name=l223 lab=bs1}
C {lab_pin.sym} 0 1530 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 1500 0 0 {name=Mr1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1500 0 0 {name=l225 lab=q1}
C {lab_pin.sym} 260 1530 0 1 {name=l226 lab=q1_b}
C {lab_pin.sym} 260 1470 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 260 1500 0 1 {name=l228 lab=vdd}
T {pfet twice nfet, equal edges} 210 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1500 0 0 {name=Mr1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1500 0 0 {name=l229 lab=q1}
C {lab_pin.sym} 500 1470 0 1 {name=l230 lab=q1_b}
C {lab_pin.sym} 500 1530 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 500 1500 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=Mr2p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1500 0 0 {name=l233 lab=q2}
C {lab_pin.sym} 740 1530 0 1 {name=l234 lab=q2_b}
C {lab_pin.sym} 740 1470 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 740 1500 0 1 {name=l236 lab=vdd}
T {pfet twice nfet, equal edges} 690 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=Mr2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1500 0 0 {name=l237 lab=q2}
C {lab_pin.sym} 980 1470 0 1 {name=l238 lab=q2_b}
C {lab_pin.sym} 980 1530 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 980 1500 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=Mo1pa L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l241 lab=q1}
C {lab_pin.sym} 1220 1530 0 1 {name=l242 lab=o1_x}
C {lab_pin.sym} 1220 1470 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l244 lab=vdd}
T {stacked pfets 4x nfet} 1170 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1500 0 0 {name=Mo1pb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1500 0 0 {name=l245 lab=ungated}
C {lab_pin.sym} 1460 1530 0 1 {name=l246 lab=change_n}
C {lab_pin.sym} 1460 1470 0 1 {name=l247 lab=o1_x}
C {lab_pin.sym} 1460 1500 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=Mo1na L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1500 0 0 {name=l249 lab=q1}
C {lab_pin.sym} 1700 1470 0 1 {name=l250 lab=change_n}
C {lab_pin.sym} 1700 1530 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1700 1500 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1500 0 0 {name=Mo1nb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1500 0 0 {name=l253 lab=ungated}
C {lab_pin.sym} 1940 1470 0 1 {name=l254 lab=change_n}
C {lab_pin.sym} 1940 1530 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1940 1500 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1500 0 0 {name=Mo2p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1500 0 0 {name=l257 lab=change_n}
C {lab_pin.sym} 2180 1530 0 1 {name=l258 lab=change}
C {lab_pin.sym} 2180 1470 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2180 1500 0 1 {name=l260 lab=vdd}
T {drives both mux selects} 2130 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=Mo2n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l261 lab=change_n}
C {lab_pin.sym} 20 1670 0 1 {name=l262 lab=change}
C {lab_pin.sym} 20 1730 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l264 lab=vss}
C {capa.sym} 240 1700 0 0 {name=Cw72 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1670 0 1 {name=l265 lab=q1}
C {lab_pin.sym} 240 1730 0 1 {name=l266 lab=vss}
C {capa.sym} 480 1700 0 0 {name=Cw73 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1670 0 1 {name=l267 lab=q2}
C {lab_pin.sym} 480 1730 0 1 {name=l268 lab=vss}
C {capa.sym} 720 1700 0 0 {name=Cw74 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1670 0 1 {name=l269 lab=q1_b}
C {lab_pin.sym} 720 1730 0 1 {name=l270 lab=vss}
C {capa.sym} 960 1700 0 0 {name=Cw75 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1670 0 1 {name=l271 lab=q2_b}
C {lab_pin.sym} 960 1730 0 1 {name=l272 lab=vss}
C {capa.sym} 1200 1700 0 0 {name=Cw76 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1670 0 1 {name=l273 lab=change_n}
C {lab_pin.sym} 1200 1730 0 1 {name=l274 lab=vss}
