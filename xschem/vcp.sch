v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcp: voltage-based charge pump, eight legs} -420 -420 0 0 0.8 0.8 {}
T {Legs 0 to 3 take UP at once and DN about 1.8 ns late (tt); legs 4 to 7 take DN at once and UP late.} -420 -340 0 0 0.3 0.3 {}
T {Each late side starts after its leg's early side has ended, for lock pulses up to about 1.2 ns (tt),} -420 -310 0 0 0.3 0.3 {}
T {so no leg conducts from vdd to vss and no pulse is cut short. With the late side split between UP and} -420 -280 0 0 0.3 0.3 {}
T {DN, the charge of both signs still arrives together on average, so the ripple stays that of a plain pump.} -420 -250 0 0 0.3 0.3 {}
T {Operating point: R_P = 206 kΩ / 8; small-signal gain about 70 µA at VDD/2 and 30 µA at VDD/3 and 2VDD/3 (tt).} -420 -220 0 0 0.3 0.3 {}
T {EARLY UP, LATE DN} 620 -120 0 0 0.55 0.55 {layer=4}
C {vcp_leg.sym} 800 0 0 0 {name=xleg0}
N 700 0 740 0 {}
N 660 20 740 20 {}
N 860 0 900 0 {}
N 860 20 890 20 {}
C {lab_pin.sym} 890 20 0 1 {name=p1 lab=vdd}
N 860 40 890 40 {}
C {lab_pin.sym} 890 40 0 1 {name=p2 lab=vss}
C {vcp_leg.sym} 800 120 0 0 {name=xleg1}
N 700 120 740 120 {}
N 660 140 740 140 {}
N 860 120 900 120 {}
N 860 140 890 140 {}
C {lab_pin.sym} 890 140 0 1 {name=p3 lab=vdd}
N 860 160 890 160 {}
C {lab_pin.sym} 890 160 0 1 {name=p4 lab=vss}
C {vcp_leg.sym} 800 240 0 0 {name=xleg2}
N 700 240 740 240 {}
N 660 260 740 260 {}
N 860 240 900 240 {}
N 860 260 890 260 {}
C {lab_pin.sym} 890 260 0 1 {name=p5 lab=vdd}
N 860 280 890 280 {}
C {lab_pin.sym} 890 280 0 1 {name=p6 lab=vss}
C {vcp_leg.sym} 800 360 0 0 {name=xleg3}
N 700 360 740 360 {}
N 660 380 740 380 {}
N 860 360 900 360 {}
N 860 380 890 380 {}
C {lab_pin.sym} 890 380 0 1 {name=p7 lab=vdd}
N 860 400 890 400 {}
C {lab_pin.sym} 890 400 0 1 {name=p8 lab=vss}
N 700 0 700 360 {}
N 660 200 660 380 {}
N 660 20 660 200 {}
C {lab_wire.sym} 660 300 0 0 {name=l1 sig_type=std_logic lab=dn_late}
T {LATE UP, EARLY DN} 620 520 0 0 0.55 0.55 {layer=4}
C {vcp_leg.sym} 800 600 0 0 {name=xleg4}
N 700 600 740 600 {}
N 660 620 740 620 {}
N 860 600 900 600 {}
N 860 620 890 620 {}
C {lab_pin.sym} 890 620 0 1 {name=p9 lab=vdd}
N 860 640 890 640 {}
C {lab_pin.sym} 890 640 0 1 {name=p10 lab=vss}
C {vcp_leg.sym} 800 720 0 0 {name=xleg5}
N 700 720 740 720 {}
N 660 740 740 740 {}
N 860 720 900 720 {}
N 860 740 890 740 {}
C {lab_pin.sym} 890 740 0 1 {name=p11 lab=vdd}
N 860 760 890 760 {}
C {lab_pin.sym} 890 760 0 1 {name=p12 lab=vss}
C {vcp_leg.sym} 800 840 0 0 {name=xleg6}
N 700 840 740 840 {}
N 660 860 740 860 {}
N 860 840 900 840 {}
N 860 860 890 860 {}
C {lab_pin.sym} 890 860 0 1 {name=p13 lab=vdd}
N 860 880 890 880 {}
C {lab_pin.sym} 890 880 0 1 {name=p14 lab=vss}
C {vcp_leg.sym} 800 960 0 0 {name=xleg7}
N 700 960 740 960 {}
N 660 980 740 980 {}
N 860 960 900 960 {}
N 860 980 890 980 {}
C {lab_pin.sym} 890 980 0 1 {name=p15 lab=vdd}
N 860 1000 890 1000 {}
C {lab_pin.sym} 890 1000 0 1 {name=p16 lab=vss}
N 700 600 700 960 {}
N 700 960 700 1120 {}
N 660 620 660 800 {}
N 660 800 660 980 {}
C {lab_wire.sym} 700 1040 0 0 {name=l2 sig_type=std_logic lab=up_late_b}
N 900 0 900 480 {}
N 900 480 900 960 {}
C {iopin.sym} 1120 480 0 1 {name=p17 lab=vctrl}
N 900 480 1120 480 {}
T {eight legs: 70 µA of gain at VDD/2, tt} 960 440 0 0 0.2 0.2 {layer=8}
T {TIMING} -420 -120 0 0 0.55 0.55 {layer=4}
C {ipin.sym} -420 0 0 0 {name=p18 lab=upb}
N -420 0 -200 0 {}
N -200 0 700 0 {}
C {ipin.sym} -420 800 0 0 {name=p19 lab=dn}
N -420 800 100 800 {}
N 100 800 660 800 {}
C {vcp_delay.sym} 300 200 0 0 {name=xdelay_dn}
N 100 800 100 200 {}
N 100 200 240 200 {}
N 360 200 660 200 {}
N 360 220 400 220 {}
C {lab_wire.sym} 400 220 0 0 {name=l3 sig_type=std_logic lab=dn_late_b}
N 360 240 390 240 {}
C {lab_pin.sym} 390 240 0 1 {name=p20 lab=vdd}
N 360 260 390 260 {}
C {lab_pin.sym} 390 260 0 1 {name=p21 lab=vss}
T {1.3 ns at ff and -40 C, 2.5 ns at ss and 125 C:} 220 320 0 0 0.2 0.2 {layer=8}
T {above every lock pulse, about 20 % of the period at most} 220 336 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MP_up L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 1160 0 0 {name=MN_up L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 80 1040 80 1100 {}
N 80 1100 80 1160 {}
N 120 1070 120 1100 {}
N 120 1100 120 1130 {}
N 120 1010 120 990 {}
N 120 1190 120 1210 {}
N 120 1040 140 1040 {}
N 140 1040 140 990 {}
N 120 1160 140 1160 {}
N 140 1160 140 1210 {}
T {0.84 / 0.42 µm: one delay input} 70 1218 0 0 0.2 0.2 {layer=8}
N -200 0 -200 1100 {}
N -200 1100 80 1100 {}
C {vcp_delay.sym} 300 1100 0 0 {name=xdelay_up}
N 120 1100 240 1100 {}
C {lab_wire.sym} 180 1100 0 0 {name=l4 sig_type=std_logic lab=up}
N 360 1120 700 1120 {}
N 360 1100 400 1100 {}
C {lab_wire.sym} 400 1100 0 0 {name=l5 sig_type=std_logic lab=up_late}
N 360 1140 390 1140 {}
C {lab_pin.sym} 390 1140 0 1 {name=p22 lab=vdd}
N 360 1160 390 1160 {}
C {lab_pin.sym} 390 1160 0 1 {name=p23 lab=vss}
N 120 990 140 990 {}
C {lab_pin.sym} 140 990 0 1 {name=p24 lab=vdd}
N 120 1210 140 1210 {}
C {lab_pin.sym} 140 1210 0 1 {name=p25 lab=vss}
T {WIRE LOADS} 1000 700 0 0 0.55 0.55 {layer=4}
T {upb and dn run across the array and into a delay input} 1000 760 0 0 0.3 0.3 {}
C {devices/capa.sym} 1000 880 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load"}
N 1000 850 1000 830 {}
C {lab_pin.sym} 1000 830 0 0 {name=p26 lab=upb}
N 1000 910 1000 930 {}
C {lab_pin.sym} 1000 930 0 0 {name=p27 lab=vss}
C {devices/capa.sym} 1110 880 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
N 1110 850 1110 830 {}
C {lab_pin.sym} 1110 830 0 0 {name=p28 lab=dn}
N 1110 910 1110 930 {}
C {lab_pin.sym} 1110 930 0 0 {name=p29 lab=vss}
C {devices/capa.sym} 1220 880 0 0 {name=C3 m=1 value=15f footprint=1206 device="wire load"}
N 1220 850 1220 830 {}
C {lab_pin.sym} 1220 830 0 0 {name=p30 lab=dn_late}
N 1220 910 1220 930 {}
C {lab_pin.sym} 1220 930 0 0 {name=p31 lab=vss}
C {devices/capa.sym} 1330 880 0 0 {name=C4 m=1 value=15f footprint=1206 device="wire load"}
N 1330 850 1330 830 {}
C {lab_pin.sym} 1330 830 0 0 {name=p32 lab=up_late_b}
N 1330 910 1330 930 {}
C {lab_pin.sym} 1330 930 0 0 {name=p33 lab=vss}
C {devices/capa.sym} 1440 880 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
N 1440 850 1440 830 {}
C {lab_pin.sym} 1440 830 0 0 {name=p34 lab=vctrl}
N 1440 910 1440 930 {}
C {lab_pin.sym} 1440 930 0 0 {name=p35 lab=vss}
C {devices/capa.sym} 1550 880 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
N 1550 850 1550 830 {}
C {lab_pin.sym} 1550 830 0 0 {name=p36 lab=up}
N 1550 910 1550 930 {}
C {lab_pin.sym} 1550 930 0 0 {name=p37 lab=vss}
C {iopin.sym} -420 1300 0 0 {name=p38 lab=vdd}
N -420 1300 -360 1300 {}
C {lab_pin.sym} -360 1300 0 1 {name=p39 lab=vdd}
C {iopin.sym} -420 1360 0 0 {name=p40 lab=vss}
N -420 1360 -360 1360 {}
C {lab_pin.sym} -360 1360 0 1 {name=p41 lab=vss}
C {title.sym} -420 1560 0 0 {name=l0 author="tile_pll"}
