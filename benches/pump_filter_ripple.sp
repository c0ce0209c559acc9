* pump_filter ripple: control ripple with overlapping detector pulses at 50 MHz

.param vstart=0.9 tphase=0
.param tfall=5.4n overlap=200p period=20n edge=20p
.param tup={tfall-overlap-max(tphase,0)} tdn={tfall-overlap-max(-tphase,0)}

Vdd vdd 0 {vdd}

* detector pulses with a common falling edge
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

* band3 low: all twelve legs
Vband3 band3_source 0 0
Xband3 band3_source band3 vdd 0 bench_logic

X1 upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter

.ic v(vctrl)={vstart} v(x1.xlf.c1)={vstart}
.options method=trap
.tran 2p 100n 0 5p

.control

* equal pulses at three points of the window, then 300 ps of lock offset at the edges
let starts = vector(5) * 0
let skews = vector(5) * 0
let starts[0] = 0.6
let starts[1] = 0.9
let starts[2] = 1.2
let starts[3] = 0.6
let skews[3] = -300p
let starts[4] = 1.2
let skews[4] = 300p
let case = 0
while case < 5
  let vnow = starts[case]
  let tnow = skews[case]
  alterparam vstart = $&vnow
  alterparam tphase = $&tnow
  reset
  tran 2p 100n 0 5p
  meas tran ripple_pp pp v(vctrl) from=80n to=100n
  meas tran vfirst find v(vctrl) at=80n
  meas tran vlast find v(vctrl) at=100n

  * fundamental of the last period, with the slow drift of the filter removed
  let ramp = vfirst + (vlast - vfirst) * (time - 80e-9) / 20e-9
  let inphase_part = (v(vctrl) - ramp) * cos(2 * pi * 50e6 * time)
  let quadrature_part = (v(vctrl) - ramp) * sin(2 * pi * 50e6 * time)
  meas tran inphase integ inphase_part from=80n to=100n
  meas tran quadrature integ quadrature_part from=80n to=100n
  let fundamental = 2 / 20e-9 * sqrt(inphase^2 + quadrature^2)
  let drift = vlast - vfirst
  let ripple_uv = ripple_pp * 1e6
  let fundamental_uv = fundamental * 1e6
  let drift_uv = drift * 1e6
  if case eq 0
    echo ripple_pp_uv_0v6 = $&ripple_uv
    echo fundamental_uv_0v6 = $&fundamental_uv
    echo drift_uv_0v6 = $&drift_uv
  end
  if case eq 1
    echo ripple_pp_uv_0v9 = $&ripple_uv
    echo fundamental_uv_0v9 = $&fundamental_uv
    echo drift_uv_0v9 = $&drift_uv
  end
  if case eq 2
    echo ripple_pp_uv_1v2 = $&ripple_uv
    echo fundamental_uv_1v2 = $&fundamental_uv
    echo drift_uv_1v2 = $&drift_uv
  end
  if case eq 3
    echo ripple_pp_uv_0v6_skew = $&ripple_uv
    echo fundamental_uv_0v6_skew = $&fundamental_uv
    echo drift_uv_0v6_skew = $&drift_uv
  end
  if case eq 4
    echo ripple_pp_uv_1v2_skew = $&ripple_uv
    echo fundamental_uv_1v2_skew = $&fundamental_uv
    echo drift_uv_1v2_skew = $&drift_uv
  end
  let case = case + 1
end
rusage
.endc
