v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_p: clocked comparator, PMOS input pair} -340 -40 0 0 0.8 0.8 {}
T {Evaluates while clk is low. out_a rises when in_a is below in_b, out_b when in_b is below in_a.} -340 20 0 0 0.35 0.35 {}
T {While clk is high both outputs and both inner nodes are discharged to vss, so no decision is remembered.} -340 45 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 300 0 0 {name=MP_in_a L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt 16 / 0.35 µm: fast at VDD/3, ss, -40 °C} 11 328 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 1 {name=MP_in_b L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches in_a} 229 328 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=MP_tail L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 / 0.15 µm: fast turn-on} 131 248 0 0 0.25 0.25 {}
N 0 270 0 250 {lab=}
N 240 270 240 250 {lab=}
N 0 250 120 250 {lab=}
N 120 250 240 250 {lab=}
C {lab_wire.sym} 60 250 0 0 {name=l1 sig_type=std_logic lab=tail}
N 120 190 120 160 {lab=}
N -300 160 120 160 {lab=}
C {iopin.sym} -300 160 0 0 {name=p1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 420 0 1 {name=MP_latch_a L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt 4 / 0.35 µm: matching sets the offset} -11 448 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 420 0 0 {name=MP_latch_b L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches latch_a} 251 448 0 0 0.25 0.25 {}
N 0 390 0 360 {lab=}
N 0 360 0 330 {lab=}
N 240 390 240 360 {lab=}
N 240 360 240 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -180 390 0 0 {name=MN_reset_xa L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 / 0.15 µm: small kick-back} -149 418 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 390 0 1 {name=MN_reset_xb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as reset_xa} 389 418 0 1 0.25 0.25 {}
N -160 360 0 360 {lab=}
N 400 360 240 360 {lab=}
C {lab_wire.sym} -60 360 0 0 {name=l2 sig_type=std_logic lab=xa}
C {lab_wire.sym} 300 360 0 0 {name=l3 sig_type=std_logic lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 20 560 0 1 {name=MN_latch_a L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 / 0.3 µm: long for matching} -11 588 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 560 0 0 {name=MN_latch_b L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches latch_a} 251 588 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 560 0 0 {name=MN_reset_a L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.5 / 0.15 µm: discharge} -149 588 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 1 {name=MN_reset_b L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as reset_a} 389 588 0 1 0.25 0.25 {}
N 0 530 0 510 {lab=}
N 0 510 0 470 {lab=}
N 0 470 0 450 {lab=}
N 240 530 240 510 {lab=}
N 240 510 240 470 {lab=}
N 240 470 240 450 {lab=}
N -160 530 -160 510 {lab=}
N -160 510 0 510 {lab=}
N 400 530 400 510 {lab=}
N 400 510 240 510 {lab=}
N 40 560 40 510 {lab=}
N 40 510 40 420 {lab=}
N 200 560 200 510 {lab=}
N 200 510 200 420 {lab=}
N 40 510 240 470 {lab=}
N 200 510 0 470 {lab=}
N -160 510 -300 510 {lab=}
N 400 510 540 510 {lab=}
C {opin.sym} -300 510 0 1 {name=p2 lab=out_a}
C {opin.sym} 540 510 0 0 {name=p3 lab=out_b}
N -160 590 -160 620 {lab=}
N 0 590 0 620 {lab=}
N 240 590 240 620 {lab=}
N 400 590 400 620 {lab=}
N -160 620 0 620 {lab=}
N 0 620 240 620 {lab=}
N 240 620 400 620 {lab=}
N -300 620 -160 620 {lab=}
C {iopin.sym} -300 620 0 0 {name=p4 lab=vss}
C {ipin.sym} -300 300 0 0 {name=p5 lab=in_a}
N -300 300 -40 300 {lab=}
C {ipin.sym} 540 300 0 1 {name=p6 lab=in_b}
N 540 300 280 300 {lab=}
C {ipin.sym} -300 220 0 0 {name=p7 lab=clk}
N -300 220 80 220 {lab=}
C {lab_pin.sym} -200 560 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 560 0 1 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} -200 390 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -160 420 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 390 0 1 {name=l8 sig_type=std_logic lab=clk}
C {lab_pin.sym} 400 420 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 300 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 300 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 420 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 420 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 390 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 390 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 560 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 560 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 560 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 560 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Wire load estimates} -340 710 0 0 0.5 0.5 {}
C {devices/capa.sym} -260 800 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -260 770 0 1 {name=l21 sig_type=std_logic lab=out_a}
C {lab_pin.sym} -260 830 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} -110 800 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} -110 770 0 1 {name=l23 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -110 830 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 40 800 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 40 770 0 1 {name=l25 sig_type=std_logic lab=xa}
C {lab_pin.sym} 40 830 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 190 800 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 190 770 0 1 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 190 830 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 800 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 340 770 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 830 0 1 {name=l30 sig_type=std_logic lab=vss}
L 4 -160 910 540 910 {}
L 4 540 910 540 1030 {}
L 4 540 1030 -160 1030 {}
L 4 -160 1030 -160 910 {}
L 4 -160 970 540 970 {}
L 4 260 970 260 1030 {}
T {strongarm_p} -145 918 0 0 0.8 0.8 {}
T {tile clock generator, SKY130} -145 980 0 0 0.4 0.4 {}
T {comparator core} 275 980 0 0 0.4 0.4 {}
