v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcp_leg_enable: a pump leg that band codes 8 to 15 hold off} -320 -580 0 0 0.8 0.8 {}
T {UP (upb low) ties the drain node pd to vdd and DN (dn high) ties it to vss. The 206 kΩ leg resistor} -320 -500 0 0 0.3 0.3 {}
T {carries the charge to vctrl. Between pulses both switches are off and pd settles back to vctrl.} -320 -470 0 0 0.3 0.3 {}
T {Operating point: 1.71 to 1.89 V, vctrl 0.6 to 1.2 V, pulses 0.16 to 1.6 ns once per 20 ns reference period.} -320 -440 0 0 0.3 0.3 {}
T {vcp drives one of the two gates of every leg late, so the two switches never conduct together.} -320 -410 0 0 0.3 0.3 {}
T {disable high (band[3]) opens both enable devices, so neither switch reaches its rail and pd floats as between pulses.} -320 -380 0 0 0.3 0.3 {}
T {Enabled, it moves at most 0.52 % less charge than vcp_leg (0.2 ns UP pulse, ss), 0.17 % on a 1 ns pulse.} -320 -350 0 0 0.3 0.3 {}
T {Held off, with upper and lower settled near vctrl, it passes at most 1.3 % of a plain leg's charge (1 ns UP, ss).} -320 -320 0 0 0.3 0.3 {}
T {ENABLES AND SWITCHES} -320 -280 0 0 0.55 0.55 {layer=4}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vdd}
N -300 -240 120 -240 {}
C {iopin.sym} -300 250 0 0 {name=p2 lab=vss}
N -300 250 1600 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42 / 0.15 µm: least drain charge on pd,} 90 -130 0 0 0.2 0.2 {layer=8}
T {a few kΩ on against 206 kΩ} 90 -113 0 0 0.2 0.2 {layer=8}
T {0.42 / 0.15 µm: least drain charge on pd} 90 130 0 0 0.2 0.2 {layer=8}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=upb}
N -300 -120 -20 -120 {}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dn}
N -300 120 -20 120 {}
N 20 -150 20 -160 {}
C {lab_wire.sym} 20 -160 0 1 {name=l11 sig_type=std_logic lab=upper}
N 20 -120 60 -120 {}
N 60 -120 60 -190 {}
N 60 -190 60 -240 {}
N 20 150 20 180 {}
C {lab_wire.sym} 20 180 0 1 {name=l12 sig_type=std_logic lab=lower}
N 20 120 60 120 {}
N 60 120 60 210 {}
N 60 210 60 250 {}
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
N 260 20 260 250 {}
N 290 0 310 0 {}
C {lab_wire.sym} 310 0 0 0 {name=l2 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po_0p35.sym} 390 0 3 0 {name=R2
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 310 0 360 0 {}
N 390 20 390 250 {}
N 420 0 440 0 {}
C {lab_wire.sym} 440 0 0 0 {name=l3 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 3 0 {name=R3
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 440 0 490 0 {}
N 520 20 520 250 {}
N 550 0 570 0 {}
C {lab_wire.sym} 570 0 0 0 {name=l4 sig_type=std_logic lab=r3}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 0 3 0 {name=R4
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 570 0 620 0 {}
N 650 20 650 250 {}
N 680 0 700 0 {}
C {lab_wire.sym} 700 0 0 0 {name=l5 sig_type=std_logic lab=r4}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 3 0 {name=R5
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 700 0 750 0 {}
N 780 20 780 250 {}
N 810 0 830 0 {}
C {lab_wire.sym} 830 0 0 0 {name=l6 sig_type=std_logic lab=r5}
C {sky130_fd_pr/res_high_po_0p35.sym} 910 0 3 0 {name=R6
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 830 0 880 0 {}
N 910 20 910 250 {}
N 940 0 960 0 {}
C {lab_wire.sym} 960 0 0 0 {name=l7 sig_type=std_logic lab=r6}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 3 0 {name=R7
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 960 0 1010 0 {}
N 1040 20 1040 250 {}
N 1070 0 1090 0 {}
C {lab_wire.sym} 1090 0 0 0 {name=l8 sig_type=std_logic lab=r7}
C {sky130_fd_pr/res_high_po_0p35.sym} 1170 0 3 0 {name=R8
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1090 0 1140 0 {}
N 1170 20 1170 250 {}
N 1200 0 1220 0 {}
C {lab_wire.sym} 1220 0 0 0 {name=l9 sig_type=std_logic lab=r8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 3 0 {name=R9
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1220 0 1270 0 {}
N 1300 20 1300 250 {}
N 1330 0 1350 0 {}
C {lab_wire.sym} 1350 0 0 0 {name=l10 sig_type=std_logic lab=r9}
C {sky130_fd_pr/res_high_po_0p35.sym} 1430 0 3 0 {name=R10
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1350 0 1400 0 {}
N 1430 20 1430 250 {}
C {iopin.sym} 1600 0 0 1 {name=p5 lab=vctrl}
N 1460 0 1600 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -190 0 0 {name=M3 L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 210 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 / 0.15 µm, 2 fingers: adds well under 1 % to the switch's few kΩ,} 90 -205 0 0 0.2 0.2 {layer=8}
T {so the first strip still charges as fast} 90 -188 0 0 0.2 0.2 {layer=8}
T {8 / 0.15 µm, 2 fingers: the same share on the NMOS side} 90 200 0 0 0.2 0.2 {layer=8}
N 20 -220 20 -240 {}
N 20 -190 60 -190 {}
N 20 240 20 250 {}
N 20 210 60 210 {}
C {ipin.sym} -300 -190 0 0 {name=p6 lab=disable}
N -300 -190 -20 -190 {}
C {ipin.sym} -300 210 0 0 {name=p7 lab=enable}
N -300 210 -20 210 {}
C {title.sym} -320 420 0 0 {name=l0 author="tile_pll"}
