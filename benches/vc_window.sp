vc_window: trip points, supply current and kick-back of the window comparators
.include $ROOT/spice/bench_parts.spice
.options method=trap trtol=1

* supplies, with the drivers and loads on their own so that vdd carries the cell's current alone
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrive drive 0 {vdd}

* ref_clk starts high, so every run begins with both comparators in reset
Vclk clk_in 0 PULSE({vdd} 0 5n 100p 100p 9.9n 20n)
Xclk clk_in clk drive vss bench_driver

* vctrl behind the loop filter's R2 and C2, the impedance it has at the reference frequency
Vset vset 0 {vdd/2}
XR2 vset vctrl vss sky130_fd_pr__res_high_po_1p41 L=8.56 mult=1
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=4 m=4

Xdut clk vctrl vc_low vc_high vdd vss vc_window

* pll_ctrl inputs and their route
Xload_low vc_low load_low drive vss bench_logic
Xload_high vc_high load_high drive vss bench_logic
Cwire_low vc_low vss 10f
Cwire_high vc_high vss 10f

.control
op
let vsupply = v(vdd)
let vhalf = vsupply/2
set vsupply = "$&vsupply"
set vhalf = "$&vhalf"

* Each trial starts from its own operating point, so the 200 ns isolation RC has settled by construction.
* The decision is read after the second falling clock edge.
let rail_low = 0.1
let rail_high = vsupply - 0.1
set rails_ok = 1
foreach rail $&rail_low $&rail_high
  alter @vset[dc] = $rail
  tran 100p 35n
  meas tran flag_low find v(vc_low) at=34n
  meas tran flag_high find v(vc_high) at=34n
  let expect_low = $rail lt $vhalf
  if (flag_low gt $vhalf) ne expect_low
    set rails_ok = 0
  end
  if (flag_high gt $vhalf) eq expect_low
    set rails_ok = 0
  end
end
echo "rails_ok = $rails_ok"

* low trip: bisection over VDD/3 +- 250 mV, eleven steps to a 0.24 mV bracket
let lo = $vsupply/3 - 0.25
let hi = $vsupply/3 + 0.25
set lo = "$&lo"
set hi = "$&hi"
set lo_moved = 0
set hi_moved = 0
repeat 11
  let mid = ($lo + $hi)/2
  alter @vset[dc] = $&mid
  set mid = "$&mid"
  tran 100p 35n
  meas tran flag find v(vc_low) at=34n
  if flag gt $vhalf
    set lo = $mid
    set lo_moved = 1
  else
    set hi = $mid
    set hi_moved = 1
  end
end
if $lo_moved * $hi_moved = 1
  let trip = ($lo + $hi)/2*1000
  let error = trip - $vsupply/3*1000
  echo "trip_low_mv = $&trip"
  echo "error_low_mv = $&error"
  set trip_low = "$&trip"
else
  echo "no low trip point within VDD/3 +- 250 mV"
end

* high trip: the same about 2VDD/3
let lo = 2*$vsupply/3 - 0.25
let hi = 2*$vsupply/3 + 0.25
set lo = "$&lo"
set hi = "$&hi"
set lo_moved = 0
set hi_moved = 0
repeat 11
  let mid = ($lo + $hi)/2
  alter @vset[dc] = $&mid
  set mid = "$&mid"
  tran 100p 35n
  meas tran flag find v(vc_high) at=34n
  if flag gt $vhalf
    set hi = $mid
    set hi_moved = 1
  else
    set lo = $mid
    set lo_moved = 1
  end
end
if $lo_moved * $hi_moved = 1
  let trip = ($lo + $hi)/2*1000
  let error = trip - 2*$vsupply/3*1000
  echo "trip_high_mv = $&trip"
  echo "error_high_mv = $&error"
  set trip_high = "$&trip"
else
  echo "no high trip point within 2VDD/3 +- 250 mV"
end

* decision time 5 mV either side of each trip point, the slowest of the four, from the clock's
* falling edge at 25 ns until the comparator's outputs are VDD/2 apart
set decision_ns = 0
foreach offset -5 5
  let test = ($trip_low + $offset)/1000
  alter @vset[dc] = $&test
  tran 100p 35n
  let split = abs(v(xdut.low_out_a) - v(xdut.low_out_b))
  meas tran clock_fall when v(clk)=$vhalf fall=1 td=24n
  meas tran decided when split=$vhalf rise=1 td=24n
  let delay_ns = (decided - clock_fall)*1e9
  set delay_ns = "$&delay_ns"
  if $delay_ns gt $decision_ns
    set decision_ns = $delay_ns
  end
end
foreach offset -5 5
  let test = ($trip_high + $offset)/1000
  alter @vset[dc] = $&test
  tran 100p 35n
  let split = abs(v(xdut.high_out_a) - v(xdut.high_out_b))
  meas tran clock_fall when v(clk)=$vhalf fall=1 td=24n
  meas tran decided when split=$vhalf rise=1 td=24n
  let delay_ns = (decided - clock_fall)*1e9
  set delay_ns = "$&delay_ns"
  if $delay_ns gt $decision_ns
    set decision_ns = $delay_ns
  end
end
echo "decision_ns = $decision_ns"

* kick-back over the last period with vctrl held at VDD/3, VDD/2 and 2VDD/3, the worst of the three
set kick_peak_uv = 0
set kick_peak_na = 0
set kick_ripple_uv = 0
foreach share 0.333333 0.5 0.666667
  let held = $share*$vsupply
  alter @vset[dc] = $&held
  tran 100p 205n
  if $share = 0.5
    meas tran supply_current avg i(vdd) from=45n to=205n
    meas tran idle_current avg i(vdd) from=62n to=64n
    let supply_ua = -supply_current*1e6
    let comparator_ua = (idle_current - supply_current)*1e6
    echo "supply_ua = $&supply_ua"
    echo "comparator_ua = $&comparator_ua"
  end

* measures keep only six digits, so the microvolt figures are taken from the vectors
  linearize v(vctrl) vset#branch
  let in_period = (time ge 185e-9) * (time lt 205e-9)
  let count = mean(in_period)*length(time)
  let vctrl_mean = mean(v(vctrl)*in_period)*length(time)/count
  let source_mean = mean(vset#branch*in_period)*length(time)/count
  let peak_uv = vecmax(abs(v(vctrl) - vctrl_mean)*in_period)*1e6
  let peak_na = vecmax(abs(vset#branch - source_mean)*in_period)*1e9
  let omega = 2*pi*50e6
  let cosine = mean(v(vctrl)*cos(omega*time)*in_period)*length(time)
  let sine = mean(v(vctrl)*sin(omega*time)*in_period)*length(time)
  let ripple_uv = 2*sqrt(cosine*cosine + sine*sine)/count*1e6
  set peak_uv = "$&peak_uv"
  set peak_na = "$&peak_na"
  set ripple_uv = "$&ripple_uv"
  if $peak_uv gt $kick_peak_uv
    set kick_peak_uv = $peak_uv
  end
  if $peak_na gt $kick_peak_na
    set kick_peak_na = $peak_na
  end
  if $ripple_uv gt $kick_ripple_uv
    set kick_ripple_uv = $ripple_uv
  end
end
echo "kick_peak_uv = $kick_peak_uv"
echo "kick_peak_na = $kick_peak_na"
echo "kick_ripple_uv = $kick_ripple_uv"
rusage
.endc
.end
