v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -20 40 -20 40 80 -40 80 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=upb dir=in}
T {upb} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=dn dir=in}
T {dn} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=band3 dir=in}
T {band3} -35 34 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=vctrl dir=inout}
T {vctrl} 35 -6 0 1 0.15 0.15 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=vdd dir=inout}
T {vdd} 35 14 0 1 0.15 0.15 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=vss dir=inout}
T {vss} 35 34 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
