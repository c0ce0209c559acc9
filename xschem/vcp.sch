v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vcp_leg.sym} 0 0 0 0 {name=xleg0}
C {lab_pin.sym} -60 0 0 0 {name=l64 lab=upb}
C {lab_pin.sym} -60 20 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 60 0 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 60 20 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 60 40 0 0 {name=l68 lab=vss}
C {vcp_leg.sym} 200 0 0 0 {name=xleg1}
C {lab_pin.sym} 140 0 0 0 {name=l69 lab=upb}
C {lab_pin.sym} 140 20 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 260 0 0 0 {name=l71 lab=vctrl}
C {lab_pin.sym} 260 20 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 260 40 0 0 {name=l73 lab=vss}
C {vcp_leg.sym} 400 0 0 0 {name=xleg2}
C {lab_pin.sym} 340 0 0 0 {name=l74 lab=upb}
C {lab_pin.sym} 340 20 0 0 {name=l75 lab=dn}
C {lab_pin.sym} 460 0 0 0 {name=l76 lab=vctrl}
C {lab_pin.sym} 460 20 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 460 40 0 0 {name=l78 lab=vss}
C {vcp_leg.sym} 600 0 0 0 {name=xleg3}
C {lab_pin.sym} 540 0 0 0 {name=l79 lab=upb}
C {lab_pin.sym} 540 20 0 0 {name=l80 lab=dn}
C {lab_pin.sym} 660 0 0 0 {name=l81 lab=vctrl}
C {lab_pin.sym} 660 20 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 660 40 0 0 {name=l83 lab=vss}
T {4 legs: R_P = 206k / 4} 0 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 0 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 -30 0 0 {name=l84 lab=upb}
C {lab_pin.sym} -200 30 0 0 {name=l85 lab=vss}
C {devices/capa.sym} -200 120 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 90 0 0 {name=l86 lab=dn}
C {lab_pin.sym} -200 150 0 0 {name=l87 lab=vss}
C {devices/capa.sym} -200 240 0 0 {name=C3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 210 0 0 {name=l88 lab=vctrl}
C {lab_pin.sym} -200 270 0 0 {name=l89 lab=vss}
T {wire estimates: switch gate lines and vctrl across the leg array} -260 -60 0 0 0.2 0.2 {}
C {ipin.sym} -500 -300 0 0 {name=p90 lab=upb}
C {ipin.sym} -500 -280 0 0 {name=p91 lab=dn}
C {iopin.sym} -500 -260 0 0 {name=p92 lab=vctrl}
C {iopin.sym} -500 -240 0 0 {name=p93 lab=vdd}
C {iopin.sym} -500 -220 0 0 {name=p94 lab=vss}
