* Behavioural stand-ins for the loop's bring-up. They are used only by benches/bringup.py, never in
* the IP or in its sign-off benches.

* Tri-state detector of XSPICE flip-flops. Every digital delay is set, since XSPICE defaults to 1 ns.
* The reset path (AND, OR, flip-flop reset) takes 200 ps, and so does a lock pulse. An input edge
* is seen at the first time point past VDD/2, so it may come up to one step late.
.subckt pfd_behavioural ref_clk fb_clk enable up upb dn dnb vdd vss
cref ref_clk vss 5f
cfb fb_clk vss 5f
cenable enable vss 5f
ainputs [ref_clk fb_clk enable] [ref_d fb_d enable_d] pfd_threshold
atie one pfd_high
aup_flop one ref_d null reset up_d null pfd_flop
adn_flop one fb_d null reset dn_d null pfd_flop
aboth [up_d dn_d] both pfd_reset_delay
adisabled enable_d disabled pfd_inverter
areset [both disabled] reset pfd_or
aup_bar up_d up_bar pfd_inverter
adn_bar dn_d dn_bar pfd_inverter
aoutputs [up_d up_bar dn_d dn_bar] [up upb dn dnb] pfd_output
.model pfd_threshold adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high d_pullup(load=0)
.model pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_reset_delay d_and(rise_delay=180p fall_delay=1e-12)
.model pfd_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_or d_or(rise_delay=10p fall_delay=1e-12)
* a linear ramp of 62.5 ps is a 50 ps edge from 10 to 90 %
.model pfd_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=62.5p t_fall=62.5p)
.ends

* Voltage-based pump as switched conductances to the rails through R_leg / legs, and the filter as
* plain elements of the kit's values; rscale and cscale carry the corner's passive spread. band3 high
* holds two of twelve legs off, as in vcp, so the current falls to 10/12.
.subckt pump_filter_behavioural upb dn preset presetb vpreset vctrl band3 vdd vss
+ params: leg_resistance=206k legs=4 r2=1.875k c1=196p c2=9.6p rscale=1 cscale=1
* the transistor block's gate and wire loads
cupb upb vss 25f
cdn dn vss 22f
cpreset preset vss 10f
cpresetb presetb vss 10f
cband3 band3 vss 10f

bup vdd vctrl i = 0.5 * (1 + tanh(20 * (0.5 - v(upb, vss) / v(vdd, vss)))) * v(vdd, vctrl) * legs / (leg_resistance * rscale)
+ * (1 - (1 + tanh(20 * (v(band3, vss) / v(vdd, vss) - 0.5))) / 12)
bdn vctrl vss i = 0.5 * (1 + tanh(20 * (v(dn, vss) / v(vdd, vss) - 0.5))) * v(vctrl, vss) * legs / (leg_resistance * rscale)
+ * (1 - (1 + tanh(20 * (v(band3, vss) / v(vdd, vss) - 0.5))) / 12)

cfilter2 vctrl vss {c2 * cscale}
rfilter2 vctrl c1 {r2 * rscale}
cfilter1 c1 vss {c1 * cscale}
cw_vctrl vctrl vss 15f

* preset ties vctrl and the C1 node to vpreset through about 300 ohm
bpreset_vctrl vctrl vpreset i = v(vctrl, vpreset) / 300 * 0.5 * (1 + tanh(20 * (v(preset, vss) / v(vdd, vss) - 0.5)))
bpreset_c1 c1 vpreset i = v(c1, vpreset) / 300 * 0.5 * (1 + tanh(20 * (v(preset, vss) / v(vdd, vss) - 0.5)))
.ends

* Bias: vpreset at VDD/2 behind 3 kohm while enabled. nbias only carries a resistor, since the
* oscillator is behavioural in every stage that uses this cell.
.subckt bias_behavioural enable nbias vpreset vdd vss params: source_resistance=3k
cenable enable vss 5f
bmiddle middle vss v = v(vdd, vss) / 2 * 0.5 * (1 + tanh(20 * (v(enable, vss) / v(vdd, vss) - 0.5)))
rsource middle vpreset {source_resistance}
rnbias nbias vss 1meg
.ends

* Settling loops of the bring-up, wired as tile_pll_settling with one more block on transistors each

.subckt settling_behavioural ref_clk enable detect preset presetb fb_clk up dn vctrl vdd vss
+ params: rscale=1 cscale=1
xbias enable nbias vpreset vdd vss bias_behavioural
xpfd ref_clk fb_clk detect up upb dn dnb vdd vss pfd_behavioural
xpump upb dn preset presetb vpreset vctrl vss vdd vss pump_filter_behavioural rscale={rscale} cscale={cscale}
cgate vctrl vss 5f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_vctrl vctrl vss 5f
cw_vpreset vpreset vss 5f
.ends

.subckt settling_pfd ref_clk enable detect preset presetb fb_clk up dn vctrl vdd vss
+ params: rscale=1 cscale=1
xbias enable nbias vpreset vdd vss bias_behavioural
xpfd ref_clk fb_clk detect up upb dn dnb vdd vss pfd
xpump upb dn preset presetb vpreset vctrl vss vdd vss pump_filter_behavioural rscale={rscale} cscale={cscale}
cgate vctrl vss 5f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_vctrl vctrl vss 5f
cw_vpreset vpreset vss 5f
.ends

.subckt settling_pfd_pump ref_clk enable detect preset presetb fb_clk up dn vctrl vdd vss
xbias enable nbias vpreset vdd vss bias_behavioural
xpfd ref_clk fb_clk detect up upb dn dnb vdd vss pfd
xpump upb dn preset presetb vpreset vctrl vss vdd vss pump_filter
cgate vctrl vss 5f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_vctrl vctrl vss 5f
cw_vpreset vpreset vss 5f
.ends
