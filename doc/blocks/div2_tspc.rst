div2_tspc
=========

Design
------

The divide-by-2 is a true-single-phase-clock (TSPC) flip-flop whose inverted
output is fed back to its data input, followed by two static inverters. It
takes ``clk`` from the ring's tap (``ring_out``) and gives ``out`` to
counter_div. It has nine clocked and data devices and four buffer devices,
all at L = 0.15 µm.

Stage 1 (MP1, MP2, MN1) is a latch that is open while ``clk`` is low and
drives node ``a`` to the inverse of the data ``qb``. Stage 2 (MP3, MN2, MN3)
precharges node ``b`` while ``clk`` is low and discharges it on the rising edge
when ``a`` is high. Stage 3 (MP4, MN5, MN4) drives ``qb`` from ``b`` while
``clk`` is high, so ``qb`` changes once on every rising edge of ``clk`` and the
flip-flop toggles. In stage 3 the clocked device MN5 sits next to ``qb``
rather than next to ground. While ``clk`` is low it then isolates ``qb`` from
the node below it, which would otherwise share charge with a high ``qb``
each time ``b`` precharges.

The dynamic node ``qb`` is buffered by MP6/MN6 into ``out``, and ``out`` by
MP7/MN7 into ``outb``. The two buffers have the same size, so ``outb`` can
carry a matching dummy. The circuit has no reset. Under a running clock its
loop has no stable state, so it toggles from whatever state it powers up in.
The wire loads on ``a``, ``b``, ``qb``, ``out``, ``outb`` and ``clk`` (1 to
2 fF) are estimates.

Ports
-----

=====  =========  =========================================================
Port   Direction  Function
=====  =========  =========================================================
clk    input      ring clock, 5.6 to 6.1 fF effective (fast edges)
out    output     clk divided by 2, changes on each rising edge of ``clk``
outb   output     inverse of ``out``, one inverter later
vdd    supply     1.8 V ±5 %
vss    supply     ground
=====  =========  =========================================================

Sizes
-----

=========  ======  ======  ==========================================================
Device     Wn      Wp      Reason
           (µm)    (µm)
=========  ======  ======  ==========================================================
MP1, MP2           0.84    stacked pull-up of ``a``, MP2 kept small as a clock load
MN1        0.42            only discharges ``a``
MP3                0.84    precharges ``b`` within half a cycle at 3 GHz
MN2, MN3   0.84            series pair that discharges ``b``, MN3 a clock load
MP4                1.26    raises ``qb`` once ``b`` falls
MN5, MN4   0.84            series pair that discharges ``qb``, MN5 on top
MP6, MN6   0.84    1.68    drives the counter's clock and its wire
MP7, MN7   0.84    1.68    same as the ``out`` buffer
=========  ======  ======  ==========================================================

The clock reaches four gates (MP2, MP3, MN3, MN5), 3.4 µm of width in all.

Benches
-------

``benches/div2_tspc.sp`` drives ``clk`` from a pulse through ``bench_driver``
(35 to 48 ps edges) and sweeps the clock frequency in one run, from 125 MHz
to 6 GHz. At each frequency it counts the rising edges of ``clk`` and ``out``
over 32 clock periods after 8 periods of settling. The divider passes when
``out`` rises and falls exactly once per two clock periods and both outputs
swing more than 90 % of VDD. ``out`` and ``outb`` each carry an inverter of
about 10 fF of gate (measured) and 3 fF of wire. The bench reports the
highest frequency up to which every point divides, the output frequency,
and at 1 GHz the divider's power (loads included), the clock to ``out`` delay
and the input capacitance, which is the charge drawn through ``clk`` over a
rising edge divided by VDD.

``benches/div2_tspc_slow.sp`` is the same sweep with the clock through an
inverter of the ring tap's size (Wn = 1, Wp = 2 µm) and 15 fF of route, which
gives 120 to 180 ps edges at 1 GHz. At high frequency this driver no longer
reaches the rails, and the sweep then stops with ``clock_limited = 1``. The
divider was never the limit in this deck.

``benches/div2_tspc_chain.sp`` drives counter_div from ``out`` at M = 5 and
M = 10 and counts ``fb_clk`` against ``clk``. It needs counter_div's netlist
and takes several minutes of CPU, so it is a check of the pair rather than a
routine bench.

Results
-------

All figures are schematic. The required frequency is the ring's highest at
that corner.

Fast edges, ``benches/div2_tspc.sp``:

========================  ========  ========  ========  ========  ===========
Figure                    tt        ss        ff        ss -40 C  ff 125 C
                                                                  1.71 V
========================  ========  ========  ========  ========  ===========
Highest divide (GHz)      4.0       3.0       4.75      3.0       4.0
Required (GHz)            2.0       1.4       3.0       \-        \-
Divides at 125 MHz        yes       yes       yes       yes       yes
Power at 1 GHz (µW)       91        83        99        77        86
Input capacitance (fF)    5.6       5.8       6.1       5.8       5.7
clk to out at 1 GHz (ps)  145       183       118       178       141
clk rise 10-90 % (ps)     37        48        35        47        38
========================  ========  ========  ========  ========  ===========

Slow edges, ``benches/div2_tspc_slow.sp`` (limited by the clock's swing at
every corner):

========================  ========  ========  ========  ========  ===========
Figure                    tt        ss        ff        ss -40 C  ff 125 C
                                                                  1.71 V
========================  ========  ========  ========  ========  ===========
Highest divide (GHz)      3.0       2.75      3.25      2.0       3.25
clk rise at 1 GHz (ps)    137       158       123       177       132
Input capacitance (fF)    5.1       4.5       5.5       4.1       5.3
clk to out at 1 GHz (ps)  173       219       141       224       166
========================  ========  ========  ========  ========  ===========

The steps of the sweep are 250 MHz from 2.5 to 5 GHz, so each highest
frequency is good to that step. The dynamic nodes hold for at least 25 ns at
ss 125 °C (the divider still divides at 20 MHz there) and for 10 ns at ff
125 °C 1.89 V (it divides at 50 MHz and fails at 20 MHz), well below the
ring's slowest 250 MHz. A clock duty cycle of 40 % or 60 % leaves the highest
frequency unchanged at ss and ff. The 2 fF wire estimate on ``clk`` is part
of the input capacitance quoted above.

Driving counter_div (``benches/div2_tspc_chain.sp``), the pair counts
correctly at M = 5 and M = 10 up to 4 GHz at tt and ff and up to 3 GHz at ss,
against 2.0, 3.0 and 1.4 GHz required. Each of these runs took 230 to 250 s
of CPU at ss and ff. The counter's clock input with its 3 fF wire takes
4.6 fF, so the 13 fF load of the main bench leaves margin.
