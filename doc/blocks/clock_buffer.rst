clock_buffer
============

Design
------

The clock buffer is a chain of four static inverters at minimum length that
takes ring_out from ring_vco and drives the 0.5 pF tile clock load. Four
inversions make the buffer non-inverting, so ``out`` is in phase with ``in``.
The first stage is small (about 4.3 fF at its input) so that it loads the ring's tap
lightly. The gate width then grows by 3.3, 3.6 and 4.4 from stage to stage.
The last stage is sized for edges below 100 ps at the slow corner rather than
for the least delay, which leaves it a fan-out of only about 2.2 into the load.

Each stage has its own P/N ratio, chosen so that the rising and the falling
delay through the whole chain are equal. The duty cycle then passes through
the buffer almost unchanged, at every corner and at both ends of the frequency
range. The wire loads on ``n1``, ``n2`` and ``n3`` (1, 2 and 5 fF) are
estimates.

Ports
-----

=====  =========  =====================================================
Port   Direction  Function
=====  =========  =====================================================
in     input      clock from ring_out, 4.2 to 4.5 fF effective
out    output     tile clock, in phase with ``in``, into 0.5 pF
vdd    supply     1.8 V ±5 %
vss    supply     ground
=====  =========  =====================================================

Sizes
-----

All devices are at L = 0.15 µm.

=====  ========  ========  =====  ===========================================
Stage  Wn (µm)   Wp (µm)   P/N    Reason
=====  ========  ========  =====  ===========================================
1      1.0       2.4       2.4    light load on the ring tap
2      3.2       8 (2)     2.5    fan-out about 3.5
3      11 (2)    29 (6)    2.64   fan-out about 4
4      44 (8)    130 (24)  2.95   edges below 100 ps into 0.5 pF at ss
=====  ========  ========  =====  ===========================================

Finger counts are in brackets. Internal nodes are ``n1``, ``n2`` and ``n3``,
so in the loop the last stage's input is ``x<instance>.n3``.

Results
-------

``benches/clock_buffer.sp`` drives ``in`` from a 50 % pulse with 60 ps edges
through two inverters, the second of the tap's size (Wn = 1, Wp = 2 µm) at
L = 0.3 µm, the slower end of the tap's range. The output drives a 0.5 pF
capacitor. Power is that of the buffer's own supply, load included. The
input capacitance is the charge drawn from the tap over a rising edge divided
by VDD. All figures are schematic, ``benches/clock_buffer.sp``.

============================  ======  ======  ======
Figure                        tt      ss      ff
============================  ======  ======  ======
Rise 10-90 %, 500 MHz (ps)    74.7    88.5    62.6
Fall 90-10 %, 500 MHz (ps)    68.9    85.0    57.2
Rise 10-90 %, 1 GHz (ps)      71.0    86.1    58.2
Fall 90-10 %, 1 GHz (ps)      65.2    83.2    50.8
Duty at out, 500 MHz (%)      49.05   48.49   49.99
Duty at out, 1 GHz (%)        48.15   46.96   49.99
Duty at in, 1 GHz (%)         48.22   47.47   49.42
Delay rising, 1 GHz (ps)      256     324     196
Delay falling, 1 GHz (ps)     255     319     202
Power, 500 MHz (mW)           1.52    1.39    1.66
Power, 1 GHz (mW)             3.02    2.77    3.31
Input cap., 1 GHz (fF)        4.23    4.22    4.31
============================  ======  ======  ======

Most of the duty error at ``out`` comes from the bench's tap stage, which
already runs below 50 % at ``in``. The buffer's own share is the difference of
the two rows.

The same deck at the crossings gives these 1 GHz figures (schematic).

============================  =================  ========================
Figure                        ss, -40 °C         ff, 125 °C, 1.71 V
============================  =================  ========================
Rise / fall (ps)              82.9 / 68.6        76.7 / 76.6
Duty at out (%)               46.94              48.51
Power (mW)                    2.66               2.87
============================  =================  ========================

Duty tolerance
--------------

``benches/clock_buffer_duty.sp`` runs at 1 GHz with the source at 40, 45, 55
and 60 % and prints the duty cycle at ``in`` and at ``out``. The shift through
the buffer is nearly constant over that range.

========  ==========================  ==================
Corner    Shift, out minus in (%)     Input range (%)
========  ==========================  ==================
tt        -0.07 to -0.08              38.2 to 58.2
ss        -0.49 to -0.62              37.4 to 57.5
ff        +0.57                       39.4 to 59.4
========  ==========================  ==================

At the worst corners the output therefore stays within 45 to 55 % for any
input duty cycle from 45.6 to 54.4 %, that is, an error of ±4.4 % at ``in``.

Each run of either deck takes about 0.25 s of analysis time and 1.0 to 1.1 s
of CPU in all, model loading included.
