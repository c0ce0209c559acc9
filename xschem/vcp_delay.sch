v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcp_delay: pulse delay for the late half of the pump legs} -160 -640 0 0 0.8 0.8 {}
T {late (and late_b inverted) repeats the pulse on in 1.86 ns later at tt (1.39 ns ff -40 C, 2.53 ns ss 125 C), 0.08 to 0.24 ns wider.} -160 -560 0 0 0.3 0.3 {}
T {A delay longer than every lock pulse keeps the early and the late switch of a leg from conducting together.} -160 -530 0 0 0.3 0.3 {}
T {The start and the stop edge travel down separate six-stage chains as wide pulses, so a 0.16 ns pulse is not} -160 -500 0 0 0.3 0.3 {}
T {swallowed by slow stages: start stays high for about 1.2 ns after in falls, and stop rises when in falls.} -160 -470 0 0 0.3 0.3 {}
T {Operating point: 1.71 to 1.89 V, -40 to 125 C; in is dn (or up) from the detector, once per 20 ns.} -160 -440 0 0 0.3 0.3 {}
T {INPUT AND START} -140 -330 0 0 0.55 0.55 {layer=4}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP_in L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN_in L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 -90 20 -140 {}
N 20 90 20 220 {}
N 20 -60 40 -60 {}
N 40 -60 40 -140 {}
N 20 60 40 60 {}
N 40 60 40 220 {}
T {2 / 1 µm: drives both stretchers} -30 228 0 0 0.2 0.2 {layer=8}
N -200 0 -20 0 {}
N 20 0 60 0 {}
C {lab_wire.sym} 60 0 0 0 {name=l1 sig_type=std_logic lab=inb}
C {sky130_fd_pr/pfet_01v8.sym} 220 -60 0 0 {name=MP_set_hold_start L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 220 40 0 0 {name=MN_release_hold_start L=5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 0 {name=MN_switch_hold_start L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 200 -60 200 0 {}
N 200 0 160 0 {}
N 160 0 160 120 {}
N 160 120 200 120 {}
N 240 -90 240 -140 {}
N 240 -60 260 -60 {}
N 260 -60 260 -140 {}
N 240 -30 240 0 {}
N 240 0 240 10 {}
N 240 70 240 90 {}
C {lab_wire.sym} 240 75 0 0 {name=l2 sig_type=std_logic lab=hold_start_tail}
N 240 150 240 220 {}
N 240 40 260 40 {}
N 260 40 260 220 {}
N 240 120 260 120 {}
N 200 40 190 40 {}
C {lab_pin.sym} 190 40 0 0 {name=p2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=MN_hold_hold_start L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 240 0 300 0 {}
N 300 0 300 60 {}
N 300 60 320 60 {}
N 360 30 360 90 {}
N 360 90 360 220 {}
N 300 0 420 0 {}
C {lab_wire.sym} 340 0 0 0 {name=l3 sig_type=std_logic lab=hold_start}
T {release 0.42 / 5 µm: hold lasts about 1.2 ns} 180 230 0 0 0.2 0.2 {layer=8}
T {set 2 / 0.15 µm, charges hold in 0.1 ns} 180 246 0 0 0.2 0.2 {layer=8}
N 60 0 160 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 0 {name=MP_start_b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MN_start_b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 500 -60 500 0 {}
N 500 0 500 60 {}
N 540 -30 540 0 {}
N 540 0 540 30 {}
N 540 -90 540 -140 {}
N 540 90 540 220 {}
N 540 -60 560 -60 {}
N 560 -60 560 -140 {}
N 540 60 560 60 {}
N 560 60 560 220 {}
N 420 0 500 0 {}
N 540 0 560 0 {}
C {lab_wire.sym} 560 0 0 0 {name=l4 sig_type=std_logic lab=start_b}
C {sky130_fd_pr/pfet_01v8.sym} 660 -60 0 0 {name=MP_start L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 660 60 0 0 {name=MN_start L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 640 -60 640 0 {}
N 640 0 640 60 {}
N 680 -30 680 0 {}
N 680 0 680 30 {}
N 680 -90 680 -140 {}
N 680 90 680 220 {}
N 680 -60 700 -60 {}
N 700 -60 700 -140 {}
N 680 60 700 60 {}
N 700 60 700 220 {}
N 560 0 640 0 {}
N 680 0 740 0 {}
C {lab_wire.sym} 720 0 0 0 {name=l5 sig_type=std_logic lab=start}
T {START CHAIN} 860 -330 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP_start1 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN_start1 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 880 -60 880 0 {}
N 880 0 880 60 {}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 920 -90 920 -140 {}
N 920 90 920 220 {}
N 920 -60 940 -60 {}
N 940 -60 940 -140 {}
N 920 60 940 60 {}
N 940 60 940 220 {}
N 740 0 880 0 {}
N 920 0 980 0 {}
C {lab_wire.sym} 960 0 0 0 {name=l6 sig_type=std_logic lab=start1}
C {sky130_fd_pr/pfet_01v8.sym} 1070 -60 0 0 {name=MP_start2 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1070 60 0 0 {name=MN_start2 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1050 -60 1050 0 {}
N 1050 0 1050 60 {}
N 1090 -30 1090 0 {}
N 1090 0 1090 30 {}
N 1090 -90 1090 -140 {}
N 1090 90 1090 220 {}
N 1090 -60 1110 -60 {}
N 1110 -60 1110 -140 {}
N 1090 60 1110 60 {}
N 1110 60 1110 220 {}
N 980 0 1050 0 {}
N 1090 0 1150 0 {}
C {lab_wire.sym} 1130 0 0 0 {name=l7 sig_type=std_logic lab=start2}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -60 0 0 {name=MP_start3 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1240 60 0 0 {name=MN_start3 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 -60 1220 0 {}
N 1220 0 1220 60 {}
N 1260 -30 1260 0 {}
N 1260 0 1260 30 {}
N 1260 -90 1260 -140 {}
N 1260 90 1260 220 {}
N 1260 -60 1280 -60 {}
N 1280 -60 1280 -140 {}
N 1260 60 1280 60 {}
N 1280 60 1280 220 {}
N 1150 0 1220 0 {}
N 1260 0 1320 0 {}
C {lab_wire.sym} 1300 0 0 0 {name=l8 sig_type=std_logic lab=start3}
C {sky130_fd_pr/pfet_01v8.sym} 1410 -60 0 0 {name=MP_start4 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1410 60 0 0 {name=MN_start4 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1390 -60 1390 0 {}
N 1390 0 1390 60 {}
N 1430 -30 1430 0 {}
N 1430 0 1430 30 {}
N 1430 -90 1430 -140 {}
N 1430 90 1430 220 {}
N 1430 -60 1450 -60 {}
N 1450 -60 1450 -140 {}
N 1430 60 1450 60 {}
N 1450 60 1450 220 {}
N 1320 0 1390 0 {}
N 1430 0 1490 0 {}
C {lab_wire.sym} 1470 0 0 0 {name=l9 sig_type=std_logic lab=start4}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -60 0 0 {name=MP_start5 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1580 60 0 0 {name=MN_start5 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1560 -60 1560 0 {}
N 1560 0 1560 60 {}
N 1600 -30 1600 0 {}
N 1600 0 1600 30 {}
N 1600 -90 1600 -140 {}
N 1600 90 1600 220 {}
N 1600 -60 1620 -60 {}
N 1620 -60 1620 -140 {}
N 1600 60 1620 60 {}
N 1620 60 1620 220 {}
N 1490 0 1560 0 {}
N 1600 0 1660 0 {}
C {lab_wire.sym} 1640 0 0 0 {name=l10 sig_type=std_logic lab=start5}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -60 0 0 {name=MP_start6 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1750 60 0 0 {name=MN_start6 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1730 -60 1730 0 {}
N 1730 0 1730 60 {}
N 1770 -30 1770 0 {}
N 1770 0 1770 30 {}
N 1770 -90 1770 -140 {}
N 1770 90 1770 220 {}
N 1770 -60 1790 -60 {}
N 1790 -60 1790 -140 {}
N 1770 60 1790 60 {}
N 1790 60 1790 220 {}
N 1660 0 1730 0 {}
N 1770 0 1830 0 {}
C {lab_wire.sym} 1810 0 0 0 {name=l11 sig_type=std_logic lab=start_late}
T {1 / 0.42 µm at L 0.65 µm: about 0.3 ns a stage at tt;} 860 230 0 0 0.2 0.2 {layer=8}
T {both chains alike, so the pulse width survives} 860 246 0 0 0.2 0.2 {layer=8}
T {STOP} -140 430 0 0 0.55 0.55 {layer=4}
N 60 0 60 700 {}
N 60 700 60 1240 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 640 0 0 {name=MP_set_hold_stop L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 220 740 0 0 {name=MN_release_hold_stop L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 220 820 0 0 {name=MN_switch_hold_stop L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 200 640 200 700 {}
N 200 700 160 700 {}
N 160 700 160 820 {}
N 160 820 200 820 {}
N 240 610 240 560 {}
N 240 640 260 640 {}
N 260 640 260 560 {}
N 240 670 240 700 {}
N 240 700 240 710 {}
N 240 770 240 790 {}
C {lab_wire.sym} 240 775 0 0 {name=l12 sig_type=std_logic lab=hold_stop_tail}
N 240 850 240 920 {}
N 240 740 260 740 {}
N 260 740 260 920 {}
N 240 820 260 820 {}
N 200 740 190 740 {}
C {lab_pin.sym} 190 740 0 0 {name=p3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 760 0 0 {name=MN_hold_hold_stop L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 240 700 300 700 {}
N 300 700 300 760 {}
N 300 760 320 760 {}
N 360 730 360 790 {}
N 360 790 360 920 {}
N 300 700 420 700 {}
C {lab_wire.sym} 340 700 0 0 {name=l13 sig_type=std_logic lab=hold_stop}
T {release 0.42 / 10 µm: outlasts hold_start by 0.4 ns or more} 180 930 0 0 0.2 0.2 {layer=8}
T {set 2 / 0.15 µm, charges hold in 0.1 ns} 180 946 0 0 0.2 0.2 {layer=8}
N 60 700 160 700 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=MP_hold_stop_b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 760 0 0 {name=MN_hold_stop_b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 500 640 500 700 {}
N 500 700 500 760 {}
N 540 670 540 700 {}
N 540 700 540 730 {}
N 540 610 540 560 {}
N 540 790 540 920 {}
N 540 640 560 640 {}
N 560 640 560 560 {}
N 540 760 560 760 {}
N 560 760 560 920 {}
N 420 700 500 700 {}
N 540 700 560 700 {}
C {lab_wire.sym} 560 700 0 0 {name=l14 sig_type=std_logic lab=hold_stop_b}
C {sky130_fd_pr/pfet_01v8.sym} 220 1180 0 0 {name=MP_in_delayed1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 220 1300 0 0 {name=MN_in_delayed1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 200 1180 200 1240 {}
N 200 1240 200 1300 {}
N 240 1210 240 1240 {}
N 240 1240 240 1270 {}
N 240 1150 240 1100 {}
N 240 1330 240 1460 {}
N 240 1180 260 1180 {}
N 260 1180 260 1100 {}
N 240 1300 260 1300 {}
N 260 1300 260 1460 {}
N 60 1240 200 1240 {}
N 240 1240 280 1240 {}
C {lab_wire.sym} 280 1240 0 0 {name=l15 sig_type=std_logic lab=in_delayed1}
C {sky130_fd_pr/pfet_01v8.sym} 360 1180 0 0 {name=MP_in_delayed2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=MN_in_delayed2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 1180 340 1240 {}
N 340 1240 340 1300 {}
N 380 1210 380 1240 {}
N 380 1240 380 1270 {}
N 380 1150 380 1100 {}
N 380 1330 380 1460 {}
N 380 1180 400 1180 {}
N 400 1180 400 1100 {}
N 380 1300 400 1300 {}
N 400 1300 400 1460 {}
N 280 1240 340 1240 {}
N 380 1240 420 1240 {}
C {lab_wire.sym} 420 1240 0 0 {name=l16 sig_type=std_logic lab=in_delayed2}
C {sky130_fd_pr/pfet_01v8.sym} 500 1180 0 0 {name=MP_in_delayed3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MN_in_delayed3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 480 1180 480 1240 {}
N 480 1240 480 1300 {}
N 520 1210 520 1240 {}
N 520 1240 520 1270 {}
N 520 1150 520 1100 {}
N 520 1330 520 1460 {}
N 520 1180 540 1180 {}
N 540 1180 540 1100 {}
N 520 1300 540 1300 {}
N 540 1300 540 1460 {}
N 420 1240 480 1240 {}
N 520 1240 560 1240 {}
C {lab_wire.sym} 560 1240 0 0 {name=l17 sig_type=std_logic lab=in_delayed3}
C {sky130_fd_pr/pfet_01v8.sym} 640 1180 0 0 {name=MP_in_delayed4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=MN_in_delayed4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 1180 620 1240 {}
N 620 1240 620 1300 {}
N 660 1210 660 1240 {}
N 660 1240 660 1270 {}
N 660 1150 660 1100 {}
N 660 1330 660 1460 {}
N 660 1180 680 1180 {}
N 680 1180 680 1100 {}
N 660 1300 680 1300 {}
N 680 1300 680 1460 {}
N 560 1240 620 1240 {}
N 660 1240 700 1240 {}
C {lab_wire.sym} 700 1240 0 0 {name=l18 sig_type=std_logic lab=in_delayed4}
C {sky130_fd_pr/pfet_01v8.sym} 780 1180 0 0 {name=MP_in_delayed L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=MN_in_delayed L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 760 1180 760 1240 {}
N 760 1240 760 1300 {}
N 800 1210 800 1240 {}
N 800 1240 800 1270 {}
N 800 1150 800 1100 {}
N 800 1330 800 1460 {}
N 800 1180 820 1180 {}
N 820 1180 820 1100 {}
N 800 1300 820 1300 {}
N 820 1300 820 1460 {}
N 700 1240 760 1240 {}
N 800 1240 840 1240 {}
C {lab_wire.sym} 880 1240 0 0 {name=l19 sig_type=std_logic lab=in_delayed}
T {five gates: stop rises well after hold_stop is set, even for the shortest pulse} 200 1470 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 760 600 0 0 {name=MP_stop_hold L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 760 660 0 0 {name=MP_stop_in L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 760 760 0 0 {name=MN_stop_in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 860 760 0 0 {name=MN_stop_hold L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 780 570 780 560 {}
N 780 600 800 600 {}
N 800 600 800 560 {}
C {lab_wire.sym} 780 630 0 0 {name=l20 sig_type=std_logic lab=stop_mid}
N 780 660 800 660 {}
N 800 660 800 600 {}
N 780 690 780 710 {}
N 780 710 780 730 {}
N 780 710 880 710 {}
N 880 710 880 730 {}
N 780 790 780 920 {}
N 880 790 880 920 {}
N 780 760 800 760 {}
N 800 760 800 920 {}
N 880 760 900 760 {}
N 900 760 900 920 {}
N 840 1240 1200 1240 {}
N 1200 1240 1200 930 {}
N 1200 930 700 930 {}
N 700 930 700 760 {}
N 700 760 740 760 {}
N 700 760 700 660 {}
N 700 660 740 660 {}
N 560 700 600 700 {}
N 600 700 600 600 {}
N 600 600 740 600 {}
N 720 600 720 850 {}
N 720 850 820 850 {}
N 820 850 820 760 {}
N 820 760 840 760 {}
N 880 710 980 710 {}
C {lab_wire.sym} 940 710 0 0 {name=l21 sig_type=std_logic lab=stop}
T {NOR: P 1.68 / 0.15 µm in series, N 0.42 / 0.15 µm;} 720 930 0 0 0.2 0.2 {layer=8}
T {in_delayed next to stop, so stop_mid waits charged} 720 946 0 0 0.2 0.2 {layer=8}
T {STOP CHAIN} 1080 430 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1120 650 0 0 {name=MP_stop1 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1120 770 0 0 {name=MN_stop1 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1100 650 1100 710 {}
N 1100 710 1100 770 {}
N 1140 680 1140 710 {}
N 1140 710 1140 740 {}
N 1140 620 1140 560 {}
N 1140 800 1140 920 {}
N 1140 650 1160 650 {}
N 1160 650 1160 560 {}
N 1140 770 1160 770 {}
N 1160 770 1160 920 {}
N 980 710 1100 710 {}
N 1140 710 1200 710 {}
C {lab_wire.sym} 1180 710 0 0 {name=l22 sig_type=std_logic lab=stop1}
C {sky130_fd_pr/pfet_01v8.sym} 1290 650 0 0 {name=MP_stop2 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1290 770 0 0 {name=MN_stop2 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1270 650 1270 710 {}
N 1270 710 1270 770 {}
N 1310 680 1310 710 {}
N 1310 710 1310 740 {}
N 1310 620 1310 560 {}
N 1310 800 1310 920 {}
N 1310 650 1330 650 {}
N 1330 650 1330 560 {}
N 1310 770 1330 770 {}
N 1330 770 1330 920 {}
N 1200 710 1270 710 {}
N 1310 710 1370 710 {}
C {lab_wire.sym} 1350 710 0 0 {name=l23 sig_type=std_logic lab=stop2}
C {sky130_fd_pr/pfet_01v8.sym} 1460 650 0 0 {name=MP_stop3 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1460 770 0 0 {name=MN_stop3 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1440 650 1440 710 {}
N 1440 710 1440 770 {}
N 1480 680 1480 710 {}
N 1480 710 1480 740 {}
N 1480 620 1480 560 {}
N 1480 800 1480 920 {}
N 1480 650 1500 650 {}
N 1500 650 1500 560 {}
N 1480 770 1500 770 {}
N 1500 770 1500 920 {}
N 1370 710 1440 710 {}
N 1480 710 1540 710 {}
C {lab_wire.sym} 1520 710 0 0 {name=l24 sig_type=std_logic lab=stop3}
C {sky130_fd_pr/pfet_01v8.sym} 1630 650 0 0 {name=MP_stop4 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1630 770 0 0 {name=MN_stop4 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1610 650 1610 710 {}
N 1610 710 1610 770 {}
N 1650 680 1650 710 {}
N 1650 710 1650 740 {}
N 1650 620 1650 560 {}
N 1650 800 1650 920 {}
N 1650 650 1670 650 {}
N 1670 650 1670 560 {}
N 1650 770 1670 770 {}
N 1670 770 1670 920 {}
N 1540 710 1610 710 {}
N 1650 710 1710 710 {}
C {lab_wire.sym} 1690 710 0 0 {name=l25 sig_type=std_logic lab=stop4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 650 0 0 {name=MP_stop5 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 770 0 0 {name=MN_stop5 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1780 650 1780 710 {}
N 1780 710 1780 770 {}
N 1820 680 1820 710 {}
N 1820 710 1820 740 {}
N 1820 620 1820 560 {}
N 1820 800 1820 920 {}
N 1820 650 1840 650 {}
N 1840 650 1840 560 {}
N 1820 770 1840 770 {}
N 1840 770 1840 920 {}
N 1710 710 1780 710 {}
N 1820 710 1880 710 {}
C {lab_wire.sym} 1860 710 0 0 {name=l26 sig_type=std_logic lab=stop5}
C {sky130_fd_pr/pfet_01v8.sym} 1970 650 0 0 {name=MP_stop6 L=0.65 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1970 770 0 0 {name=MN_stop6 L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1950 650 1950 710 {}
N 1950 710 1950 770 {}
N 1990 680 1990 710 {}
N 1990 710 1990 740 {}
N 1990 620 1990 560 {}
N 1990 800 1990 920 {}
N 1990 650 2010 650 {}
N 2010 650 2010 560 {}
N 1990 770 2010 770 {}
N 2010 770 2010 920 {}
N 1880 710 1950 710 {}
N 1990 710 2050 710 {}
C {lab_wire.sym} 2030 710 0 0 {name=l27 sig_type=std_logic lab=stop_late}
T {1 / 0.42 µm at L 0.65 µm: about 0.3 ns a stage at tt;} 1080 930 0 0 0.2 0.2 {layer=8}
T {both chains alike, so the pulse width survives} 1080 946 0 0 0.2 0.2 {layer=8}
T {RECOMBINE} 2180 430 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2220 650 0 0 {name=MP_stop_late_b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2220 770 0 0 {name=MN_stop_late_b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2200 650 2200 710 {}
N 2200 710 2200 770 {}
N 2240 680 2240 710 {}
N 2240 710 2240 740 {}
N 2240 620 2240 560 {}
N 2240 800 2240 920 {}
N 2240 650 2260 650 {}
N 2260 650 2260 560 {}
N 2240 770 2260 770 {}
N 2260 770 2260 920 {}
N 2050 710 2200 710 {}
N 2240 710 2280 710 {}
C {lab_wire.sym} 2280 710 0 0 {name=l28 sig_type=std_logic lab=stop_late_b}
C {sky130_fd_pr/pfet_01v8.sym} 2440 650 0 0 {name=MP_late_start L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2540 650 0 0 {name=MP_late_stop L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2440 770 0 0 {name=MN_late_start L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2440 850 0 0 {name=MN_late_stop L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2460 620 2460 560 {}
N 2560 620 2560 560 {}
N 2460 650 2480 650 {}
N 2480 650 2480 560 {}
N 2560 650 2580 650 {}
N 2580 650 2580 560 {}
N 2460 680 2460 710 {}
N 2460 710 2460 740 {}
N 2560 680 2560 710 {}
N 2560 710 2460 710 {}
N 2460 800 2460 820 {}
C {lab_wire.sym} 2460 810 0 0 {name=l29 sig_type=std_logic lab=late_mid}
N 2460 880 2460 920 {}
N 2460 770 2480 770 {}
N 2480 770 2480 850 {}
N 2460 850 2480 850 {}
N 2480 850 2480 920 {}
N 1830 0 2400 0 {}
N 2400 0 2400 650 {}
N 2400 650 2420 650 {}
N 2400 650 2400 770 {}
N 2400 770 2420 770 {}
N 2280 710 2320 710 {}
N 2320 710 2320 850 {}
N 2320 850 2420 850 {}
N 2320 850 2320 900 {}
N 2320 900 2520 900 {}
N 2520 900 2520 650 {}
T {NAND: 1 / 0.15 µm, drives four PMOS gates and the late-drive wire} 2400 930 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2720 650 0 0 {name=MP_late L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2720 770 0 0 {name=MN_late L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2700 650 2700 710 {}
N 2700 710 2700 770 {}
N 2740 680 2740 710 {}
N 2740 710 2740 740 {}
N 2740 620 2740 560 {}
N 2740 800 2740 920 {}
N 2740 650 2760 650 {}
N 2760 650 2760 560 {}
N 2740 770 2760 770 {}
N 2760 770 2760 920 {}
T {2 / 1 µm: four NMOS gates and the late-drive wire} 2690 928 0 0 0.2 0.2 {layer=8}
N 2560 710 2700 710 {}
C {lab_wire.sym} 2640 710 0 0 {name=l30 sig_type=std_logic lab=late_b}
N 2640 710 2640 540 {}
N 2640 540 2860 540 {}
C {opin.sym} 2860 540 0 0 {name=p4 lab=late_b}
N 2740 710 2860 710 {}
C {opin.sym} 2860 710 0 0 {name=p5 lab=late}
N -140 -140 1920 -140 {}
N -100 220 1920 220 {}
N 1920 -140 2800 -140 {}
N 2800 -140 2800 560 {}
N -140 560 2800 560 {}
N -100 920 2800 920 {}
N -140 1100 860 1100 {}
N -100 1460 860 1460 {}
N -140 -140 -140 560 {}
N -140 560 -140 1100 {}
N -100 220 -100 920 {}
N -100 920 -100 1460 {}
C {iopin.sym} -220 -140 0 0 {name=p6 lab=vdd}
N -220 -140 -140 -140 {}
C {iopin.sym} -220 220 0 0 {name=p7 lab=vss}
N -220 220 -100 220 {}
C {title.sym} -160 1640 0 0 {name=l0 author="tile_pll"}
