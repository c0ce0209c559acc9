* ring_vco nbias low-pass: nbias_filtered from bias_beta's enable until it settles within 0.1 %
.options method=trap
.csparam vdd={vdd}

vring vdd_ring 0 {vdd}
vbench vdd 0 {vdd}

* bias_beta enabled at 1 us from its off state
vbias vdd_bias 0 {vdd}
venb enb_in 0 pwl(0 0 1u 0 1.00005u {vdd})
xenb enb_in enable_bias vdd 0 bench_logic
xbias enable_bias nbias vpreset vdd_bias 0 bias_beta
cw_nbias nbias 0 5f

* The ring stays stopped, since 200 us of a running ring would take hours. The stopped V-to-I puts the fixed
* share in its linear region, which adds about a third of its 40 um^2 of gate to the filter's 10 pF.
vvc vctrl 0 {vdd/2}
vband band_in 0 0
xb3 band_in band3 vdd 0 bench_logic
xb2 band_in band2 vdd 0 bench_logic
xb1 band_in band1 vdd 0 bench_logic
xb0 band_in band0 vdd 0 bench_logic
ven enable_in 0 0
xen enable_in enable vdd 0 bench_logic

xring vctrl band3 band2 band1 band0 nbias enable ring_out vdd_ring 0 ring_vco
cw_ring ring_out 0 4f
cdiv_load ring_out 0 12f

.tran 10n 200u 0 20n

.control
run
meas tran final find v(xring.nbias_filtered) at=200u
let rise = 0.632121 * final
let near = 0.999 * final
meas tran t_rise when v(xring.nbias_filtered)=$&rise rise=1
meas tran t_near when v(xring.nbias_filtered)=$&near rise=last
meas tran bias_final find v(nbias) at=200u
let tau_us = (t_rise - 1u) * 1e6
let settle_us = (t_near - 1u) * 1e6
print tau_us settle_us final bias_final
rusage
.endc
