v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=band[3]}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=band[2]}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=band[1]}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=band[0]}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=nbias}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=enable}
C {opin.sym} -400 -260 0 0 {name=p8 lab=ring_out}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
T {V-to-I} -260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M1 L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 70 0 0 {name=p11 lab=vi_d}
C {lab_pin.sym} -180 130 0 0 {name=p12 lab=vi_s}
C {lab_pin.sym} -220 100 0 0 {name=p13 lab=enable}
C {lab_pin.sym} -180 100 0 0 {name=p14 lab=vss}
T {turns the V-to-I off} -160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 300 0 0 {name=M2 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 270 0 0 {name=p15 lab=vi_s}
C {lab_pin.sym} -180 330 0 0 {name=p16 lab=vss}
C {lab_pin.sym} -220 300 0 0 {name=p17 lab=vctrl}
C {lab_pin.sym} -180 300 0 0 {name=p18 lab=vss}
T {lvt: conducts from VDD/3} -160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=1 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=p19 lab=vi_s}
C {lab_pin.sym} 20 330 0 0 {name=p20 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=p21 lab=nbias}
C {lab_pin.sym} 20 300 0 0 {name=p22 lab=vss}
T {nbias share, L=1 mirror} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M4 L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -330 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} -180 -270 0 0 {name=p24 lab=vi_d}
C {lab_pin.sym} -220 -300 0 0 {name=p25 lab=vi_d}
C {lab_pin.sym} -180 -300 0 0 {name=p26 lab=vdd}
T {sets the 6x stage ratio} -160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5 L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=p28 lab=nstarve}
C {lab_pin.sym} -20 -300 0 0 {name=p29 lab=vi_d}
C {lab_pin.sym} 20 -300 0 0 {name=p30 lab=vdd}
T {copies Iref to nstarve} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -330 0 0 {name=p31 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=p32 lab=vi_d}
C {lab_pin.sym} 180 -300 0 0 {name=p33 lab=enable}
C {lab_pin.sym} 220 -300 0 0 {name=p34 lab=vdd}
T {off: no bias current} 240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M7 L=0.5 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=p35 lab=nstarve}
C {lab_pin.sym} 20 -70 0 0 {name=p36 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=p37 lab=nstarve}
C {lab_pin.sym} 20 -100 0 0 {name=p38 lab=vss}
T {long L: flicker} 40 -120 0 0 0.2 0.2 {}
C {capa.sym} 150 -100 0 0 {name=C1 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 -130 0 0 {name=p39 lab=vi_d}
C {lab_pin.sym} 150 -70 0 0 {name=p40 lab=vss}
C {capa.sym} 250 -100 0 0 {name=C2 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 250 -130 0 0 {name=p41 lab=nstarve}
C {lab_pin.sym} 250 -70 0 0 {name=p42 lab=vss}
C {capa.sym} 150 300 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 270 0 0 {name=p43 lab=vi_s}
C {lab_pin.sym} 150 330 0 0 {name=p44 lab=vss}
T {stage 1} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M8 L=0.15 W=48.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -330 0 0 {name=p45 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=p46 lab=s1_p}
C {lab_pin.sym} 380 -300 0 0 {name=p47 lab=vi_d}
C {lab_pin.sym} 420 -300 0 0 {name=p48 lab=vdd}
T {6x diode, narrow: little charge on s1_p} 440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M9 L=0.15 W=16.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 0 {name=p49 lab=s1_p}
C {lab_pin.sym} 420 -70 0 0 {name=p50 lab=s1}
C {lab_pin.sym} 380 -100 0 0 {name=p51 lab=s3}
C {lab_pin.sym} 420 -100 0 0 {name=p52 lab=vdd}
T {wide: band 0 linearity} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 0 {name=p53 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=p54 lab=s1}
C {lab_pin.sym} 580 -100 0 0 {name=p55 lab=enable}
C {lab_pin.sym} 620 -100 0 0 {name=p56 lab=vdd}
T {holds the stage high} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M11 L=0.15 W=16.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 0 {name=p57 lab=s1}
C {lab_pin.sym} 420 130 0 0 {name=p58 lab=s1_n1}
C {lab_pin.sym} 380 100 0 0 {name=p59 lab=s3}
C {lab_pin.sym} 420 100 0 0 {name=p60 lab=vss}
T {wide: the NMOS stack set band 0} 440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M12 L=0.15 W=32.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 0 {name=p61 lab=s1_n1}
C {lab_pin.sym} 420 330 0 0 {name=p62 lab=s1_n2}
C {lab_pin.sym} 380 300 0 0 {name=p63 lab=enable}
C {lab_pin.sym} 420 300 0 0 {name=p64 lab=vss}
T {wide: small drop} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M13 L=0.5 W=36.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 470 0 0 {name=p65 lab=s1_n2}
C {lab_pin.sym} 420 530 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=p67 lab=nstarve}
C {lab_pin.sym} 420 500 0 0 {name=p68 lab=vss}
T {6x diode, long L} 440 480 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 270 0 0 {name=p69 lab=s1_p}
C {lab_pin.sym} 600 330 0 0 {name=p70 lab=vss}
C {capa.sym} 700 300 0 0 {name=C5 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 270 0 0 {name=p71 lab=s1_n1}
C {lab_pin.sym} 700 330 0 0 {name=p72 lab=vss}
C {capa.sym} 800 300 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 270 0 0 {name=p73 lab=s1_n2}
C {lab_pin.sym} 800 330 0 0 {name=p74 lab=vss}
C {capa.sym} 900 300 0 0 {name=C7 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 270 0 0 {name=p75 lab=s1}
C {lab_pin.sym} 900 330 0 0 {name=p76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C8 model=cap_mim_m3_1 W=2.0 L=2.0 MF=3 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=p77 lab=s1}
C {lab_pin.sym} 300 830 0 0 {name=p78 lab=vss}
T {fixed: sets coarse range} 320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=C9 model=cap_mim_m3_1 W=2.0 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=p79 lab=s1}
C {lab_pin.sym} 500 830 0 0 {name=p80 lab=s1_c0}
T {1 unit, 2 x 2.5} 520 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 930 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 900 0 0 {name=p81 lab=s1_c0}
C {lab_pin.sym} 500 960 0 0 {name=p82 lab=vss}
C {lab_pin.sym} 460 930 0 0 {name=p83 lab=band[0]}
C {lab_pin.sym} 500 930 0 0 {name=p84 lab=vss}
T {W per unit: equal RC} 520 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 800 0 0 {name=C10 model=cap_mim_m3_1 W=2.0 L=2.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=p85 lab=s1}
C {lab_pin.sym} 680 830 0 0 {name=p86 lab=s1_c1}
T {2 units} 700 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 930 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 900 0 0 {name=p87 lab=s1_c1}
C {lab_pin.sym} 680 960 0 0 {name=p88 lab=vss}
C {lab_pin.sym} 640 930 0 0 {name=p89 lab=band[1]}
C {lab_pin.sym} 680 930 0 0 {name=p90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 800 0 0 {name=C11 model=cap_mim_m3_1 W=2.0 L=2.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=p91 lab=s1}
C {lab_pin.sym} 860 830 0 0 {name=p92 lab=s1_c2}
T {4 units} 880 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 930 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 900 0 0 {name=p93 lab=s1_c2}
C {lab_pin.sym} 860 960 0 0 {name=p94 lab=vss}
C {lab_pin.sym} 820 930 0 0 {name=p95 lab=band[2]}
C {lab_pin.sym} 860 930 0 0 {name=p96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 800 0 0 {name=C12 model=cap_mim_m3_1 W=2.0 L=2.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=p97 lab=s1}
C {lab_pin.sym} 1040 830 0 0 {name=p98 lab=s1_c3}
T {8 units} 1060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 930 0 0 {name=M17 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 900 0 0 {name=p99 lab=s1_c3}
C {lab_pin.sym} 1040 960 0 0 {name=p100 lab=vss}
C {lab_pin.sym} 1000 930 0 0 {name=p101 lab=band[3]}
C {lab_pin.sym} 1040 930 0 0 {name=p102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 420 1230 0 0 {name=p104 lab=ring_out}
C {lab_pin.sym} 380 1200 0 0 {name=p105 lab=s1}
C {lab_pin.sym} 420 1200 0 0 {name=p106 lab=vdd}
T {tap: drives ring_out} 440 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1370 0 0 {name=p107 lab=ring_out}
C {lab_pin.sym} 420 1430 0 0 {name=p108 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=p109 lab=s1}
C {lab_pin.sym} 420 1400 0 0 {name=p110 lab=vss}
T {stage 2} 1260 -460 0 0 0.2 0.2 {}
T {enable devices tied off, so the loads equal stage 1} 1260 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M20 L=0.15 W=48.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -330 0 0 {name=p111 lab=vdd}
C {lab_pin.sym} 1320 -270 0 0 {name=p112 lab=s2_p}
C {lab_pin.sym} 1280 -300 0 0 {name=p113 lab=vi_d}
C {lab_pin.sym} 1320 -300 0 0 {name=p114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M21 L=0.15 W=16.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -130 0 0 {name=p115 lab=s2_p}
C {lab_pin.sym} 1320 -70 0 0 {name=p116 lab=s2}
C {lab_pin.sym} 1280 -100 0 0 {name=p117 lab=s1}
C {lab_pin.sym} 1320 -100 0 0 {name=p118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -130 0 0 {name=p119 lab=vdd}
C {lab_pin.sym} 1520 -70 0 0 {name=p120 lab=s2}
C {lab_pin.sym} 1480 -100 0 0 {name=p121 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=p122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M23 L=0.15 W=16.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 70 0 0 {name=p123 lab=s2}
C {lab_pin.sym} 1320 130 0 0 {name=p124 lab=s2_n1}
C {lab_pin.sym} 1280 100 0 0 {name=p125 lab=s1}
C {lab_pin.sym} 1320 100 0 0 {name=p126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M24 L=0.15 W=32.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 270 0 0 {name=p127 lab=s2_n1}
C {lab_pin.sym} 1320 330 0 0 {name=p128 lab=s2_n2}
C {lab_pin.sym} 1280 300 0 0 {name=p129 lab=vdd}
C {lab_pin.sym} 1320 300 0 0 {name=p130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M25 L=0.5 W=36.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 470 0 0 {name=p131 lab=s2_n2}
C {lab_pin.sym} 1320 530 0 0 {name=p132 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=p133 lab=nstarve}
C {lab_pin.sym} 1320 500 0 0 {name=p134 lab=vss}
C {capa.sym} 1500 300 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 270 0 0 {name=p135 lab=s2_p}
C {lab_pin.sym} 1500 330 0 0 {name=p136 lab=vss}
C {capa.sym} 1600 300 0 0 {name=C14 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 270 0 0 {name=p137 lab=s2_n1}
C {lab_pin.sym} 1600 330 0 0 {name=p138 lab=vss}
C {capa.sym} 1700 300 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 270 0 0 {name=p139 lab=s2_n2}
C {lab_pin.sym} 1700 330 0 0 {name=p140 lab=vss}
C {capa.sym} 1800 300 0 0 {name=C16 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 270 0 0 {name=p141 lab=s2}
C {lab_pin.sym} 1800 330 0 0 {name=p142 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C17 model=cap_mim_m3_1 W=2.0 L=2.0 MF=3 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=p143 lab=s2}
C {lab_pin.sym} 1200 830 0 0 {name=p144 lab=vss}
T {fixed: sets coarse range} 1220 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=C18 model=cap_mim_m3_1 W=2.0 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=p145 lab=s2}
C {lab_pin.sym} 1400 830 0 0 {name=p146 lab=s2_c0}
T {1 unit} 1420 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 930 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 900 0 0 {name=p147 lab=s2_c0}
C {lab_pin.sym} 1400 960 0 0 {name=p148 lab=vss}
C {lab_pin.sym} 1360 930 0 0 {name=p149 lab=band[0]}
C {lab_pin.sym} 1400 930 0 0 {name=p150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 800 0 0 {name=C19 model=cap_mim_m3_1 W=2.0 L=2.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=p151 lab=s2}
C {lab_pin.sym} 1580 830 0 0 {name=p152 lab=s2_c1}
T {2 units} 1600 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 930 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 900 0 0 {name=p153 lab=s2_c1}
C {lab_pin.sym} 1580 960 0 0 {name=p154 lab=vss}
C {lab_pin.sym} 1540 930 0 0 {name=p155 lab=band[1]}
C {lab_pin.sym} 1580 930 0 0 {name=p156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 800 0 0 {name=C20 model=cap_mim_m3_1 W=2.0 L=2.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1760 770 0 0 {name=p157 lab=s2}
C {lab_pin.sym} 1760 830 0 0 {name=p158 lab=s2_c2}
T {4 units} 1780 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 930 0 0 {name=M28 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 900 0 0 {name=p159 lab=s2_c2}
C {lab_pin.sym} 1760 960 0 0 {name=p160 lab=vss}
C {lab_pin.sym} 1720 930 0 0 {name=p161 lab=band[2]}
C {lab_pin.sym} 1760 930 0 0 {name=p162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 800 0 0 {name=C21 model=cap_mim_m3_1 W=2.0 L=2.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 1940 770 0 0 {name=p163 lab=s2}
C {lab_pin.sym} 1940 830 0 0 {name=p164 lab=s2_c3}
T {8 units} 1960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 930 0 0 {name=M29 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 900 0 0 {name=p165 lab=s2_c3}
C {lab_pin.sym} 1940 960 0 0 {name=p166 lab=vss}
C {lab_pin.sym} 1900 930 0 0 {name=p167 lab=band[3]}
C {lab_pin.sym} 1940 930 0 0 {name=p168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M30 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1170 0 0 {name=p169 lab=vdd}
C {lab_pin.sym} 1320 1230 0 0 {name=p170 lab=s2_tap}
C {lab_pin.sym} 1280 1200 0 0 {name=p171 lab=s2}
C {lab_pin.sym} 1320 1200 0 0 {name=p172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1370 0 0 {name=p173 lab=s2_tap}
C {lab_pin.sym} 1320 1430 0 0 {name=p174 lab=vss}
C {lab_pin.sym} 1280 1400 0 0 {name=p175 lab=s2}
C {lab_pin.sym} 1320 1400 0 0 {name=p176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M32 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1170 0 0 {name=p177 lab=vdd}
C {lab_pin.sym} 1620 1230 0 0 {name=p178 lab=s2_load}
C {lab_pin.sym} 1580 1200 0 0 {name=p179 lab=s2_tap}
C {lab_pin.sym} 1620 1200 0 0 {name=p180 lab=vdd}
T {clock_buffer input copy} 1640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M33 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1370 0 0 {name=p181 lab=s2_load}
C {lab_pin.sym} 1620 1430 0 0 {name=p182 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=p183 lab=s2_tap}
C {lab_pin.sym} 1620 1400 0 0 {name=p184 lab=vss}
C {capa.sym} 1800 1300 0 0 {name=C22 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1270 0 0 {name=p185 lab=s2_tap}
C {lab_pin.sym} 1800 1330 0 0 {name=p186 lab=vss}
C {capa.sym} 1900 1300 0 0 {name=C23 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1270 0 0 {name=p187 lab=s2_load}
C {lab_pin.sym} 1900 1330 0 0 {name=p188 lab=vss}
T {stage 3} 2160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=M34 L=0.15 W=48.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -330 0 0 {name=p189 lab=vdd}
C {lab_pin.sym} 2220 -270 0 0 {name=p190 lab=s3_p}
C {lab_pin.sym} 2180 -300 0 0 {name=p191 lab=vi_d}
C {lab_pin.sym} 2220 -300 0 0 {name=p192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M35 L=0.15 W=16.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -130 0 0 {name=p193 lab=s3_p}
C {lab_pin.sym} 2220 -70 0 0 {name=p194 lab=s3}
C {lab_pin.sym} 2180 -100 0 0 {name=p195 lab=s2}
C {lab_pin.sym} 2220 -100 0 0 {name=p196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -130 0 0 {name=p197 lab=vdd}
C {lab_pin.sym} 2420 -70 0 0 {name=p198 lab=s3}
C {lab_pin.sym} 2380 -100 0 0 {name=p199 lab=vdd}
C {lab_pin.sym} 2420 -100 0 0 {name=p200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M37 L=0.15 W=16.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 70 0 0 {name=p201 lab=s3}
C {lab_pin.sym} 2220 130 0 0 {name=p202 lab=s3_n1}
C {lab_pin.sym} 2180 100 0 0 {name=p203 lab=s2}
C {lab_pin.sym} 2220 100 0 0 {name=p204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M38 L=0.15 W=32.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 270 0 0 {name=p205 lab=s3_n1}
C {lab_pin.sym} 2220 330 0 0 {name=p206 lab=s3_n2}
C {lab_pin.sym} 2180 300 0 0 {name=p207 lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=p208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=M39 L=0.5 W=36.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 470 0 0 {name=p209 lab=s3_n2}
C {lab_pin.sym} 2220 530 0 0 {name=p210 lab=vss}
C {lab_pin.sym} 2180 500 0 0 {name=p211 lab=nstarve}
C {lab_pin.sym} 2220 500 0 0 {name=p212 lab=vss}
C {capa.sym} 2400 300 0 0 {name=C24 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 270 0 0 {name=p213 lab=s3_p}
C {lab_pin.sym} 2400 330 0 0 {name=p214 lab=vss}
C {capa.sym} 2500 300 0 0 {name=C25 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 270 0 0 {name=p215 lab=s3_n1}
C {lab_pin.sym} 2500 330 0 0 {name=p216 lab=vss}
C {capa.sym} 2600 300 0 0 {name=C26 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 270 0 0 {name=p217 lab=s3_n2}
C {lab_pin.sym} 2600 330 0 0 {name=p218 lab=vss}
C {capa.sym} 2700 300 0 0 {name=C27 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 270 0 0 {name=p219 lab=s3}
C {lab_pin.sym} 2700 330 0 0 {name=p220 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=C28 model=cap_mim_m3_1 W=2.0 L=2.0 MF=3 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=p221 lab=s3}
C {lab_pin.sym} 2100 830 0 0 {name=p222 lab=vss}
T {fixed: sets coarse range} 2120 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 800 0 0 {name=C29 model=cap_mim_m3_1 W=2.0 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 0 {name=p223 lab=s3}
C {lab_pin.sym} 2300 830 0 0 {name=p224 lab=s3_c0}
T {1 unit} 2320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 930 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 900 0 0 {name=p225 lab=s3_c0}
C {lab_pin.sym} 2300 960 0 0 {name=p226 lab=vss}
C {lab_pin.sym} 2260 930 0 0 {name=p227 lab=band[0]}
C {lab_pin.sym} 2300 930 0 0 {name=p228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 800 0 0 {name=C30 model=cap_mim_m3_1 W=2.0 L=2.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2480 770 0 0 {name=p229 lab=s3}
C {lab_pin.sym} 2480 830 0 0 {name=p230 lab=s3_c1}
T {2 units} 2500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 930 0 0 {name=M41 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 900 0 0 {name=p231 lab=s3_c1}
C {lab_pin.sym} 2480 960 0 0 {name=p232 lab=vss}
C {lab_pin.sym} 2440 930 0 0 {name=p233 lab=band[1]}
C {lab_pin.sym} 2480 930 0 0 {name=p234 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 800 0 0 {name=C31 model=cap_mim_m3_1 W=2.0 L=2.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2660 770 0 0 {name=p235 lab=s3}
C {lab_pin.sym} 2660 830 0 0 {name=p236 lab=s3_c2}
T {4 units} 2680 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 930 0 0 {name=M42 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 900 0 0 {name=p237 lab=s3_c2}
C {lab_pin.sym} 2660 960 0 0 {name=p238 lab=vss}
C {lab_pin.sym} 2620 930 0 0 {name=p239 lab=band[2]}
C {lab_pin.sym} 2660 930 0 0 {name=p240 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 800 0 0 {name=C32 model=cap_mim_m3_1 W=2.0 L=2.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 2840 770 0 0 {name=p241 lab=s3}
C {lab_pin.sym} 2840 830 0 0 {name=p242 lab=s3_c3}
T {8 units} 2860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 930 0 0 {name=M43 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 900 0 0 {name=p243 lab=s3_c3}
C {lab_pin.sym} 2840 960 0 0 {name=p244 lab=vss}
C {lab_pin.sym} 2800 930 0 0 {name=p245 lab=band[3]}
C {lab_pin.sym} 2840 930 0 0 {name=p246 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=M44 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1170 0 0 {name=p247 lab=vdd}
C {lab_pin.sym} 2220 1230 0 0 {name=p248 lab=s3_tap}
C {lab_pin.sym} 2180 1200 0 0 {name=p249 lab=s3}
C {lab_pin.sym} 2220 1200 0 0 {name=p250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=M45 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1370 0 0 {name=p251 lab=s3_tap}
C {lab_pin.sym} 2220 1430 0 0 {name=p252 lab=vss}
C {lab_pin.sym} 2180 1400 0 0 {name=p253 lab=s3}
C {lab_pin.sym} 2220 1400 0 0 {name=p254 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=M46 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 1170 0 0 {name=p255 lab=vdd}
C {lab_pin.sym} 2520 1230 0 0 {name=p256 lab=s3_load}
C {lab_pin.sym} 2480 1200 0 0 {name=p257 lab=s3_tap}
C {lab_pin.sym} 2520 1200 0 0 {name=p258 lab=vdd}
T {clock_buffer input copy} 2540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=M47 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 1370 0 0 {name=p259 lab=s3_load}
C {lab_pin.sym} 2520 1430 0 0 {name=p260 lab=vss}
C {lab_pin.sym} 2480 1400 0 0 {name=p261 lab=s3_tap}
C {lab_pin.sym} 2520 1400 0 0 {name=p262 lab=vss}
C {capa.sym} 2700 1300 0 0 {name=C33 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 1270 0 0 {name=p263 lab=s3_tap}
C {lab_pin.sym} 2700 1330 0 0 {name=p264 lab=vss}
C {capa.sym} 2800 1300 0 0 {name=C34 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 1270 0 0 {name=p265 lab=s3_load}
C {lab_pin.sym} 2800 1330 0 0 {name=p266 lab=vss}
T {plain C are wire-load estimates} -400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=M48 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1170 0 0 {name=p300 lab=vdd}
C {lab_pin.sym} 1920 1230 0 0 {name=p301 lab=s2_load2}
C {lab_pin.sym} 1880 1200 0 0 {name=p302 lab=s2_tap}
C {lab_pin.sym} 1920 1200 0 0 {name=p303 lab=vdd}
T {div2_tspc clock input copy} 1940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1400 0 0 {name=M49 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1370 0 0 {name=p304 lab=s2_load2}
C {lab_pin.sym} 1920 1430 0 0 {name=p305 lab=vss}
C {lab_pin.sym} 1880 1400 0 0 {name=p306 lab=s2_tap}
C {lab_pin.sym} 1920 1400 0 0 {name=p307 lab=vss}
C {capa.sym} 2100 1300 0 0 {name=C35 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1270 0 0 {name=p308 lab=s2_load2}
C {lab_pin.sym} 2100 1330 0 0 {name=p309 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=M50 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1170 0 0 {name=p310 lab=vdd}
C {lab_pin.sym} 2820 1230 0 0 {name=p311 lab=s3_load2}
C {lab_pin.sym} 2780 1200 0 0 {name=p312 lab=s3_tap}
C {lab_pin.sym} 2820 1200 0 0 {name=p313 lab=vdd}
T {div2_tspc clock input copy} 2840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=M51 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1370 0 0 {name=p314 lab=s3_load2}
C {lab_pin.sym} 2820 1430 0 0 {name=p315 lab=vss}
C {lab_pin.sym} 2780 1400 0 0 {name=p316 lab=s3_tap}
C {lab_pin.sym} 2820 1400 0 0 {name=p317 lab=vss}
C {capa.sym} 3000 1300 0 0 {name=C36 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 1270 0 0 {name=p318 lab=s3_load2}
C {lab_pin.sym} 3000 1330 0 0 {name=p319 lab=vss}
