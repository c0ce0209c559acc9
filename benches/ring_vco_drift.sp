* ring_vco drift: bands 0, 7 and 15 at VDD/3, VDD/2 and 2VDD/3, run once at each temperature
.options method=trap
.csparam vdd={vdd}

* supplies, the ring's own so that its current is measured alone
vring vdd_ring 0 {vdd}
vbench vdd 0 {vdd}

* bias_beta on its own supply, held enabled
vbias vdd_bias 0 {vdd}
venb enb_in 0 {vdd}
xenb enb_in enable_bias vdd 0 bench_logic
xbias enable_bias nbias vpreset vdd_bias 0 bias_beta
cw_nbias nbias 0 5f
.nodeset v(nbias)=0.6

* control voltage, the filter's held level
vvc vctrl 0 {vdd/2}

* band bits and enable through logic drivers
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0
xb3 b3_in band3 vdd 0 bench_logic
xb2 b2_in band2 vdd 0 bench_logic
xb1 b1_in band1 vdd 0 bench_logic
xb0 b0_in band0 vdd 0 bench_logic
ven enable_in 0 {vdd}
xen enable_in enable vdd 0 bench_logic

xring vctrl band3 band2 band1 band0 nbias enable ring_out vdd_ring 0 ring_vco

* ring_out drives div2_tspc and clock_buffer, as in the loop
cw_ring ring_out 0 4f
xdiv2 ring_out div_clk div_clkb vdd 0 div2_tspc
cdiv_load div_clk 0 12f
xbuffer ring_out clk_out vdd 0 clock_buffer
cload clk_out 0 0.5p

* the ring starts from its operating point with stage 1 pulled low
.ic v(xring.s1)=0

.control
set noaskquit
let supply = vdd
let half = vdd / 2
foreach code 0 7 15
  let level = 0
  if $code eq 7 | $code eq 15
    let level = vdd
  end
  alter vb0 dc = level
  alter vb1 dc = level
  alter vb2 dc = level
  let level = 0
  if $code eq 15
    let level = vdd
  end
  alter vb3 dc = level

  * control at 2, 3 and 4 sixths of VDD: the window's edges and middle
  foreach sixth 2 3 4
    set name = low
    if $sixth eq 3
      set name = mid
    end
    if $sixth eq 4
      set name = high
    end
    let vc = vdd * $sixth / 6
    alter vvc dc = vc

    * twelve cycles at half the guessed frequency, sixty steps a cycle at twice it
    let estimate = 1.3e9 / (1 + 0.2 * $code) * (0.25 + 0.25 * $sixth)
    let step = 1 / (estimate * 120)
    let stop = 1n + 12 / estimate
    tran $&step $&stop 0 $&step
    let ta = -1
    let tb = -1
    meas tran ta when v(ring_out)=$&half rise=3
    meas tran tb when v(ring_out)=$&half rise=7
    if ta gt 0 & tb gt ta
      let f = 4 / (tb - ta)
      meas tran current avg i(vring) from=$&ta to=$&tb
      let power = -current * supply
      echo "f_$name""_b$code = $&f"
      echo "p_$name""_b$code = $&power"
    else
      echo "no oscillation in band $code at $name"
    end
    destroy all
  end
end
rusage
.endc
