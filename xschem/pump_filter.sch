v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump_filter: voltage-based charge pump and loop filter} -400 -420 0 0 0.8 0.8 {}
T {UP and DN pulses from the detector switch twelve 206 kΩ legs between the rails, half of them with DN late and} -400 -340 0 0 0.3 0.3 {}
T {half with UP late, into a filter of C2 9.6 pF, R2 1.875 kΩ and C1 196 pF. preset ties vctrl and the C1 node} -400 -310 0 0 0.3 0.3 {}
T {to vpreset (VDD/2). Gain about 85 µA at VDD/2 and 45 µA at VDD/3 and 2VDD/3, tt; no dead zone.} -400 -280 0 0 0.3 0.3 {}
T {band3 (band[3] of the ring) high holds two of the twelve legs off, so bands 8 to 15 run at 10/12 of that gain.} -400 -250 0 0 0.3 0.3 {}
T {PUMP} -200 -160 0 0 0.55 0.55 {layer=4}
C {vcp.sym} 0 0 0 0 {name=xvcp}
C {ipin.sym} -400 0 0 0 {name=p1 lab=upb}
N -400 0 -60 0 {}
C {ipin.sym} -400 20 0 0 {name=p2 lab=dn}
N -400 20 -60 20 {}
T {LOOP FILTER} 360 -160 0 0 0.55 0.55 {layer=4}
C {loop_filter.sym} 500 0 0 0 {name=xlf}
N 60 0 200 0 {}
N 200 0 200 -80 {}
N 200 -80 680 -80 {}
N 680 -80 680 0 {}
N 680 0 560 0 {}
C {lab_wire.sym} 400 -80 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {ipin.sym} -400 160 0 0 {name=p3 lab=preset}
N -400 160 360 160 {}
N 360 160 360 0 {}
N 360 0 440 0 {}
C {ipin.sym} -400 200 0 0 {name=p4 lab=presetb}
N -400 200 380 200 {}
N 380 200 380 20 {}
N 380 20 440 20 {}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vpreset}
N -400 240 400 240 {}
N 400 240 400 40 {}
N 400 40 440 40 {}
C {iopin.sym} 820 -80 0 1 {name=p6 lab=vctrl}
N 680 -80 820 -80 {}
C {ipin.sym} -400 40 0 0 {name=p9 lab=band3}
N -400 40 -60 40 {}
C {iopin.sym} -400 320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p8 lab=vss}
N -400 320 740 320 {}
N -400 360 760 360 {}
N 60 20 100 20 {}
N 100 20 100 320 {}
N 60 40 120 40 {}
N 120 40 120 360 {}
N 560 20 740 20 {}
N 740 20 740 320 {}
N 560 40 760 40 {}
N 760 40 760 360 {}
C {title.sym} -400 560 0 0 {name=l0 author="tile_pll"}
