* clock_buffer: output duty cycle against input duty cycle at 1 GHz

.options method=trap
.param period=1n
.param high=0.5

* source, then a stage of the ring tap size at L = 0.3, the slower end of its range
Vclk clk 0 pulse(0 {vdd} 0 60p 60p {high*period-60p} {period})
Vdrive vdrive 0 {vdd}
Xp1 mid clk vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1 mid clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp2 in mid vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 in mid 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire in 0 2f

Vsupply vdd 0 {vdd}
Xbuffer in out vdd 0 clock_buffer
Cload out 0 0.5p

.control
rusage
foreach percent 40 45 55 60
  let fraction = $percent / 100
  alterparam high = $&fraction
  reset
  tran 10p 10n
  meas tran vrail avg v(vdd) from=6n to=10n
  let mid = 0.5 * vrail
  meas tran in_up_at trig at=0 targ v(in) val=$&mid rise=6
  meas tran in_down_at trig at=0 targ v(in) val=$&mid fall=6
  meas tran in_next_at trig at=0 targ v(in) val=$&mid rise=7
  meas tran up_at trig at=0 targ v(out) val=$&mid rise=6
  meas tran down_at trig at=0 targ v(out) val=$&mid fall=6
  meas tran next_at trig at=0 targ v(out) val=$&mid rise=7
  let duty_in_$percent = (in_down_at - in_up_at) / (in_next_at - in_up_at)
  let duty_out_$percent = (down_at - up_at) / (next_at - up_at)
  let duty_shift_$percent = duty_out_$percent - duty_in_$percent
  print duty_in_$percent duty_out_$percent duty_shift_$percent
end
rusage
.endc
