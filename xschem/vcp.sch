v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcp: voltage-based charge pump, twelve legs, ten in bands 8 to 15} -420 -420 0 0 0.8 0.8 {}
T {Legs 0 to 5 take UP at once and DN about 1.9 ns late (tt); legs 6 to 11 take DN at once and UP late.} -420 -340 0 0 0.3 0.3 {}
T {Each late side starts after its leg's early side has ended, for pulses up to about 1.7 ns (tt),} -420 -310 0 0 0.3 0.3 {}
T {so no leg conducts from vdd to vss and no pulse is cut short. With the late side split between UP and} -420 -280 0 0 0.3 0.3 {}
T {DN, the charge of both signs still arrives together on average, so the ripple stays that of a plain pump.} -420 -250 0 0 0.3 0.3 {}
T {Operating point: R_P = 206 kΩ / 12; small-signal gain about 85 µA at VDD/2 and 45 µA at VDD/3 and 2VDD/3 (tt).} -420 -220 0 0 0.3 0.3 {}
T {band3 high holds legs 5 and 11 off, one of each timing group, so the slow bands 8 to 15, where Kvco/f is highest,} -420 -190 0 0 0.3 0.3 {}
T {see 10/12 of the gain and the split between early UP and early DN stays even.} -420 -160 0 0 0.3 0.3 {}
T {EARLY UP, LATE DN} 620 -100 0 0 0.55 0.55 {layer=4}
C {vcp_leg.sym} 800 0 0 0 {name=xleg0}
N 700 0 740 0 {}
N 660 20 740 20 {}
N 860 0 900 0 {}
N 860 20 890 20 {}
C {lab_pin.sym} 890 20 0 1 {name=p100 lab=vdd}
N 860 40 890 40 {}
C {lab_pin.sym} 890 40 0 1 {name=p101 lab=vss}
C {vcp_leg.sym} 800 120 0 0 {name=xleg1}
N 700 120 740 120 {}
N 660 140 740 140 {}
N 860 120 900 120 {}
N 860 140 890 140 {}
C {lab_pin.sym} 890 140 0 1 {name=p102 lab=vdd}
N 860 160 890 160 {}
C {lab_pin.sym} 890 160 0 1 {name=p103 lab=vss}
C {vcp_leg.sym} 800 240 0 0 {name=xleg2}
N 700 240 740 240 {}
N 660 260 740 260 {}
N 860 240 900 240 {}
N 860 260 890 260 {}
C {lab_pin.sym} 890 260 0 1 {name=p104 lab=vdd}
N 860 280 890 280 {}
C {lab_pin.sym} 890 280 0 1 {name=p105 lab=vss}
C {vcp_leg.sym} 800 360 0 0 {name=xleg3}
N 700 360 740 360 {}
N 660 380 740 380 {}
N 860 360 900 360 {}
N 860 380 890 380 {}
C {lab_pin.sym} 890 380 0 1 {name=p106 lab=vdd}
N 860 400 890 400 {}
C {lab_pin.sym} 890 400 0 1 {name=p107 lab=vss}
C {vcp_leg.sym} 800 480 0 0 {name=xleg4}
N 700 480 740 480 {}
N 660 500 740 500 {}
N 860 480 900 480 {}
N 860 500 890 500 {}
C {lab_pin.sym} 890 500 0 1 {name=p108 lab=vdd}
N 860 520 890 520 {}
C {lab_pin.sym} 890 520 0 1 {name=p109 lab=vss}
C {vcp_leg_enable.sym} 800 600 0 0 {name=xleg5}
N 700 600 740 600 {}
N 660 620 740 620 {}
N 860 600 900 600 {}
N 860 620 890 620 {}
C {lab_pin.sym} 890 620 0 1 {name=p110 lab=vdd}
N 860 640 890 640 {}
C {lab_pin.sym} 890 640 0 1 {name=p111 lab=vss}
N 700 0 700 600 {}
N 660 20 660 200 {}
N 660 200 660 620 {}
C {lab_wire.sym} 660 300 0 0 {name=l1 sig_type=std_logic lab=dn_late}
T {LATE UP, EARLY DN} 620 690 0 0 0.55 0.55 {layer=4}
C {vcp_leg.sym} 800 760 0 0 {name=xleg6}
N 700 760 740 760 {}
N 660 780 740 780 {}
N 860 760 900 760 {}
N 860 780 890 780 {}
C {lab_pin.sym} 890 780 0 1 {name=p112 lab=vdd}
N 860 800 890 800 {}
C {lab_pin.sym} 890 800 0 1 {name=p113 lab=vss}
C {vcp_leg.sym} 800 880 0 0 {name=xleg7}
N 700 880 740 880 {}
N 660 900 740 900 {}
N 860 880 900 880 {}
N 860 900 890 900 {}
C {lab_pin.sym} 890 900 0 1 {name=p114 lab=vdd}
N 860 920 890 920 {}
C {lab_pin.sym} 890 920 0 1 {name=p115 lab=vss}
C {vcp_leg.sym} 800 1000 0 0 {name=xleg8}
N 700 1000 740 1000 {}
N 660 1020 740 1020 {}
N 860 1000 900 1000 {}
N 860 1020 890 1020 {}
C {lab_pin.sym} 890 1020 0 1 {name=p116 lab=vdd}
N 860 1040 890 1040 {}
C {lab_pin.sym} 890 1040 0 1 {name=p117 lab=vss}
C {vcp_leg.sym} 800 1120 0 0 {name=xleg9}
N 700 1120 740 1120 {}
N 660 1140 740 1140 {}
N 860 1120 900 1120 {}
N 860 1140 890 1140 {}
C {lab_pin.sym} 890 1140 0 1 {name=p118 lab=vdd}
N 860 1160 890 1160 {}
C {lab_pin.sym} 890 1160 0 1 {name=p119 lab=vss}
C {vcp_leg.sym} 800 1240 0 0 {name=xleg10}
N 700 1240 740 1240 {}
N 660 1260 740 1260 {}
N 860 1240 900 1240 {}
N 860 1260 890 1260 {}
C {lab_pin.sym} 890 1260 0 1 {name=p120 lab=vdd}
N 860 1280 890 1280 {}
C {lab_pin.sym} 890 1280 0 1 {name=p121 lab=vss}
C {vcp_leg_enable.sym} 800 1360 0 0 {name=xleg11}
N 700 1360 740 1360 {}
N 660 1380 740 1380 {}
N 860 1360 900 1360 {}
N 860 1380 890 1380 {}
C {lab_pin.sym} 890 1380 0 1 {name=p122 lab=vdd}
N 860 1400 890 1400 {}
C {lab_pin.sym} 890 1400 0 1 {name=p123 lab=vss}
N 700 760 700 1340 {}
N 700 1340 700 1360 {}
N 660 780 660 800 {}
N 660 800 660 1380 {}
C {lab_wire.sym} 700 1280 0 0 {name=l2 sig_type=std_logic lab=up_late_b}
N 900 0 900 600 {}
N 900 600 900 1360 {}
C {iopin.sym} 1120 600 0 1 {name=p21 lab=vctrl}
N 900 600 1120 600 {}
T {twelve legs: about 85 µA of gain at VDD/2, tt} 960 560 0 0 0.2 0.2 {layer=8}
T {TIMING} -420 -120 0 0 0.55 0.55 {layer=4}
C {ipin.sym} -420 0 0 0 {name=p22 lab=upb}
N -420 0 -200 0 {}
N -200 0 700 0 {}
C {ipin.sym} -420 800 0 0 {name=p23 lab=dn}
N -420 800 100 800 {}
N 100 800 660 800 {}
C {vcp_delay.sym} 300 200 0 0 {name=xdelay_dn}
N 100 800 100 200 {}
N 100 200 240 200 {}
N 360 200 660 200 {}
N 360 220 400 220 {}
C {lab_wire.sym} 400 220 0 0 {name=l3 sig_type=std_logic lab=dn_late_b}
N 360 240 390 240 {}
C {lab_pin.sym} 390 240 0 1 {name=p24 lab=vdd}
N 360 260 390 260 {}
C {lab_pin.sym} 390 260 0 1 {name=p25 lab=vss}
T {1.4 ns at ff and -40 C, 2.5 ns at ss and 125 C:} 220 320 0 0 0.2 0.2 {layer=8}
T {above every lock pulse, about 20 % of the period at most} 220 336 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 100 1260 0 0 {name=MP_up L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 1380 0 0 {name=MN_up L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 80 1260 80 1320 {}
N 80 1320 80 1380 {}
N 120 1290 120 1320 {}
N 120 1320 120 1350 {}
N 120 1230 120 1210 {}
N 120 1410 120 1430 {}
N 120 1260 140 1260 {}
N 140 1260 140 1210 {}
N 120 1380 140 1380 {}
N 140 1380 140 1430 {}
T {2 / 1 µm: keeps a 0.16 ns pulse whole into the delay} 70 1438 0 0 0.2 0.2 {layer=8}
N -200 0 -200 1320 {}
N -200 1320 80 1320 {}
C {vcp_delay.sym} 300 1320 0 0 {name=xdelay_up}
N 120 1320 240 1320 {}
C {lab_wire.sym} 180 1320 0 0 {name=l4 sig_type=std_logic lab=up}
N 360 1340 700 1340 {}
N 360 1320 400 1320 {}
C {lab_wire.sym} 400 1320 0 0 {name=l5 sig_type=std_logic lab=up_late}
N 360 1360 390 1360 {}
C {lab_pin.sym} 390 1360 0 1 {name=p26 lab=vdd}
N 360 1380 390 1380 {}
C {lab_pin.sym} 390 1380 0 1 {name=p27 lab=vss}
N 120 1210 140 1210 {}
C {lab_pin.sym} 140 1210 0 1 {name=p28 lab=vdd}
N 120 1430 140 1430 {}
C {lab_pin.sym} 140 1430 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 1000 890 0 0 {name=p30 lab=upb}
C {lab_pin.sym} 1000 990 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 1110 890 0 0 {name=p32 lab=dn}
C {lab_pin.sym} 1110 990 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 1220 890 0 0 {name=p34 lab=dn_late}
C {lab_pin.sym} 1220 990 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 1330 890 0 0 {name=p36 lab=up_late_b}
C {lab_pin.sym} 1330 990 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 1440 890 0 0 {name=p38 lab=vctrl}
C {lab_pin.sym} 1440 990 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 1550 890 0 0 {name=p40 lab=up}
C {lab_pin.sym} 1550 990 0 0 {name=p41 lab=vss}
C {iopin.sym} -420 1520 0 0 {name=p42 lab=vdd}
N -420 1520 -360 1520 {}
C {lab_pin.sym} -360 1520 0 1 {name=p43 lab=vdd}
C {iopin.sym} -420 1580 0 0 {name=p44 lab=vss}
N -420 1580 -360 1580 {}
C {lab_pin.sym} -360 1580 0 1 {name=p45 lab=vss}
N 780 700 780 720 {}
C {lab_pin.sym} 780 720 1 0 {name=p46 lab=band3}
N 820 700 820 720 {}
C {lab_pin.sym} 820 720 1 0 {name=p47 lab=band3_b}
N 780 1460 780 1480 {}
C {lab_pin.sym} 780 1480 1 0 {name=p48 lab=band3}
N 820 1460 820 1480 {}
C {lab_pin.sym} 820 1480 1 0 {name=p49 lab=band3_b}
T {LEG ENABLE} 1100 -100 0 0 0.55 0.55 {layer=4}
T {band[3] from the ring's band bus, static while locked} 1100 -40 0 0 0.3 0.3 {}
C {ipin.sym} 1100 160 0 0 {name=p50 lab=band3}
N 1100 160 1260 160 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP_enable L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MN_enable L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1280 100 1260 100 {}
N 1260 100 1260 160 {}
N 1260 160 1260 220 {}
N 1260 220 1280 220 {}
N 1320 130 1320 160 {}
N 1320 160 1320 190 {}
N 1320 160 1420 160 {}
C {lab_wire.sym} 1400 160 0 0 {name=l6 sig_type=std_logic lab=band3_b}
N 1320 70 1320 50 {}
N 1320 100 1340 100 {}
N 1340 100 1340 50 {}
N 1320 50 1340 50 {}
C {lab_pin.sym} 1340 50 0 1 {name=p51 lab=vdd}
N 1320 250 1320 270 {}
N 1320 220 1340 220 {}
N 1340 220 1340 270 {}
N 1320 270 1340 270 {}
C {lab_pin.sym} 1340 270 0 1 {name=p52 lab=vss}
T {0.42 / 0.15 µm: static, drives only the four enable gates} 1180 290 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1660 890 0 0 {name=p53 lab=band3}
C {lab_pin.sym} 1660 990 0 0 {name=p54 lab=vss}
C {lab_pin.sym} 1770 890 0 0 {name=p55 lab=band3_b}
C {lab_pin.sym} 1770 990 0 0 {name=p56 lab=vss}
C {title.sym} -420 1780 0 0 {name=l0 author="tile_pll"}
