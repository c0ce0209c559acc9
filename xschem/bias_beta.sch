v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {enable inverter} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 W=0.84 L=0.15 mult=1 nf=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {enable inverter} 300 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 W=4 L=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {L = 2: mirror accuracy} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4 W=4 L=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {matches M3} 820 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5 W=4 L=2 mult=2 nf=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {twice M3: 20 uA out} 1080 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 W=2 L=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {unit, 10 uA} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 W=2 L=1 mult=4 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=pg}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=rs}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {K = 4 unit devices} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=M8 W=2 L=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 240 260 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 280 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l32 lab=vss}
T {output diode, as ring mirrors} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_iso_pw.sym} 520 260 0 0 {name=R1 W=2.65 L=1 mult=1 model=res_iso_pw spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l33 lab=rs}
C {lab_pin.sym} 520 290 0 0 {name=l34 lab=rm}
C {lab_pin.sym} 500 260 0 0 {name=l35 lab=vdd}
T {p-well, 2.2 kohm: +3.5e-3/K} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 780 260 0 0 {name=R2 W=0.42 L=24 mult=1 model=res_generic_nd spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l36 lab=rm}
C {lab_pin.sym} 780 290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 760 260 0 0 {name=l38 lab=vss}
T {n-diffusion, 6.9 kohm: +1.4e-3/K} 820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M9 W=0.42 L=20 mult=1 nf=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1060 290 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 1060 260 0 0 {name=l42 lab=vdd}
T {weak pull-up, under 1 uA} 1080 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=M10 W=2 L=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=sn}
C {lab_pin.sym} 1280 260 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 1320 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 260 0 0 {name=l46 lab=vss}
T {releases start-up once nb conducts} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 W=0.42 L=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=pg}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=sn}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vss}
T {start-up kick} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M12 W=0.84 L=0.15 mult=1 nf=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l52 lab=enable}
C {lab_pin.sym} 280 550 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=vdd}
T {power-down} 300 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M13 W=0.42 L=0.15 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 490 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 500 520 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 540 550 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l58 lab=vss}
T {power-down} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=M14 W=0.42 L=0.15 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 490 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 760 520 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 800 550 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l62 lab=vss}
T {power-down} 820 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M15 W=0.42 L=0.15 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 490 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 1020 520 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1060 550 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1060 520 0 0 {name=l66 lab=vss}
T {holds start-up off} 1080 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 520 0 0 {name=R3 L=23 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 550 0 0 {name=l68 lab=vpreset}
C {lab_pin.sym} 1280 520 0 0 {name=l69 lab=vss}
T {upper half, 5.6 kohm} 1340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 780 0 0 {name=R4 L=23 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l70 lab=vpreset}
C {lab_pin.sym} 0 810 0 0 {name=l71 lab=lb}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=vss}
T {lower half, 5.6 kohm} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=M16 W=10 L=0.15 mult=1 nf=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 750 0 0 {name=l73 lab=lb}
C {lab_pin.sym} 240 780 0 0 {name=l74 lab=enable}
C {lab_pin.sym} 280 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 280 780 0 0 {name=l76 lab=vss}
T {ladder off when disabled, about 40 ohm on} 300 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1040 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1010 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 0 1070 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 120 1040 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 1010 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 120 1070 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 240 1040 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1010 0 0 {name=l81 lab=rs}
C {lab_pin.sym} 240 1070 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 360 1040 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 1010 0 0 {name=l83 lab=rm}
C {lab_pin.sym} 360 1070 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 480 1040 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1010 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 480 1070 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 600 1040 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1010 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 600 1070 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 720 1040 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1010 0 0 {name=l89 lab=nbias}
C {lab_pin.sym} 720 1070 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 840 1040 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1010 0 0 {name=l91 lab=vpreset}
C {lab_pin.sym} 840 1070 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 960 1040 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1010 0 0 {name=l93 lab=lb}
C {lab_pin.sym} 960 1070 0 0 {name=l94 lab=vss}
T {wire load estimates} 0 1100 0 0 0.2 0.2 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=enable}
C {opin.sym} -200 -80 0 0 {name=p2 lab=nbias}
C {opin.sym} -200 -60 0 0 {name=p3 lab=vpreset}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
