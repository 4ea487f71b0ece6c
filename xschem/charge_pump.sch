v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 40 0 0 {name=p2 lab=up_b}
C {ipin.sym} -300 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -300 160 0 0 {name=p5 lab=code0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=code1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=code2}
C {ipin.sym} -300 280 0 0 {name=p8 lab=code3}
C {ipin.sym} -300 320 0 0 {name=p9 lab=code4}
C {ipin.sym} -300 360 0 0 {name=p10 lab=code5}
C {ipin.sym} -300 400 0 0 {name=p11 lab=code6}
C {ipin.sym} -300 440 0 0 {name=p12 lab=code7}
C {iopin.sym} -300 480 0 0 {name=p13 lab=iref}
C {iopin.sym} -300 520 0 0 {name=p14 lab=cp}
C {iopin.sym} -300 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 600 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mnd L=2 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 270 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=nds}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {20 uA diode, 5 units} -30 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=Msnd L=0.15 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 260 270 0 1 {name=l6 lab=nds}
C {lab_pin.sym} 260 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l8 lab=vss}
T {copies the code switch drop} 210 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=Mnm L=2 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 500 270 0 1 {name=l10 lab=nm}
C {lab_pin.sym} 500 330 0 1 {name=l11 lab=nms}
C {lab_pin.sym} 500 300 0 1 {name=l12 lab=vss}
T {20 uA to the pfet diode} 450 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=Msnm L=0.15 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 740 270 0 1 {name=l14 lab=nms}
C {lab_pin.sym} 740 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l16 lab=vss}
T {copies the code switch drop} 690 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=Mnmc L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 980 270 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 980 330 0 1 {name=l19 lab=nm}
C {lab_pin.sym} 980 300 0 1 {name=l20 lab=vss}
T {same drain bias as the array} 930 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mpd L=2 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1220 330 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 1220 270 0 1 {name=l23 lab=pds}
C {lab_pin.sym} 1220 300 0 1 {name=l24 lab=vdd}
T {20 uA, 5 pfet units} 1170 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=Mspd L=0.15 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 300 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1460 330 0 1 {name=l26 lab=pds}
C {lab_pin.sym} 1460 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 300 0 1 {name=l28 lab=vdd}
T {copies the code switch drop} 1410 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=Mpb L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 300 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 1700 330 0 1 {name=l30 lab=vcn}
C {lab_pin.sym} 1700 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 300 0 1 {name=l32 lab=vdd}
T {8 uA into the cascode bias} 1650 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=Mcb L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 1940 270 0 1 {name=l34 lab=vcn}
C {lab_pin.sym} 1940 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1940 300 0 1 {name=l36 lab=vss}
T {cascode bias, array drain near 0.3 V} 1890 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=Mnc L=0.5 W=10 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 300 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 2180 270 0 1 {name=l38 lab=nsum}
C {lab_pin.sym} 2180 330 0 1 {name=l39 lab=na}
C {lab_pin.sym} 2180 300 0 1 {name=l40 lab=vss}
T {shared cascode, hides array drains} 2130 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mn0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 20 470 0 1 {name=l42 lab=na}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=ns0}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
T {4 uA unit, L=2} -30 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=Msn0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 500 0 0 {name=l45 lab=code0}
C {lab_pin.sym} 260 470 0 1 {name=l46 lab=ns0}
C {lab_pin.sym} 260 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 260 500 0 1 {name=l48 lab=vss}
T {code switch, 2 mV at the bit current} 210 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=Mn1 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 500 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 500 470 0 1 {name=l50 lab=na}
C {lab_pin.sym} 500 530 0 1 {name=l51 lab=ns1}
C {lab_pin.sym} 500 500 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=Msn1 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 500 0 0 {name=l53 lab=code1}
C {lab_pin.sym} 740 470 0 1 {name=l54 lab=ns1}
C {lab_pin.sym} 740 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 740 500 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=Mn2 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 500 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 980 470 0 1 {name=l58 lab=na}
C {lab_pin.sym} 980 530 0 1 {name=l59 lab=ns2}
C {lab_pin.sym} 980 500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Msn2 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l61 lab=code2}
C {lab_pin.sym} 1220 470 0 1 {name=l62 lab=ns2}
C {lab_pin.sym} 1220 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=Mn3 L=2 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 500 0 0 {name=l65 lab=iref}
C {lab_pin.sym} 1460 470 0 1 {name=l66 lab=na}
C {lab_pin.sym} 1460 530 0 1 {name=l67 lab=ns3}
C {lab_pin.sym} 1460 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=Msn3 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 500 0 0 {name=l69 lab=code3}
C {lab_pin.sym} 1700 470 0 1 {name=l70 lab=ns3}
C {lab_pin.sym} 1700 530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1700 500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 500 0 0 {name=Mn4 L=2 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 500 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 1940 470 0 1 {name=l74 lab=na}
C {lab_pin.sym} 1940 530 0 1 {name=l75 lab=ns4}
C {lab_pin.sym} 1940 500 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 500 0 0 {name=Msn4 L=0.15 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 500 0 0 {name=l77 lab=code4}
C {lab_pin.sym} 2180 470 0 1 {name=l78 lab=ns4}
C {lab_pin.sym} 2180 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2180 500 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mn5 L=2 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l81 lab=iref}
C {lab_pin.sym} 20 670 0 1 {name=l82 lab=na}
C {lab_pin.sym} 20 730 0 1 {name=l83 lab=ns5}
C {lab_pin.sym} 20 700 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 0 {name=Msn5 L=0.15 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 700 0 0 {name=l85 lab=code5}
C {lab_pin.sym} 260 670 0 1 {name=l86 lab=ns5}
C {lab_pin.sym} 260 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 260 700 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=Mn6 L=2 W=2 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 700 0 0 {name=l89 lab=iref}
C {lab_pin.sym} 500 670 0 1 {name=l90 lab=na}
C {lab_pin.sym} 500 730 0 1 {name=l91 lab=ns6}
C {lab_pin.sym} 500 700 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=Msn6 L=0.15 W=2 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 700 0 0 {name=l93 lab=code6}
C {lab_pin.sym} 740 670 0 1 {name=l94 lab=ns6}
C {lab_pin.sym} 740 730 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 740 700 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=Mn7 L=2 W=2 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 700 0 0 {name=l97 lab=iref}
C {lab_pin.sym} 980 670 0 1 {name=l98 lab=na}
C {lab_pin.sym} 980 730 0 1 {name=l99 lab=ns7}
C {lab_pin.sym} 980 700 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Msn7 L=0.15 W=2 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l101 lab=code7}
C {lab_pin.sym} 1220 670 0 1 {name=l102 lab=ns7}
C {lab_pin.sym} 1220 730 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 700 0 0 {name=Mc0p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 700 0 0 {name=l105 lab=code0}
C {lab_pin.sym} 1460 730 0 1 {name=l106 lab=code0_b}
C {lab_pin.sym} 1460 670 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 700 0 1 {name=l108 lab=vdd}
T {pfet twice nfet, equal edges} 1410 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=Mc0n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 700 0 0 {name=l109 lab=code0}
C {lab_pin.sym} 1700 670 0 1 {name=l110 lab=code0_b}
C {lab_pin.sym} 1700 730 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1700 700 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 700 0 0 {name=Mp0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 700 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1940 730 0 1 {name=l114 lab=psum}
C {lab_pin.sym} 1940 670 0 1 {name=l115 lab=ps0}
C {lab_pin.sym} 1940 700 0 1 {name=l116 lab=vdd}
T {4 uA unit, L=2} 1890 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 700 0 0 {name=Msp0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 700 0 0 {name=l117 lab=code0_b}
C {lab_pin.sym} 2180 730 0 1 {name=l118 lab=ps0}
C {lab_pin.sym} 2180 670 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2180 700 0 1 {name=l120 lab=vdd}
T {code switch, 4 mV at the bit current} 2130 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mc1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l121 lab=code1}
C {lab_pin.sym} 20 930 0 1 {name=l122 lab=code1_b}
C {lab_pin.sym} 20 870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l124 lab=vdd}
T {pfet twice nfet, equal edges} -30 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 900 0 0 {name=Mc1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 900 0 0 {name=l125 lab=code1}
C {lab_pin.sym} 260 870 0 1 {name=l126 lab=code1_b}
C {lab_pin.sym} 260 930 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 260 900 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 900 0 0 {name=Mp1 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 900 0 0 {name=l129 lab=vbp}
C {lab_pin.sym} 500 930 0 1 {name=l130 lab=psum}
C {lab_pin.sym} 500 870 0 1 {name=l131 lab=ps1}
C {lab_pin.sym} 500 900 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=Msp1 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 900 0 0 {name=l133 lab=code1_b}
C {lab_pin.sym} 740 930 0 1 {name=l134 lab=ps1}
C {lab_pin.sym} 740 870 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 740 900 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=Mc2p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 900 0 0 {name=l137 lab=code2}
C {lab_pin.sym} 980 930 0 1 {name=l138 lab=code2_b}
C {lab_pin.sym} 980 870 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 980 900 0 1 {name=l140 lab=vdd}
T {pfet twice nfet, equal edges} 930 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mc2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l141 lab=code2}
C {lab_pin.sym} 1220 870 0 1 {name=l142 lab=code2_b}
C {lab_pin.sym} 1220 930 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=Mp2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 900 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 1460 930 0 1 {name=l146 lab=psum}
C {lab_pin.sym} 1460 870 0 1 {name=l147 lab=ps2}
C {lab_pin.sym} 1460 900 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 900 0 0 {name=Msp2 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 900 0 0 {name=l149 lab=code2_b}
C {lab_pin.sym} 1700 930 0 1 {name=l150 lab=ps2}
C {lab_pin.sym} 1700 870 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1700 900 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 900 0 0 {name=Mc3p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 900 0 0 {name=l153 lab=code3}
C {lab_pin.sym} 1940 930 0 1 {name=l154 lab=code3_b}
C {lab_pin.sym} 1940 870 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1940 900 0 1 {name=l156 lab=vdd}
T {pfet twice nfet, equal edges} 1890 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 900 0 0 {name=Mc3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 900 0 0 {name=l157 lab=code3}
C {lab_pin.sym} 2180 870 0 1 {name=l158 lab=code3_b}
C {lab_pin.sym} 2180 930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2180 900 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mp3 L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l161 lab=vbp}
C {lab_pin.sym} 20 1130 0 1 {name=l162 lab=psum}
C {lab_pin.sym} 20 1070 0 1 {name=l163 lab=ps3}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 1100 0 0 {name=Msp3 L=0.15 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1100 0 0 {name=l165 lab=code3_b}
C {lab_pin.sym} 260 1130 0 1 {name=l166 lab=ps3}
C {lab_pin.sym} 260 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 260 1100 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=Mc4p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1100 0 0 {name=l169 lab=code4}
C {lab_pin.sym} 500 1130 0 1 {name=l170 lab=code4_b}
C {lab_pin.sym} 500 1070 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 500 1100 0 1 {name=l172 lab=vdd}
T {pfet twice nfet, equal edges} 450 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=Mc4n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1100 0 0 {name=l173 lab=code4}
C {lab_pin.sym} 740 1070 0 1 {name=l174 lab=code4_b}
C {lab_pin.sym} 740 1130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=Mp4 L=2 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1100 0 0 {name=l177 lab=vbp}
C {lab_pin.sym} 980 1130 0 1 {name=l178 lab=psum}
C {lab_pin.sym} 980 1070 0 1 {name=l179 lab=ps4}
C {lab_pin.sym} 980 1100 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Msp4 L=0.15 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l181 lab=code4_b}
C {lab_pin.sym} 1220 1130 0 1 {name=l182 lab=ps4}
C {lab_pin.sym} 1220 1070 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1220 1100 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=Mc5p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1100 0 0 {name=l185 lab=code5}
C {lab_pin.sym} 1460 1130 0 1 {name=l186 lab=code5_b}
C {lab_pin.sym} 1460 1070 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 1100 0 1 {name=l188 lab=vdd}
T {pfet twice nfet, equal edges} 1410 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=Mc5n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1100 0 0 {name=l189 lab=code5}
C {lab_pin.sym} 1700 1070 0 1 {name=l190 lab=code5_b}
C {lab_pin.sym} 1700 1130 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1700 1100 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1100 0 0 {name=Mp5 L=2 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1100 0 0 {name=l193 lab=vbp}
C {lab_pin.sym} 1940 1130 0 1 {name=l194 lab=psum}
C {lab_pin.sym} 1940 1070 0 1 {name=l195 lab=ps5}
C {lab_pin.sym} 1940 1100 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1100 0 0 {name=Msp5 L=0.15 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1100 0 0 {name=l197 lab=code5_b}
C {lab_pin.sym} 2180 1130 0 1 {name=l198 lab=ps5}
C {lab_pin.sym} 2180 1070 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2180 1100 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mc6p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l201 lab=code6}
C {lab_pin.sym} 20 1330 0 1 {name=l202 lab=code6_b}
C {lab_pin.sym} 20 1270 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l204 lab=vdd}
T {pfet twice nfet, equal edges} -30 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1300 0 0 {name=Mc6n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1300 0 0 {name=l205 lab=code6}
C {lab_pin.sym} 260 1270 0 1 {name=l206 lab=code6_b}
C {lab_pin.sym} 260 1330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 260 1300 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1300 0 0 {name=Mp6 L=2 W=4 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1300 0 0 {name=l209 lab=vbp}
C {lab_pin.sym} 500 1330 0 1 {name=l210 lab=psum}
C {lab_pin.sym} 500 1270 0 1 {name=l211 lab=ps6}
C {lab_pin.sym} 500 1300 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=Msp6 L=0.15 W=4 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1300 0 0 {name=l213 lab=code6_b}
C {lab_pin.sym} 740 1330 0 1 {name=l214 lab=ps6}
C {lab_pin.sym} 740 1270 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 740 1300 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=Mc7p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1300 0 0 {name=l217 lab=code7}
C {lab_pin.sym} 980 1330 0 1 {name=l218 lab=code7_b}
C {lab_pin.sym} 980 1270 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 980 1300 0 1 {name=l220 lab=vdd}
T {pfet twice nfet, equal edges} 930 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mc7n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l221 lab=code7}
C {lab_pin.sym} 1220 1270 0 1 {name=l222 lab=code7_b}
C {lab_pin.sym} 1220 1330 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1300 0 0 {name=Mp7 L=2 W=4 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1300 0 0 {name=l225 lab=vbp}
C {lab_pin.sym} 1460 1330 0 1 {name=l226 lab=psum}
C {lab_pin.sym} 1460 1270 0 1 {name=l227 lab=ps7}
C {lab_pin.sym} 1460 1300 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=Msp7 L=0.15 W=4 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1300 0 0 {name=l229 lab=code7_b}
C {lab_pin.sym} 1700 1330 0 1 {name=l230 lab=ps7}
C {lab_pin.sym} 1700 1270 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1700 1300 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1300 0 0 {name=Mup_n L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1300 0 0 {name=l233 lab=up}
C {lab_pin.sym} 1940 1270 0 1 {name=l234 lab=cp}
C {lab_pin.sym} 1940 1330 0 1 {name=l235 lab=psum}
C {lab_pin.sym} 1940 1300 0 1 {name=l236 lab=vss}
T {low Vt for cp 0.4 to 1.3 V} 1890 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1300 0 0 {name=Mup_p L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 1300 0 0 {name=l237 lab=up_b}
C {lab_pin.sym} 2180 1330 0 1 {name=l238 lab=cp}
C {lab_pin.sym} 2180 1270 0 1 {name=l239 lab=psum}
C {lab_pin.sym} 2180 1300 0 1 {name=l240 lab=vdd}
T {about 70 mV at 700 uA with the nfet} 2130 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=Mpdump_n L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l241 lab=up_b}
C {lab_pin.sym} 20 1470 0 1 {name=l242 lab=dump}
C {lab_pin.sym} 20 1530 0 1 {name=l243 lab=psum}
C {lab_pin.sym} 20 1500 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1500 0 0 {name=Mpdump_p L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1500 0 0 {name=l245 lab=up}
C {lab_pin.sym} 260 1530 0 1 {name=l246 lab=dump}
C {lab_pin.sym} 260 1470 0 1 {name=l247 lab=psum}
C {lab_pin.sym} 260 1500 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1500 0 0 {name=Mdn_n L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1500 0 0 {name=l249 lab=dn}
C {lab_pin.sym} 500 1470 0 1 {name=l250 lab=cp}
C {lab_pin.sym} 500 1530 0 1 {name=l251 lab=nsum}
C {lab_pin.sym} 500 1500 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1500 0 0 {name=Mdn_p L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1500 0 0 {name=l253 lab=dn_b}
C {lab_pin.sym} 740 1530 0 1 {name=l254 lab=cp}
C {lab_pin.sym} 740 1470 0 1 {name=l255 lab=nsum}
C {lab_pin.sym} 740 1500 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1500 0 0 {name=Mndump_n L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1500 0 0 {name=l257 lab=dn_b}
C {lab_pin.sym} 980 1470 0 1 {name=l258 lab=dump}
C {lab_pin.sym} 980 1530 0 1 {name=l259 lab=nsum}
C {lab_pin.sym} 980 1500 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=Mndump_p L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l261 lab=dn}
C {lab_pin.sym} 1220 1530 0 1 {name=l262 lab=dump}
C {lab_pin.sym} 1220 1470 0 1 {name=l263 lab=nsum}
C {lab_pin.sym} 1220 1500 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1440 1500 0 0 {name=Mi1 L=0.9 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 1500 0 0 {name=l265 lab=dump}
C {lab_pin.sym} 1460 1470 0 1 {name=l266 lab=a1}
C {lab_pin.sym} 1460 1530 0 1 {name=l267 lab=tail}
C {lab_pin.sym} 1460 1500 0 1 {name=l268 lab=vss}
T {native pair, input down to 0.35 V, large for 1.5 mV offset} 1410 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1680 1500 0 0 {name=Mi2 L=0.9 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1660 1500 0 0 {name=l269 lab=cp}
C {lab_pin.sym} 1700 1470 0 1 {name=l270 lab=a2}
C {lab_pin.sym} 1700 1530 0 1 {name=l271 lab=tail}
C {lab_pin.sym} 1700 1500 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1500 0 0 {name=Mt L=2 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1500 0 0 {name=l273 lab=iref}
C {lab_pin.sym} 1940 1470 0 1 {name=l274 lab=tail}
C {lab_pin.sym} 1940 1530 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1940 1500 0 1 {name=l276 lab=vss}
T {20 uA tail} 1890 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1500 0 0 {name=Mf1 L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1500 0 0 {name=l277 lab=vbp}
C {lab_pin.sym} 2180 1530 0 1 {name=l278 lab=a1}
C {lab_pin.sym} 2180 1470 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2180 1500 0 1 {name=l280 lab=vdd}
T {32 uA folding source} 2130 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=Mf2 L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l281 lab=vbp}
C {lab_pin.sym} 20 1730 0 1 {name=l282 lab=a2}
C {lab_pin.sym} 20 1670 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 1700 0 0 {name=Mc1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1700 0 0 {name=l285 lab=vcp}
C {lab_pin.sym} 260 1730 0 1 {name=l286 lab=b1}
C {lab_pin.sym} 260 1670 0 1 {name=l287 lab=a1}
C {lab_pin.sym} 260 1700 0 1 {name=l288 lab=vdd}
T {folded cascode} 210 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1700 0 0 {name=Mc2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1700 0 0 {name=l289 lab=vcp}
C {lab_pin.sym} 500 1730 0 1 {name=l290 lab=o1}
C {lab_pin.sym} 500 1670 0 1 {name=l291 lab=a2}
C {lab_pin.sym} 500 1700 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=Mm1 L=4 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1700 0 0 {name=l293 lab=b1}
C {lab_pin.sym} 740 1670 0 1 {name=l294 lab=b1}
C {lab_pin.sym} 740 1730 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 740 1700 0 1 {name=l296 lab=vss}
T {mirror, large for offset} 690 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=Mm2 L=4 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1700 0 0 {name=l297 lab=b1}
C {lab_pin.sym} 980 1670 0 1 {name=l298 lab=o1}
C {lab_pin.sym} 980 1730 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 980 1700 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1700 0 0 {name=Mcpb L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1700 0 0 {name=l301 lab=vcp}
C {lab_pin.sym} 1220 1730 0 1 {name=l302 lab=vcp}
C {lab_pin.sym} 1220 1670 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1220 1700 0 1 {name=l304 lab=vdd}
T {cascode gate bias, about 0.3 V} 1170 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1700 0 0 {name=Mcps L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1700 0 0 {name=l305 lab=iref}
C {lab_pin.sym} 1460 1670 0 1 {name=l306 lab=vcp}
C {lab_pin.sym} 1460 1730 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1460 1700 0 1 {name=l308 lab=vss}
T {8 uA} 1410 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1700 0 0 {name=Mo L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1700 0 0 {name=l309 lab=o1}
C {lab_pin.sym} 1700 1670 0 1 {name=l310 lab=dump}
C {lab_pin.sym} 1700 1730 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1700 1700 0 1 {name=l312 lab=vss}
T {second stage for DC accuracy} 1650 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1700 0 0 {name=Mol L=2 W=4 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1700 0 0 {name=l313 lab=vbp}
C {lab_pin.sym} 1940 1730 0 1 {name=l314 lab=dump}
C {lab_pin.sym} 1940 1670 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1940 1700 0 1 {name=l316 lab=vdd}
T {100 uA class A load} 1890 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2160 1700 0 0 {name=Rz W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 1670 0 1 {name=l317 lab=o1}
C {lab_pin.sym} 2160 1730 0 1 {name=l318 lab=oz}
C {lab_pin.sym} 2140 1700 0 0 {name=l319 lab=vss}
T {nulling zero} 2130 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1900 0 0 {name=Cc model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 1 {name=l320 lab=oz}
C {lab_pin.sym} 0 1930 0 1 {name=l321 lab=dump}
T {Miller, about 1.2 pF} -30 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1900 0 0 {name=Cd model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 240 1870 0 1 {name=l322 lab=dump}
C {lab_pin.sym} 240 1930 0 1 {name=l323 lab=vss}
T {switching reservoir, 9 pF} 210 1945 0 0 0.15 0.15 {}
C {capa.sym} 480 1900 0 0 {name=Cw83 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1870 0 1 {name=l324 lab=psum}
C {lab_pin.sym} 480 1930 0 1 {name=l325 lab=vss}
C {capa.sym} 720 1900 0 0 {name=Cw84 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1870 0 1 {name=l326 lab=nsum}
C {lab_pin.sym} 720 1930 0 1 {name=l327 lab=vss}
C {capa.sym} 960 1900 0 0 {name=Cw85 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1870 0 1 {name=l328 lab=dump}
C {lab_pin.sym} 960 1930 0 1 {name=l329 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=Cw86 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1870 0 1 {name=l330 lab=na}
C {lab_pin.sym} 1200 1930 0 1 {name=l331 lab=vss}
C {capa.sym} 1440 1900 0 0 {name=Cw87 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1870 0 1 {name=l332 lab=vbp}
C {lab_pin.sym} 1440 1930 0 1 {name=l333 lab=vss}
C {capa.sym} 1680 1900 0 0 {name=Cw88 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1870 0 1 {name=l334 lab=vcn}
C {lab_pin.sym} 1680 1930 0 1 {name=l335 lab=vss}
C {capa.sym} 1920 1900 0 0 {name=Cw89 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 1870 0 1 {name=l336 lab=a1}
C {lab_pin.sym} 1920 1930 0 1 {name=l337 lab=vss}
C {capa.sym} 2160 1900 0 0 {name=Cw90 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 1870 0 1 {name=l338 lab=a2}
C {lab_pin.sym} 2160 1930 0 1 {name=l339 lab=vss}
C {capa.sym} 0 2100 0 0 {name=Cw91 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2070 0 1 {name=l340 lab=b1}
C {lab_pin.sym} 0 2130 0 1 {name=l341 lab=vss}
C {capa.sym} 240 2100 0 0 {name=Cw92 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 2070 0 1 {name=l342 lab=o1}
C {lab_pin.sym} 240 2130 0 1 {name=l343 lab=vss}
C {capa.sym} 480 2100 0 0 {name=Cw93 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 2070 0 1 {name=l344 lab=tail}
C {lab_pin.sym} 480 2130 0 1 {name=l345 lab=vss}
C {capa.sym} 720 2100 0 0 {name=Cw94 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 2070 0 1 {name=l346 lab=vcp}
C {lab_pin.sym} 720 2130 0 1 {name=l347 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=Mkp L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l348 lab=vbp}
C {lab_pin.sym} 20 2270 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 20 2330 0 1 {name=l350 lab=bias_ok}
C {lab_pin.sym} 20 2300 0 1 {name=l351 lab=vdd}
T {one array unit, 4 uA when vbp is right} -30 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2300 0 0 {name=Mkn L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2300 0 0 {name=l352 lab=iref}
C {lab_pin.sym} 260 2270 0 1 {name=l353 lab=bias_ok}
C {lab_pin.sym} 260 2330 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 260 2300 0 1 {name=l355 lab=vss}
T {3 uA, so bias_ok falls about 30 mV above the vbp operating point} 210 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2300 0 0 {name=Mki_p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2300 0 0 {name=l356 lab=bias_ok}
C {lab_pin.sym} 500 2270 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 500 2330 0 1 {name=l358 lab=kick}
C {lab_pin.sym} 500 2300 0 1 {name=l359 lab=vdd}
T {pfet twice nfet, equal edges} 450 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2300 0 0 {name=Mki_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2300 0 0 {name=l360 lab=bias_ok}
C {lab_pin.sym} 740 2270 0 1 {name=l361 lab=kick}
C {lab_pin.sym} 740 2330 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 740 2300 0 1 {name=l363 lab=vss}
T {pfet twice nfet, equal edges} 690 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2300 0 0 {name=Mkick L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2300 0 0 {name=l364 lab=kick}
C {lab_pin.sym} 980 2270 0 1 {name=l365 lab=vbp}
C {lab_pin.sym} 980 2330 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 980 2300 0 1 {name=l367 lab=vss}
T {85 to 190 uA, off below 3 pA at the operating point} 930 2345 0 0 0.15 0.15 {}
C {capa.sym} 1200 2300 0 0 {name=Cw95 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2270 0 1 {name=l368 lab=bias_ok}
C {lab_pin.sym} 1200 2330 0 1 {name=l369 lab=vss}
C {capa.sym} 1440 2300 0 0 {name=Cw96 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 2270 0 1 {name=l370 lab=kick}
C {lab_pin.sym} 1440 2330 0 1 {name=l371 lab=vss}
