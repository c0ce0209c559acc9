* pump_filter in the form of its extracted layout: flat, inner nets named x1_n, devices renumbered,
* with a few of each kind of device and the nets that the benches reach (written for the tests)
.subckt pump_filter upb dn preset presetb vpreset vctrl band3 vdd vss
X0 xvcp_xleg3_pd upb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 xvcp_xleg3_pd xvcp_dn_late vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 vctrl xvcp_xleg3_pd vss sky130_fd_pr__res_high_po_0p35 l=197
X3 xvcp_xleg4_pd upb xvcp_xleg4_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 xvcp_xleg4_upper xvcp_band3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
X5 xvcp_xleg4_pd dn xvcp_xleg4_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 xvcp_xleg4_lower band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 vctrl xvcp_xleg4_pd vss sky130_fd_pr__res_high_po_0p35 l=197
X8 xvcp_xleg9_pd xvcp_up_late_b xvcp_xleg9_upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 xvcp_xleg9_pd dn xvcp_xleg9_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 vctrl xvcp_xleg9_pd vss sky130_fd_pr__res_high_po_0p35 l=197
X11 vctrl vss sky130_fd_pr__cap_mim_m3_1 l=33 w=30 m=4
X12 xlf_c1 vctrl vss sky130_fd_pr__res_high_po_1p41 l=8.56
X13 xlf_c1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=88
X14 vctrl preset vpreset vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
C0 vctrl vss 12.4f
C1 xlf_c1 vss 3.1f
C2 xvcp_xleg3_pd vss 0.8f
.ends
