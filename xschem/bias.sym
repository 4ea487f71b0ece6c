v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 130 0 0 0.2 0.2 {hcenter=true}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
T {en} -55 -5 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=tap0 dir=in}
T {tap0} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tap1 dir=in}
T {tap1} -55 35 0 0 0.15 0.15 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=iref dir=out}
T {iref} 55 -5 0 1 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vforce dir=out}
T {vforce} 55 15 0 1 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
T {vdd} -55 55 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vss} -55 75 0 0 0.15 0.15 {}
