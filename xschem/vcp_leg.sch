v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcp_leg: one leg of the voltage-based charge pump} -320 -520 0 0 0.8 0.8 {}
T {UP (upb low) ties the drain node pd to vdd and DN (dn high) ties it to vss. The 206 kΩ leg resistor} -320 -440 0 0 0.3 0.3 {}
T {carries the charge to vctrl. Between pulses both switches are off and pd settles back to vctrl.} -320 -410 0 0 0.3 0.3 {}
T {Operating point: 1.71 to 1.89 V, vctrl 0.6 to 1.2 V, pulses 0.16 to 1.6 ns once per 20 ns reference period.} -320 -380 0 0 0.3 0.3 {}
T {vcp drives one of the two gates of every leg late, so the two switches never conduct together.} -320 -350 0 0 0.3 0.3 {}
T {SWITCHES} -320 -290 0 0 0.55 0.55 {layer=4}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vdd}
N -300 -220 120 -220 {}
C {iopin.sym} -300 240 0 0 {name=p2 lab=vss}
N -300 240 1600 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42 / 0.15 µm: least drain charge on pd,} 90 -160 0 0 0.2 0.2 {layer=8}
T {a few kΩ on against 206 kΩ} 90 -143 0 0 0.2 0.2 {layer=8}
T {0.42 / 0.15 µm: least drain charge on pd} 90 150 0 0 0.2 0.2 {layer=8}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=upb}
N -300 -120 -20 -120 {}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dn}
N -300 120 -20 120 {}
N 20 -150 20 -220 {}
N 20 -120 60 -120 {}
N 60 -120 60 -220 {}
N 20 150 20 240 {}
N 20 120 60 120 {}
N 60 120 60 240 {}
N 20 -90 20 0 {}
N 20 0 20 90 {}
C {lab_wire.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=pd}
T {LEG RESISTOR} 260 -290 0 0 0.55 0.55 {layer=4}
T {206 kΩ as ten strips of 19.7 µm, so that the body charge sits where it is.} 260 -230 0 0 0.3 0.3 {}
T {Keep the last strip named R10 with its M end on vctrl, since the benches read the current of its head.} 260 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 3 0 {name=R1
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 20 0 230 0 {}
N 260 20 260 240 {}
N 290 0 310 0 {}
C {lab_wire.sym} 310 0 0 0 {name=l2 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po_0p35.sym} 390 0 3 0 {name=R2
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 310 0 360 0 {}
N 390 20 390 240 {}
N 420 0 440 0 {}
C {lab_wire.sym} 440 0 0 0 {name=l3 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 3 0 {name=R3
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 440 0 490 0 {}
N 520 20 520 240 {}
N 550 0 570 0 {}
C {lab_wire.sym} 570 0 0 0 {name=l4 sig_type=std_logic lab=r3}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 0 3 0 {name=R4
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 570 0 620 0 {}
N 650 20 650 240 {}
N 680 0 700 0 {}
C {lab_wire.sym} 700 0 0 0 {name=l5 sig_type=std_logic lab=r4}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 3 0 {name=R5
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 700 0 750 0 {}
N 780 20 780 240 {}
N 810 0 830 0 {}
C {lab_wire.sym} 830 0 0 0 {name=l6 sig_type=std_logic lab=r5}
C {sky130_fd_pr/res_high_po_0p35.sym} 910 0 3 0 {name=R6
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 830 0 880 0 {}
N 910 20 910 240 {}
N 940 0 960 0 {}
C {lab_wire.sym} 960 0 0 0 {name=l7 sig_type=std_logic lab=r6}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 3 0 {name=R7
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 960 0 1010 0 {}
N 1040 20 1040 240 {}
N 1070 0 1090 0 {}
C {lab_wire.sym} 1090 0 0 0 {name=l8 sig_type=std_logic lab=r7}
C {sky130_fd_pr/res_high_po_0p35.sym} 1170 0 3 0 {name=R8
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1090 0 1140 0 {}
N 1170 20 1170 240 {}
N 1200 0 1220 0 {}
C {lab_wire.sym} 1220 0 0 0 {name=l9 sig_type=std_logic lab=r8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 3 0 {name=R9
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1220 0 1270 0 {}
N 1300 20 1300 240 {}
N 1330 0 1350 0 {}
C {lab_wire.sym} 1350 0 0 0 {name=l10 sig_type=std_logic lab=r9}
C {sky130_fd_pr/res_high_po_0p35.sym} 1430 0 3 0 {name=R10
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1350 0 1400 0 {}
N 1430 20 1430 240 {}
C {iopin.sym} 1600 0 0 1 {name=p5 lab=vctrl}
N 1460 0 1600 0 {}
C {title.sym} -320 420 0 0 {name=l0 author="tile_pll"}
