* bias_beta: start-up after a supply ramp, settled reference, preset charge, temperature sweep
.include $ROOT/spice/bench_parts.spice
.options method=trap

* supply ramp, then enable
Vdd vdd 0 DC {vdd} PWL(0 0 100n {vdd})
Vload vdd_load 0 DC {vdd} PWL(0 0 100n {vdd})
Vss vss 0 0
Venable enable_in 0 DC {vdd} PWL(0 0 200n 0 210n {vdd})
Xenable enable_in enable vdd_load vss bench_logic

Xdut enable nbias vpreset vdd vss bias_beta

* the ring's gates on nbias (fixed share W = 3, two pair tails W = 5.5, all L = 1), and a W = 2 copy through the probe
Vring ring 0 DC {vdd/2}
Vprobe ring probe 0
Xmirror probe nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed ring nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail_a ring nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xtail_b ring nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Cwire nbias vss 5f

* preset path: pump_filter itself, pump idle, both preset gates closing at 1.5 us with vctrl and C1 at 0 V.
* The drivers, pump and loads run from vdd_load, so that vdd carries bias_beta's current alone.
Vpreset preset_in 0 DC 0 PWL(0 0 1.5u 0 1.51u {vdd})
Xpreset preset_in preset vdd_load vss bench_logic
Xpresetb preset presetb vdd_load vss bench_logic_inverter
Vidle_up idle_up 0 {vdd}
Vidle_dn idle_dn 0 0
Xupb idle_up upb vdd_load vss bench_driver
Xdn idle_dn dn vdd_load vss bench_driver
Xband3 idle_dn band3 vdd_load vss bench_logic
Xpump upb dn preset presetb vpreset vctrl band3 vdd_load vss pump_filter
Cvpreset vpreset vss 5f

* vctrl's loads: vc_window with ref_clk held low, and ring_vco's three V-to-I gates with drains on the ring's supply
Xwindow_clock idle_dn window_clock vdd_load vss bench_logic
Xwindow window_clock vctrl vc_low vc_high vdd_load vss vc_window
Xbranch_a ring vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=13.2 nf=1 ad=3.828 as=3.828 pd=26.98 ps=26.98
Xbranch_b ring vctrl vss vss sky130_fd_pr__nfet_01v8 L=2 W=26 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
Xpair_a ring vctrl vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
Cvctrl vctrl vss 8f

* load step for the source resistance, off in the transient
Iload vpreset vss 0

.subckt bench_logic_inverter in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.control
set noaskquit
tran 0.5n 10u 0 0.5n uic

* disabled
meas tran disabled_supply avg i(vdd) from=150n to=195n
meas tran nbias_disabled find v(nbias) at=195n
let disabled_supply_na = -disabled_supply * 1e9
print disabled_supply_na

* settled reference
meas tran iref avg i(vprobe) from=1.3u to=1.45u
meas tran nbias_v avg v(nbias) from=1.3u to=1.45u
meas tran vpreset_v avg v(vpreset) from=1.3u to=1.45u
meas tran supply avg i(vdd) from=1.3u to=1.45u
meas tran startup_gate avg v(xdut.sn) from=1.3u to=1.45u
let iref_ua = iref * 1e6
let supply_ua = -supply * 1e6
let supply_uw = supply_ua * v(vdd)[length(v(vdd)) - 1]
print iref_ua nbias_v vpreset_v supply_ua supply_uw

* settle time, 2 mV on nbias being about 1% of the mirrored current
meas tran enable_t when v(enable)={vdd/2} rise=1 td=150n
let outside = (abs(v(nbias) - nbias_v) gt 2e-3) * time
let nbias_settle_ns = (vecmax(outside) - enable_t) * 1e9
print nbias_settle_ns

* preset charge of vctrl and the C1 node from 0 V, each share of the move timed from preset rising to the
* last sample short of it
meas tran preset_t when v(preset)={vdd/2} rise=1 td=1u
meas tran vpreset_settled avg v(vpreset) from=9.8u to=10u
meas tran vctrl_end avg v(vctrl) from=9.8u to=10u
meas tran c1_end avg v(xpump.xlf.c1) from=9.8u to=10u
let vctrl_63pct_ns = (vecmax((v(vctrl) lt 0.632 * vctrl_end) * time) - preset_t) * 1e9
let vctrl_95pct_ns = (vecmax((v(vctrl) lt 0.95 * vctrl_end) * time) - preset_t) * 1e9
let vctrl_99pct_ns = (vecmax((v(vctrl) lt 0.99 * vctrl_end) * time) - preset_t) * 1e9
let c1_63pct_ns = (vecmax((v(xpump.xlf.c1) lt 0.632 * c1_end) * time) - preset_t) * 1e9
let c1_95pct_ns = (vecmax((v(xpump.xlf.c1) lt 0.95 * c1_end) * time) - preset_t) * 1e9
let c1_99pct_ns = (vecmax((v(xpump.xlf.c1) lt 0.99 * c1_end) * time) - preset_t) * 1e9
print vpreset_settled vctrl_63pct_ns vctrl_95pct_ns vctrl_99pct_ns c1_63pct_ns c1_95pct_ns c1_99pct_ns

* from the window comparators' low trip (VDD/3) to within 5 and 2 mV of the settled vctrl
let inside_t = vecmax((v(vctrl) lt {vdd/3}) * time)
let vctrl_inside_ns = (inside_t - preset_t) * 1e9
let vctrl_inside_5mv_ns = (vecmax((abs(v(vctrl) - vctrl_end) gt 5e-3) * time) - inside_t) * 1e9
let vctrl_inside_2mv_ns = (vecmax((abs(v(vctrl) - vctrl_end) gt 2e-3) * time) - inside_t) * 1e9
let vctrl_error_mv = (vctrl_end - vpreset_settled) * 1e3
let c1_error_mv = (c1_end - vpreset_settled) * 1e3
print vctrl_inside_ns vctrl_inside_5mv_ns vctrl_inside_2mv_ns vctrl_error_mv c1_error_mv

* source resistance of vpreset from a 10 uA load step
op
let vpreset_open = v(vpreset)
set vpreset_open = "$&vpreset_open"
alter iload dc=10u
op
let vpreset_rout_kohm = ($vpreset_open - v(vpreset)) / 10e-6 / 1e3
print vpreset_rout_kohm
alter iload dc=0

* the kit's p-well resistor reads temper in a behavioural expression, which a dc temp sweep does not
* update reliably, so each temperature gets its own operating point
option temp=-40
op
let iref_m40_ua = i(vprobe) * 1e6
print iref_m40_ua

option temp=0
op
let iref_0_ua = i(vprobe) * 1e6
print iref_0_ua

option temp=27
op
let iref_27_ua = i(vprobe) * 1e6
print iref_27_ua

option temp=85
op
let iref_85_ua = i(vprobe) * 1e6
print iref_85_ua

option temp=125
op
let iref_125_ua = i(vprobe) * 1e6
print iref_125_ua

rusage all
.endc
