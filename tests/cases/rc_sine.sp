* RC low-pass driven by a 1 MHz sine, written with wrdata for the reader tests
vin in 0 sin(0.9 0.5 1meg)
r1 in out 1k
c1 out 0 159.155p
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 4u 0 10n
wrdata rc_sine.txt v(in) v(out)
.endc
.end
