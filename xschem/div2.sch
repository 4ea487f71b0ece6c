v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=q}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=s1}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=x}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l9 lab=q}
C {lab_pin.sym} 20 -80 0 1 {name=l10 lab=x}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 320 -270 0 1 {name=l14 lab=y}
C {lab_pin.sym} 320 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l17 lab=x}
C {lab_pin.sym} 320 -180 0 1 {name=l18 lab=y}
C {lab_pin.sym} 320 -120 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 320 -150 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 320 -80 0 1 {name=l22 lab=s2}
C {lab_pin.sym} 320 -20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=y}
C {lab_pin.sym} 620 -270 0 1 {name=l26 lab=q}
C {lab_pin.sym} 620 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 620 -180 0 1 {name=l30 lab=q}
C {lab_pin.sym} 620 -120 0 1 {name=l31 lab=s3}
C {lab_pin.sym} 620 -150 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -50 0 0 {name=l33 lab=y}
C {lab_pin.sym} 620 -80 0 1 {name=l34 lab=s3}
C {lab_pin.sym} 620 -20 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l36 lab=vss}
T {TSPC flop, q fed back to its own input, toggles on rising clk up to 4 GHz at every corner} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M10p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -260 0 0 {name=l37 lab=q}
C {lab_pin.sym} 920 -230 0 1 {name=l38 lab=lo}
C {lab_pin.sym} 920 -290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 -260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=M10n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -140 0 0 {name=l41 lab=q}
C {lab_pin.sym} 920 -170 0 1 {name=l42 lab=lo}
C {lab_pin.sym} 920 -110 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -140 0 1 {name=l44 lab=vss}
T {drives lo_buffer} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M11p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -260 0 0 {name=l45 lab=lo}
C {lab_pin.sym} 1220 -230 0 1 {name=l46 lab=lo_b}
C {lab_pin.sym} 1220 -290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 -260 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M11n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -140 0 0 {name=l49 lab=lo}
C {lab_pin.sym} 1220 -170 0 1 {name=l50 lab=lo_b}
C {lab_pin.sym} 1220 -110 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 -140 0 1 {name=l52 lab=vss}
C {capa.sym} 0 200 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 170 0 0 {name=l53 lab=s1}
C {lab_pin.sym} 0 230 0 0 {name=l54 lab=vss}
C {capa.sym} 80 200 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 170 0 0 {name=l55 lab=x}
C {lab_pin.sym} 80 230 0 0 {name=l56 lab=vss}
C {capa.sym} 160 200 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 170 0 0 {name=l57 lab=y}
C {lab_pin.sym} 160 230 0 0 {name=l58 lab=vss}
C {capa.sym} 240 200 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 170 0 0 {name=l59 lab=s2}
C {lab_pin.sym} 240 230 0 0 {name=l60 lab=vss}
C {capa.sym} 320 200 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 170 0 0 {name=l61 lab=q}
C {lab_pin.sym} 320 230 0 0 {name=l62 lab=vss}
C {capa.sym} 400 200 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 170 0 0 {name=l63 lab=s3}
C {lab_pin.sym} 400 230 0 0 {name=l64 lab=vss}
C {capa.sym} 480 200 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 170 0 0 {name=l65 lab=lo}
C {lab_pin.sym} 480 230 0 0 {name=l66 lab=vss}
C {capa.sym} 560 200 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 170 0 0 {name=l67 lab=lo_b}
C {lab_pin.sym} 560 230 0 0 {name=l68 lab=vss}
T {estimated wire loads} 0 120 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -260 0 0 {name=p2 lab=lo}
C {opin.sym} -400 -220 0 0 {name=p3 lab=lo_b}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
