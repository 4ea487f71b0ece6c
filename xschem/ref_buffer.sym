v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 60 -100 60 -100 -40 {}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref_in dir=in}
T {ref_in} -95 -5 0 0 0.15 0.15 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ref dir=out}
T {ref} 95 -25 0 1 0.15 0.15 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ref_b dir=out}
T {ref_b} 95 -5 0 1 0.15 0.15 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
T {vdd} 95 15 0 1 0.15 0.15 {}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
T {vss} 95 35 0 1 0.15 0.15 {}
