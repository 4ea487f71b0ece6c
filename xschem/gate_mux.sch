v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=change}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=change}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=change_b}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd}
T {select inverse} -30 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l5 lab=change}
C {lab_pin.sym} 260 270 0 1 {name=l6 lab=change_b}
C {lab_pin.sym} 260 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l9 lab=change}
C {lab_pin.sym} 500 270 0 1 {name=l10 lab=out}
C {lab_pin.sym} 500 330 0 1 {name=l11 lab=in}
C {lab_pin.sym} 500 300 0 1 {name=l12 lab=vss}
T {pass gate, pfet twice nfet} 450 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l13 lab=change_b}
C {lab_pin.sym} 740 330 0 1 {name=l14 lab=out}
C {lab_pin.sym} 740 270 0 1 {name=l15 lab=in}
C {lab_pin.sym} 740 300 0 1 {name=l16 lab=vdd}
T {pass gate sized to the PFD clock inverter} -300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l17 lab=change_b}
C {lab_pin.sym} 980 270 0 1 {name=l18 lab=out}
C {lab_pin.sym} 980 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l20 lab=vss}
T {holds out at vss while closed} 930 345 0 0 0.15 0.15 {}
C {capa.sym} 1200 300 0 0 {name=Cw6 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 270 0 1 {name=l21 lab=change_b}
C {lab_pin.sym} 1200 330 0 1 {name=l22 lab=vss}
