* counter_div: division by M = 5 ... 10 at 500 MHz and at the corner's top clock
.options method=trap

* supplies: the counter has its own so that its power can be measured
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vss vss 0 0

* clock through an on-chip driver; Vclk_sense carries the counter's input current
Vclk clk_ideal 0 PULSE(0 {vdd} 0 30p 30p 0.97n 2n)
Xclk clk_ideal clk_drive vdd vss bench_driver
Vclk_sense clk_drive clk 0

* divide setting, changed by the control loop
Vm0 m0_set 0 0
Vm1 m1_set 0 0
Vm2 m2_set 0 0
Vm3 m3_set 0 0
Xm0 m0_set m0 vdd vss bench_logic
Xm1 m1_set m1 vdd vss bench_logic
Xm2 m2_set m2 vdd vss bench_logic
Xm3 m3_set m3 vdd vss bench_logic

Xdut clk m3 m2 m1 m0 fb_clk vdd_dut vss counter_div

* detector input: an inverter of about 10 fF gate load and 5 fF of wire
Vfb_sense fb_clk fb_pfd 0
Xload_p fb_load fb_pfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.2 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xload_n fb_load fb_pfd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
Cload_wire fb_pfd 0 5f

.control
* the supply tells the corner, and the corner sets the top clock (the ring's maximum over 2)
op
let vsupply = v(vdd)
let vhalf = vsupply/2
let ftop = 1.0e9
if vsupply < 1.75
  let ftop = 0.7e9
end
if vsupply > 1.85
  let ftop = 1.5e9
end
let ftop_ghz = ftop/1e9
set vsupply = "$&vsupply"
set vhalf = "$&vhalf"
set ftop = "$&ftop"
echo "f_top_ghz = $&ftop_ghz"

foreach fsel 0 1
  if $fsel = 0
    set fnow = 500e6
  else
    set fnow = $ftop
  end
  let period = 1/$fnow
  let width = period/2 - 30p
  alter @vclk[pulse] = [ 0 $vsupply 0 30p 30p $&width $&period ]
  set period = "$&period"

  foreach m 5 6 7 8 9 10
    let bit0 = $m - 2*floor($m/2)
    let bit1 = floor($m/2) - 2*floor($m/4)
    let bit2 = floor($m/4) - 2*floor($m/8)
    let bit3 = floor($m/8)
    alter @vm0[dc] = $&bit0*$vsupply
    alter @vm1[dc] = $&bit1*$vsupply
    alter @vm2[dc] = $&bit2*$vsupply
    alter @vm3[dc] = $&bit3*$vsupply
    let tstep = $period/60
    let tstop = (20 + 6*$m)*$period
    tran $&tstep $&tstop

    * a failed measure keeps the zero set here, and the ratio then fails
    let t3 = 0
    let t4 = 0
    let t5 = 0
    let t6 = 0
    let t7 = 0
    let tfall = 0
    meas tran t3 when v(fb_clk)=$vhalf rise=3
    meas tran t4 when v(fb_clk)=$vhalf rise=4
    meas tran t5 when v(fb_clk)=$vhalf rise=5
    meas tran t6 when v(fb_clk)=$vhalf rise=6
    meas tran t7 when v(fb_clk)=$vhalf rise=7
    meas tran tfall when v(fb_clk)=$vhalf fall=1 from=$&t3
    let clk_search = t3 - $period
    let tclk = 0
    meas tran tclk when v(clk)=$vhalf rise=1 from=$&clk_search

    * fb_clk periods after its second edge, in clk periods
    let p1 = (t4 - t3)*$fnow
    let p2 = (t5 - t4)*$fnow
    let p3 = (t6 - t5)*$fnow
    let p4 = (t7 - t6)*$fnow
    let ratio = (t7 - t3)*$fnow/4
    let spread = abs(p1 - p2) + abs(p2 - p3) + abs(p3 - p4)
    let high = (tfall - t3)*$fnow
    let delay = (t3 - tclk)*1e12
    if $m < 10
      set tag = "0$m"
    else
      set tag = "$m"
    end

    if $fsel = 0
      let rise_start = ceil(t4*$fnow)/$fnow
      let rise_end = rise_start + $period/2
      let fb_start = t4 - $period/4
      let fb_end = t4 + $period/4
      meas tran idut avg i(vdut) from=$&t3 to=$&t7
      meas tran qclk integ i(vclk_sense) from=$&rise_start to=$&rise_end
      meas tran qfb integ i(vfb_sense) from=$&fb_start to=$&fb_end
      let power = -idut*$vsupply*1e6
      let cin = qclk/$vsupply*1e15
      let cfb = qfb/$vsupply*1e15
      echo "div_m$tag = $&ratio"
      echo "spread_m$tag = $&spread"
      echo "high_m$tag = $&high"
      echo "delay_ps_m$tag = $&delay"
      echo "power_uw_m$tag = $&power"
      echo "cin_ff_m$tag = $&cin"
      echo "cload_ff_m$tag = $&cfb"
    else
      echo "div_top_m$tag = $&ratio"
      echo "spread_top_m$tag = $&spread"
      echo "high_top_m$tag = $&high"
      echo "delay_ps_top_m$tag = $&delay"
    end
  end
end
rusage
.endc
