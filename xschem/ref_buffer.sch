v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref_in}
C {opin.sym} -300 40 0 0 {name=p2 lab=ref}
C {opin.sym} -300 80 0 0 {name=p3 lab=ref_b}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd}
T {small input, 300 ohm source} -30 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l5 lab=ref_in}
C {lab_pin.sym} 260 270 0 1 {name=l6 lab=n1}
C {lab_pin.sym} 260 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=M2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 500 330 0 1 {name=l10 lab=n2}
C {lab_pin.sym} 500 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 500 300 0 1 {name=l12 lab=vdd}
T {pfet twice nfet, equal edges} 450 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 740 270 0 1 {name=l14 lab=n2}
C {lab_pin.sym} 740 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=M3p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 980 330 0 1 {name=l18 lab=n3}
C {lab_pin.sym} 980 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 980 300 0 1 {name=l20 lab=vdd}
T {pfet twice nfet, equal edges} 930 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M3n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 1220 270 0 1 {name=l22 lab=n3}
C {lab_pin.sym} 1220 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=M4p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 300 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 1460 330 0 1 {name=l26 lab=ref}
C {lab_pin.sym} 1460 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 300 0 1 {name=l28 lab=vdd}
T {drives mux and flop clock} 1410 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M4n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 300 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 1700 270 0 1 {name=l30 lab=ref}
C {lab_pin.sym} 1700 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1700 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=M5n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1940 270 0 1 {name=l34 lab=n4}
C {lab_pin.sym} 1940 330 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 1940 300 0 1 {name=l36 lab=vss}
T {pass gate, pfet twice nfet} 1890 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 300 0 0 {name=M5p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 300 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2180 330 0 1 {name=l38 lab=n4}
C {lab_pin.sym} 2180 270 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 2180 300 0 1 {name=l40 lab=vdd}
T {always-on pass gate matches one inverter delay} -300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M6p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 20 530 0 1 {name=l42 lab=ref_b}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vdd}
T {same driver as ref} -30 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=M6n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 500 0 0 {name=l45 lab=n4}
C {lab_pin.sym} 260 470 0 1 {name=l46 lab=ref_b}
C {lab_pin.sym} 260 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 260 500 0 1 {name=l48 lab=vss}
C {capa.sym} 480 500 0 0 {name=Cw13 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 470 0 1 {name=l49 lab=n1}
C {lab_pin.sym} 480 530 0 1 {name=l50 lab=vss}
C {capa.sym} 720 500 0 0 {name=Cw14 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 470 0 1 {name=l51 lab=n2}
C {lab_pin.sym} 720 530 0 1 {name=l52 lab=vss}
C {capa.sym} 960 500 0 0 {name=Cw15 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 470 0 1 {name=l53 lab=n3}
C {lab_pin.sym} 960 530 0 1 {name=l54 lab=vss}
C {capa.sym} 1200 500 0 0 {name=Cw16 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 470 0 1 {name=l55 lab=n4}
C {lab_pin.sym} 1200 530 0 1 {name=l56 lab=vss}
