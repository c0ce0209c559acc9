v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_inv: inverter} -200 -330 0 0 0.8 0.8 {}
T {Static CMOS inverter at L = 0.15 µm. The widths come from the instance (wp, wn), so one cell} -200 -270 0 0 0.35 0.35 {}
T {serves the clock phases, the skewed comparator buffers and the output drivers.} -200 -245 0 0 0.35 0.35 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=a}
C {opin.sym} 160 0 0 0 {name=p2 lab=y}
C {iopin.sym} -160 -150 0 0 {name=p3 lab=vdd}
C {iopin.sym} -160 150 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=wp nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W = wp: sets the switching threshold} 31 -32 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W = wn} 40 35 0 0 0.25 0.25 {}
N -160 0 -60 0 {lab=}
N -60 -60 -60 0 {lab=}
N -60 0 -60 60 {lab=}
N -60 -60 -20 -60 {lab=}
N -60 60 -20 60 {lab=}
N 20 -30 20 0 {lab=}
N 20 0 20 30 {lab=}
N 20 0 160 0 {lab=}
N -160 -150 20 -150 {lab=}
N 20 -150 20 -90 {lab=}
N -160 150 20 150 {lab=}
N 20 150 20 90 {lab=}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=vss}
L 4 -200 230 500 230 {}
L 4 500 230 500 350 {}
L 4 500 350 -200 350 {}
L 4 -200 350 -200 230 {}
L 4 -200 290 500 290 {}
L 4 220 290 220 350 {}
T {window_inv} -185 238 0 0 0.8 0.8 {}
T {tile clock generator, SKY130} -185 300 0 0 0.4 0.4 {}
T {inverter} 235 300 0 0 0.4 0.4 {}
