v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_n: clocked comparator, NMOS input pair} -340 -260 0 0 0.8 0.8 {}
T {Evaluates while clk is high. out_a falls when in_a is above in_b, out_b when in_b is above in_a.} -340 -200 0 0 0.35 0.35 {}
T {While clk is low both outputs and both inner nodes are precharged to vdd, so no decision is remembered.} -340 -175 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 300 0 0 {name=MN_in_a L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8 / 0.5 µm: 4 µm² each, for offset} 11 328 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 1 {name=MN_in_b L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches in_a} 229 328 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=MN_tail L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 / 0.15 µm: fast turn-on} 131 408 0 0 0.25 0.25 {}
N 0 330 0 350 {lab=}
N 240 330 240 350 {lab=}
N 0 350 120 350 {lab=}
N 120 350 240 350 {lab=}
C {lab_wire.sym} 60 350 0 0 {name=l1 sig_type=std_logic lab=tail}
N 120 410 120 440 {lab=}
N -300 440 120 440 {lab=}
C {iopin.sym} -300 440 0 0 {name=p1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 180 0 1 {name=MN_latch_a L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 / 0.3 µm: long for matching} -11 208 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 180 0 0 {name=MN_latch_b L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches latch_a} 251 208 0 0 0.25 0.25 {}
N 0 210 0 240 {lab=}
N 0 240 0 270 {lab=}
N 240 210 240 240 {lab=}
N 240 240 240 270 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} -180 210 0 0 {name=MP_reset_xa L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 / 0.15 µm: small kick-back} -149 238 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 210 0 1 {name=MP_reset_xb L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as reset_xa} 389 238 0 1 0.25 0.25 {}
N -160 240 0 240 {lab=}
N 400 240 240 240 {lab=}
C {lab_wire.sym} -60 240 0 0 {name=l2 sig_type=std_logic lab=xa}
C {lab_wire.sym} 300 240 0 0 {name=l3 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 20 40 0 1 {name=MP_latch_a L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 / 0.3 µm: long for matching} -11 68 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 40 0 0 {name=MP_latch_b L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches latch_a} 251 68 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 40 0 0 {name=MP_reset_a L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 / 0.15 µm: precharge} -149 68 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 40 0 1 {name=MP_reset_b L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as reset_a} 389 68 0 1 0.25 0.25 {}
N 0 70 0 90 {lab=}
N 0 90 0 130 {lab=}
N 0 130 0 150 {lab=}
N 240 70 240 90 {lab=}
N 240 90 240 130 {lab=}
N 240 130 240 150 {lab=}
N -160 70 -160 90 {lab=}
N -160 90 0 90 {lab=}
N 400 70 400 90 {lab=}
N 400 90 240 90 {lab=}
N 40 40 40 90 {lab=}
N 40 90 40 180 {lab=}
N 200 40 200 90 {lab=}
N 200 90 200 180 {lab=}
N 40 90 240 130 {lab=}
N 200 90 0 130 {lab=}
N -160 90 -300 90 {lab=}
N 400 90 540 90 {lab=}
C {opin.sym} -300 90 0 1 {name=p2 lab=out_a}
C {opin.sym} 540 90 0 0 {name=p3 lab=out_b}
N -160 10 -160 -20 {lab=}
N 0 10 0 -20 {lab=}
N 240 10 240 -20 {lab=}
N 400 10 400 -20 {lab=}
N -160 -20 0 -20 {lab=}
N 0 -20 240 -20 {lab=}
N 240 -20 400 -20 {lab=}
N -300 -20 -160 -20 {lab=}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vdd}
C {ipin.sym} -300 300 0 0 {name=p5 lab=in_a}
N -300 300 -40 300 {lab=}
C {ipin.sym} 540 300 0 1 {name=p6 lab=in_b}
N 540 300 280 300 {lab=}
C {ipin.sym} -300 380 0 0 {name=p7 lab=clk}
N -300 380 80 380 {lab=}
C {lab_pin.sym} -200 40 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 40 0 1 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} -200 210 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -160 180 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 210 0 1 {name=l8 sig_type=std_logic lab=clk}
C {lab_pin.sym} 400 180 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 300 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 380 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 180 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 180 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 210 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 210 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 40 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 40 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 40 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {Wire load estimates} -340 520 0 0 0.5 0.5 {}
C {devices/capa.sym} -260 610 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -260 580 0 1 {name=l21 sig_type=std_logic lab=out_a}
C {lab_pin.sym} -260 640 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} -110 610 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -110 580 0 1 {name=l23 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -110 640 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 40 610 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 40 580 0 1 {name=l25 sig_type=std_logic lab=xa}
C {lab_pin.sym} 40 640 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 190 610 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 190 580 0 1 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 190 640 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 610 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 340 580 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 640 0 1 {name=l30 sig_type=std_logic lab=vss}
L 4 -160 720 540 720 {}
L 4 540 720 540 840 {}
L 4 540 840 -160 840 {}
L 4 -160 840 -160 720 {}
L 4 -160 780 540 780 {}
L 4 260 780 260 840 {}
T {strongarm_n} -145 728 0 0 0.8 0.8 {}
T {tile clock generator, SKY130} -145 790 0 0 0.4 0.4 {}
T {comparator core} 275 790 0 0 0.4 0.4 {}
