v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -900 0 0 {name=p1 lab=enable}
C {opin.sym} -1300 -870 0 0 {name=p2 lab=nbias}
C {opin.sym} -1300 -840 0 0 {name=p3 lab=vpreset}
C {iopin.sym} -1300 -810 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1300 -780 0 0 {name=p5 lab=vss}
T {bias_beta: threshold-referenced current source, start-up and preset ladder} -1300 -1130 0 0 0.8 0.8 {}
T {nbias sinks about 22 uA at tt (1.8 V, 27 C), 18 uA at ss (125 C) and 26 uA at ff (-40 C), falling by about a quarter from -40 to 125 C.} -1300 -1070 0 0 0.35 0.35 {}
T {vpreset is VDD/2 behind about 2.8 kOhm while enable is high. Plain capacitors are wire-load estimates.} -1300 -1040 0 0 0.35 0.35 {}
T {Enable} -1300 -720 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -560 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverter} -1150 -615 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -440 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1160 -590 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1160 -560 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1160 -410 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1160 -440 0 0 {name=l4 sig_type=std_logic lab=vss}
N -1160 -530 -1160 -500 {}
N -1160 -500 -1160 -470 {}
N -1160 -500 -1060 -500 {}
C {lab_pin.sym} -1060 -500 0 1 {name=l5 sig_type=std_logic lab=enb}
N -1200 -560 -1200 -500 {}
N -1200 -500 -1200 -440 {}
N -1200 -500 -1260 -500 {}
C {lab_pin.sym} -1260 -500 0 0 {name=l6 sig_type=std_logic lab=enable}
C {capa.sym} -1100 -440 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
N -1100 -500 -1100 -470 {}
C {lab_pin.sym} -1100 -410 0 0 {name=l7 sig_type=std_logic lab=vss}
T {Reference core} -900 -720 0 0 0.6 0.6 {}
T {M6 holds its own gate-source voltage across R0 and R1, so the current is Vgs(M6) / R.} -900 -680 0 0 0.3 0.3 {}
T {Vgs falls and the diffusion resistor rises when hot, which gives the ring the falling current it needs.} -900 -655 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -540 0 0 {name=M3 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, lvt for headroom at 1.71 V} -670 -595 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -540 0 0 {name=M4 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copies into M6} -390 -595 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -540 0 0 {name=M5 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output copy, 1:1} 230 -595 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -680 -570 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -540 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -570 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -540 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -570 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -540 0 0 {name=l13 sig_type=std_logic lab=vdd}
N -720 -540 -720 -620 {}
N -720 -620 -440 -620 {}
N -440 -620 -440 -540 {}
N -440 -620 180 -620 {}
N 180 -620 180 -540 {}
C {lab_pin.sym} -720 -620 0 0 {name=l14 sig_type=std_logic lab=pg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -400 0 1 {name=M7 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower drives rs} -838 -455 0 0 0.2 0.2 {layer=8}
N -680 -510 -680 -470 {}
N -680 -470 -720 -470 {}
N -720 -470 -720 -430 {}
N -720 -470 -760 -470 {}
N -760 -470 -760 -620 {}
N -760 -620 -720 -620 {}
C {capa.sym} -820 -440 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
N -760 -470 -820 -470 {}
C {lab_pin.sym} -820 -410 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -300 0 0 {name=M6 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, low density: its Vgs sets the current} -390 -355 0 0 0.2 0.2 {layer=8}
N -400 -510 -400 -450 {}
N -400 -450 -400 -330 {}
N -400 -450 -620 -450 {}
N -620 -450 -620 -400 {}
N -620 -400 -680 -400 {}
C {lab_pin.sym} -620 -450 0 0 {name=l16 sig_type=std_logic lab=nb}
C {capa.sym} -320 -400 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
N -400 -450 -320 -450 {}
N -320 -450 -320 -430 {}
C {lab_pin.sym} -320 -370 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -270 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
N -720 -370 -720 -300 {}
N -720 -300 -560 -300 {}
N -560 -300 -440 -300 {}
N -440 -300 -440 -300 {}
N -720 -300 -720 -260 {}
C {sky130_fd_pr/res_generic_nd.sym} -720 -230 0 0 {name=R0 W=0.42 L=45 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} -740 -230 0 0 {name=l21 sig_type=std_logic lab=vss}
T {generic_nd, 13 kOhm, +1.4e-3/K} -695 -205 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 -130 0 0 {name=R1 L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -740 -130 0 0 {name=l22 sig_type=std_logic lab=vss}
T {high_po, 14 kOhm} -695 -105 0 0 0.2 0.2 {layer=8}
N -720 -260 -720 -260 {}
N -720 -200 -720 -160 {}
C {lab_pin.sym} -720 -100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 -200 0 0 {name=l24 sig_type=std_logic lab=rm}
C {lab_pin.sym} -560 -300 0 0 {name=l25 sig_type=std_logic lab=rs}
C {capa.sym} -560 -240 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
N -560 -300 -560 -270 {}
C {lab_pin.sym} -560 -210 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Start-up} -300 -300 0 0 0.6 0.6 {}
T {M9 lifts sn and M11 pulls pg down until rs carries current. M10 then pulls sn down and M11 lets go.} -300 -265 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, 0.5 uA} -170 -215 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -40 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt: releases at ss and -40 C} -170 -95 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 60 -40 0 0 {name=M11 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long: a kick, not a clamp} 90 -95 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -180 -190 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -160 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -160 0 0 {name=l29 sig_type=std_logic lab=enb}
N -180 -130 -180 -100 {}
N -180 -100 -180 -70 {}
N -180 -100 20 -100 {}
N 20 -100 20 -40 {}
N 20 -40 40 -40 {}
C {lab_pin.sym} -180 -100 0 0 {name=l30 sig_type=std_logic lab=sn}
C {lab_pin.sym} -220 -40 0 0 {name=l31 sig_type=std_logic lab=rs}
C {lab_pin.sym} -180 -10 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -40 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -70 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 -10 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -40 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} -80 -40 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
N -80 -100 -80 -70 {}
C {lab_pin.sym} -80 -10 0 0 {name=l37 sig_type=std_logic lab=vss}
T {Disable} 200 -300 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -160 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds pg at vdd} 310 -215 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 280 -20 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {empties nb} 310 -75 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 480 -20 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {empties nbias} 510 -75 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 -20 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds the start-up off} 710 -75 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 300 -190 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -160 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -160 0 0 {name=l40 sig_type=std_logic lab=enable}
C {lab_pin.sym} 300 -130 0 0 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 300 -50 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 -20 0 0 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 10 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -20 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -50 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 460 -20 0 0 {name=l47 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 10 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -20 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -50 0 0 {name=l50 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 -20 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 10 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -20 0 0 {name=l53 sig_type=std_logic lab=vss}
T {Output} 140 -720 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M8 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode, the ring's mirror unit} 230 -455 0 0 0.2 0.2 {layer=8}
N 220 -510 220 -450 {}
N 220 -450 220 -430 {}
N 220 -450 160 -450 {}
N 160 -450 160 -400 {}
N 160 -400 180 -400 {}
N 220 -450 420 -450 {}
C {lab_pin.sym} 420 -450 0 1 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 -370 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 340 -400 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire load"}
N 340 -450 340 -430 {}
C {lab_pin.sym} 340 -370 0 0 {name=l57 sig_type=std_logic lab=vss}
T {Preset ladder} 700 -720 0 0 0.6 0.6 {}
T {Two equal high_po halves give VDD/2, and M16 opens the bottom while enable is low.} 700 -685 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -580 0 0 {name=R3 L=10.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -580 0 0 {name=l58 sig_type=std_logic lab=vss}
T {2.8 kOhm: preset of C1 and C2 within the wait} 825 -555 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -440 0 0 {name=R4 L=10.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -440 0 0 {name=l59 sig_type=std_logic lab=vss}
T {2.8 kOhm: preset of C1 and C2 within the wait} 825 -415 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=M16 L=0.15 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ladder switch, 15 to 50 Ohm} 810 -355 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 800 -610 0 0 {name=l60 sig_type=std_logic lab=vdd}
N 800 -550 800 -510 {}
N 800 -510 800 -470 {}
N 800 -510 1020 -510 {}
C {lab_pin.sym} 1020 -510 0 1 {name=l61 sig_type=std_logic lab=vpreset}
N 800 -410 800 -380 {}
N 800 -380 800 -330 {}
C {lab_pin.sym} 800 -380 0 0 {name=l62 sig_type=std_logic lab=lb}
C {lab_pin.sym} 760 -300 0 0 {name=l63 sig_type=std_logic lab=enable}
C {lab_pin.sym} 800 -270 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -300 0 0 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 920 -450 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire load"}
N 920 -510 920 -480 {}
C {lab_pin.sym} 920 -420 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 900 -320 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
N 800 -380 900 -380 {}
N 900 -380 900 -350 {}
C {lab_pin.sym} 900 -290 0 0 {name=l67 sig_type=std_logic lab=vss}
C {title.sym} -1300 250 0 0 {name=l1 author="tile clock generator"}
