* pump_filter delay: the late drives against the detector's, for pulses of 0.16 to 1.6 ns

.param edge=20p

Vdd vdd 0 {vdd}

* one UP and one DN pulse of each width every 15 ns, widths 160, 200, 300, 600 and 1600 ps
Vup upb_source 0 PWL(0 {vdd} 4n {vdd} {4n+edge} 0 {4.16n} 0 {4.16n+edge} {vdd} 19n {vdd} {19n+edge} 0
+ {19.2n} 0 {19.2n+edge} {vdd} 34n {vdd} {34n+edge} 0 {34.3n} 0 {34.3n+edge} {vdd} 49n {vdd} {49n+edge} 0
+ {49.6n} 0 {49.6n+edge} {vdd} 64n {vdd} {64n+edge} 0 {65.6n} 0 {65.6n+edge} {vdd})
Vdn dn_source 0 PWL(0 0 4n 0 {4n+edge} {vdd} {4.16n} {vdd} {4.16n+edge} 0 19n 0 {19n+edge} {vdd}
+ {19.2n} {vdd} {19.2n+edge} 0 34n 0 {34n+edge} {vdd} {34.3n} {vdd} {34.3n+edge} 0 49n 0 {49n+edge} {vdd}
+ {49.6n} {vdd} {49.6n+edge} 0 64n 0 {64n+edge} {vdd} {65.6n} {vdd} {65.6n+edge} 0)
Xup upb_source upb vdd 0 bench_driver
Xdn dn_source dn vdd 0 bench_driver
Cw_upb upb 0 6f
Cw_dn dn 0 6f

* preset off, ladder at VDD/2 behind its source resistance
Vpreset preset_source 0 0
Vpresetb presetb_source 0 {vdd}
Xpreset preset_source preset vdd 0 bench_logic
Xpresetb presetb_source presetb vdd 0 bench_logic
Vladder ladder 0 {vdd/2}
Rladder ladder vpreset 3k

* band3 low: all twelve legs
Vband3 band3_source 0 0
Xband3 band3_source band3 vdd 0 bench_logic

X1 upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter
* ring_vco's vctrl gate
Cring vctrl 0 10f

.ic v(vctrl)=0.9 v(x1.xlf.c1)=0.9
.save v(upb) v(dn) v(x1.xvcp.dn_late) v(x1.xvcp.up_late_b)
.options method=gear reltol=1e-4 trtol=1

.control
tran 2p 75n 0 200p

* delay from dn to dn_late at VDD/2 on the rising edges, and the change of width, for each pulse
let half = @vdd[dc] / 2
let k = 1
while k <= 5
  meas tran dn_start when v(dn)=$&half rise=$&k
  meas tran dn_end when v(dn)=$&half fall=$&k
  meas tran late_start when v(x1.xvcp.dn_late)=$&half rise=$&k
  meas tran late_end when v(x1.xvcp.dn_late)=$&half fall=$&k
  meas tran up_start when v(upb)=$&half fall=$&k
  meas tran up_end when v(upb)=$&half rise=$&k
  meas tran up_late_start when v(x1.xvcp.up_late_b)=$&half fall=$&k
  meas tran up_late_end when v(x1.xvcp.up_late_b)=$&half rise=$&k
  let dn_delay = (late_start - dn_start) * 1e12
  let dn_widening = ((late_end - late_start) - (dn_end - dn_start)) * 1e12
  let up_delay = (up_late_start - up_start) * 1e12
  let up_widening = ((up_late_end - up_late_start) - (up_end - up_start)) * 1e12
  if k eq 1
    echo dn_delay_ps_160 = $&dn_delay
    echo dn_widening_ps_160 = $&dn_widening
    echo up_delay_ps_160 = $&up_delay
    echo up_widening_ps_160 = $&up_widening
  end
  if k eq 2
    echo dn_widening_ps_200 = $&dn_widening
    echo up_widening_ps_200 = $&up_widening
  end
  if k eq 3
    echo dn_widening_ps_300 = $&dn_widening
    echo up_widening_ps_300 = $&up_widening
  end
  if k eq 4
    echo dn_widening_ps_600 = $&dn_widening
    echo up_widening_ps_600 = $&up_widening
  end
  if k eq 5
    echo dn_delay_ps_1600 = $&dn_delay
    echo dn_widening_ps_1600 = $&dn_widening
    echo up_delay_ps_1600 = $&up_delay
    echo up_widening_ps_1600 = $&up_widening
  end
  let k = k + 1
end
rusage
.endc
