v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ideal L, series R and shunt RC, because the PDK has no inductor model.} -200 -260 0 0 0.2 0.2 {}
T {L and its series R scale with coil_scale, so Q stays 10 at 1.74 GHz.} -200 -230 0 0 0.2 0.2 {}
T {vdd is not used by the coil.} -200 -200 0 0 0.2 0.2 {}
C {ind.sym} 0 -100 0 0 {name=L1 value="'5n*coil_scale'" m=1 }
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=mid}
T {5 nH differential} 30 -110 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=R1 value="'5.47*coil_scale'" m=1 }
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=b}
T {Q = 10 at 1.74 GHz} 30 -10 0 0 0.2 0.2 {}
C {capa.sym} 200 -100 0 0 {name=C1 value=60f m=1 }
C {lab_pin.sym} 200 -130 0 0 {name=l5 lab=a}
C {lab_pin.sym} 200 -70 0 0 {name=l6 lab=sub_a}
C {res.sym} 200 0 0 0 {name=R2 value=150 m=1 }
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=sub_a}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=vss}
C {capa.sym} 360 -100 0 0 {name=C2 value=60f m=1 }
C {lab_pin.sym} 360 -130 0 0 {name=l9 lab=b}
C {lab_pin.sym} 360 -70 0 0 {name=l10 lab=sub_b}
C {res.sym} 360 0 0 0 {name=R3 value=150 m=1 }
C {lab_pin.sym} 360 -30 0 0 {name=l11 lab=sub_b}
C {lab_pin.sym} 360 30 0 0 {name=l12 lab=vss}
T {oxide C and substrate R at each end} 200 -180 0 0 0.2 0.2 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=a}
C {iopin.sym} -400 140 0 0 {name=p2 lab=b}
C {iopin.sym} -400 180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 220 0 0 {name=p4 lab=vss}
