* pump_filter leg: charge per pulse of an enabled and a held-off vcp_leg_enable against a plain vcp_leg

.param vstart=0.9
.param edge=20p

Vdd vdd 0 {vdd}

* two of each pulse, 15 ns apart, and the second one measured: UP of 0.2 ns at 5 and 20 ns, UP of
* 1.0 ns at 35 and 50 ns, DN of 0.2 ns at 65 and 80 ns, DN of 1.0 ns at 95 and 110 ns
Vup upb_source 0 PWL(0 {vdd} 5n {vdd} {5n+edge} 0 {5.2n} 0 {5.2n+edge} {vdd} 20n {vdd} {20n+edge} 0 {20.2n} 0
+ {20.2n+edge} {vdd} 35n {vdd} {35n+edge} 0 36n 0 {36n+edge} {vdd} 50n {vdd} {50n+edge} 0 51n 0 {51n+edge} {vdd})
Vdn dn_source 0 PWL(0 0 65n 0 {65n+edge} {vdd} {65.2n} {vdd} {65.2n+edge} 0 80n 0 {80n+edge} {vdd} {80.2n} {vdd}
+ {80.2n+edge} 0 95n 0 {95n+edge} {vdd} 96n {vdd} {96n+edge} 0 110n 0 {110n+edge} {vdd} 111n {vdd} {111n+edge} 0)
Xup upb_source upb vdd 0 bench_driver
Xdn dn_source dn vdd 0 bench_driver
Cw_upb upb 0 6f
Cw_dn dn 0 6f

* enable lines, one pair held on and one held off
Von_disable on_disable_source 0 0
Von_enable on_enable_source 0 {vdd}
Voff_disable off_disable_source 0 {vdd}
Voff_enable off_enable_source 0 0
Xon_disable on_disable_source on_disable vdd 0 bench_logic
Xon_enable on_enable_source on_enable vdd 0 bench_logic
Xoff_disable off_disable_source off_disable vdd 0 bench_logic
Xoff_enable off_enable_source off_enable vdd 0 bench_logic

* each leg into its own control node, held at vstart so that the legs see the same voltage
Xplain upb dn vc_plain vdd 0 vcp_leg
Xon upb dn on_disable on_enable vc_on vdd 0 vcp_leg_enable
Xoff upb dn off_disable off_enable vc_off vdd 0 vcp_leg_enable
Vplain vc_plain 0 {vstart}
Von vc_on 0 {vstart}
Voff vc_off 0 {vstart}

* The held-off leg's switch sources float. The locked loop keeps them near vctrl, while the DC point
* leaves them at the rails, so they start at vctrl.
.ic v(xoff.upper)={vstart} v(xoff.lower)={vstart}
.save i(Vplain) i(Von) i(Voff)
.options method=gear reltol=1e-4 trtol=1

.control
tran 2p 125n 0 200p

* charge into the control node per pulse, from 3 ns before the pulse to 12 ns after
let plain = i(Vplain)
let on = i(Von)
let off = i(Voff)
meas tran plain_up_short integ plain from=17n to=32n
meas tran plain_up_long integ plain from=47n to=62n
meas tran plain_dn_short integ plain from=77n to=92n
meas tran plain_dn_long integ plain from=107n to=122n
meas tran on_up_short integ on from=17n to=32n
meas tran on_up_long integ on from=47n to=62n
meas tran on_dn_short integ on from=77n to=92n
meas tran on_dn_long integ on from=107n to=122n
meas tran off_up_short integ off from=17n to=32n
meas tran off_up_long integ off from=47n to=62n
meas tran off_dn_short integ off from=77n to=92n
meas tran off_dn_long integ off from=107n to=122n

let up_short_pct = 100 * (on_up_short / plain_up_short - 1)
let up_long_pct = 100 * (on_up_long / plain_up_long - 1)
let dn_short_pct = 100 * (on_dn_short / plain_dn_short - 1)
let dn_long_pct = 100 * (on_dn_long / plain_dn_long - 1)
let off_up_pct = 100 * off_up_long / plain_up_long
let off_dn_pct = 100 * off_dn_long / plain_dn_long
echo up_short_pct = $&up_short_pct
echo up_long_pct = $&up_long_pct
echo dn_short_pct = $&dn_short_pct
echo dn_long_pct = $&dn_long_pct
echo off_up_pct = $&off_up_pct
echo off_dn_pct = $&off_dn_pct
let plain_fc = plain_up_long * 1e15
echo plain_up_long_fc = $&plain_fc
rusage
.endc
