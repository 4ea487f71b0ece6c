v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 130 -100 130 -100 -10 {}
T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vctrl dir=in}
T {vctrl} -95 5 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=band0 dir=in}
T {band0} -95 25 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=band1 dir=in}
T {band1} -95 45 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=band2 dir=in}
T {band2} -95 65 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=band3 dir=in}
T {band3} -95 85 0 0 0.15 0.15 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=en dir=in}
T {en} -95 105 0 0 0.15 0.15 {}
L 7 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=tankp dir=inout}
T {tankp} 65 5 0 0 0.15 0.15 {}
L 7 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=tankn dir=inout}
T {tankn} 65 25 0 0 0.15 0.15 {}
L 7 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=clk dir=out}
T {clk} 77 45 0 0 0.15 0.15 {}
L 7 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=clk_b dir=out}
T {clk_b} 65 65 0 0 0.15 0.15 {}
L 7 120 90 100 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vdd dir=inout}
T {vdd} 77 85 0 0 0.15 0.15 {}
L 7 120 110 100 110 {}
B 5 117.5 107.5 122.5 112.5 {name=vss dir=inout}
T {vss} 77 105 0 0 0.15 0.15 {}
