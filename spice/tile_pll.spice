* Tile clock generator: the whole integer-N loop on transistors

* enable runs the bias and the ring; detect releases the detector (the controller lowers it in preset)
.subckt tile_pll ref_clk band[3] band[2] band[1] band[0] m[3] m[2] m[1] m[0] enable detect preset presetb
+ clk_out fb_clk up dn vctrl vdd vss
xbias enable nbias vpreset vdd vss bias_beta
xpfd ref_clk fb_clk detect up upb dn dnb vdd vss pfd
xpump upb dn preset presetb vpreset vctrl band[3] vdd vss pump_filter
xring vctrl band[3] band[2] band[1] band[0] nbias enable ring_out vdd vss ring_vco
xdiv2 ring_out div_clk div_clkb vdd vss div2_tspc
xcount div_clk m[3] m[2] m[1] m[0] fb_clk vdd vss counter_div
xbuffer ring_out clk_out vdd vss clock_buffer
xwindow ref_clk vctrl vc_low vc_high vdd vss vc_window

* estimated wire loads between blocks
cw_ring_out ring_out vss 4f
cw_fb fb_clk vss 5f
cw_div div_clk vss 2f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_vctrl vctrl vss 5f
cw_nbias nbias vss 5f
cw_vpreset vpreset vss 5f
cw_window_clk ref_clk vss 4f
cw_window_in vctrl vss 3f
cw_vc_low vc_low vss 8f
cw_vc_high vc_high vss 8f

* pll_ctrl's synchroniser flops on the comparator outputs
cin_vc_low vc_low vss 2f
cin_vc_high vc_high vss 2f
.ends

* The settling run's loop: detector, pump, filter, bias and vc_window on transistors. The bench adds
* the oscillator and dividers as equations fitted to the transistor runs at the same corner.
.subckt tile_pll_settling ref_clk enable detect preset presetb fb_clk up dn vctrl vdd vss
xbias enable nbias vpreset vdd vss bias_beta
xpfd ref_clk fb_clk detect up upb dn dnb vdd vss pfd
* band3 low: every pump leg on, as the model bench measures the full pump
xpump upb dn preset presetb vpreset vctrl vss vdd vss pump_filter
xwindow ref_clk vctrl vc_low vc_high vdd vss vc_window

* ring_vco's vctrl input, as a gate load
cgate vctrl vss 5f

* estimated wire loads between blocks
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_vctrl vctrl vss 5f
cw_vpreset vpreset vss 5f
cw_window_clk ref_clk vss 4f
cw_window_in vctrl vss 3f
cw_vc_low vc_low vss 8f
cw_vc_high vc_high vss 8f

* pll_ctrl's synchroniser flops on the comparator outputs
cin_vc_low vc_low vss 2f
cin_vc_high vc_high vss 2f
.ends
