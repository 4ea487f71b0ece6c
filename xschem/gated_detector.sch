v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref_in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=div}
C {ipin.sym} -300 80 0 0 {name=p3 lab=arm}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ungated}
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
C {opin.sym} -300 560 0 0 {name=p15 lab=ref}
C {opin.sym} -300 600 0 0 {name=p16 lab=ref_b}
C {opin.sym} -300 640 0 0 {name=p17 lab=wide}
C {opin.sym} -300 680 0 0 {name=p18 lab=change}
C {opin.sym} -300 720 0 0 {name=p19 lab=up}
C {opin.sym} -300 760 0 0 {name=p20 lab=dn}
C {iopin.sym} -300 800 0 0 {name=p21 lab=vdd}
C {iopin.sym} -300 840 0 0 {name=p22 lab=vss}
C {ref_buffer.sym} 400 -600 0 0 {name=xref}
C {lab_pin.sym} 280 -600 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 520 -620 0 1 {name=l2 lab=ref}
C {lab_pin.sym} 520 -600 0 1 {name=l3 lab=ref_b}
C {lab_pin.sym} 520 -580 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 520 -560 0 1 {name=l5 lab=vss}
C {ref_buffer.sym} 800 -600 0 0 {name=xdiv}
C {lab_pin.sym} 680 -600 0 0 {name=l6 lab=div}
C {lab_pin.sym} 920 -620 0 1 {name=l7 lab=div_buf}
C {lab_pin.sym} 920 -600 0 1 {name=l8 lab=div_buf_b}
C {lab_pin.sym} 920 -580 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 920 -560 0 1 {name=l10 lab=vss}
T {div gets the same receiver as ref to balance the two paths} -300 -90 0 0 0.2 0.2 {}
C {change_flop.sym} 1200 -600 0 0 {name=xflop}
C {lab_pin.sym} 1080 -620 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 1080 -600 0 0 {name=l12 lab=div_buf}
C {lab_pin.sym} 1080 -580 0 0 {name=l13 lab=arm}
C {lab_pin.sym} 1080 -560 0 0 {name=l14 lab=ungated}
C {lab_pin.sym} 1320 -620 0 1 {name=l15 lab=change}
C {lab_pin.sym} 1320 -600 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1320 -580 0 1 {name=l17 lab=vss}
C {gate_mux.sym} 1600 -600 0 0 {name=xmref}
C {lab_pin.sym} 1480 -600 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1480 -580 0 0 {name=l19 lab=change}
C {lab_pin.sym} 1720 -620 0 1 {name=l20 lab=ref_g}
C {lab_pin.sym} 1720 -600 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1720 -580 0 1 {name=l22 lab=vss}
C {gate_mux.sym} 2000 -600 0 0 {name=xmdiv}
C {lab_pin.sym} 1880 -600 0 0 {name=l23 lab=div_buf}
C {lab_pin.sym} 1880 -580 0 0 {name=l24 lab=change}
C {lab_pin.sym} 2120 -620 0 1 {name=l25 lab=div_g}
C {lab_pin.sym} 2120 -600 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2120 -580 0 1 {name=l27 lab=vss}
C {pfd.sym} 2400 -600 0 0 {name=xpfd}
C {lab_pin.sym} 2280 -600 0 0 {name=l28 lab=ref_g}
C {lab_pin.sym} 2280 -580 0 0 {name=l29 lab=div_g}
C {lab_pin.sym} 2520 -660 0 1 {name=l30 lab=up}
C {lab_pin.sym} 2520 -640 0 1 {name=l31 lab=up_b}
C {lab_pin.sym} 2520 -620 0 1 {name=l32 lab=dn}
C {lab_pin.sym} 2520 -600 0 1 {name=l33 lab=dn_b}
C {lab_pin.sym} 2520 -580 0 1 {name=l34 lab=wide}
C {lab_pin.sym} 2520 -560 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2520 -540 0 1 {name=l36 lab=vss}
T {up and dn cross at the pump because the VCO gain is negative} -300 -120 0 0 0.2 0.2 {}
C {charge_pump.sym} 2800 -600 0 0 {name=xpump}
C {lab_pin.sym} 2680 -700 0 0 {name=l37 lab=dn}
C {lab_pin.sym} 2680 -680 0 0 {name=l38 lab=dn_b}
C {lab_pin.sym} 2680 -660 0 0 {name=l39 lab=up}
C {lab_pin.sym} 2680 -640 0 0 {name=l40 lab=up_b}
C {lab_pin.sym} 2680 -620 0 0 {name=l41 lab=code0}
C {lab_pin.sym} 2680 -600 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 2680 -580 0 0 {name=l43 lab=code2}
C {lab_pin.sym} 2680 -560 0 0 {name=l44 lab=code3}
C {lab_pin.sym} 2680 -540 0 0 {name=l45 lab=code4}
C {lab_pin.sym} 2680 -520 0 0 {name=l46 lab=code5}
C {lab_pin.sym} 2680 -500 0 0 {name=l47 lab=code6}
C {lab_pin.sym} 2680 -480 0 0 {name=l48 lab=code7}
C {lab_pin.sym} 2920 -620 0 1 {name=l49 lab=iref}
C {lab_pin.sym} 2920 -600 0 1 {name=l50 lab=cp}
C {lab_pin.sym} 2920 -580 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2920 -560 0 1 {name=l52 lab=vss}
C {capa.sym} 0 300 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 270 0 1 {name=l53 lab=ref}
C {lab_pin.sym} 0 330 0 1 {name=l54 lab=vss}
C {capa.sym} 240 300 0 0 {name=Cw2 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 270 0 1 {name=l55 lab=div_buf}
C {lab_pin.sym} 240 330 0 1 {name=l56 lab=vss}
C {capa.sym} 480 300 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 270 0 1 {name=l57 lab=div_buf_b}
C {lab_pin.sym} 480 330 0 1 {name=l58 lab=vss}
C {capa.sym} 720 300 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 270 0 1 {name=l59 lab=ref_g}
C {lab_pin.sym} 720 330 0 1 {name=l60 lab=vss}
C {capa.sym} 960 300 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 270 0 1 {name=l61 lab=div_g}
C {lab_pin.sym} 960 330 0 1 {name=l62 lab=vss}
C {capa.sym} 1200 300 0 0 {name=Cw6 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 270 0 1 {name=l63 lab=change}
C {lab_pin.sym} 1200 330 0 1 {name=l64 lab=vss}
C {capa.sym} 1440 300 0 0 {name=Cw7 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 270 0 1 {name=l65 lab=up}
C {lab_pin.sym} 1440 330 0 1 {name=l66 lab=vss}
C {capa.sym} 1680 300 0 0 {name=Cw8 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 270 0 1 {name=l67 lab=up_b}
C {lab_pin.sym} 1680 330 0 1 {name=l68 lab=vss}
C {capa.sym} 1920 300 0 0 {name=Cw9 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 270 0 1 {name=l69 lab=dn}
C {lab_pin.sym} 1920 330 0 1 {name=l70 lab=vss}
C {capa.sym} 2160 300 0 0 {name=Cw10 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 270 0 1 {name=l71 lab=dn_b}
C {lab_pin.sym} 2160 330 0 1 {name=l72 lab=vss}
C {capa.sym} 0 500 0 0 {name=Cw11 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 470 0 1 {name=l73 lab=cp}
C {lab_pin.sym} 0 530 0 1 {name=l74 lab=vss}
