v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vcp.sym} 0 0 0 0 {name=xvcp}
C {lab_pin.sym} -60 0 0 0 {name=l130 lab=upb}
C {lab_pin.sym} -60 20 0 0 {name=l131 lab=dn}
C {lab_pin.sym} 60 0 0 0 {name=l132 lab=vctrl}
C {lab_pin.sym} 60 20 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 60 40 0 0 {name=l134 lab=vss}
C {loop_filter.sym} 300 0 0 0 {name=xlf}
C {lab_pin.sym} 240 0 0 0 {name=l135 lab=preset}
C {lab_pin.sym} 240 20 0 0 {name=l136 lab=presetb}
C {lab_pin.sym} 240 40 0 0 {name=l137 lab=vpreset}
C {lab_pin.sym} 360 0 0 0 {name=l138 lab=vctrl}
C {lab_pin.sym} 360 20 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 360 40 0 0 {name=l140 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p141 lab=upb}
C {ipin.sym} -400 -380 0 0 {name=p142 lab=dn}
C {ipin.sym} -400 -360 0 0 {name=p143 lab=preset}
C {ipin.sym} -400 -340 0 0 {name=p144 lab=presetb}
C {iopin.sym} -400 -320 0 0 {name=p145 lab=vpreset}
C {iopin.sym} -400 -300 0 0 {name=p146 lab=vctrl}
C {iopin.sym} -400 -280 0 0 {name=p147 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p148 lab=vss}
