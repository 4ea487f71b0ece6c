v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 520 -120 520 -120 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 530 0 0 0.2 0.2 {hcenter=true}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ref_in dir=in}
T {ref_in} -115 -6 0 0 0.15 0.15 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=band0 dir=in}
T {band0} -115 14 0 0 0.15 0.15 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=band1 dir=in}
T {band1} -115 34 0 0 0.15 0.15 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=band2 dir=in}
T {band2} -115 54 0 0 0.15 0.15 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=band3 dir=in}
T {band3} -115 74 0 0 0.15 0.15 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=code0 dir=in}
T {code0} -115 94 0 0 0.15 0.15 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=code1 dir=in}
T {code1} -115 114 0 0 0.15 0.15 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=code2 dir=in}
T {code2} -115 134 0 0 0.15 0.15 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=code3 dir=in}
T {code3} -115 154 0 0 0.15 0.15 {}
L 7 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=code4 dir=in}
T {code4} -115 174 0 0 0.15 0.15 {}
L 7 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=code5 dir=in}
T {code5} -115 194 0 0 0.15 0.15 {}
L 7 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=code6 dir=in}
T {code6} -115 214 0 0 0.15 0.15 {}
L 7 -140 240 -120 240 {}
B 5 -142.5 237.5 -137.5 242.5 {name=code7 dir=in}
T {code7} -115 234 0 0 0.15 0.15 {}
L 7 -140 260 -120 260 {}
B 5 -142.5 257.5 -137.5 262.5 {name=nsel0 dir=in}
T {nsel0} -115 254 0 0 0.15 0.15 {}
L 7 -140 280 -120 280 {}
B 5 -142.5 277.5 -137.5 282.5 {name=nsel1 dir=in}
T {nsel1} -115 274 0 0 0.15 0.15 {}
L 7 -140 300 -120 300 {}
B 5 -142.5 297.5 -137.5 302.5 {name=carry dir=in}
T {carry} -115 294 0 0 0.15 0.15 {}
L 7 -140 320 -120 320 {}
B 5 -142.5 317.5 -137.5 322.5 {name=arm dir=in}
T {arm} -115 314 0 0 0.15 0.15 {}
L 7 -140 340 -120 340 {}
B 5 -142.5 337.5 -137.5 342.5 {name=ungated dir=in}
T {ungated} -115 334 0 0 0.15 0.15 {}
L 7 -140 360 -120 360 {}
B 5 -142.5 357.5 -137.5 362.5 {name=force dir=in}
T {force} -115 354 0 0 0.15 0.15 {}
L 7 -140 380 -120 380 {}
B 5 -142.5 377.5 -137.5 382.5 {name=tap0 dir=in}
T {tap0} -115 374 0 0 0.15 0.15 {}
L 7 -140 400 -120 400 {}
B 5 -142.5 397.5 -137.5 402.5 {name=tap1 dir=in}
T {tap1} -115 394 0 0 0.15 0.15 {}
L 7 -140 420 -120 420 {}
B 5 -142.5 417.5 -137.5 422.5 {name=count_en dir=in}
T {count_en} -115 414 0 0 0.15 0.15 {}
L 7 -140 440 -120 440 {}
B 5 -142.5 437.5 -137.5 442.5 {name=count_clear dir=in}
T {count_clear} -115 434 0 0 0.15 0.15 {}
L 7 -140 460 -120 460 {}
B 5 -142.5 457.5 -137.5 462.5 {name=vco_en dir=in}
T {vco_en} -115 454 0 0 0.15 0.15 {}
L 7 -140 480 -120 480 {}
B 5 -142.5 477.5 -137.5 482.5 {name=bias_en dir=in}
T {bias_en} -115 474 0 0 0.15 0.15 {}
L 7 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=count_q0 dir=out}
T {count_q0} 115 -6 0 1 0.15 0.15 {}
L 7 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=count_q1 dir=out}
T {count_q1} 115 14 0 1 0.15 0.15 {}
L 7 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=count_q2 dir=out}
T {count_q2} 115 34 0 1 0.15 0.15 {}
L 7 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=count_q3 dir=out}
T {count_q3} 115 54 0 1 0.15 0.15 {}
L 7 120 80 140 80 {}
B 5 137.5 77.5 142.5 82.5 {name=count_q4 dir=out}
T {count_q4} 115 74 0 1 0.15 0.15 {}
L 7 120 100 140 100 {}
B 5 137.5 97.5 142.5 102.5 {name=count_q5 dir=out}
T {count_q5} 115 94 0 1 0.15 0.15 {}
L 7 120 120 140 120 {}
B 5 137.5 117.5 142.5 122.5 {name=wide dir=out}
T {wide} 115 114 0 1 0.15 0.15 {}
L 7 120 140 140 140 {}
B 5 137.5 137.5 142.5 142.5 {name=ref_b dir=out}
T {ref_b} 115 134 0 1 0.15 0.15 {}
L 7 120 160 140 160 {}
B 5 137.5 157.5 142.5 162.5 {name=lo dir=out}
T {lo} 115 154 0 1 0.15 0.15 {}
L 7 120 180 140 180 {}
B 5 137.5 177.5 142.5 182.5 {name=vdd dir=inout}
T {vdd} 115 174 0 1 0.15 0.15 {}
L 7 120 200 140 200 {}
B 5 137.5 197.5 142.5 202.5 {name=vss dir=inout}
T {vss} 115 194 0 1 0.15 0.15 {}
