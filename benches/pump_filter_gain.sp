* pump_filter gain: charge per pulse pair against phase error, with the detector's pulse shape

.param vstart=0.9 band3=0
.param tr=200p edge=20p

Vdd vdd 0 {vdd}

* detector-shaped pulses, one pair every 15 ns: both end together, the shorter lasts tr and the other
* tr plus the phase error; offsets -1200, -800, -400, -200, -100, 0, 100, 200, 400, 800, 1200 ps, later feedback lengthening UP
Vup upb_source 0 PWL(0 {vdd} {5n-tr-0p} {vdd} {5n-tr-0p+edge} 0 {5n} 0 {5n+edge} {vdd} {20n-tr-0p} {vdd} {20n-tr-0p+edge}
+ 0 {20n} 0 {20n+edge} {vdd} {35n-tr-0p} {vdd} {35n-tr-0p+edge} 0 {35n} 0 {35n+edge} {vdd}
+ {50n-tr-0p} {vdd} {50n-tr-0p+edge} 0 {50n} 0 {50n+edge} {vdd} {65n-tr-0p} {vdd} {65n-tr-0p+edge} 0
+ {65n} 0 {65n+edge} {vdd} {80n-tr-0p} {vdd} {80n-tr-0p+edge} 0 {80n} 0 {80n+edge} {vdd}
+ {95n-tr-100p} {vdd} {95n-tr-100p+edge} 0 {95n} 0 {95n+edge} {vdd} {110n-tr-200p} {vdd}
+ {110n-tr-200p+edge} 0 {110n} 0 {110n+edge} {vdd} {125n-tr-400p} {vdd} {125n-tr-400p+edge} 0 {125n}
+ 0 {125n+edge} {vdd} {140n-tr-800p} {vdd} {140n-tr-800p+edge} 0 {140n} 0 {140n+edge} {vdd}
+ {155n-tr-1200p} {vdd} {155n-tr-1200p+edge} 0 {155n} 0 {155n+edge} {vdd})
Vdn dn_source 0 PWL(0 0 {5n-tr-1200p} 0 {5n-tr-1200p+edge} {vdd} {5n} {vdd} {5n+edge} 0 {20n-tr-800p} 0
+ {20n-tr-800p+edge} {vdd} {20n} {vdd} {20n+edge} 0 {35n-tr-400p} 0 {35n-tr-400p+edge} {vdd} {35n}
+ {vdd} {35n+edge} 0 {50n-tr-200p} 0 {50n-tr-200p+edge} {vdd} {50n} {vdd} {50n+edge} 0 {65n-tr-100p}
+ 0 {65n-tr-100p+edge} {vdd} {65n} {vdd} {65n+edge} 0 {80n-tr-0p} 0 {80n-tr-0p+edge} {vdd} {80n}
+ {vdd} {80n+edge} 0 {95n-tr-0p} 0 {95n-tr-0p+edge} {vdd} {95n} {vdd} {95n+edge} 0 {110n-tr-0p} 0
+ {110n-tr-0p+edge} {vdd} {110n} {vdd} {110n+edge} 0 {125n-tr-0p} 0 {125n-tr-0p+edge} {vdd} {125n}
+ {vdd} {125n+edge} 0 {140n-tr-0p} 0 {140n-tr-0p+edge} {vdd} {140n} {vdd} {140n+edge} 0 {155n-tr-0p}
+ 0 {155n-tr-0p+edge} {vdd} {155n} {vdd} {155n+edge} 0)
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

* band3 high holds legs 5 and 11 off (bands 8 to 15)
Vband3 band3_source 0 {band3*vdd}
Xband3 band3_source band3 vdd 0 bench_logic

X1 upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter
* ring_vco's vctrl gate
Cring vctrl 0 10f

* With band3 high the held-off legs' switch sources float, and they start at vctrl as in the locked loop
.ic v(vctrl)={vstart} v(x1.xlf.c1)={vstart}
+ v(x1.xvcp.xleg5.upper)={band3*vstart+(1-band3)*vdd} v(x1.xvcp.xleg11.upper)={band3*vstart+(1-band3)*vdd}
+ v(x1.xvcp.xleg5.lower)={band3*vstart} v(x1.xvcp.xleg11.lower)={band3*vstart}
.save v(upb) v(dn) v(x1.xvcp.dn_late) v(x1.xvcp.up_late_b) @r.x1.xvcp.xleg0.xr10.x0.rhead[i] @r.x1.xvcp.xleg1.xr10.x0.rhead[i] @r.x1.xvcp.xleg2.xr10.x0.rhead[i] @r.x1.xvcp.xleg3.xr10.x0.rhead[i] @r.x1.xvcp.xleg4.xr10.x0.rhead[i] @r.x1.xvcp.xleg5.xr10.x0.rhead[i] @r.x1.xvcp.xleg6.xr10.x0.rhead[i] @r.x1.xvcp.xleg7.xr10.x0.rhead[i] @r.x1.xvcp.xleg8.xr10.x0.rhead[i] @r.x1.xvcp.xleg9.xr10.x0.rhead[i] @r.x1.xvcp.xleg10.xr10.x0.rhead[i] @r.x1.xvcp.xleg11.xr10.x0.rhead[i]
.options method=gear reltol=1e-4 trtol=1

