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
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vctrl dir=inout}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vc_low dir=out}
L 4 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=vc_high dir=out}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {clk} -95 34 0 0 0.2 0.2 {}
T {vctrl} -95 -46 0 0 0.2 0.2 {}
T {vc_low} 95 34 0 1 0.2 0.2 {}
T {vc_high} 95 -46 0 1 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {window comparators} -70 -15 0 0 0.25 0.25 {}
T {@name} 105 85 0 0 0.2 0.2 {}
T {@symname} -100 -100 0 0 0.2 0.2 {}
