v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_nand2: two-input NAND} -220 -330 0 0 0.8 0.8 {}
T {Half of the SR latch behind the PMOS comparator. A low on either input pulls y high.} -220 -270 0 0 0.35 0.35 {}
C {ipin.sym} -180 0 0 0 {name=p1 lab=a}
C {ipin.sym} -180 280 0 0 {name=p2 lab=b}
C {opin.sym} 240 0 0 0 {name=p3 lab=y}
C {iopin.sym} -180 -130 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 220 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP_a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.84 µm} -110 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=MP_b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.84 µm: equal rise from either input} 150 -85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN_a L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.84 µm: series pair} -230 95 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 150 0 1 {name=MN_b L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.84 µm} 70 175 0 0 0.25 0.25 {}
N 20 -90 20 -130 {lab=}
N 140 -90 140 -130 {lab=}
N 20 -130 140 -130 {lab=}
N -180 -130 20 -130 {lab=}
N 20 -30 20 0 {lab=}
N 20 0 20 30 {lab=}
N 20 0 140 0 {lab=}
N 140 0 140 -30 {lab=}
N 140 0 240 0 {lab=}
N 20 90 20 120 {lab=}
N 20 180 20 220 {lab=}
N -180 220 20 220 {lab=}
N -180 0 -60 0 {lab=}
N -60 -60 -60 0 {lab=}
N -60 0 -60 60 {lab=}
N -60 -60 -20 -60 {lab=}
N -60 60 -20 60 {lab=}
N 100 -60 80 -60 {lab=}
N 80 -60 80 150 {lab=}
N 80 150 60 150 {lab=}
N 80 150 80 280 {lab=}
N -180 280 80 280 {lab=}
C {lab_wire.sym} 20 105 0 0 {name=l1 sig_type=std_logic lab=series}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l5 sig_type=std_logic lab=vss}
L 4 -220 340 480 340 {}
L 4 480 340 480 460 {}
L 4 480 460 -220 460 {}
L 4 -220 460 -220 340 {}
L 4 -220 400 480 400 {}
L 4 200 400 200 460 {}
T {window_nand2} -205 348 0 0 0.8 0.8 {}
T {tile clock generator, SKY130} -205 410 0 0 0.4 0.4 {}
T {NAND gate} 215 410 0 0 0.4 0.4 {}
