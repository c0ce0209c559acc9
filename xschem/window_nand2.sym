v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 30 5 30 {}
L 4 -30 -30 5 -30 {}
A 4 5 0 30 270 180 {}
A 4 40 0 5 0 360 {}
L 4 -60 -20 -30 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
L 4 -60 20 -30 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
L 4 60 0 45 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@name} 20 -45 0 0 0.2 0.2 {}
