* pump_filter gain: net charge into the filter per reference cycle against phase error

.param tphase=0 vstart=0.9
.param tfall=5.4n overlap=200p period=20n edge=20p
.param tup={tfall-overlap-max(tphase,0)} tdn={tfall-overlap-max(-tphase,0)}

Vdd vdd 0 {vdd}

* detector pulses with a common falling edge, as the reset path gives them
Vup upb_source 0 PULSE({vdd} 0 {tup} {edge} {edge} {tfall-tup-edge} {period})
Vdn dn_source 0 PULSE(0 {vdd} {tdn} {edge} {edge} {tfall-tdn-edge} {period})
Xup upb_source upb vdd 0 bench_driver
Xdn dn_source dn vdd 0 bench_driver

* preset off, ladder at VDD/2 behind its source resistance
Vpreset preset_source 0 0
Vpresetb presetb_source 0 {vdd}
Xpreset preset_source preset vdd 0 bench_logic
Xpresetb presetb_source presetb vdd 0 bench_logic
Vladder ladder 0 {vdd/2}
Rladder ladder vpreset 3k

X1 upb dn preset presetb vpreset vctrl vdd 0 pump_filter

.ic v(vctrl)={vstart} v(x1.xlf.c1)={vstart}
.options method=trap
.tran 2p 62n 0 5p

.control
let phases = vector(13) * 0
let phases[0] = -600p
let phases[1] = -400p
let phases[2] = -200p
let phases[3] = -100p
let phases[4] = -50p
let phases[5] = -20p
let phases[6] = 0
let phases[7] = 20p
let phases[8] = 50p
let phases[9] = 100p
let phases[10] = 200p
let phases[11] = 400p
let phases[12] = 600p
let charges = vector(39) * 0
let k = 0
foreach vstart 0.6 0.9 1.2
  foreach tphase -600p -400p -200p -100p -50p -20p 0 20p 50p 100p 200p 400p 600p
    alterparam vstart = $vstart
    alterparam tphase = $tphase
    reset
    tran 2p 62n 0 5p

    * net charge per cycle: the filter's two capacitors at the kit's corner values, same phase three cycles apart
    let c1value = @c.x1.xlf.xc1.c1[capacitance]
    let c2value = @c.x1.xlf.xc2.c1[capacitance]
    meas tran va1 find v(vctrl) at=2n
    meas tran vb1 find v(x1.xlf.c1) at=2n
    meas tran va2 find v(vctrl) at=62n
    meas tran vb2 find v(x1.xlf.c1) at=62n
    let charges[k] = (c2value*(va2-va1) + c1value*(vb2-vb1))/3
    let k = k + 1
  end
end
print phases charges

* slopes and the zero crossing of each start voltage
let block = 0
while block < 3
  let base = 13 * block
  let small = (charges[base+7] - charges[base+5]) / 40p * 1e6
  let wide = (charges[base+9] - charges[base+3]) / 200p * 1e6

  * a zero outside the sweep prints nothing
  let offset = 9999
  let local = 0
  let j = 0
  while j < 12
    let qa = charges[base+j]
    let qb = charges[base+j+1]
    if (qa le 0) & (qb gt 0)
      let offset = (phases[j] - qa * (phases[j+1] - phases[j]) / (qb - qa)) * 1e12
      let local = (qb - qa) / (phases[j+1] - phases[j]) * 1e6
    end
    let j = j + 1
  end
  if block eq 0
    echo i_eff_small_ua_0v6 = $&small
    echo i_eff_wide_ua_0v6 = $&wide
    if offset lt 9000
      echo offset_ps_0v6 = $&offset
      echo i_eff_lock_ua_0v6 = $&local
    end
  end
  if block eq 1
    echo i_eff_small_ua_0v9 = $&small
    echo i_eff_wide_ua_0v9 = $&wide
    if offset lt 9000
      echo offset_ps_0v9 = $&offset
      echo i_eff_lock_ua_0v9 = $&local
    end
  end
  if block eq 2
    echo i_eff_small_ua_1v2 = $&small
    echo i_eff_wide_ua_1v2 = $&wide
    if offset lt 9000
      echo offset_ps_1v2 = $&offset
      echo i_eff_lock_ua_1v2 = $&local
    end
  end
  let block = block + 1
end
rusage
.endc
