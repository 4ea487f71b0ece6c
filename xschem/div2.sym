v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 90 -80 90 -80 -10 {}
T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
T {clk} -75 5 0 0 0.15 0.15 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=lo dir=out}
T {lo} 63 5 0 0 0.15 0.15 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=lo_b dir=out}
T {lo_b} 51 25 0 0 0.15 0.15 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
T {vdd} 57 45 0 0 0.15 0.15 {}
L 7 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
T {vss} 57 65 0 0 0.15 0.15 {}
