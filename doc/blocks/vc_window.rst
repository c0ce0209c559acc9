vc_window
=========

Design
------

vc_window tells pll_ctrl when vctrl nears an edge of the control window. ``vc_low`` is high while
vctrl is below VDD/3 and ``vc_high`` while it is above 2VDD/3. Drift tracking in pll_ctrl steps the band
after 16 cycles outside the window, so the flags need to be right every cycle but not fast.

A ladder of three equal res_high_po units (0.69 × 85 µm, 41 kΩ each at tt) from ``vdd`` to ``vss``
makes the two references, ``tap_high`` at 2VDD/3 and ``tap_low`` at VDD/3. Equal units put the taps at
the thirds of the supply whatever the sheet resistance, and the references follow the supply as the
window does. The ladder draws 15 µA at tt (27 µW).

vctrl reaches each comparator through 200 kΩ of res_high_po (0.35 × 200 µm) with 1 pF of MIM to
``vss`` on the comparator side (``in_high`` and ``in_low``). A StrongARM kicks its input gates at every
clock edge, mostly in common mode when the tail switch turns on or off. Behind 200 kΩ that kick reaches
vctrl as 6 to 23 nA. Each reference input gets the same 200 kΩ and 1 pF from its tap (``ref_high`` and
``ref_low``), so both inputs of a comparator see the same kick and recover at the same rate. A tap
decoupled directly recovers in about 27 ns, against 200 ns on the vctrl side, and the difference at the
next decision shows up as an offset (the failure notes give the first cut's figures).

The high comparator (``xhigh``, strongarm_n) has an NMOS input pair, which has ample overdrive at
2VDD/3. The low comparator (``xlow``, strongarm_p) has a PMOS input pair, since an NMOS pair at VDD/3
has only 0.57 V of gate voltage at ss. Its pair and the PMOS latch devices next to it are
pfet_01v8_lvt. In an operating-point run of the kit's models at ss and -40 °C, the standard pfet at
L = 0.5 µm (W = 8 µm) passed only 1.7 µA at 1.11 V of gate drive, against 365 µA for the lvt device at
L = 0.35 µm. With the lvt devices the slowest decision of either comparator is 0.95 ns.

Each comparator's two outputs go through a pair of inverters into an SR latch, which holds the decision
until the next one, and an inverter drives the flag. The NMOS comparator precharges its outputs high
and pulls one low, so its inverters have a low threshold (W = 0.42 / 1 µm) and ignore the common-mode
dip before the outputs split, and they feed a NOR latch. The PMOS comparator discharges its outputs
and pulls one high, so its inverters have a high threshold (1.5 / 0.42 µm) and feed a NAND latch. The
inverters also give both outputs of a comparator the same load.

Clock edge
----------

Both comparators evaluate while ref_clk is low: ``xhigh`` on ``clkb`` (ref_clk inverted) and ``xlow``
on ``clkd`` (ref_clk through two inverters, low while ref_clk is low). They decide and the latches
change within 1.5 ns after the falling edge of ref_clk, and they are reset while ref_clk is high. We chose
the falling edge for three reasons:

- The detector's UP and DN pulses sit at the rising edge of ref_clk (a few hundred ps around it in
  lock). The evaluation, when the comparators draw their current and kick their inputs, now lands
  10 ns away from them.
- pll_ctrl samples ``vc_low`` and ``vc_high`` on the rising edge. The flags change only in the first
  1.5 ns after the falling edge, so they are stable for 8.5 ns before and 10 ns after each sampling
  edge and need no synchroniser.
- The reset at the rising edge moves back the charge of the evaluation. Behind the 200 ns isolation
  both steps reach vctrl spread over many periods, so the edge matters for the supply current more
  than for vctrl.

In a scratch run that ramped vctrl slowly through both trip points at tt, at ss (-40 and 125 °C) and
at ff (-40 °C), the flags changed 0.6 to 1.5 ns after the falling edge of the clock source.

Ports
-----

=======  =========  ==================================================================================
Port     Direction  Function
=======  =========  ==================================================================================
clk      input      ref_clk, 50 MHz, into one inverter (W = 0.84 / 0.42 µm)
vctrl    inout      control voltage, through two 200 kΩ resistors; no DC load
vc_low   output     high while vctrl is below VDD/3; changes within 1.5 ns after a falling clk edge
vc_high  output     high while vctrl is above 2VDD/3; changes within 1.5 ns after a falling clk edge
vdd      supply     1.71 to 1.89 V, 30 µA at tt
vss      supply     ground
=======  =========  ==================================================================================

With the cell instantiated as ``xdut``, the comparator inputs are ``xdut.in_high``, ``xdut.ref_high``,
``xdut.in_low`` and ``xdut.ref_low``, and the comparator outputs ``xdut.high_out_a`` (vctrl side),
``xdut.high_out_b``, ``xdut.low_out_a`` (vctrl side) and ``xdut.low_out_b``.

Sizes
-----

All sizes are W / L in µm. The schematic carries the same reasons beside each device.

