v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small: loads the ring tap lightly} 30 -150 0 0 0.2 0.2 {}
T {P/N 2.4: equal rise and fall delay} 30 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {capa.sym} 120 160 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 130 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 120 190 0 0 {name=l10 lab=vss}
T {fan-out about 3.5} 270 -150 0 0 0.2 0.2 {}
T {P/N 2.5: equal rise and fall delay} 270 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=MP2 L=0.15 W=8.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MN2 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 260 -90 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 260 -60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 260 30 0 0 {name=l16 lab=n2}
C {lab_pin.sym} 260 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 260 60 0 0 {name=l18 lab=vss}
C {capa.sym} 360 160 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 130 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 360 190 0 0 {name=l20 lab=vss}
T {fan-out about 4} 510 -150 0 0 0.2 0.2 {}
T {P/N 2.64: equal rise and fall delay} 510 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=MP3 L=0.15 W=29.0 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MN3 L=0.15 W=11.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -60 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 500 -90 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=n3}
C {lab_pin.sym} 500 -60 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 460 60 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 500 90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 500 60 0 0 {name=l28 lab=vss}
C {capa.sym} 600 160 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 130 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 600 190 0 0 {name=l30 lab=vss}
T {sized for edges into 0.5 pF} 750 -150 0 0 0.2 0.2 {}
T {P/N 2.95: equal rise and fall delay} 750 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=MP4 L=0.15 W=130.0 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 720 60 0 0 {name=MN4 L=0.15 W=44.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -60 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 740 -90 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 740 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 740 -60 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 700 60 0 0 {name=l35 lab=n3}
C {lab_pin.sym} 740 30 0 0 {name=l36 lab=out}
C {lab_pin.sym} 740 90 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 740 60 0 0 {name=l38 lab=vss}
T {wire load estimates} 120 220 0 0 0.2 0.2 {}
T {minimum length throughout for speed} -100 -220 0 0 0.2 0.2 {}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=in}
C {opin.sym} -160 -80 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -160 -40 0 0 {name=p4 lab=vss}
