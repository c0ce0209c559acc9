v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=upb}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {2.8x W of M2: overlap midpoint near VDD/2} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=pd}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
T {small drain and gate load} 40 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 -120 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 -150 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 120 -90 0 0 {name=l10 lab=vss}
T {wire estimates: 1 fF drain node, 0.3 fF per short strip jumper} 120 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 100 0 0 {name=R1
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 70 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 250 130 0 0 {name=l12 lab=r1}
C {lab_pin.sym} 230 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 330 100 0 0 {name=R2
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 330 70 0 0 {name=l14 lab=r1}
C {lab_pin.sym} 330 130 0 0 {name=l15 lab=r2}
C {lab_pin.sym} 310 100 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 290 260 0 0 {name=C2 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 290 230 0 0 {name=l17 lab=r1}
C {lab_pin.sym} 290 290 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 410 100 0 0 {name=R3
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 410 70 0 0 {name=l19 lab=r2}
C {lab_pin.sym} 410 130 0 0 {name=l20 lab=r3}
C {lab_pin.sym} 390 100 0 0 {name=l21 lab=vss}
C {devices/capa.sym} 370 260 0 0 {name=C3 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 370 230 0 0 {name=l22 lab=r2}
C {lab_pin.sym} 370 290 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 490 100 0 0 {name=R4
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 490 70 0 0 {name=l24 lab=r3}
C {lab_pin.sym} 490 130 0 0 {name=l25 lab=r4}
C {lab_pin.sym} 470 100 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 450 260 0 0 {name=C4 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 230 0 0 {name=l27 lab=r3}
C {lab_pin.sym} 450 290 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 570 100 0 0 {name=R5
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 570 70 0 0 {name=l29 lab=r4}
C {lab_pin.sym} 570 130 0 0 {name=l30 lab=r5}
C {lab_pin.sym} 550 100 0 0 {name=l31 lab=vss}
C {devices/capa.sym} 530 260 0 0 {name=C5 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 530 230 0 0 {name=l32 lab=r4}
C {lab_pin.sym} 530 290 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 100 0 0 {name=R6
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 650 70 0 0 {name=l34 lab=r5}
C {lab_pin.sym} 650 130 0 0 {name=l35 lab=r6}
C {lab_pin.sym} 630 100 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 610 260 0 0 {name=C6 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 610 230 0 0 {name=l37 lab=r5}
C {lab_pin.sym} 610 290 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 730 100 0 0 {name=R7
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 730 70 0 0 {name=l39 lab=r6}
C {lab_pin.sym} 730 130 0 0 {name=l40 lab=r7}
C {lab_pin.sym} 710 100 0 0 {name=l41 lab=vss}
C {devices/capa.sym} 690 260 0 0 {name=C7 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 690 230 0 0 {name=l42 lab=r6}
C {lab_pin.sym} 690 290 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 810 100 0 0 {name=R8
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 810 70 0 0 {name=l44 lab=r7}
C {lab_pin.sym} 810 130 0 0 {name=l45 lab=r8}
C {lab_pin.sym} 790 100 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 770 260 0 0 {name=C8 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 770 230 0 0 {name=l47 lab=r7}
C {lab_pin.sym} 770 290 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 890 100 0 0 {name=R9
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 890 70 0 0 {name=l49 lab=r8}
C {lab_pin.sym} 890 130 0 0 {name=l50 lab=r9}
C {lab_pin.sym} 870 100 0 0 {name=l51 lab=vss}
C {devices/capa.sym} 850 260 0 0 {name=C9 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 850 230 0 0 {name=l52 lab=r8}
C {lab_pin.sym} 850 290 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 970 100 0 0 {name=R10
L=19.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 970 70 0 0 {name=l54 lab=r9}
C {lab_pin.sym} 970 130 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 950 100 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 930 260 0 0 {name=C10 m=1 value=0.3f footprint=1206 device="wire load"}
C {lab_pin.sym} 930 230 0 0 {name=l57 lab=r9}
C {lab_pin.sym} 930 290 0 0 {name=l58 lab=vss}
T {ten strips of 19.7 um, 20.6 kohm each: 206 kohm leg, body capacitance distributed} 250 30 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p59 lab=upb}
C {ipin.sym} -400 -380 0 0 {name=p60 lab=dn}
C {iopin.sym} -400 -360 0 0 {name=p61 lab=vctrl}
C {iopin.sym} -400 -340 0 0 {name=p62 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p63 lab=vss}