===================================  ==============================  ==============================================
Device                               Size                            Reason
===================================  ==============================  ==============================================
R_top, R_mid, R_bot                  res_high_po_0p69, L 85          equal units, 41 kΩ each, 15 µA in the ladder
R_iso_high, R_iso_low                res_high_po_0p35, L 200         200 kΩ, kick-back filter
C_iso_high, C_iso_low                MIM 22.5 × 22.5                 1 pF, 200 ns with 200 kΩ
R_ref_high, R_ref_low, C_ref_*       as R_iso and C_iso              kick-back common to both inputs
xclkb, xclkd                         0.84 / 0.42                     small load on ref_clk
strongarm_n input pair               8 / 0.5                         4 µm² each, for offset
strongarm_n latch, NMOS and PMOS     2 / 0.3                         long for matching
strongarm_n tail                     2 / 0.15                        fast turn-on
strongarm_p input pair               lvt 16 / 0.35                   fast at VDD/3 at ss and -40 °C
strongarm_p latch, PMOS              lvt 4 / 0.35                    its matching set the offset
strongarm_p latch, NMOS              2 / 0.3                         long for matching
strongarm_p tail                     4 / 0.15                        fast turn-on
reset devices, both comparators      0.5 / 0.15                      precharge with little kick-back
xset_high, xreset_high               0.42 / 1                        low threshold
xset_low, xreset_low                 1.5 / 0.42                      high threshold
NOR latch (PMOS series, NMOS)        1 / 0.15, 0.42 / 0.15           holds the decision
NAND latch (PMOS, NMOS series)       0.84 / 0.15                     holds the decision
xout_high, xout_low                  1 / 0.5                         drive pll_ctrl and its route
===================================  ==============================  ==============================================

The wire loads are estimates: 3 fF on each comparator input, 5 fF on each clock phase, 2 fF on each
comparator output, 1 fF on each latch node and 1 fF on each inner node of the comparators.

Results
-------

Every figure is from the schematic with ``benches/vc_window.sp`` (described in the sign-off bench notes),
in one ``signoff sim signoff/tile_pll.toml vc_window -j 1`` run. The trip points come from a bisection
to a 0.24 mV bracket, so the errors are known to ±0.12 mV.

=================================================  ========  ========  ========  ============  ===========
Figure                                             tt        ss        ff        ss, -40 °C    limit
=================================================  ========  ========  ========  ============  ===========
Low trip point (mV)                                600.12    570.12    630.12    570.12
Low trip error against VDD/3 (mV)                  +0.12     +0.12     +0.12     +0.12         ±30
High trip point (mV)                               1199.88   1139.88   1259.88   1139.88
High trip error against 2VDD/3 (mV)                -0.12     -0.12     -0.12     -0.12         ±30
Flags right at 0.1 V and VDD - 0.1 V               yes       yes       yes       yes           yes
Slowest decision, 5 mV from a trip point (ns)      0.73      0.95      0.57      0.93          5
Supply current, vctrl at VDD/2 (µA)                30.1      27.5      34.0      25.7
Of which the comparators (µA)                      15.1      15.3      15.4      12.6
Kick-back, peak vctrl excursion (µV)               25.5      17.1      41.2      17.5
Kick-back, peak source current (nA)                11.3      6.4       21.8      7.1
Kick-back, 50 MHz component of vctrl (µV)          21.8      14.4      35.3      13.9
=================================================  ========  ========  ========  ============  ===========

In the same run, eight mismatch samples at tt gave low trip errors from -9.9 to +15.3 mV (standard
deviation 7.5 mV) and high trip errors from -5.0 to +5.0 mV (3.5 mV). The other figures moved by less
than 5 % between samples.

The kick-back was measured with vctrl held at VDD/3, VDD/2 and 2VDD/3 behind R2 and C2 of the loop
filter, and the table gives the worst of the three. The loop's ripple fundamental on vctrl must stay
under about 1.4 mV for the reference spur, and the comparators add at most 35 µV at the corners and
39 µV at the crossings below, about 35 times less.

Crossings
---------

The same deck ran once outside signoff, through ``tilepll.sim`` with a scratch corner for each case, at
the crossings that the corners leave out. Every figure is from the schematic.

==================================================  ==========  ==========  ==========  ==========
Figure                                              ss, -40 °C  ff, 125 °C  ss, 125 °C  ff, -40 °C
                                                    1.71 V      1.71 V      1.71 V      1.89 V
                                                    R, C high   R, C low    R, C low    R, C high
==================================================  ==========  ==========  ==========  ==========
Low trip error (mV)                                 +0.12       +0.12       +0.12       +0.12
High trip error (mV)                                -0.12       -0.12       -0.12       -0.12
Flags right at 0.1 V and VDD - 0.1 V                yes         yes         yes         yes
Slowest decision, 5 mV from a trip point (ns)       0.93        0.74        0.96        0.57
Supply current, vctrl at VDD/2 (µA)                 25.7        33.8        31.4        29.4
Kick-back, peak vctrl excursion (µV)                17.5        46.6        35.7        20.2
Kick-back, 50 MHz component of vctrl (µV)           13.9        39.1        30.6        16.7
==================================================  ==========  ==========  ==========  ==========

Open points
-----------

vc_window is not yet in the pump and strike benches, so the reference spur and the strike rows do not
include its kick-back. The pump bench is where the kick-back figures above will be checked on the real
filter. The flags have not yet driven pll_ctrl in a run, since the controller is not built.
