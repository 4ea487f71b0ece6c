v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -120 100 -120 100 140 -100 140 -100 -120 {}
T {@symname} 0 -140 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
L 7 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ref_in dir=in}
T {ref_in} -95 -105 0 0 0.15 0.15 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=div dir=in}
T {div} -95 -85 0 0 0.15 0.15 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=arm dir=in}
T {arm} -95 -65 0 0 0.15 0.15 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ungated dir=in}
T {ungated} -95 -45 0 0 0.15 0.15 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=code0 dir=in}
T {code0} -95 -25 0 0 0.15 0.15 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=code1 dir=in}
T {code1} -95 -5 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=code2 dir=in}
T {code2} -95 15 0 0 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=code3 dir=in}
T {code3} -95 35 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=code4 dir=in}
T {code4} -95 55 0 0 0.15 0.15 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=code5 dir=in}
T {code5} -95 75 0 0 0.15 0.15 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=code6 dir=in}
T {code6} -95 95 0 0 0.15 0.15 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=code7 dir=in}
T {code7} -95 115 0 0 0.15 0.15 {}
L 7 120 -80 100 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=iref dir=inout}
T {iref} 95 -85 0 1 0.15 0.15 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=cp dir=inout}
T {cp} 95 -65 0 1 0.15 0.15 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ref dir=out}
T {ref} 95 -45 0 1 0.15 0.15 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ref_b dir=out}
T {ref_b} 95 -25 0 1 0.15 0.15 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=wide dir=out}
T {wide} 95 -5 0 1 0.15 0.15 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=change dir=out}
T {change} 95 15 0 1 0.15 0.15 {}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=up dir=out}
T {up} 95 35 0 1 0.15 0.15 {}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=dn dir=out}
T {dn} 95 55 0 1 0.15 0.15 {}
L 7 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=vdd dir=inout}
T {vdd} 95 75 0 1 0.15 0.15 {}
L 7 120 100 100 100 {}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout}
T {vss} 95 95 0 1 0.15 0.15 {}
