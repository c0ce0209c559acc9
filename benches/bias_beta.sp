* bias_beta: start-up after a supply ramp, settled reference, preset charge, temperature sweep
.options method=trap

* supply ramp, then enable
Vdd vdd 0 DC {vdd} PWL(0 0 100n {vdd})
Vss vss 0 0
Venable enable_in 0 DC {vdd} PWL(0 0 200n 0 210n {vdd})
Xenable enable_in enable vdd vss bench_logic

Xdut enable nbias vpreset vdd vss bias_beta

* the ring's gates on nbias (fixed share W = 3, two pair tails W = 5.5, all L = 1), and a W = 2 copy through the probe
Vring ring 0 DC {vdd/2}
Vprobe ring probe 0
Xmirror probe nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfixed ring nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail_a ring nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xtail_b ring nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
Cwire nbias vss 5f

* preset path: transmission gate into the loop filter's 84 pF, starting from vss
Vpreset preset_in 0 DC 0 PWL(0 0 1.5u 0 1.51u {vdd})
Xpreset preset_in preset vdd vss bench_logic
Xpresetb preset presetb vdd vss bench_logic_inverter
Xgaten vpreset preset vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xgatep vpreset presetb vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xfilter1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=145 L=145 MF=1 m=1
Xfilter2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=145 L=145 MF=1 m=1
Cvpreset vpreset vss 20f

* load step for the source resistance, off in the transient
Iload vpreset vss 0

.subckt bench_logic_inverter in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.ic v(vctrl)=0

.control
set noaskquit
tran 0.5n 5u 0 0.5n uic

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

* preset charge of the 84 pF
meas tran preset_t when v(preset)={vdd/2} rise=1 td=1u
meas tran vpreset_end avg v(vpreset) from=4.8u to=5u
meas tran vctrl_63pct when v(vctrl)={0.632*vpreset_end} rise=1
meas tran vctrl_5pct when v(vctrl)={0.95*vpreset_end} rise=1
meas tran vctrl_1pct when v(vctrl)={0.99*vpreset_end} rise=1
let preset_63pct_ns = (vctrl_63pct - preset_t) * 1e9
let preset_5pct_ns = (vctrl_5pct - preset_t) * 1e9
let preset_1pct_ns = (vctrl_1pct - preset_t) * 1e9
let vctrl_error_mv = (v(vctrl)[length(v(vctrl)) - 1] - vpreset_end) * 1e3
print preset_63pct_ns preset_5pct_ns preset_1pct_ns vctrl_error_mv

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
