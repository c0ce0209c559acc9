* div2_tspc_chain: the divide-by-2 driving counter_div, feedback clock count against the clock
.options method=trap

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock through an on-chip driver
vpulse source 0 pulse(0 {vdd} 0.25n 20p 20p 0.48n 1n)
xdriver source clk vdd vss bench_driver

xdut clk out outb vdd vss div2_tspc

* counter_div on out through a sense source for its input charge, the dummy load on outb
vsense out counter_clk 0
vm0 m0_set 0 0
vm1 m1_set 0 0
vm2 m2_set 0 0
vm3 m3_set 0 0
xm0 m0_set m0 vdd vss bench_logic
xm1 m1_set m1 vdd vss bench_logic
xm2 m2_set m2 vdd vss bench_logic
xm3 m3_set m3 vdd vss bench_logic
xcounter counter_clk m3 m2 m1 m0 fb_clk vdd vss counter_div
cwire_out counter_clk vss 3f
xload_p2 load_outb outb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.2 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_n2 load_outb outb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=6.38 ps=6.38
cwire_outb outb vss 3f

* detector input on fb_clk: an inverter of about 10 fF and 5 fF of wire
xload_p1 load_fb fb_clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.2 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_n1 load_fb fb_clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=6.38 ps=6.38
cwire_fb fb_clk vss 5f

.control
set noaskquit
let supply = @vsupply[dc]
let threshold = supply / 2
let clock_period = 0
let step = 0
let stop = 0
let start = 0
let settle = 24
let window = 120

foreach m 5 10
  let level_0 = supply * ($m - 2 * floor($m / 2))
  let level_1 = supply * (floor($m / 2) - 2 * floor($m / 4))
  let level_2 = supply * (floor($m / 4) - 2 * floor($m / 8))
  let level_3 = supply * floor($m / 8)
  alter @vm0[dc] = $&level_0
  alter @vm1[dc] = $&level_1
  alter @vm2[dc] = $&level_2
  alter @vm3[dc] = $&level_3
  let highest = 0
  let passing = 1

  foreach mhz 1000 2000 3000 4000
    let const.clock_period = 1e-6 / $mhz
    let delay = clock_period / 4
    let width = clock_period / 2 - 20p
    alter @vpulse[pulse] = [ 0 $&supply $&delay 20p 20p $&width $&clock_period ]
    let const.step = clock_period / 50
    let const.start = clock_period * settle
    let const.stop = clock_period * (settle + window)
    tran $&step $&stop 0 $&step

    * input charge of the counter's clock over one rise of out
    if $mhz eq 1000
      let t_out = 0
      meas tran t_out when v(out)=$&threshold rise=1 td=$&start
      let charge_from = t_out - clock_period / 2
      let charge_to = t_out + clock_period / 2
      meas tran counter_charge integ i(vsense) from=$&charge_from to=$&charge_to
      let counter_cin_ff = counter_charge / supply * 1e15
      echo "counter_cin_ff_m$m = $&counter_cin_ff"
    end

    * rises of clk and fb_clk on a uniform grid over the window
    linearize v(clk) v(fb_clk)
    let first = settle * 50
    let last = length(v(clk)) - 1
    let high_clk = v(clk)[first, last] gt threshold
    let high_fb = v(fb_clk)[first, last] gt threshold
    let count = length(high_clk)
    let clk_rises = mean(high_clk[1, count - 1] * (1 - high_clk[0, count - 2])) * (count - 1)
    let fb_rises = mean(high_fb[1, count - 1] * (1 - high_fb[0, count - 2])) * (count - 1)
    let counts = (fb_rises * 2 * $m eq clk_rises)
    if $m eq 5
      echo "counts_m5_$mhz = $&counts"
      echo "fb_rises_m5_$mhz = $&fb_rises"
    else
      echo "counts_m10_$mhz = $&counts"
      echo "fb_rises_m10_$mhz = $&fb_rises"
    end
    if passing
      if counts
        let const.highest = $mhz
      else
        let const.passing = 0
      end
    end
    destroy all
  end
  echo "f_highest_chain_mhz_m$m = $&highest"
end
rusage
.endc
