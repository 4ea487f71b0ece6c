v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kvco is negative: the detector swaps up and dn at its pump} 0 -260 0 0 0.3 0.3 {}
T {coil_pi sits inside lc_vco; tankp and tankn are probes} 1100 -260 0 0 0.3 0.3 {}
T {wire loads estimated at 0.1 fF/um of route between blocks} 1100 1100 0 0 0.3 0.3 {}
C {ipin.sym} -700 -200 0 0 {name=p1 lab=ref_in}
C {ipin.sym} -700 -180 0 0 {name=p2 lab=band0}
C {ipin.sym} -700 -160 0 0 {name=p3 lab=band1}
C {ipin.sym} -700 -140 0 0 {name=p4 lab=band2}
C {ipin.sym} -700 -120 0 0 {name=p5 lab=band3}
C {ipin.sym} -700 -100 0 0 {name=p6 lab=code0}
C {ipin.sym} -700 -80 0 0 {name=p7 lab=code1}
C {ipin.sym} -700 -60 0 0 {name=p8 lab=code2}
C {ipin.sym} -700 -40 0 0 {name=p9 lab=code3}
C {ipin.sym} -700 -20 0 0 {name=p10 lab=code4}
C {ipin.sym} -700 0 0 0 {name=p11 lab=code5}
C {ipin.sym} -700 20 0 0 {name=p12 lab=code6}
C {ipin.sym} -700 40 0 0 {name=p13 lab=code7}
C {ipin.sym} -700 60 0 0 {name=p14 lab=nsel0}
C {ipin.sym} -700 80 0 0 {name=p15 lab=nsel1}
C {ipin.sym} -700 100 0 0 {name=p16 lab=carry}
C {ipin.sym} -700 120 0 0 {name=p17 lab=arm}
C {ipin.sym} -700 140 0 0 {name=p18 lab=ungated}
C {ipin.sym} -700 160 0 0 {name=p19 lab=force}
C {ipin.sym} -700 180 0 0 {name=p20 lab=tap0}
C {ipin.sym} -700 200 0 0 {name=p21 lab=tap1}
C {ipin.sym} -700 220 0 0 {name=p22 lab=count_en}
C {ipin.sym} -700 240 0 0 {name=p23 lab=count_clear}
C {ipin.sym} -700 260 0 0 {name=p24 lab=vco_en}
C {ipin.sym} -700 280 0 0 {name=p25 lab=bias_en}
C {opin.sym} -500 -200 0 0 {name=p26 lab=count_q0}
C {opin.sym} -500 -180 0 0 {name=p27 lab=count_q1}
C {opin.sym} -500 -160 0 0 {name=p28 lab=count_q2}
C {opin.sym} -500 -140 0 0 {name=p29 lab=count_q3}
C {opin.sym} -500 -120 0 0 {name=p30 lab=count_q4}
C {opin.sym} -500 -100 0 0 {name=p31 lab=count_q5}
C {opin.sym} -500 -80 0 0 {name=p32 lab=wide}
C {opin.sym} -500 -60 0 0 {name=p33 lab=ref_b}
C {opin.sym} -500 -40 0 0 {name=p34 lab=lo}
C {iopin.sym} -500 100 0 0 {name=p35 lab=vdd}
C {iopin.sym} -500 120 0 0 {name=p36 lab=vss}
C {capa.sym} 1100 1200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 1170 0 0 {name=lw1 lab=clk}
C {lab_pin.sym} 1100 1230 0 0 {name=lw2 lab=vss}
T {50 um to prescaler and counter} 1060 1250 0 0 0.15 0.15 {}
C {capa.sym} 1220 1200 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1220 1170 0 0 {name=lw3 lab=clk_b}
C {lab_pin.sym} 1220 1230 0 0 {name=lw4 lab=vss}
T {30 um to div2} 1180 1250 0 0 0.15 0.15 {}
C {capa.sym} 1340 1200 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1340 1170 0 0 {name=lw5 lab=div}
C {lab_pin.sym} 1340 1230 0 0 {name=lw6 lab=vss}
T {100 um to the detector} 1300 1250 0 0 0.15 0.15 {}
C {capa.sym} 1460 1200 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 1170 0 0 {name=lw7 lab=cp}
C {lab_pin.sym} 1460 1230 0 0 {name=lw8 lab=vss}
T {50 um pump to filter} 1420 1250 0 0 0.15 0.15 {}
C {capa.sym} 1580 1200 0 0 {name=Cw5 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1580 1170 0 0 {name=lw9 lab=vctrl}
C {lab_pin.sym} 1580 1230 0 0 {name=lw10 lab=vss}
T {80 um filter to varactor} 1540 1250 0 0 0.15 0.15 {}
C {capa.sym} 1700 1200 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 1170 0 0 {name=lw11 lab=iref}
C {lab_pin.sym} 1700 1230 0 0 {name=lw12 lab=vss}
T {100 um bias to pump} 1660 1250 0 0 0.15 0.15 {}
C {capa.sym} 1820 1200 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1820 1170 0 0 {name=lw13 lab=lo}
C {lab_pin.sym} 1820 1230 0 0 {name=lw14 lab=vss}
T {100 um to the mixer} 1780 1250 0 0 0.15 0.15 {}
C {capa.sym} 1940 1200 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1940 1170 0 0 {name=lw15 lab=ref_b}
C {lab_pin.sym} 1940 1230 0 0 {name=lw16 lab=vss}
T {100 um to the logic} 1900 1250 0 0 0.15 0.15 {}
C {gated_detector.sym} 0 0 0 0 {name=xdet}
C {lab_pin.sym} -120 -100 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} -120 -80 0 0 {name=l2 lab=div}
C {lab_pin.sym} -120 -60 0 0 {name=l3 lab=arm}
C {lab_pin.sym} -120 -40 0 0 {name=l4 lab=ungated}
C {lab_pin.sym} -120 -20 0 0 {name=l5 lab=code0}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=code1}
C {lab_pin.sym} -120 20 0 0 {name=l7 lab=code2}
C {lab_pin.sym} -120 40 0 0 {name=l8 lab=code3}
C {lab_pin.sym} -120 60 0 0 {name=l9 lab=code4}
C {lab_pin.sym} -120 80 0 0 {name=l10 lab=code5}
C {lab_pin.sym} -120 100 0 0 {name=l11 lab=code6}
C {lab_pin.sym} -120 120 0 0 {name=l12 lab=code7}
C {lab_pin.sym} 120 -80 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 120 -60 0 1 {name=l14 lab=cp}
C {lab_pin.sym} 120 -40 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 120 -20 0 1 {name=l16 lab=ref_b}
C {lab_pin.sym} 120 0 0 1 {name=l17 lab=wide}
C {lab_pin.sym} 120 20 0 1 {name=l18 lab=change}
C {lab_pin.sym} 120 40 0 1 {name=l19 lab=up}
C {lab_pin.sym} 120 60 0 1 {name=l20 lab=dn}
C {lab_pin.sym} 120 80 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l22 lab=vss}
C {loop_filter.sym} 600 0 0 0 {name=xfilt}
C {lab_pin.sym} 520 0 0 0 {name=l23 lab=cp}
C {lab_pin.sym} 520 20 0 0 {name=l24 lab=vctrl}
C {lab_pin.sym} 520 40 0 0 {name=l25 lab=force}
C {lab_pin.sym} 520 60 0 0 {name=l26 lab=vforce}
C {lab_pin.sym} 520 80 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l28 lab=vss}
C {bias.sym} 600 400 0 0 {name=xbias}
C {lab_pin.sym} 520 400 0 0 {name=l29 lab=bias_en}
C {lab_pin.sym} 520 420 0 0 {name=l30 lab=tap0}
C {lab_pin.sym} 520 440 0 0 {name=l31 lab=tap1}
C {lab_pin.sym} 680 400 0 1 {name=l32 lab=iref}
C {lab_pin.sym} 680 420 0 1 {name=l33 lab=vforce}
C {lab_pin.sym} 520 460 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 520 480 0 0 {name=l35 lab=vss}
C {lc_vco.sym} 1200 0 0 0 {name=xvco}
C {lab_pin.sym} 1080 10 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 1080 30 0 0 {name=l37 lab=band0}
C {lab_pin.sym} 1080 50 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 1080 70 0 0 {name=l39 lab=band2}
C {lab_pin.sym} 1080 90 0 0 {name=l40 lab=band3}
C {lab_pin.sym} 1080 110 0 0 {name=l41 lab=vco_en}
C {lab_pin.sym} 1320 10 0 1 {name=l42 lab=tankp}
C {lab_pin.sym} 1320 30 0 1 {name=l43 lab=tankn}
C {lab_pin.sym} 1320 50 0 1 {name=l44 lab=clk}
C {lab_pin.sym} 1320 70 0 1 {name=l45 lab=clk_b}
C {lab_pin.sym} 1320 90 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1320 110 0 1 {name=l47 lab=vss}
C {div2.sym} 1800 0 0 0 {name=xdiv2}
C {lab_pin.sym} 1700 10 0 0 {name=l48 lab=clk_b}
C {lab_pin.sym} 1900 10 0 1 {name=l49 lab=lo_int}
C {lab_pin.sym} 1900 30 0 1 {name=l50 lab=lo_b}
C {lab_pin.sym} 1900 50 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1900 70 0 1 {name=l52 lab=vss}
C {lo_buffer.sym} 2200 0 0 0 {name=xlobuf}
C {lab_pin.sym} 2100 10 0 0 {name=l53 lab=lo_int}
C {lab_pin.sym} 2300 10 0 1 {name=l54 lab=lo}
C {lab_pin.sym} 2300 30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2300 50 0 1 {name=l56 lab=vss}
C {prescaler45.sym} 1800 400 0 0 {name=xpre}
C {lab_pin.sym} 1720 400 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 1720 420 0 0 {name=l58 lab=mc}
C {lab_pin.sym} 1880 400 0 1 {name=l59 lab=pclk}
C {lab_pin.sym} 1880 420 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1880 440 0 1 {name=l61 lab=vss}
C {counters.sym} 2200 400 0 0 {name=xcnt}
C {lab_pin.sym} 2120 400 0 0 {name=l62 lab=pclk}
C {lab_pin.sym} 2120 420 0 0 {name=l63 lab=nsel0}
C {lab_pin.sym} 2120 440 0 0 {name=l64 lab=nsel1}
C {lab_pin.sym} 2120 460 0 0 {name=l65 lab=carry}
C {lab_pin.sym} 2280 400 0 1 {name=l66 lab=mc}
C {lab_pin.sym} 2280 420 0 1 {name=l67 lab=div}
C {lab_pin.sym} 2280 440 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2280 460 0 1 {name=l69 lab=vss}
C {freq_counter.sym} 1800 800 0 0 {name=xfc}
C {lab_pin.sym} 1720 800 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1720 820 0 0 {name=l71 lab=count_en}
C {lab_pin.sym} 1720 840 0 0 {name=l72 lab=count_clear}
C {lab_pin.sym} 1880 800 0 1 {name=l73 lab=count_q0}
C {lab_pin.sym} 1880 820 0 1 {name=l74 lab=count_q1}
C {lab_pin.sym} 1880 840 0 1 {name=l75 lab=count_q2}
C {lab_pin.sym} 1880 860 0 1 {name=l76 lab=count_q3}
C {lab_pin.sym} 1880 880 0 1 {name=l77 lab=count_q4}
C {lab_pin.sym} 1880 900 0 1 {name=l78 lab=count_q5}
C {lab_pin.sym} 1880 920 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1880 940 0 1 {name=l80 lab=vss}
