* ring_vco band curves: 16 bands at VDD/3, VDD/2 and 2VDD/3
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

* Each run starts from the operating point with stage node 1 pulled low, as in the vco bench. A start
* from enable low would read the V-to-I chain still settling, since vi_a carries about 2 pF of gate.
.ic v(xring.s1)=0

xring vctrl band3 band2 band1 band0 nbias enable ring_out vdd_ring 0 ring_vco

* ring_out drives div2_tspc and clock_buffer, as in the loop
cw_ring ring_out 0 4f
xdiv2 ring_out div_clk div_clkb vdd 0 div2_tspc
cdiv_load div_clk 0 12f
xbuffer ring_out clk_out vdd 0 clock_buffer
cload clk_out 0 0.5p

.control
set noaskquit
let supply = vdd
let half = vdd / 2
let levels = vector(4)
let levels[0] = vdd / 3
let levels[1] = vdd / 2
let levels[2] = 2 * vdd / 3
let levels[3] = vdd
let code = 0
foreach name b00 b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11 b12 b13 b14 b15
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level = bit0 * vdd
  alter vb0 dc = level
  let level = bit1 * vdd
  alter vb1 dc = level
  let level = bit2 * vdd
  alter vb2 dc = level
  let level = bit3 * vdd
  alter vb3 dc = level

  * step and stop from a guessed frequency, good from half to twice the guess
  let guess = 1.3e9 / (1 + 0.17 * code)
  let point = 0
  foreach index 1 2 3 4
    * band 0 also runs at vctrl = VDD, the ring's highest frequency
    if point lt 3 | code eq 0
      let vc = levels[point]
      alter vvc dc = vc
      let estimate = guess * (0.78 + 0.22 * point)
      let step = 1 / (estimate * 100)
      let stop = 0.5n + 24 / estimate
      tran $&step $&stop
      let ta = -1
      let tb = -1
      meas tran ta when v(ring_out)=$&half rise=3
      meas tran tb when v(ring_out)=$&half rise=7
      if ta gt 0 & tb gt ta
        let f = 4 / (tb - ta)
        let current = 0
        meas tran current avg i(vring) from=$&ta to=$&tb
        let power = -current * supply
        echo "f_{$name}_v$index = $&f"
        echo "p_{$name}_v$index = $&power"
      else
        echo "no oscillation at $name point $index"
      end
      destroy all
    end
    let point = point + 1
  end
  let code = code + 1
end
rusage
.endc
