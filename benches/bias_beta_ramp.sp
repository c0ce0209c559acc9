* bias_beta: start-up with enable held high through fast and slow supply ramps
.options method=trap

* 100 ns and 10 us ramps, enable following each supply
Vfast vdd_fast 0 PWL(0 0 100n {vdd})
Vslow vdd_slow 0 PWL(0 0 10u {vdd})
Vss vss 0 0
Xenable_fast vdd_fast enable_fast vdd_fast vss bench_logic
Xenable_slow vdd_slow enable_slow vdd_slow vss bench_logic

Xfast enable_fast nbias_fast vpreset_fast vdd_fast vss bias_beta
Xslow enable_slow nbias_slow vpreset_slow vdd_slow vss bias_beta

* one ring mirror per instance through a current probe, the rest of the load as capacitance
Vring ring 0 DC {vdd/2}
Vprobe_fast ring probe_fast 0
Vprobe_slow ring probe_slow 0
Xmirror_fast probe_fast nbias_fast vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirror_slow probe_slow nbias_slow vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload_fast nbias_fast vss 80f
Cload_slow nbias_slow vss 80f

.control
set noaskquit
tran 2n 12u 0 2n
meas tran iref_fast avg i(vprobe_fast) from=11.5u to=12u
meas tran iref_slow avg i(vprobe_slow) from=11.5u to=12u
meas tran vpreset_fast_v avg v(vpreset_fast) from=11.5u to=12u
meas tran vpreset_slow_v avg v(vpreset_slow) from=11.5u to=12u
let iref_fast_ua = iref_fast * 1e6
let iref_slow_ua = iref_slow * 1e6

* settle time from the end of each ramp, on nbias: 2 mV is about 1% of the mirrored current
meas tran nbias_fast_v avg v(nbias_fast) from=11.5u to=12u
meas tran nbias_slow_v avg v(nbias_slow) from=11.5u to=12u
let outside_fast = (abs(v(nbias_fast) - nbias_fast_v) gt 2e-3) * time
let outside_slow = (abs(v(nbias_slow) - nbias_slow_v) gt 2e-3) * time
let settle_fast_ns = (vecmax(outside_fast) - 100n) * 1e9
let settle_slow_ns = (vecmax(outside_slow) - 10u) * 1e9
print iref_fast_ua iref_slow_ua settle_fast_ns settle_slow_ns vpreset_fast_v vpreset_slow_v
rusage all
.endc
