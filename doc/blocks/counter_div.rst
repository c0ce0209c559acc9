counter_div
===========

Design
------

The feedback divider is a synchronous 4-bit down-counter built from our own
static gates and true single-phase clocked (TSPC) flip-flops, 158 transistors
in all. The count runs M, M-1, ..., 1 and is reloaded with M = ``m[3:0]`` on
the clock edge that ends the count of 1, so ``clk`` is divided by exactly M.
Each flip-flop is a nine-transistor TSPC stage that samples on the rising edge
of the internal clock ``ck`` and inverts, so each bit's next-state gate
computes the complement of the next count. A four-input NAND of the count
decodes 2, and a fifth flip-flop registers it into ``tc``, which is high
during the count of 1. The load multiplexers therefore see a flip-flop output
as their select, and the decode stays off the critical path. The longest
path is flip-flop, complement inverter, NOR3 borrow, XOR, AOI22 multiplexer
and the next flip-flop's input stage.

``m[3:0]`` is read only through the load multiplexers, so a change of M takes
effect at the next reload and cannot shorten a ``fb_clk`` pulse. A count
outside 1 to 10, after power-up for example, wraps through 0 to 15 and
reaches the reload within 16 cycles.

``fb_clk`` comes from a sixth flip-flop whose input is high for the count of
2 and for ``tc``, so the output is registered and stays high for two clock
periods, the count of 1 and the first count after the reload. Two inverters
buffer it into the detector. A two-inverter buffer on ``clk`` drives the six
flip-flops, which keeps the load on the TSPC output of div2_tspc near 1.6 fF
and gives the flip-flops sharp edges. The count bits are ``q0`` to ``q3``, the
register outputs ``tc`` and ``fb_q``, and the internal clock ``ck``. The wire
loads (6 fF on ``ck``, 2 to 3 fF on the count and select nets, 1 fF on the
others) are estimates.

The TSPC nodes are dynamic during the low half of ``ck``. At the slowest clock
the loop can produce (about 165 MHz) that half period is 3 ns, far below the
leakage time of those nodes at 125 °C.

Ports
-----

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
clk     input      clock from div2_tspc ``out``, 1.6 fF effective
m[3]    input      divide setting, binary, 5 to 10, read at the reload
m[2]    input
m[1]    input
m[0]    input
fb_clk  output     one rising edge every M periods of ``clk``, high for two
vdd     supply     1.8 V ±5 %
vss     supply     ground
======  =========  ==========================================================

The four setting bits are separate pins in the schematic, so the netlist's
port list is ``clk m[3] m[2] m[1] m[0] fb_clk vdd vss`` with no commas.

Sizes
-----

All devices are at L = 0.15 µm for speed.

==========================  =========  =========  =================================
Part                        Wn (µm)    Wp (µm)    Reason
==========================  =========  =========  =================================
clock input inverter        0.42       0.84       light load on div2_tspc
clock driver                1.26       2.52       fan-out about 5 into six flip-flops
TSPC data devices           0.42       0.84       light load on the next-state gates
TSPC clock and y devices    0.84, 1.0  0.84       fast evaluation, small output dip
TSPC output pull-up         --         1.26       drives three to five gates
AOI22 and XOR gates         0.84       1.26       two in series
NAND4 decodes               0.84       0.42-0.84  stack of four
NOR3 borrow                 0.42       1.26       three PMOS in series
output inverter             0.84       1.68       15 fF of detector load
==========================  =========  =========  =================================

In the TSPC stages the clocked NMOS sits at the ground side of each stack,
so the stage-3 output shares no charge with a discharged internal node when
the clock rises.

Results
-------

``benches/counter_div.sp`` drives ``clk`` from a pulse through
``bench_driver`` and sets ``m[3:0]`` through ``bench_logic``. ``fb_clk`` drives
an inverter of about 10 fF (Wn = 2.6, Wp = 5.2 µm) and 5 fF of wire, 14.9 fF
in all as measured. For each M from 5 to 10 the deck runs 20 + 6M clock
periods and takes four ``fb_clk`` periods after its second rising edge, once
at 500 MHz and once at the top clock of the corner (the ring's maximum over
2). ``div`` is the mean of the four periods in clock periods and ``spread`` the
sum of the differences between them, so a lost or extra count shows as a
whole period in both. The delay runs from ``clk`` at VDD/2 to ``fb_clk`` at
VDD/2. Power is that of the counter's own supply. The input capacitance is
the charge drawn over one rising edge divided by VDD.
``benches/counter_div_fmax.sp`` steps the clock up with M = 5 and 10, and
reports the last step below which every period was exact. All figures are
schematic.

Division (``benches/counter_div.sp``, schematic). Every M from 5 to 10
divided exactly at both clocks at every corner and crossing. The top clock is
chosen from the supply, so the crossing at 1.71 V is tested at 0.7 GHz here
and at higher clocks by the next deck.

===============================  =======  =======  =======  ==========  ===========
Figure                           tt       ss       ff       ss, -40 °C  ff, 125 °C,
                                                                        1.71 V
===============================  =======  =======  =======  ==========  ===========
Top clock tested (GHz)           1.0      0.7      1.5      0.7         0.7
div, M = 5 ... 10, both clocks   exact    exact    exact    exact       exact
Largest spread (clock periods)   0.0004   0.00002  0.012    0.0003      0.0003
fb_clk high (clock periods)      1.96     1.96     1.94     1.95        1.98
Delay clk to fb_clk, 500 MHz     378 ps   485 ps   298 ps   489 ps      352 ps
Power, 500 MHz (µW)              164-173  153-162  177-188  141-149     162-171
Input capacitance (fF)           1.60     1.47     1.5-1.6  1.46        1.69
CPU time of the run (s)          200      249      214      241         179
===============================  =======  =======  =======  ==========  ===========

The high time is the smaller of the two clocks' figures. The largest spread
at ff, 0.012 periods at 500 MHz, comes from interpolating the crossing times
between 33 ps steps. A count error would show as a whole period.

Highest clock (``benches/counter_div_fmax.sp``, schematic). The deck steps
through 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5 and 3.0 GHz. The tt, ff and
ff 125 °C columns were run on the coarser grid of 1.0, 1.5, 2.0, 2.5 and
3.0 GHz.

===============================  ======  ======  ======  ==========  ===========
Figure                           tt      ss      ff      ss, -40 °C  ff, 125 °C,
                                                                     1.71 V
===============================  ======  ======  ======  ==========  ===========
Highest passing step (GHz)       2.0     1.5     2.5     1.25        2.0
First failing step (GHz)         2.5     1.75    3.0     1.5         2.5
Needed (ring maximum over 2)     1.0     0.7     1.5     --          --
CPU time of the run (s)          151     235     146     252         134
===============================  ======  ======  ======  ==========  ===========

The ss corner is slowest cold. At 1.71 V and -40 °C the threshold rise
outweighs the mobility gain, so the margin there is the smallest, and it
should be compared with the ring's highest frequency at that crossing.

``benches/counter_div_slow.sp`` runs M = 5 and 10 at a 100 MHz clock, below
the slowest band, where the dynamic nodes hold for 5 ns. Both divided exactly
at ss (125 °C, 1.71 V) and at ff, 125 °C, 1.71 V (schematic, CPU 41 s and
44 s).
