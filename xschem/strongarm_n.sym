v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=clk dir=in}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=in_a dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_b dir=in}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=out_a dir=out}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out_b dir=out}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {clk} -75 74 0 0 0.2 0.2 {}
T {in_a} -75 -86 0 0 0.2 0.2 {}
T {in_b} -75 -6 0 0 0.2 0.2 {}
T {out_a} 75 -86 0 1 0.2 0.2 {}
T {out_b} 75 -6 0 1 0.2 0.2 {}
T {StrongARM} -55 30 0 0 0.3 0.3 {}
T {NMOS pair} -55 -45 0 0 0.25 0.25 {}
T {@name} 85 100 0 0 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.2 0.2 {}
