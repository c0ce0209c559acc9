* clock_buffer: edges, duty cycle, delay and power into the tile clock load

.options method=trap
.param freq=500e6
.param period={1/freq}

* source, then a stage of the ring tap size at L = 0.3, the slower end of its range
Vclk clk 0 pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
Vdrive vdrive 0 {vdd}
Xp1 mid clk vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1 mid clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp2 tap mid vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 tap mid 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ctap tap 0 2f
Vsense tap in 0

* buffer on its own supply, so that its power is measured alone
Vsupply vdd 0 {vdd}
Xbuffer in out vdd 0 clock_buffer
Cload out 0 0.5p

.control
rusage
foreach mhz 500 1000
  let hertz = $mhz * 1e6
  alterparam freq = $&hertz
  reset
  let per = 1e-6 / $mhz
  let step = per / 100
  let stop = 14 * per
  tran $&step $&stop
  let from = 6 * per
  let to = 14 * per
  meas tran vrail avg v(vdd) from=$&from to=$&to
  let lo = 0.1 * vrail
  let mid = 0.5 * vrail
  let hi = 0.9 * vrail
  meas tran rise_$mhz trig v(out) val=$&lo rise=8 targ v(out) val=$&hi rise=8
  meas tran fall_$mhz trig v(out) val=$&hi fall=8 targ v(out) val=$&lo fall=8
  meas tran up_at trig at=0 targ v(out) val=$&mid rise=8
  meas tran down_at trig at=0 targ v(out) val=$&mid fall=8
  meas tran next_at trig at=0 targ v(out) val=$&mid rise=9
  let duty_$mhz = (down_at - up_at) / (next_at - up_at)
  meas tran in_up_at trig at=0 targ v(in) val=$&mid rise=8
  meas tran in_down_at trig at=0 targ v(in) val=$&mid fall=8
  meas tran in_next_at trig at=0 targ v(in) val=$&mid rise=9
  let duty_in_$mhz = (in_down_at - in_up_at) / (in_next_at - in_up_at)
  meas tran delay_rise_$mhz trig v(in) val=$&mid rise=8 targ v(out) val=$&mid rise=8
  meas tran delay_fall_$mhz trig v(in) val=$&mid fall=8 targ v(out) val=$&mid fall=8
  meas tran current avg i(vsupply) from=$&from to=$&to
  let power_$mhz = -current * vrail
  let window_from = in_up_at - per / 4
  let window_to = in_up_at + per / 4
  meas tran charge integ i(vsense) from=$&window_from to=$&window_to
  let cin_$mhz = charge / vrail
  print duty_$mhz duty_in_$mhz power_$mhz cin_$mhz
end
rusage
.endc
