* div2_tspc_slow: division check with the ring tap's slow clock edges
.options method=trap

* supplies: the divider on its own source for power
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}
vground vss 0 0

* clock through an inverter of the ring tap's size and a long route, for edges near 150 ps
* The pulse starts high because the tap inverts, so clk rises at the instants the measures expect.
vpulse source 0 pulse({vdd} 0 0.25n 20p 20p 0.48n 1n)
xdriver source drive vdd vss bench_driver
xtap_p tap drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_n tap drive vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute tap vss 15f
vsense tap clk 0

xdut clk out outb vdd_div vss div2_tspc

* counter_div clock input (an inverter of about 10 fF, measured) and 3 fF of wire on out, the same on outb
xload_p1 load_out out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.2 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_n1 load_out out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=6.38 ps=6.38
cwire_out out vss 3f
xload_p2 load_outb outb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.2 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_n2 load_outb outb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=6.38 ps=6.38
cwire_outb outb vss 3f

.control
set noaskquit
let supply = @vsupply[dc]
let threshold = supply / 2
let level_low = 0.1 * supply
let level_high = 0.9 * supply
let highest = 0
let passing = 1
let clock_limited = 0
let cycles = 40
let settle = 8
let out_mhz = 0
let divides = 0
let clock_period = 0
let step = 0
let stop = 0
let start = 0

foreach mhz 125 250 500 1000 1400 2000 2500 2750 3000 3250 3500 3750 4000 4250 4500 4750 5000 5500 6000
  let const.clock_period = 1e-6 / $mhz
  let delay = clock_period / 4
  let width = clock_period / 2 - 20p
  alter @vpulse[pulse] = [ $&supply 0 $&delay 20p 20p $&width $&clock_period ]
  let const.step = clock_period / 50
  let const.stop = clock_period * cycles
  let const.start = clock_period * settle
  tran $&step $&stop 0 $&step

  * output frequency over eight output periods
  let t_first = 0
  let t_ninth = 0
  meas tran t_first when v(out)=$&threshold rise=1 td=$&start
  meas tran t_ninth when v(out)=$&threshold rise=9 td=$&start
  let const.out_mhz = 8e-6 / (t_ninth - t_first + (t_ninth le t_first))

  * power and input charge at 1 GHz
  if $mhz eq 1000
    meas tran supply_charge integ i(vdivider) from=$&start to=$&stop
    let power_uw = -supply_charge * supply / (stop - start) * 1e6
    let rise_one = start
    let rise_one_end = rise_one + clock_period / 2
    let rise_two = rise_one + clock_period
    let rise_two_end = rise_two + clock_period / 2
    meas tran charge_one integ i(vsense) from=$&rise_one to=$&rise_one_end
    meas tran charge_two integ i(vsense) from=$&rise_two to=$&rise_two_end
    let cin_ff = (charge_one + charge_two) / 2 / supply * 1e15
    let rise_at = start + clock_period
    meas tran clk_low when v(clk)=$&level_low rise=1 td=$&rise_at
    meas tran clk_high when v(clk)=$&level_high rise=1 td=$&rise_at
    let clk_rise_ps = (clk_high - clk_low) * 1e12
    meas tran clk_to_out trig v(clk) val=$&threshold rise=1 td=$&start targ v(out) val=$&threshold cross=1 td=$&start
    let clk_to_out_ps = clk_to_out * 1e12
    echo "power_uw_1000 = $&power_uw"
    echo "clk_rise_ps_1000 = $&clk_rise_ps"
    echo "clk_to_out_ps_1000 = $&clk_to_out_ps"
    echo "cin_ff = $&cin_ff"
  end

  * edges on a uniform grid over the window after settling
  linearize v(out) v(clk) v(outb)
  let first = settle * 50
  let last = length(v(out)) - 1
  let high_out = v(out)[first, last] gt threshold
  let high_clk = v(clk)[first, last] gt threshold
  let count = length(high_out)
  let out_rises = mean(high_out[1, count - 1] * (1 - high_out[0, count - 2])) * (count - 1)
  let out_falls = mean(high_out[0, count - 2] * (1 - high_out[1, count - 1])) * (count - 1)
  let clk_rises = mean(high_clk[1, count - 1] * (1 - high_clk[0, count - 2])) * (count - 1)
  let window_out = v(out)[first, last]
  let window_outb = v(outb)[first, last]
  let swing = vecmax(window_out) - vecmin(window_out)
  let swing_b = vecmax(window_outb) - vecmin(window_outb)
  let window_clk = v(clk)[first, last]
  let clk_full = (vecmax(window_clk) gt level_high) * (vecmin(window_clk) lt level_low)
  let ok = (clk_rises eq 2 * out_rises) * (out_rises eq out_falls) * (out_rises gt 0)
  let const.divides = ok * (swing gt 0.9 * supply) * (swing_b gt 0.9 * supply)
  if divides eq 0
    let const.out_mhz = 0
  end
  echo "divides_$mhz = $&divides"
  echo "out_rises_$mhz = $&out_rises"
  echo "clk_rises_$mhz = $&clk_rises"
  echo "out_mhz_$mhz = $&out_mhz"
  echo "clk_full_swing_$mhz = $&clk_full"

  * the sweep stops at the first failure, whether of the divider or of the clock's swing
  if passing
    if divides * clk_full
      let const.highest = $mhz
    else
      let const.passing = 0
      let const.clock_limited = 1 - clk_full
    end
  end
  destroy all
end

echo "f_highest_divide_mhz = $&highest"
echo "clock_limited = $&clock_limited"
rusage
.endc
