* counter_div: highest clock that still divides correctly, M = 5 and 10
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
op
let vsupply = v(vdd)
let vhalf = vsupply/2
set vsupply = "$&vsupply"
set vhalf = "$&vhalf"

* a clock passes when both settings divide exactly over four periods
set fmax = 0
set failed = 0
foreach fnow 1.0e9 1.25e9 1.5e9 1.75e9 2.0e9 2.25e9 2.5e9 3.0e9
  let period = 1/$fnow
  let width = period/2 - 30p
  alter @vclk[pulse] = [ 0 $vsupply 0 30p 30p $&width $&period ]
  set period = "$&period"
  set pass = 1
  foreach m 5 10
    let bit0 = $m - 2*floor($m/2)
    let bit1 = floor($m/2) - 2*floor($m/4)
    let bit2 = floor($m/4) - 2*floor($m/8)
    let bit3 = floor($m/8)
    alter @vm0[dc] = $&bit0*$vsupply
    alter @vm1[dc] = $&bit1*$vsupply
    alter @vm2[dc] = $&bit2*$vsupply
    alter @vm3[dc] = $&bit3*$vsupply
    let tstep = $period/50
    let tstop = (20 + 6*$m)*$period
    tran $&tstep $&tstop

    * a failed measure keeps the zero set here, and the check then fails
    let t3 = 0
    let t4 = 0
    let t5 = 0
    let t6 = 0
    let t7 = 0
    meas tran t3 when v(fb_clk)=$vhalf rise=3
    meas tran t4 when v(fb_clk)=$vhalf rise=4
    meas tran t5 when v(fb_clk)=$vhalf rise=5
    meas tran t6 when v(fb_clk)=$vhalf rise=6
    meas tran t7 when v(fb_clk)=$vhalf rise=7
    let error = abs((t4 - t3)*$fnow - $m) + abs((t5 - t4)*$fnow - $m) + abs((t6 - t5)*$fnow - $m) + abs((t7 - t6)*$fnow - $m)
    if error > 0.1
      set pass = 0
    end
  end
  let fghz = $fnow/1e9*1000
  let fghz = floor(fghz + 0.5)
  echo "pass_f$&fghz = $pass"
  if $pass = 1
    if $failed = 0
      set fmax = $fnow
    end
  else
    set failed = 1
  end
end
echo "f_max_hz = $fmax"
rusage
.endc
