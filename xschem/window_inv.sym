v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=1 wn=0.5"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
A 4 25 0 5 180 360 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
L 4 40 0 30 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
L 4 0 -40 0 -10 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 40 0 10 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@wp / @wn} 25 10 0 0 0.2 0.2 {}
