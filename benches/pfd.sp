pfd: phase transfer, lock pulse width, upb/dn skew and enable hold at 50 MHz
.options method=trap
.param offset_ps=0

* supplies and stimuli
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_in 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
Vfb fb_in 0 PULSE(0 {vdd} {10n + offset_ps*1p} 50p 50p 9.95n 20n)
Ven enable_in 0 PWL(0 0 24.9n 0 25n {vdd})
Xref ref_in ref_drive vdd vss bench_driver
Xfb fb_in fb_drive vdd vss bench_driver
Vref_sense ref_drive ref_clk 0
Vfb_sense fb_drive fb_clk 0
Xen enable_in enable vdd vss bench_logic

Xpfd ref_clk fb_clk enable up upb dn dnb vdd vss pfd

* pump gates: 16 PMOS and 16 NMOS switch gates, 5 fF of wire each
Xpump_p vdd upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpump_n vss dn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cupb upb vss 5f
Cdn dn vss 5f

* synchroniser inputs and wire
Cup up vss 5f
Cdnb dnb vss 5f

.control
let offsets = vector(13)
compose offsets values (-2000) (-1000) (-500) (-200) (-50) (-20) 0 20 50 200 500 1000 2000
let difference = vector(13)
let k = 0
foreach tag m2000 m1000 m500 m200 m50 m20 0 p20 p50 p200 p500 p1000 p2000
  let offset = offsets[k]
  alterparam offset_ps = $&offset
  reset
  tran 2p 62n 0 5p
  let supply = mean(v(vdd))
  let half = supply/2
  meas tran up_rise when v(up)=$&half rise=1 td=44n
  meas tran up_fall when v(up)=$&half fall=1 td=44n
  meas tran dn_rise when v(dn)=$&half rise=1 td=44n
  meas tran dn_fall when v(dn)=$&half fall=1 td=44n
  let up_width = up_fall - up_rise
  let dn_width = dn_fall - dn_rise
  let difference[k] = up_width - dn_width
  let up_ps = up_width*1e12
  let dn_ps = dn_width*1e12
  let diff_ps = difference[k]*1e12
  echo "up_width_ps_$tag = $&up_ps"
  echo "dn_width_ps_$tag = $&dn_ps"
  echo "difference_ps_$tag = $&diff_ps"
  if offset = 0
    meas tran upb_lead when v(upb)=$&half fall=1 td=44n
    meas tran upb_trail when v(upb)=$&half rise=1 td=44n
    meas tran q_rise when v(xpfd.up_q)=$&half rise=1 td=44n
    meas tran rstb_fall when v(xpfd.rstb)=$&half fall=1 td=44n
    meas tran hold_up max v(up) from=2n to=24n
    meas tran hold_dn max v(dn) from=2n to=24n
    let lock_width_ps = min(up_ps, dn_ps)
    let skew_lead_ps = (dn_rise - upb_lead)*1e12
    let skew_trail_ps = (dn_fall - upb_trail)*1e12
    let reset_delay_ps = (rstb_fall - q_rise)*1e12
    let upb_width_ps = (upb_trail - upb_lead)*1e12
    let pump_difference_ps = upb_width_ps - dn_ps
    echo "upb_width_ps = $&upb_width_ps"
    echo "pump_width_difference_ps = $&pump_difference_ps"
    let overlap_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise))*1e12
    echo "lock_width_ps = $&lock_width_ps"
    echo "lock_overlap_ps = $&overlap_ps"
    echo "skew_lead_ps = $&skew_lead_ps"
    echo "skew_trail_ps = $&skew_trail_ps"
    echo "reset_delay_ps = $&reset_delay_ps"
    echo "enable_low_up_max_v = $&hold_up"
    echo "enable_low_dn_max_v = $&hold_dn"
    meas tran ref_charge integ i(vref_sense) from=49.7n to=50.4n
    meas tran fb_charge integ i(vfb_sense) from=49.7n to=50.4n
    let ref_input_ff = ref_charge/supply*1e15
    let fb_input_ff = fb_charge/supply*1e15
    echo "ref_input_ff = $&ref_input_ff"
    echo "fb_input_ff = $&fb_input_ff"
    meas tran supply_current avg i(vdd) from=42n to=62n
    let power_uw = -supply_current*supply*1e6
    echo "power_uw = $&power_uw"
  end
  let k = k + 1
end

* transfer checks
let monotonic = 1
let k = 1
while k < 13
  if difference[k] <= difference[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let gain_zero = (difference[7] - difference[5])/40e-12
echo "monotonic = $&monotonic"
echo "gain_near_zero = $&gain_zero"
rusage
.endc
