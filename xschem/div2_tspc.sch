v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1: data latch, open while clk is low} -60 -480 0 0 0.25 0.25 {}
T {stage 2: precharged, evaluates on clk high} 240 -480 0 0 0.25 0.25 {}
T {stage 3: qb, fed back as data} 540 -480 0 0 0.25 0.25 {}
T {output buffers} 840 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {2x min: stacked with MP2} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vdd}
T {2x min: stacked, kept small for clock load} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -210 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 20 -150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -180 0 0 {name=l12 lab=vss}
T {min: only discharges a} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -370 0 0 {name=l15 lab=b}
C {lab_pin.sym} 320 -400 0 0 {name=l16 lab=vdd}
T {2x min: precharges b in half a cycle} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -310 0 0 {name=l17 lab=b}
C {lab_pin.sym} 280 -280 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 -250 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 320 -280 0 0 {name=l20 lab=vss}
T {2x min: series pair} 340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -210 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 280 -180 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 -150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -180 0 0 {name=l24 lab=vss}
T {2x min: series pair, clock load} 340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=b}
C {lab_pin.sym} 620 -370 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 620 -400 0 0 {name=l28 lab=vdd}
T {1.5x the pair: raises qb once b falls} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -310 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 580 -280 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 -250 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 620 -280 0 0 {name=l32 lab=vss}
T {clock device on top: no charge sharing onto qb} 640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -210 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 580 -180 0 0 {name=l34 lab=b}
C {lab_pin.sym} 620 -150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 -180 0 0 {name=l36 lab=vss}
T {2x min: series pair} 640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 920 -370 0 0 {name=l39 lab=out}
C {lab_pin.sym} 920 -400 0 0 {name=l40 lab=vdd}
T {drives 13 fF of counter clock} 940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -310 0 0 {name=l41 lab=out}
C {lab_pin.sym} 880 -280 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 920 -250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 -280 0 0 {name=l44 lab=vss}
T {drives 13 fF of counter clock} 940 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP7 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1220 -370 0 0 {name=l47 lab=outb}
C {lab_pin.sym} 1220 -400 0 0 {name=l48 lab=vdd}
T {same as out: matching dummy} 1240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -310 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 1180 -280 0 0 {name=l50 lab=out}
C {lab_pin.sym} 1220 -250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 -280 0 0 {name=l52 lab=vss}
T {same as out: matching dummy} 1240 -300 0 0 0.2 0.2 {}
T {wire load estimates} 100 10 0 0 0.25 0.25 {}
C {capa.sym} 100 -40 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 -70 0 0 {name=l53 lab=a}
C {lab_pin.sym} 100 -10 0 0 {name=l54 lab=vss}
C {capa.sym} 200 -40 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 -70 0 0 {name=l55 lab=b}
C {lab_pin.sym} 200 -10 0 0 {name=l56 lab=vss}
C {capa.sym} 300 -40 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 -70 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 300 -10 0 0 {name=l58 lab=vss}
C {capa.sym} 400 -40 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 -70 0 0 {name=l59 lab=out}
C {lab_pin.sym} 400 -10 0 0 {name=l60 lab=vss}
C {capa.sym} 500 -40 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 -70 0 0 {name=l61 lab=outb}
C {lab_pin.sym} 500 -10 0 0 {name=l62 lab=vss}
C {capa.sym} 600 -40 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 -70 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 600 -10 0 0 {name=l64 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -380 0 0 {name=p2 lab=out}
C {opin.sym} -300 -360 0 0 {name=p3 lab=outb}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vss}
