v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 180 -60 180 -60 -20 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 190 0 0 0.2 0.2 {hcenter=true}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
T {clk} -55 -5 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
T {en} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clear dir=in}
T {clear} -55 35 0 0 0.15 0.15 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=q0 dir=out}
T {q0} 55 -5 0 0 0.15 0.15 {flip=true}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=q1 dir=out}
T {q1} 55 15 0 0 0.15 0.15 {flip=true}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=q2 dir=out}
T {q2} 55 35 0 0 0.15 0.15 {flip=true}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=q3 dir=out}
T {q3} 55 55 0 0 0.15 0.15 {flip=true}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=q4 dir=out}
T {q4} 55 75 0 0 0.15 0.15 {flip=true}
L 7 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=q5 dir=out}
T {q5} 55 95 0 0 0.15 0.15 {flip=true}
L 7 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=vdd dir=inout}
T {vdd} 55 115 0 0 0.15 0.15 {flip=true}
L 7 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
T {vss} 55 135 0 0 0.15 0.15 {flip=true}