.control
let offsets = vector(11)
let offsets[0] = -1200e-12
let offsets[1] = -800e-12
let offsets[2] = -400e-12
let offsets[3] = -200e-12
let offsets[4] = -100e-12
let offsets[5] = 0e-12
let offsets[6] = 100e-12
let offsets[7] = 200e-12
let offsets[8] = 400e-12
let offsets[9] = 800e-12
let offsets[10] = 1200e-12
let charges = vector(11)
let block = 0
foreach vstart 0.6 0.9 1.2
  alterparam vstart = $vstart
  reset
  tran 2p 165n 0 1n

  * net charge of each pair, from the legs' currents into vctrl, from 3 ns before the pair to 12 ns after
  let into = -(@r.x1.xvcp.xleg0.xr10.x0.rhead[i] + @r.x1.xvcp.xleg1.xr10.x0.rhead[i] + @r.x1.xvcp.xleg2.xr10.x0.rhead[i] + @r.x1.xvcp.xleg3.xr10.x0.rhead[i] + @r.x1.xvcp.xleg4.xr10.x0.rhead[i] + @r.x1.xvcp.xleg5.xr10.x0.rhead[i] + @r.x1.xvcp.xleg6.xr10.x0.rhead[i] + @r.x1.xvcp.xleg7.xr10.x0.rhead[i] + @r.x1.xvcp.xleg8.xr10.x0.rhead[i] + @r.x1.xvcp.xleg9.xr10.x0.rhead[i] + @r.x1.xvcp.xleg10.xr10.x0.rhead[i] + @r.x1.xvcp.xleg11.xr10.x0.rhead[i])
  let k = 0
  while k < 11
    let from = (5 + k * 15 - 5) * 1e-9
    let until = from + 15e-9
    meas tran q integ into from=$&from to=$&until
    let charges[k] = q
    let k = k + 1
  end

  * zero crossing and the secant of the two points about it
  let offset = 9999
  let j = 0
  while j < 10
    if (charges[j] le 0) & (charges[j+1] gt 0)
      let offset = (offsets[j] - charges[j] * (offsets[j+1] - offsets[j]) / (charges[j+1] - charges[j])) * 1e12
      let secant = (charges[j+1] - charges[j]) / (offsets[j+1] - offsets[j]) * 1e6
    end
    let j = j + 1
  end

  * late switch against early switch at the pairs 1.0 and 1.4 ns long: end of the early pulse, start of the late
  * one, each where its gate is 0.3 V from its off rail
  let vhigh = @vdd[dc] - 0.3
  meas tran up_end when v(upb)=$&vhigh rise=1 td=16n
  meas tran dn_late_start when v(x1.xvcp.dn_late)=0.3 rise=1 td=16n
  meas tran dn_end when v(dn)=0.3 fall=1 td=136n
  meas tran up_late_start when v(x1.xvcp.up_late_b)=$&vhigh fall=1 td=136n
  meas tran up_end_long when v(upb)=$&vhigh rise=1 td=1n
  meas tran dn_late_start_long when v(x1.xvcp.dn_late)=0.3 rise=1 td=1n
  meas tran dn_end_long when v(dn)=0.3 fall=1 td=151n
  meas tran up_late_start_long when v(x1.xvcp.up_late_b)=$&vhigh fall=1 td=151n
  let gap = (dn_late_start - up_end) * 1e12
  let other = (up_late_start - dn_end) * 1e12
  if other lt gap
    let gap = other
  end
  let gap_long = (dn_late_start_long - up_end_long) * 1e12
  let other = (up_late_start_long - dn_end_long) * 1e12
  if other lt gap_long
    let gap_long = other
  end
  print charges
  if block eq 0
    if offset lt 9000
      echo offset_ps_0v6 = $&offset
      echo secant_ua_0v6 = $&secant
    end
    echo switch_gap_ps_0v6 = $&gap
    echo switch_gap_long_ps_0v6 = $&gap_long
  end
  if block eq 1
    if offset lt 9000
      echo offset_ps_0v9 = $&offset
      echo secant_ua_0v9 = $&secant
    end
    echo switch_gap_ps_0v9 = $&gap
    echo switch_gap_long_ps_0v9 = $&gap_long
  end
  if block eq 2
    if offset lt 9000
      echo offset_ps_1v2 = $&offset
      echo secant_ua_1v2 = $&secant
    end
    echo switch_gap_ps_1v2 = $&gap
    echo switch_gap_long_ps_1v2 = $&gap_long
  end
  let block = block + 1
end
rusage
.endc
