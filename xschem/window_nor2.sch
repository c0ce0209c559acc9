v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_nor2: two-input NOR} -220 -420 0 0 0.8 0.8 {}
T {Half of the SR latch behind the NMOS comparator. A high on either input pulls y low.} -220 -360 0 0 0.35 0.35 {}
C {ipin.sym} -180 -40 0 0 {name=p1 lab=a}
C {ipin.sym} -180 -280 0 0 {name=p2 lab=b}
C {opin.sym} 240 0 0 0 {name=p3 lab=y}
C {iopin.sym} -180 -230 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 130 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP_a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 µm: series pair, twice the NMOS} -230 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -80 0 1 {name=MP_b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 µm} 70 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN_a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42 µm: minimum} -180 95 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MN_b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42 µm} 150 35 0 0 0.25 0.25 {}
N 20 -190 20 -230 {lab=}
N -180 -230 20 -230 {lab=}
N 20 -130 20 -110 {lab=}
N 20 -50 20 0 {lab=}
N 20 0 20 30 {lab=}
N 20 0 140 0 {lab=}
N 140 0 140 30 {lab=}
N 140 0 240 0 {lab=}
N 20 90 20 130 {lab=}
N 140 90 140 130 {lab=}
N 20 130 140 130 {lab=}
N -180 130 20 130 {lab=}
N -180 -40 -60 -40 {lab=}
N -60 -160 -60 -40 {lab=}
N -60 -40 -60 60 {lab=}
N -60 -160 -20 -160 {lab=}
N -60 60 -20 60 {lab=}
N 60 -80 80 -80 {lab=}
N 80 -80 80 60 {lab=}
N 80 60 100 60 {lab=}
N 80 -80 80 -280 {lab=}
N -180 -280 80 -280 {lab=}
C {lab_wire.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=series}
C {lab_pin.sym} 20 -160 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -80 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 60 0 1 {name=l5 sig_type=std_logic lab=vss}
L 4 -220 200 480 200 {}
L 4 480 200 480 320 {}
L 4 480 320 -220 320 {}
L 4 -220 320 -220 200 {}
L 4 -220 260 480 260 {}
L 4 200 260 200 320 {}
T {window_nor2} -205 208 0 0 0.8 0.8 {}
T {tile clock generator, SKY130} -205 270 0 0 0.4 0.4 {}
T {NOR gate} 215 270 0 0 0.4 0.4 {}
