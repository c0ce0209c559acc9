* pump_filter strike: 500 fC on one leg's drain node with the switches off

.param vstart=1.2 strike=0 onset=10n
.param peak={500f/(200p-10p)}

Vdd vdd 0 {vdd}

* detector idle
Vup upb_source 0 {vdd}
Vdn dn_source 0 0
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

* double exponential, 10 ps rise and 200 ps fall: out of pd for an NMOS drain hit, into pd for a PMOS drain hit
Inmos x1.xvcp.xleg3.pd 0 EXP(0 {strike*peak*(vstart>0.9)} {onset} 10p {onset} 200p)
Ipmos vdd x1.xvcp.xleg3.pd EXP(0 {strike*peak*(vstart<0.9)} {onset} 10p {onset} 200p)

.ic v(vctrl)={vstart} v(x1.xlf.c1)={vstart}
.save v(vctrl) v(x1.xlf.c1) v(x1.xvcp.xleg3.pd) @r.x1.xvcp.xleg3.xr10.x0.rhead[i]
.options method=trap
.tran 1p 50n 0 5p

.control
let case = 0
foreach vstart 1.2 0.6
  let quiet = 0
  let quiet_leg = 0
  foreach strike 0 1
    alterparam vstart = $vstart
    alterparam strike = $strike
    reset
    tran 1p 50n 0 5p

    * filter charge from 1 ns before the strike to 40 ns after it, when the struck leg has refilled
    let c1value = @c.x1.xlf.xc1.c1[capacitance]
    let c2value = @c.x1.xlf.xc2.c1[capacitance]
    meas tran va1 find v(vctrl) at=9n
    meas tran vb1 find v(x1.xlf.c1) at=9n
    meas tran va2 find v(vctrl) at=50n
    meas tran vb2 find v(x1.xlf.c1) at=50n
    meas tran pd_min min v(x1.xvcp.xleg3.pd) from=9n to=50n
    meas tran pd_max max v(x1.xvcp.xleg3.pd) from=9n to=50n

    * the struck leg's current at its vctrl end, positive out of the filter
    meas tran through_leg integ @r.x1.xvcp.xleg3.xr10.x0.rhead[i] from=9n to=50n
    let filter_charge = c2value * (va2 - va1) + c1value * (vb2 - vb1)
    if $strike eq 0
      let quiet = filter_charge
      let quiet_leg = through_leg
    end
  end
  let charge_fc = (filter_charge - quiet) * 1e15
  let leg_fc = (through_leg - quiet_leg) * 1e15
  if case eq 0
    echo strike_nmos_1v2_charge_fc = $&charge_fc
    echo strike_nmos_1v2_leg_fc = $&leg_fc
    echo strike_nmos_1v2_pd_min = $&pd_min
  else
    echo strike_pmos_0v6_charge_fc = $&charge_fc
    echo strike_pmos_0v6_leg_fc = $&leg_fc
    echo strike_pmos_0v6_pd_max = $&pd_max
  end
  let case = case + 1
end
rusage
.endc
