* pump_filter preset: vctrl and the C1 node pulled from 0 V to the VDD/2 ladder

Vdd vdd 0 {vdd}

* detector idle
Vup upb_source 0 {vdd}
Vdn dn_source 0 0
Xup upb_source upb vdd 0 bench_driver
Xdn dn_source dn vdd 0 bench_driver

* preset held from the start, ladder at VDD/2 behind 3 kohm
Vpreset preset_source 0 {vdd}
Vpresetb presetb_source 0 0
Xpreset preset_source preset vdd 0 bench_logic
Xpresetb presetb_source presetb vdd 0 bench_logic
Vladder ladder 0 {vdd/2}
Rladder ladder vpreset 3k

* band3 low: all twelve legs
Vband3 band3_source 0 0
Xband3 band3_source band3 vdd 0 bench_logic

X1 upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter

.ic v(vctrl)=0 v(x1.xlf.c1)=0
.options method=trap
.tran 1n 3u 0 5n

.control
run
meas tran vsupply find v(vdd) at=10n
let target_1pct = 0.99 * vsupply / 2
let target_1mv = vsupply / 2 - 1m
meas tran settle_1pct_ns when v(vctrl)=$&target_1pct rise=1
meas tran settle_1mv_ns when v(vctrl)=$&target_1mv rise=1
meas tran c1_settle_1mv_ns when v(x1.xlf.c1)=$&target_1mv rise=1
meas tran vctrl_end find v(vctrl) at=3u
let settle_1pct_ns = settle_1pct_ns * 1e9
let settle_1mv_ns = settle_1mv_ns * 1e9
let c1_settle_1mv_ns = c1_settle_1mv_ns * 1e9
let error_end_mv = (vctrl_end - vsupply / 2) * 1e3
print settle_1pct_ns settle_1mv_ns c1_settle_1mv_ns error_end_mv
rusage
.endc
