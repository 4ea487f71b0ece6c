v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref_g dir=in}
T {ref_g} -95 -5 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=div_g dir=in}
T {div_g} -95 15 0 0 0.15 0.15 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=up dir=out}
T {up} 95 -65 0 1 0.15 0.15 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=up_b dir=out}
T {up_b} 95 -45 0 1 0.15 0.15 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=dn dir=out}
T {dn} 95 -25 0 1 0.15 0.15 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=dn_b dir=out}
T {dn_b} 95 -5 0 1 0.15 0.15 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=wide dir=out}
T {wide} 95 15 0 1 0.15 0.15 {}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
T {vdd} 95 35 0 1 0.15 0.15 {}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
T {vss} 95 55 0 1 0.15 0.15 {}
