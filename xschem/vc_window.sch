v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_window: control window comparators} -1000 -900 0 0 1.0 1.0 {}
T {vc_low is high while vctrl is below VDD/3, vc_high while vctrl is above 2VDD/3. pll_ctrl's drift tracking reads both.} -1000 -820 0 0 0.4 0.4 {}
T {Both comparators decide on the falling edge of clk (ref_clk, 50 MHz) and hold for a period. 1.8 V, 30 µA at tt, half of it in the ladder.} -1000 -790 0 0 0.4 0.4 {}
C {ipin.sym} -1000 640 0 0 {name=p1 lab=clk}
C {iopin.sym} -1000 0 0 0 {name=p2 lab=vctrl}
C {opin.sym} 1000 200 0 0 {name=p3 lab=vc_low}
C {opin.sym} 1000 -400 0 0 {name=p4 lab=vc_high}
C {iopin.sym} -1000 -620 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1000 -580 0 0 {name=p6 lab=vss}
L 4 -960 -700 -120 -700 {dash=8}
L 4 -120 -700 -120 520 {dash=8}
L 4 -120 520 -960 520 {dash=8}
L 4 -960 520 -960 -700 {dash=8}
T {Ladder and isolation} -945 -690 0 0 0.8 0.8 {}
N -1000 0 -900 0 {lab=}
N -900 -380 -900 0 {lab=}
N -900 0 -900 380 {lab=}
N -900 -380 -530 -380 {lab=}
N -900 380 -530 380 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 -380 1 0 {name=R_iso_high
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.35 x 200 µm, 200 kΩ: kick-back filter} -560 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 380 1 0 {name=R_iso_low
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.35 x 200 µm, 200 kΩ: kick-back filter} -560 410 0 0 0.25 0.25 {}
C {lab_pin.sym} -500 -400 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 360 0 1 {name=l2 sig_type=std_logic lab=vss}
N -470 -380 -350 -380 {lab=}
N -350 -380 100 -380 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 -410 0 0 {name=C_iso_high model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
T {22.5 µm MIM, 1 pF: 200 ns with 200 kΩ} -370 -425 0 1 0.25 0.25 {}
C {lab_pin.sym} -350 -440 0 1 {name=l3 sig_type=std_logic lab=vss}
N -470 380 -350 380 {lab=}
N -350 380 100 380 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 410 0 0 {name=C_iso_low model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
T {22.5 µm MIM, 1 pF: 200 ns with 200 kΩ} -370 395 0 1 0.25 0.25 {}
C {lab_pin.sym} -350 440 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} -150 -380 0 0 {name=l5 sig_type=std_logic lab=in_high}
C {lab_wire.sym} -150 380 0 0 {name=l6 sig_type=std_logic lab=in_low}
C {sky130_fd_pr/res_high_po_0p69.sym} -750 -120 0 0 {name=R_top
L=85
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {0.69 x 85 µm, 41 kΩ: 15 µA in the ladder} -630 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -750 0 0 0 {name=R_mid
L=85
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {same unit: taps at the thirds} -630 -15 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -750 120 0 0 {name=R_bot
L=85
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {same unit} -630 105 0 0 0.25 0.25 {}
C {lab_pin.sym} -750 -150 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -750 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -770 -120 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -770 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -770 120 0 0 {name=l11 sig_type=std_logic lab=vss}
N -750 -90 -750 -60 {lab=}
N -750 -60 -750 -30 {lab=}
N -750 30 -750 60 {lab=}
N -750 60 -750 90 {lab=}
N -750 -60 -650 -60 {lab=}
N -650 -60 -650 -300 {lab=}
N -650 -300 -530 -300 {lab=}
N -750 60 -650 60 {lab=}
N -650 60 -650 300 {lab=}
N -650 300 -530 300 {lab=}
C {lab_wire.sym} -700 -60 0 0 {name=l12 sig_type=std_logic lab=tap_high}
C {lab_wire.sym} -700 60 0 0 {name=l13 sig_type=std_logic lab=tap_low}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 -300 1 0 {name=R_ref_high
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {replica of R_iso: kick-back stays common-mode} -560 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 300 1 0 {name=R_ref_low
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {replica of R_iso: kick-back stays common-mode} -560 240 0 0 0.25 0.25 {}
C {lab_pin.sym} -500 -320 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 280 0 1 {name=l15 sig_type=std_logic lab=vss}
N -470 -300 -250 -300 {lab=}
N -250 -300 100 -300 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -270 0 0 {name=C_ref_high model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
T {replica of C_iso} -235 -215 0 0 0.25 0.25 {}
C {lab_pin.sym} -250 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
N -470 300 -250 300 {lab=}
N -250 300 100 300 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 270 0 0 {name=C_ref_low model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
T {replica of C_iso} -235 200 0 0 0.25 0.25 {}
C {lab_pin.sym} -250 240 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} -150 -300 0 0 {name=l18 sig_type=std_logic lab=ref_high}
C {lab_wire.sym} -150 300 0 0 {name=l19 sig_type=std_logic lab=ref_low}
L 4 -80 -700 360 -700 {dash=8}
L 4 360 -700 360 520 {dash=8}
L 4 360 520 -80 520 {dash=8}
L 4 -80 520 -80 -700 {dash=8}
T {Comparators} -65 -690 0 0 0.8 0.8 {}
C {strongarm_n.sym} 200 -300 0 0 {name=xhigh}
T {NMOS pair at 2VDD/3} 120 -150 0 0 0.25 0.25 {}
C {strongarm_p.sym} 200 300 0 0 {name=xlow}
T {PMOS pair: resolves at VDD/3 at ss} -60 455 0 0 0.25 0.25 {}
C {lab_pin.sym} 100 -220 0 0 {name=l20 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 100 220 0 0 {name=l21 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 200 -440 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -160 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 440 0 1 {name=l25 sig_type=std_logic lab=vss}
L 4 380 -700 960 -700 {dash=8}
L 4 960 -700 960 520 {dash=8}
L 4 960 520 380 520 {dash=8}
L 4 380 520 380 -700 {dash=8}
T {Decision latches} 395 -690 0 0 0.8 0.8 {}
N 300 -380 340 -380 {lab=}
N 340 -380 340 -420 {lab=}
N 340 -420 400 -420 {lab=}
N 300 -300 340 -300 {lab=}
N 340 -300 340 -180 {lab=}
N 340 -180 400 -180 {lab=}
C {lab_wire.sym} 320 -380 0 0 {name=l26 sig_type=std_logic lab=high_out_a}
C {lab_wire.sym} 320 -300 0 0 {name=l27 sig_type=std_logic lab=high_out_b}
C {window_inv.sym} 440 -420 0 0 {name=xset_high wp=0.42 wn=1}
T {low threshold: ignores the precharge dip} 400 -510 0 0 0.25 0.25 {}
C {window_inv.sym} 440 -180 0 0 {name=xreset_high wp=0.42 wn=1}
T {same as xset_high} 400 -120 0 0 0.25 0.25 {}
C {window_nor2.sym} 640 -400 0 0 {name=xnor_high_qb}
C {window_nor2.sym} 640 -200 0 0 {name=xnor_high_q}
T {NOR latch: holds the decision for a period} 560 -520 0 0 0.25 0.25 {}
T {near-minimum gates: light load} 560 -500 0 0 0.25 0.25 {}
N 480 -420 580 -420 {lab=}
N 480 -180 580 -180 {lab=}
C {lab_wire.sym} 530 -420 0 0 {name=l28 sig_type=std_logic lab=high_set}
C {lab_wire.sym} 530 -180 0 0 {name=l29 sig_type=std_logic lab=high_reset}
N 700 -400 740 -400 {lab=}
N 740 -400 740 -340 {lab=}
N 740 -340 540 -260 {lab=}
N 540 -260 540 -220 {lab=}
N 540 -220 580 -220 {lab=}
N 700 -200 740 -200 {lab=}
N 740 -200 740 -260 {lab=}
N 740 -260 540 -340 {lab=}
N 540 -340 540 -380 {lab=}
N 540 -380 580 -380 {lab=}
C {lab_wire.sym} 720 -200 0 0 {name=l30 sig_type=std_logic lab=high_q}
N 740 -400 800 -400 {lab=}
C {lab_wire.sym} 770 -400 0 0 {name=l31 sig_type=std_logic lab=high_qb}
C {window_inv.sym} 840 -400 0 0 {name=xout_high wp=1 wn=0.5}
T {drives pll_ctrl and its wire} 800 -480 0 0 0.25 0.25 {}
N 880 -400 1000 -400 {lab=}
N 300 300 340 300 {lab=}
N 340 300 340 180 {lab=}
N 340 180 400 180 {lab=}
N 300 380 340 380 {lab=}
N 340 380 340 420 {lab=}
N 340 420 400 420 {lab=}
C {lab_wire.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=low_out_b}
C {lab_wire.sym} 320 380 0 0 {name=l33 sig_type=std_logic lab=low_out_a}
C {window_inv.sym} 440 180 0 0 {name=xreset_low wp=1.5 wn=0.42}
T {high threshold: ignores the common-mode rise} 390 90 0 0 0.25 0.25 {}
C {window_inv.sym} 440 420 0 0 {name=xset_low wp=1.5 wn=0.42}
T {same as xreset_low} 400 470 0 0 0.25 0.25 {}
C {window_nand2.sym} 640 200 0 0 {name=xnand_low_qb}
C {window_nand2.sym} 640 400 0 0 {name=xnand_low_q}
T {NAND latch: holds the decision for a period} 560 480 0 0 0.25 0.25 {}
T {near-minimum gates: light load} 560 500 0 0 0.25 0.25 {}
N 480 180 580 180 {lab=}
N 480 420 580 420 {lab=}
C {lab_wire.sym} 530 180 0 0 {name=l34 sig_type=std_logic lab=low_reset_b}
C {lab_wire.sym} 530 420 0 0 {name=l35 sig_type=std_logic lab=low_set_b}
N 700 200 740 200 {lab=}
N 740 200 740 260 {lab=}
N 740 260 540 340 {lab=}
N 540 340 540 380 {lab=}
N 540 380 580 380 {lab=}
N 700 400 740 400 {lab=}
N 740 400 740 340 {lab=}
N 740 340 540 260 {lab=}
N 540 260 540 220 {lab=}
N 540 220 580 220 {lab=}
C {lab_wire.sym} 720 400 0 0 {name=l36 sig_type=std_logic lab=low_q}
N 740 200 800 200 {lab=}
C {lab_wire.sym} 770 200 0 0 {name=l37 sig_type=std_logic lab=low_qb}
C {window_inv.sym} 840 200 0 0 {name=xout_low wp=1 wn=0.5}
T {drives pll_ctrl and its wire} 800 120 0 0 0.25 0.25 {}
N 880 200 1000 200 {lab=}
C {lab_pin.sym} 440 -460 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -380 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -140 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -450 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -250 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -150 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -440 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -360 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 380 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 460 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 150 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 250 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 350 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 160 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 240 0 1 {name=l57 sig_type=std_logic lab=vss}
L 4 -960 560 -120 560 {dash=8}
L 4 -120 560 -120 760 {dash=8}
L 4 -120 760 -960 760 {dash=8}
L 4 -960 760 -960 560 {dash=8}
T {Clock phases} -945 570 0 0 0.8 0.8 {}
N -1000 640 -700 640 {lab=}
C {window_inv.sym} -660 640 0 0 {name=xclkb wp=0.84 wn=0.42}
T {small load on ref_clk} -720 690 0 0 0.25 0.25 {}
N -620 640 -500 640 {lab=}
C {window_inv.sym} -460 640 0 0 {name=xclkd wp=0.84 wn=0.42}
T {PMOS comparator's clock} -520 690 0 0 0.25 0.25 {}
N -420 640 -300 640 {lab=}
C {lab_wire.sym} -560 640 0 0 {name=l58 sig_type=std_logic lab=clkb}
C {lab_wire.sym} -360 640 0 0 {name=l59 sig_type=std_logic lab=clkd}
T {clkb high and clkd low while ref_clk is low: both comparators evaluate in the second half of the period.} -940 730 0 0 0.25 0.25 {}
C {lab_pin.sym} -660 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 680 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 600 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 680 0 1 {name=l63 sig_type=std_logic lab=vss}
L 4 -80 560 960 560 {dash=8}
L 4 960 560 960 900 {dash=8}
L 4 960 900 -80 900 {dash=8}
L 4 -80 900 -80 560 {dash=8}
T {Wire load estimates} -65 570 0 0 0.8 0.8 {}
C {devices/capa.sym} -20 690 0 0 {name=C_in_high m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} -20 660 0 1 {name=l64 sig_type=std_logic lab=in_high}
C {lab_pin.sym} -20 720 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 690 0 0 {name=C_ref_high m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 660 0 1 {name=l66 sig_type=std_logic lab=ref_high}
C {lab_pin.sym} 120 720 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 690 0 0 {name=C_in_low m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 660 0 1 {name=l68 sig_type=std_logic lab=in_low}
C {lab_pin.sym} 260 720 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 690 0 0 {name=C_ref_low m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 660 0 1 {name=l70 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 400 720 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 540 690 0 0 {name=C_clkb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 540 660 0 1 {name=l72 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 720 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 690 0 0 {name=C_clkd m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 660 0 1 {name=l74 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 680 720 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 690 0 0 {name=C_high_out_a m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 820 660 0 1 {name=l76 sig_type=std_logic lab=high_out_a}
C {lab_pin.sym} 820 720 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} -20 840 0 0 {name=C_high_out_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -20 810 0 1 {name=l78 sig_type=std_logic lab=high_out_b}
C {lab_pin.sym} -20 870 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 840 0 0 {name=C_low_out_a m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 810 0 1 {name=l80 sig_type=std_logic lab=low_out_a}
C {lab_pin.sym} 120 870 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 840 0 0 {name=C_low_out_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 810 0 1 {name=l82 sig_type=std_logic lab=low_out_b}
C {lab_pin.sym} 260 870 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 840 0 0 {name=C_high_q m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 810 0 1 {name=l84 sig_type=std_logic lab=high_q}
C {lab_pin.sym} 400 870 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/capa.sym} 540 840 0 0 {name=C_high_qb m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 540 810 0 1 {name=l86 sig_type=std_logic lab=high_qb}
C {lab_pin.sym} 540 870 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 840 0 0 {name=C_low_q m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 810 0 1 {name=l88 sig_type=std_logic lab=low_q}
C {lab_pin.sym} 680 870 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 840 0 0 {name=C_low_qb m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 820 810 0 1 {name=l90 sig_type=std_logic lab=low_qb}
C {lab_pin.sym} 820 870 0 1 {name=l91 sig_type=std_logic lab=vss}
T {3 fF on the long input and reference routes, 5 fF on each clock phase, 1 to 2 fF on latch nets} -60 860 0 0 0.25 0.25 {}
L 4 260 940 960 940 {}
L 4 960 940 960 1060 {}
L 4 960 1060 260 1060 {}
L 4 260 1060 260 940 {}
L 4 260 1000 960 1000 {}
L 4 680 1000 680 1060 {}
T {vc_window} 275 948 0 0 0.8 0.8 {}
T {tile clock generator, SKY130} 275 1010 0 0 0.4 0.4 {}
T {window comparators} 695 1010 0 0 0.4 0.4 {}
