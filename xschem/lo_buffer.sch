v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=b1}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=b1}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {small load on the divider} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=b2}
C {lab_pin.sym} 320 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M2n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=b2}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=vss}
T {taper about 2.5} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M3p L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=b3}
C {lab_pin.sym} 620 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M3n L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 620 30 0 1 {name=l22 lab=b3}
C {lab_pin.sym} 620 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M4p L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -60 0 0 {name=l25 lab=b3}
C {lab_pin.sym} 920 -30 0 1 {name=l26 lab=out}
C {lab_pin.sym} 920 -90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -60 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M4n L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l29 lab=b3}
C {lab_pin.sym} 920 30 0 1 {name=l30 lab=out}
C {lab_pin.sym} 920 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 60 0 1 {name=l32 lab=vss}
T {rise and fall near 120 ps into 200 fF} 960 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 270 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 0 330 0 0 {name=l34 lab=vss}
C {capa.sym} 80 300 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 270 0 0 {name=l35 lab=b2}
C {lab_pin.sym} 80 330 0 0 {name=l36 lab=vss}
C {capa.sym} 160 300 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 270 0 0 {name=l37 lab=b3}
C {lab_pin.sym} 160 330 0 0 {name=l38 lab=vss}
T {estimated wire loads} 0 220 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {opin.sym} -400 -60 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p4 lab=vss}
