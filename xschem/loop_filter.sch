v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=40 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l95 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l96 lab=vss}
T {C2 9.6 pF, four units of 30 x 40 um: C1/20 for the phase margin} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R2
L=6.95
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l97 lab=vctrl}
C {lab_pin.sym} 200 30 0 0 {name=l98 lab=c1}
C {lab_pin.sym} 180 0 0 0 {name=l99 lab=vss}
T {R2 1.875 kohm, 10/12 of 2.25 kohm for twelve legs: R2 Kvco sets the strike phase} 220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=108 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l100 lab=c1}
C {lab_pin.sym} 400 30 0 0 {name=l101 lab=vss}
T {C1 196 pF, 108 units of 30 x 30 um: zero at 440 kHz} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l102 lab=vctrl}
C {lab_pin.sym} -20 300 0 0 {name=l103 lab=preset}
C {lab_pin.sym} 20 330 0 0 {name=l104 lab=vpreset}
C {lab_pin.sym} 20 300 0 0 {name=l105 lab=vss}
T {10/20 um: both halves near threshold at VDD/2, ss} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M2 L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 420 0 0 {name=l106 lab=vpreset}
C {lab_pin.sym} -20 450 0 0 {name=l107 lab=presetb}
C {lab_pin.sym} 20 480 0 0 {name=l108 lab=vctrl}
C {lab_pin.sym} 20 450 0 0 {name=l109 lab=vdd}
T {PMOS half of the vctrl gate} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 0 {name=l110 lab=c1}
C {lab_pin.sym} 380 300 0 0 {name=l111 lab=preset}
C {lab_pin.sym} 420 330 0 0 {name=l112 lab=vpreset}
C {lab_pin.sym} 420 300 0 0 {name=l113 lab=vss}
T {same gate on the C1 node} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=M4 L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 420 0 0 {name=l114 lab=vpreset}
C {lab_pin.sym} 380 450 0 0 {name=l115 lab=presetb}
C {lab_pin.sym} 420 480 0 0 {name=l116 lab=c1}
C {lab_pin.sym} 420 450 0 0 {name=l117 lab=vdd}
T {PMOS half of the C1 gate} 440 430 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p124 lab=vctrl}
C {ipin.sym} -400 -380 0 0 {name=p125 lab=preset}
C {ipin.sym} -400 -360 0 0 {name=p126 lab=presetb}
C {iopin.sym} -400 -340 0 0 {name=p127 lab=vpreset}
C {iopin.sym} -400 -320 0 0 {name=p128 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p129 lab=vss}
