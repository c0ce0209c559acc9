* ring_vco start and stop: enable high for 20 ns then low, at vctrl = 0 and band 15 (the least current)
.options method=trap
.csparam vdd={vdd}

vring vdd_ring 0 {vdd}
vbench vdd 0 {vdd}

* bias_beta on its own supply, held enabled. The ring starts with nbias_filtered already settled at the
* operating point, since its 10 us low-pass settles after bias_beta's enable and not after the ring's
vbias vdd_bias 0 {vdd}
venb enb_in 0 {vdd}
xenb enb_in enable_bias vdd 0 bench_logic
xbias enable_bias nbias vpreset vdd_bias 0 bias_beta
cw_nbias nbias 0 5f
.nodeset v(nbias)=0.6

vvc vctrl 0 0

vband band_in 0 {vdd}
xb3 band_in band3 vdd 0 bench_logic
xb2 band_in band2 vdd 0 bench_logic
xb1 band_in band1 vdd 0 bench_logic
xb0 band_in band0 vdd 0 bench_logic
ven enable_in 0 pulse(0 {vdd} 0.1n 50p 50p 20n 80n)
xen enable_in enable vdd 0 bench_logic

xring vctrl band3 band2 band1 band0 nbias enable ring_out vdd_ring 0 ring_vco

* ring_out drives div2_tspc and clock_buffer, as in the loop
cw_ring ring_out 0 4f
xdiv2 ring_out div_clk div_clkb vdd 0 div2_tspc
cdiv_load div_clk 0 12f
xbuffer ring_out clk_out vdd 0 clock_buffer
cload clk_out 0 0.5p

.tran 10p 36n

.control
let half = vdd / 2
run
meas tran ta when v(ring_out)=$&half rise=2
meas tran tb when v(ring_out)=$&half rise=3
let f_vctrl0_b15 = 1 / (tb - ta)
print f_vctrl0_b15
meas tran stop_swing pp v(ring_out) from=34n to=36n
meas tran stop_node find v(xring.s1) at=36n
meas tran stop_current avg i(vring) from=34n to=36n
rusage
.endc
