v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 110 0 0 0.2 0.2 {hcenter=true}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pclk dir=in}
T {pclk} -55 -5 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=nsel0 dir=in}
T {nsel0} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nsel1 dir=in}
T {nsel1} -55 35 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=carry dir=in}
T {carry} -55 55 0 0 0.15 0.15 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=mc dir=out}
T {mc} 55 -5 0 0 0.15 0.15 {flip=true}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=div dir=out}
T {div} 55 15 0 0 0.15 0.15 {flip=true}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
T {vdd} 55 35 0 0 0.15 0.15 {flip=true}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {vss} 55 55 0 0 0.15 0.15 {flip=true}
