pump_filter
===========

Design
------

The block is the loop's voltage-based charge pump (``vcp``) and its loop filter (``loop_filter``).
The pump has twelve identical legs (``vcp_leg``). Each leg is a PMOS switch from vdd and an NMOS switch to
vss, both on the leg's drain node ``pd``, and a 206 kΩ res_high_po_0p35 resistor from ``pd`` to vctrl.
The resistor is drawn as ten series strips of 19.7 µm, so that the charge stored along its body is
simulated where it sits. A pulse switches the leg's end of the resistor to a rail, and the current into
the filter follows the voltage across the resistor rather than a current source. Between pulses both
switches are off and ``pd`` settles back to vctrl within about 3 ns.

The detector's UP and DN pulses overlap for one reset width (about 0.2 ns at tt) and end together. If
both switches of a leg followed them directly, both would conduct during the overlap and park ``pd`` at
their midpoint, which is what cut the first loop's gain at the window edges to a fifth of its mid-rail
value. Instead, one side of every leg is driven late, through a transistor delay longer than every lock
pulse:

- legs 0 to 5 take UP from ``upb`` at once and DN late, from ``dn_late``;
- legs 6 to 11 take DN from ``dn`` at once and UP late, from ``up_late_b``.

The late pulse of a leg starts after its early pulse has ended, so the two switches never conduct
together, and each pulse keeps its whole width, so no dead zone opens. Because the late side is split
between DN and UP, charge of both signs still arrives at both instants, and the reference ripple stays
close to that of a pump without delay. With every leg's DN late, leg runs put the spur at about -33 dBc
at tt, since the UP and the DN charge of a cycle were then 1.5 to 2 ns apart.

The delay cell (``vcp_delay``) must pass pulses from 0.16 ns up without shortening them, and a chain of
slow stages would swallow them. The cell therefore turns each pulse into two wide pulses. ``start``
rises with the input and is held high for about 1.2 ns after it falls (``hold_start``), and ``stop``
rises when the input falls, for as long as ``hold_stop`` lasts (about 1.9 ns). ``stop_late`` therefore
falls about 0.7 ns after ``start_late``, so the NAND gives no second pulse when the chains or the hold
devices mismatch. Both travel down matched chains of six
inverters at L = 0.65 µm, and ``late_b`` is the NAND of ``start_late`` and the inverse of ``stop_late``.
The late pulse is therefore the input pulse moved by the chain delay and widened by a fixed 0.08 to
0.24 ns, depending on corner and side. ``stop`` follows the input through five more gates, so that
``hold_stop`` is set before it rises even for the shortest pulse, and the NOR that makes it has its
``in_delayed`` device next to the output, so that its inner node waits charged. On the DN side the late
pulse's end then stays within 7 ps of a fixed delay after the input's end for pulses from 0.2 ns up, at
every corner and crossing.

The ring's Kvco/f is highest in its slow bands, so the loop gain is too. The pump therefore drops to
ten legs in bands 8 to 15. Legs 5 and 11 are ``vcp_leg_enable`` cells, in which a PMOS enable sits
above the PMOS switch and an NMOS enable below the NMOS switch. The PMOS enable takes ``band3``
(band[3] of the ring's code) and the NMOS enable its inverse from a local inverter in ``vcp``. With
``band3`` high neither switch of those two legs can reach its rail, so their ``pd`` nodes float as any
leg's does between pulses, and the gain falls to about 10/12. One leg of each timing group is held off,
so early UP and early DN stay five against five and the static offset does not move. The search picks
the band, so this is a calibration that follows the band code and needs no change in the logic.
The model bench measures the full pump through ``tile_pll_settling``, which ties ``band3`` low.

The filter is C2 = 9.6 pF from vctrl to vss and R2 = 1.875 kΩ (res_high_po_1p41) in series with
C1 = 196 pF (108 cap_mim_m3_1 units of 30 × 30 µm). C2 is four units of 30 × 40 µm, so the MIM area is
102,000 µm². While preset is high, two transmission gates (N 10 µm, P 20 µm) tie vctrl and the C1 node
to vpreset.

The pump had ten legs and the filter 2.25 kΩ, 160 pF and 8 pF until the drawn block missed its strike
row (Layout, Strike against the pump's gain). A strike on one drain sends the same charge into the
filter however many legs there are, while the gain grows with their number, so the pump went to twelve
legs. The filter follows so that the loop stays where it was. R2 falls to 10/12 of its value, which
keeps the product of pump gain and R2, and C1 and C2 rise by 12/10, which keeps the zero near 440 kHz
and C1/C2 near 20.

Ports
-----

========  =========  ====================================================================
Port      Direction  Function
========  =========  ====================================================================
upb       in         UP, active low: PMOS gates of legs 0 to 5 and the UP delay cell
dn        in         DN, active high: NMOS gates of legs 6 to 11 and the DN delay cell
preset    in         active high, ties vctrl and the C1 node to vpreset
presetb   in         complement of preset
vpreset   inout      VDD/2 from bias_beta
vctrl     inout      control voltage to ring_vco
band3     in         band[3]: high holds legs 5 and 11 off (bands 8 to 15)
vdd       supply
vss       supply
========  =========  ====================================================================

The port order is ``upb dn preset presetb vpreset vctrl band3 vdd vss``, with ``band3`` after vctrl.
With the block instantiated as ``x1``, the drain nodes are ``x1.xvcp.xleg0.pd`` to ``x1.xvcp.xleg11.pd``,
the late drives are ``x1.xvcp.dn_late`` and ``x1.xvcp.up_late_b``, and the C1 node is ``x1.xlf.c1``. The
last strip of each leg is ``XR10`` with its M end on vctrl. Legs 5 and 11 are ``vcp_leg_enable``, whose
switch sources are ``upper`` and ``lower``. In the flat netlist of the drawn block the same nets are
``x1.xvcp_xleg0_pd``, ``x1.xlf_c1`` and so on, and the sign-off benches take every such name from
``tilepll.nets`` (Layout, Inner nets of the extracted block). The block decks ``benches/pump_filter_*.sp`` use the schematic's names and device
probes, and run on the schematic only.

Sizes
-----

=====================  ======================  ===============================================================
Device                 Size                    Reason
=====================  ======================  ===============================================================
Leg switches           P and N 0.42 / 0.15 µm  least drain charge on pd; a few kΩ on against 206 kΩ
Leg enables (5, 11)    P 16, N 8 / 0.15 µm,    an enabled leg within 0.52 % of a plain leg's charge on
                       two fingers             every pulse; the short pulse sees the switch's kΩ
band3 inverter         P and N 0.42 / 0.15 µm  static, drives four enable gates
Leg resistor           10 × 19.7 µm, 0.35 µm   206 kΩ at tt, 20.6 kΩ a strip
Legs                   12 (6 + 6)              82 µA at VDD/2 at tt; a strike's charge is that of one leg
Delay chains           1 / 0.42 µm, L 0.65 µm  six stages: 1.38 ns at ff and -40 C, above its longest lock pulse
Hold set               P 2 / 0.15 µm           sets the hold node within 0.1 ns
Hold release           N 0.42 / 5 and 10 µm    start held about 1.2 ns, stop about 1.9 ns; above the switch
Hold capacitors        N 1 / 1 µm              sets the hold time with the release
Delay input, output    2 / 1 µm                drives both stretchers; six gates and 16 fF of wire
UP inverter            2 / 1 µm                keeps a 0.16 ns pulse whole into the UP delay
R2                     6.95 µm, 1.41 µm wide   1.875 kΩ, 10/12 of the ten-leg value, keeps gain × R2
C1, C2                 108 and 4 MIM units     196 pF and 9.6 pF, zero near 440 kHz, C1/C2 = 20
Preset gates           N 10 µm, P 20 µm        both halves near threshold at VDD/2 at ss
=====================  ======================  ===============================================================

The schematics (``vcp``, ``vcp_leg``, ``vcp_leg_enable``, ``vcp_delay`` and ``loop_filter``) no longer hold
estimated wire loads. LVS refuses ideal elements, and the drawn block's extraction now gives the wiring
(Layout, below). The schematic figures in the sections that follow were simulated with the earlier
estimates: 1 fF on each pd, 0.3 fF on each strip joint, 20 fF on upb and dn, 15 fF on each late drive,
10 fF on vctrl, 1 fF on the delay cell's hold, start and stop nodes and 0.5 fF on each chain node.
They were also simulated on the pump of ten legs and the filter of 2.25 kΩ, 160 pF and 8 pF. Where a
figure below was rerun on twelve legs, the text says so.

Delay against the longest lock pulse
------------------------------------

``benches/pump_filter_delay.sp`` drives ``upb`` and ``dn`` through ``bench_driver`` with pulses of 0.16
to 1.6 ns and measures, at VDD/2, the delay from ``dn`` to ``dn_late`` and from ``upb`` to ``up_late_b``
and how much wider the late pulses are. The longest lock pulse is the UP pulse at 2VDD/3, one reset width
plus the static offset there, and the switch gap is the pump bench's ``switch_gap_ps``, the least time
from the end of a leg's early pulse to the start of its late one with each gate 0.3 V from its off rail.
The crossings ran by hand on a scratch copy of the corner. All figures are from the schematic.

====================  ===============  ===============  ==================  ==========
Corner                Delay DN / UP    Wider by DN /    Longest lock pulse  Gap (ps)
                      (ns)             UP (ps)          (ns)
====================  ===============  ===============  ==================  ==========
tt, 27 C, 1.8 V       1.86 / 1.90      115 / 152        1.03                729
ss, 125 C, 1.71 V     2.53 / 2.59      173 / 181        1.33                1088
ff, -40 C, 1.89 V     1.39 / 1.41      84 / 137         0.79                506
ss, -40 C, 1.71 V     2.24 / 2.26      151 / 239
ff, 125 C, 1.71 V     1.96 / 2.00      94 / 109
====================  ===============  ===============  ==================  ==========

On the DN side a 0.2 ns pulse is widened within 7 ps of as much as a long one. The UP side passes one
more inverter, behind the bench driver's slower ``upb`` edges, and there a 0.2 ns pulse is widened 4 ps
(ff) to 44 ps (ss) less than a long one, and a 0.3 ns pulse at ss, near the detector's 0.29 ns pulse
there, 13 ps less.
The delay spreads by 1.82 from ff to ss, about as much as the detector's reset width, and at ss it takes
13 % of the reference period.

With twelve legs each delay cell drives six legs. The same bench ran once more at the three corners
(``python3 -m tilepll.sim benches/pump_filter_delay.sp --corner CORNER``), on the schematic without wire
loads, so its delays are shorter than those above:

====================  ===============  ======================
Corner                Delay DN / UP    Wider by DN / UP, for
                      (ns)             0.16 to 1.6 ns (ps)
====================  ===============  ======================
tt, 27 C, 1.8 V       1.68 / 1.69      128 to 130 / 134 to 136
ss, 125 C, 1.71 V     2.30 / 2.31      176 to 182 / 175 to 183
ff, -40 C, 1.89 V     1.25 / 1.25      99 / 107 to 108
====================  ===============  ======================

Every late pulse still follows its input by a fixed delay and keeps its width plus a constant within
8 ps, from 0.16 ns up. The ff delay stays 0.46 ns above the longest lock pulse there (0.79 ns in the table above), and the pump bench
on the extracted block gave a switch gap of 937 ps at tt (Twelve legs on the extracted block).

Gain, offset and spur
---------------------

The pump bench drives the detector with pairs of reference and feedback edges through pad-like drivers,
one pair every 15 ns, with the filter started at the vctrl under test. The net charge of each pair is
C2·Δv(vctrl) + C1·Δv(c1), with C1 and C2 fitted at the corner to the impedance at vctrl. The figures
below were measured with the earlier count, the integral of the ten legs' currents into vctrl, and the
measurement notes compare the two at tt. A sweep over -1.5 to +1.5 ns of feedback delay
brackets the static offset, three points 30 ps apart find it from a parabola, and four points at -20,
-5, +5 and +20 ps about it give the gain for both error signs and the dead-zone check. A later
feedback edge lengthens UP. The gain is the charge per reference cycle per second of phase error.

All figures below are from the schematic, from one ``signoff sim signoff/tile_pll.toml pump --corner
CORNER --samples 0 -j 1`` run at each corner on the pump with the enable legs (three runs side by side on
a shared machine).

=======================================  ===============  ===============  ===============
Figure                                   tt               ss               ff
=======================================  ===============  ===============  ===============
Gain at VDD/3, lag / lead (µA)           36.0 / 38.0      29.5 / 31.8      45.8 / 45.5
Gain at VDD/2, lag / lead (µA)           68.9 / 74.8      61.2 / 66.0      86.4 / 89.9
Gain at 2VDD/3, lag / lead (µA)          38.1 / 37.5      30.2 / 27.1      46.1 / 46.2
Gain at VDD/2, mean (µA)                 71.9             63.6             88.1
Window-edge gain over VDD/2 gain         0.50 to 0.53     0.43 to 0.50     0.52 to 0.52
Dead-zone check (±5 ps)                  passed           passed           passed
Static offset at VDD/3 / VDD/2 (ps)      -411 / +95       -526 / +117      -372 / +62
Static offset at 2VDD/3 (ps)             +816             +1047            +626
Switch gap (ps)                          729              1086             506
Gain step, band3 high over low           0.780            0.798            0.792
Lock points, band and vctrl (V)          1 / 0.808,       0 / 0.814,       2 / 0.713,
                                         2 / 0.946,       0 / 0.814,       4 / 0.934,
                                         4 / 1.177        1 / 0.983        8 / 1.207
Static offset at the lock points (ps)    +8, +177, +753   +72, +72, +439   -194, +62, +516
Reference spur at the lock points (dBc)  -65.3, -60.5,    -65.3, -65.3,    -58.1, -69.9,
                                         -51.7            -55.1            -54.1
Bench CPU (s)                            413              385              456
=======================================  ===============  ===============  ===============

The upper lock point at ff is in band 8, so its ripple runs have legs 4 and 9 held off. Its spur is
2.0 dB below the -52.1 dBc of the bench's last run with ten legs there (Sign-off benches, pump), about
the 1.9 dB that 0.8 of the charge gives. Against that run the offsets at VDD/3, VDD/2 and 2VDD/3 moved
by at most 1 ps at ss and ff, the other spurs by at most 0.1 dB except band 0 at ss (-65.3 against
-66.5 dBc), and the mean gain at VDD/2 by at most 0.3 %.

The gain of each sign is the charge 20 ps from the offset over 20 ps, so a shift of 1 ps between the
close points' zero and the gain points' moves the two signs by about 5 % in opposite directions. That
is what moved ``gain_ratio_min`` from the last run's 0.511 (tt), 0.451 (ss) and 0.504 (ff) to 0.500,
0.427 and 0.517. Three gain points were rerun with legs 4 and 9 swapped back to plain legs in a scratch
copy of the netlist (``pump.small_signal`` alone, schematic):

============================  ==========================  ==========================
Point                         Plain legs 4 and 9          Enable legs 4 and 9
                              (offset, lag / lead)        (offset, lag / lead)
============================  ==========================  ==========================
tt, VDD/3                     -412.7 ps, 36.7 / 38.4 µA   -411.5 ps, 36.0 / 38.0 µA
ss, 2VDD/3                    +1046.8 ps, 28.8 / 28.6 µA  +1047.2 ps, 30.2 / 27.1 µA
ff, VDD/3                     -372.8 ps, 46.1 / 44.5 µA   -372.3 ps, 45.8 / 45.5 µA
============================  ==========================  ==========================

The mean of the two signs moved by -1.4 % (tt), -0.1 % (ss) and +0.8 % (ff), while single signs moved by
up to 5 %. The edge ratio row stays unmet either way.

The spread of the gain over the window, the three corners and both signs is 27.1 to 89.9 µA, a ratio
of 3.3, and bands 8 to 15 take 0.8 of it. The gain is highest for small positive offsets, where both
pulses are about one reset width long and still charge the leg resistor's body. At a lower lock point at
tt on an earlier ring (0.768 V, offset -52 ps), six points of the bench's charge deck gave 60 to 78 µA
about the offset and 95 µA between 0 and +60 ps.
The window edges fall short of 2/3 of the VDD/2 gain. The reason and the three attempts are in the
design failures (pump_filter), and the row stands in ``signoff/pending``.

Twelve legs on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench now runs on the extracted block. Two ``signoff sim signoff/tile_pll.toml pump --corner tt
--samples 0 -j 1`` runs compare the drawn block of ten legs (the design before the change, on a scratch
copy) with the drawn block of twelve legs and the scaled filter. Other blocks are schematic.

=======================================  ====================  ====================
Figure at tt                             Ten legs              Twelve legs
=======================================  ====================  ====================
Fitted C1, C2 (pF)                       167.2, 8.56           205.2, 10.35
Gain at VDD/2, lag / lead (µA)           67.5 / 70.6           83.3 / 84.5
Gain at VDD/3, lag / lead (µA)           35.3 / 37.2           43.8 / 44.8
Gain at 2VDD/3, lag / lead (µA)          35.1 / 38.4           44.1 / 43.3
Static offset at VDD/3, VDD/2, 2VDD/3    -605, +112, +1053     -606, +109, +1048
(ps)
Window-edge gain over VDD/2 gain, least  0.509                 0.516
Gain step, band3 high over low           0.788                 0.821
Switch gap (ps)                          929                   937
Reference spur at the three lock         -69.8, -51.7, -46.2   -70.5, -52.0, -46.4
points (dBc)
Bench CPU (s)                            212                   198
=======================================  ====================  ====================

The gain at VDD/2 rose by 21.5 % against the 20 % of the leg count, and the offsets and the spur stayed
within 5 ps and 0.7 dB. The gain step follows 10 of 12 legs. The spur at the upper lock point (band 4,
1.175 V, offset +954 ps) is 5 dB above the schematic figure in the table above, in both runs, so the
change comes from the extraction and not from the leg count.

Gain step in bands 8 to 15
--------------------------

``benches/pump_filter_leg.sp`` compares one ``vcp_leg_enable`` held on and one held off with a plain
``vcp_leg``, each into its own control node held at 0.9 V. Each leg gets two UP pulses of 0.2 ns, two of
1.0 ns, and the same of DN, 15 ns apart, through ``bench_driver``, and the second of each pair is
measured. The held-off leg's ``upper`` and ``lower`` start at 0.9 V, near where the locked loop keeps
them. Runs of ``python3 -m tilepll.sim benches/pump_filter_leg.sp --corner CORNER``, schematic, 1.3 to
1.5 CPU s each:

=================================================  ========  ========  ========
Charge against the plain leg (%)                   tt        ss        ff
=================================================  ========  ========  ========
Enabled, UP 0.2 / 1.0 ns                           -0.43 /   -0.52 /   -0.34 /
                                                   -0.15     -0.17     -0.14
Enabled, DN 0.2 / 1.0 ns                           -0.07 /   -0.19 /   -0.01 /
                                                   -0.03     -0.06     -0.01
Held off, UP / DN 1.0 ns                           -0.12 /   +1.25 /   -0.13 /
                                                   -0.29     -0.15     -0.28
=================================================  ========  ========  ========

A short UP pulse charges mostly the first strips' body through the switch, so it sees the PMOS enable
most. The pump bench's ``gain_step`` is the small-signal gain at VDD/2 with ``band3`` high over the gain
with ``band3`` low: 0.780 (tt), 0.798 (ss) and 0.792 (ff), inside the project's row of 0.75 to 0.85.
Two of ten legs held off would give exactly 0.8 if every leg carried the same share of the gain.
With twelve legs, two held off would give 0.833, and the pump bench gave 0.821 at tt on the extracted
block (Twelve legs on the extracted block). The leg runs of this section were made before the change,
but they compare single legs, which did not change.

The block's short bench takes ``band3`` as a parameter. At tt with ``band3`` = 1 (a scratch copy of
``benches/pump_filter_gain.sp``, 102 CPU s) the secants over the same pulse pairs were 31.1, 67.4 and
29.5 µA at 0.6, 0.9 and 1.2 V, against 38.8, 84.3 and 36.9 µA with ``band3`` = 0 (110 CPU s), ratios of
0.802, 0.799 and 0.800. The interpolated offsets moved by +1.7, +0.9 and +5.4 ps, and the switch gaps
by under 0.3 ps. With ``band3`` = 0 the bench repeats the figures of the tt row below.

Block bench and crossings
-------------------------

``benches/pump_filter_gain.sp`` is the block's short bench. It drives ``upb`` and ``dn`` through
``bench_driver`` with eleven pairs of detector-shaped pulses (both end together, the shorter lasts
200 ps), one pair every 15 ns, at vctrl = 0.6, 0.9 and 1.2 V. It prints the offset by interpolation of
the net charge, the secant slope of the two pairs about it, and the switch gap at pulses of 1.0 and
1.4 ns. The crossings ran by hand on a scratch copy of each corner.

=====================================  ====================  ==================  =================
Corner                                 Offset 0.6 / 0.9 /    Secant 0.6 / 0.9 /  Gap at 1.0 / 1.4
                                       1.2 V (ps)            1.2 V (µA)          ns pulses (ps)
=====================================  ====================  ==================  =================
tt, 27 C, 1.8 V                        -388 / +89 / +761     39 / 84 / 37        774 / 374
ss, 125 C, 1.71 V                      -227 / +160 / +1110   36 / 62 / 26        1430 / 1030
ff, -40 C, 1.89 V                      -487 / +25 / +512     45 / 87 / 49        313 / -88
ss, -40 C, 1.71 V                      -186 / +166 / +1037   47 / 65 / 29        1134 / 734
ff, 125 C, 1.71 V                      -413 / +114 / +953    37 / 57 / 34        871 / 470
ss, 125 C, 1.71 V, passives low        -248 / +158 / +1077   38 / 63 / 31        1430 / 1030
ff, -40 C, 1.89 V, passives high       -482 / +27 / +512     38 / 84 / 43        313 / -88
=====================================  ====================  ==================  =================

The secants span 100 to 400 ps of offset, so they only show that the gain keeps its size and sign. The
block kept both at every crossing. At ff and -40 C the late switch would overlap a 1.4 ns pulse by
88 ps, but the longest lock pulse there is 0.7 ns (offset 512 ps with the passives high), 0.7 ns short
of the delay.

The bench was run once more at tt on the schematic without wire loads, with ten legs (the design before
the change, on a scratch copy) and with twelve (``python3 -m tilepll.sim benches/pump_filter_gain.sp
--corner tt``). The offsets at 0.6, 0.9 and 1.2 V were -426, +79 and +701 ps with ten legs and -427,
+78 and +700 ps with twelve, and the secants rose from 34.3, 62.0 and 34.1 µA to 41.1, 74.3 and
40.8 µA, 1.20 times as much at each. The switch gaps at 1.0 and 1.4 ns pulses, 635 and 235 ps, moved by
under 1 ps.

A 500 fC strike on leg 3's drain with the switches off (``benches/pump_filter_strike.sp``) sends
-23.0 fC (NMOS drain, 1.2 V) and +26.7 fC (PMOS drain, 0.6 V) into the filter at tt, -21.6 and +23.5 fC
at ss, and -24.1 and +29.6 fC at ff. The small PMOS drain lets the struck node reach 6 V, where the
first loop's 1.4 µm switch held it at 3.6 V.

Layout
------

``layout/pump_filter.tcl`` draws the block in Magic. Every device comes from Magic's own sky130
generators (``magic::gencell``), and the script paints every wire itself. ``make`` runs it in batch and
writes ``build/gds/pump_filter.gds``, which is never committed, and ``make layout-plot`` renders the picture
below from that GDS with KLayout (``layout/plot_layout.py``). The picture is a generated file.

.. image:: ../plots/pump_filter_layout.png

Floorplan
~~~~~~~~~

C1 takes the lower five sixths of the block as one array of 12 by 9 units at a 33.06 µm pitch. Each
column's top plates come out at the array's top edge and join on a metal4 bar (the C1 node), and the
bottom plates, brought up between the columns, join on a bar below the array (vss). Above the array, from
left to right, are the pump, the preset gates with R2, and C2 as a row of four units whose top plates
join on a bar above them (vctrl).

The pump is laid out about a vertical centre line. Legs 0 to 5 stand to the left of a 20 µm gap and
legs 11 to 6 are their mirror image to its right, so the enable legs 5 and 11 meet at the gap and every
leg's switches face the centre. A leg is its ten strips side by side at a 0.83 µm pitch, joined at the top
and the bottom in turn, with strip 0 (on pd) next to the switches and strip 9 (on vctrl) on the far
side. All twelve legs are drawn by one procedure, so they are identical apart from the mirror. Above the
strips run the vctrl bus, the NMOS gate bus, the vss rail, the NMOS and PMOS switch rows, the vdd rail
and the PMOS gate bus. The gate buses are split at the gap: on the left the PMOS bus carries upb and the
NMOS bus dn_late, on the right up_late_b and dn. The two enable pairs sit in the gap, the PMOS enables in
the switches' PMOS row and the NMOS enables in their NMOS row, each joined to its leg's switch source
(``upper`` or ``lower``) on metal2.

The drive row above holds the two delay cells, the DN one mirrored on the left, with the band3 and UP
inverters between them, so that both delay inputs face the centre. dn_late and up_late_b drop on metal3
from the middle of each delay cell to the gate bus below it. The ports upb, band3 and dn leave at the top
centre, vctrl, vpreset, preset and presetb are labelled at the preset gates, and vdd and vss at the left
end of the leg rails. A delay cell is a PMOS row over an NMOS row, 80 by 10 µm, with the start chain running right into
the NAND and the stop chain running left into it, so the two matched chains are mirror images of each
other. The 5 µm and 10 µm hold releases lie in the lower NMOS row at the two ends. Signals that skip a
column cross on metal2 tracks between the rows.

vss ties the substrate through taps on every NMOS rail, a strip under the leg strips and a strap down
the left edge to C1's bottom bar, so the block has one ground.

==========================  ======================================================
Part                        Size
==========================  ======================================================
Block                       402.3 × 339.5 µm, 136,600 µm² (``pump_filter.area_um2``)
C1 array                    396 × 284 µm
MIM units, drawn            112, 102,000 µm², 75 % of the block
Pump with its drive row     176 × 46 µm
Leg pitch                   9.6 µm
vcp_delay                   80.0 × 10.1 µm
==========================  ======================================================

Checks
~~~~~~

One ``signoff run signoff/pump_filter.toml -j 2`` ran every check on this layout. The drc check found
no marker in the kit's KLayout deck (``sky130A_mr.drc``) or in Magic's full rules, and lvs found that
Magic's extraction of the flattened GDS matches the schematic in netgen. The planted fault
(``tests/faults/leg_strip_open.patch``, one joint of leg 6 left out) makes lvs fail. Density and antenna
rules were not run, since the configuration does not ask for them. The verdict was SIGNOFF PASS, with
the strike row below met at every corner. On a copy with ``tests/faults/loop_filter_c1_half.patch``
applied, lvs still matched with C1 at 54 units (lvs alone).

Extracted wiring, from the netlist that signoff simulates (capacitance only, every coupling to the
net's neighbours added):

==========================  ==============  ===========================
Net                         Extracted (fF)  Earlier estimate (fF)
==========================  ==============  ===========================
pd of leg 3                 1.6             1
upb / dn                    15.8 / 20.1     20 / 20
dn_late / up_late_b         16.3 / 13.8     15 / 15
band3_b                     6.9             10
hold_start / hold_stop      3.5 / 3.9       1 / 1
==========================  ==============  ===========================

The hold nodes carry three to four times their estimate, mostly to the rails. Against a hold MOS
capacitor of about 9 fF that should lengthen the hold times by about a fifth. The delay cell alone was
not rerun on the extracted block.

Magic's extraction also counts metal4 over metal3 under every MIM unit as wiring, although the unit's
own top plate lies between them. The extracted block therefore holds 8.8 pF more on the C1 node and
0.49 pF more on vctrl than the drawn MIM, 4.5 % and 5.1 % of C1 and C2. The loop benches see this,
since they run the extracted block.

Inner nets of the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's extracted netlist (``signoff extract signoff/pump_filter.toml pump_filter`` writes it to
``build/extracted/pump_filter.spice``) is one flat subcircuit with the schematic's ports. Inner nets keep
their schematic names with ``_`` in place of the hierarchy's ``/``, so a deck that places the block as
``x1`` reaches them as below. Devices are renumbered, so ``@r`` and ``@c`` probes of the schematic do not
reach the extracted block, and the strips' joints get names from their place (``net_X_Y``). Benches
therefore measure node voltages. Every net in the table is labelled in the top cell, and under a layout
fault signoff ties each label to its net, so the names still resolve then.

==================================  ===========================  ===========================
Net                                 Schematic                    Extracted block
==================================  ===========================  ===========================
Drain of leg k                      ``x1.xvcp.xlegk.pd``         ``x1.xvcp_xlegk_pd``
C1 node                             ``x1.xlf.c1``                ``x1.xlf_c1``
Late drives                         ``x1.xvcp.dn_late``,         ``x1.xvcp_dn_late``,
                                    ``x1.xvcp.up_late_b``        ``x1.xvcp_up_late_b``
Enable legs' switch sources         ``x1.xvcp.xleg5.upper``      ``x1.xvcp_xleg5_upper``
(legs 5 and 11)                     and ``lower``                and ``_lower``
==================================  ===========================  ===========================

Strike against the pump's gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``vcp`` bench (``benches/vcp.py``) runs on the extracted block and measures charge from the filter's
node voltages, as C2·v(vctrl) + C1·v(c1). Both capacitances are the drawn MIM at the kit's nominal
2 fF/µm² plus the extracted wiring on that node. The bench sums the MIM units whose top plate is on each
node from the netlist it runs, so the figure follows the drawn filter. The corner's MIM factor scales
the strike charge and the gain alike and cancels from the figure, and the wiring shares on the two nodes
differ by 0.6 % of their capacitance, which moves the figure by far less than that. On the schematic at tt the charges
from the voltages agreed with the integral of the leg currents within 0.02 fC a pulse pair (ten legs).

The gain comes from detector-shaped pulse pairs at VDD/2 through ``bench_driver``. Both pulses of a pair
end together and the shorter lasts 200 ps, with a pair every 15 ns. A sweep of five offsets over
±600 ps brackets the zero of the net charge, three points 30 ps apart find it on a parabola, and the
secants 20 ps either side of it give the gain for each sign, whose mean is the figure's divisor. The
strike is 500 fC on leg 3's drain with the switches off, 10 ps rise and 200 ps fall, out of the drain
(NMOS-drain hit) with the filter at 2VDD/3 and into it (PMOS-drain hit) at VDD/3. Its charge is the
filter's change over the 50 ns after the strike beyond the same run without it. ring_vco's gate is a
10 fF load on vctrl and vpreset comes from VDD/2 through 3 kΩ, as in the other block benches.

Each pulse-pair run begins with one pair at its first offset whose charge is dropped, since at ss the
first pair after the start leaves about 1.5 fC less than later ones (Design failures, pump_filter
layout).

Figures from the extracted layout of twelve legs, from the run of the Checks above (``vcp`` at each
corner), against the last run on ten legs, which had no warm-up pair:

=======================================  ===========  ===========  ===========  =================
Figure                                   tt           ss           ff           Ten legs, tt / ss
                                                                                / ff
=======================================  ===========  ===========  ===========  =================
Offset at VDD/2 (ps)                     +105         +84          +86          +109 / +97 / +91
Gain at VDD/2, lag / lead (µA)           81.0 / 83.9  70.9 / 74.1  102.2 /      mean 68.6 /
                                                                   105.2        58.3 / 85.8
NMOS-drain strike at 2VDD/3 (fC)         -23.9        -19.5        -28.7        the same
Struck drain's low (V)                   -1.48        -1.38        -1.53        the same
PMOS-drain strike at VDD/3 (fC)          +26.2        +20.9        +32.2        the same
Struck drain's high (V)                  4.48         4.28         4.63         the same
``strike_equivalent_ps``, at most 350    318          288          310          382 / 358 / 375
Bench CPU (s)                            113          111          118          86 / 98 / 93
=======================================  ===========  ===========  ===========  =================

The row is met at every corner, by 32 ps at tt and 40 ps at ff. The PMOS-drain hit sets the figure
everywhere, since only the 0.42 µm PMOS switch clamps the struck drain once it rises a threshold above
vdd. Its charge is the same as with ten legs, since it leaves the struck drain through that leg's own
strips, while the gain grew by 20 % (tt), 25 % (ss, where the ten-leg run still had the disturbed
first pair) and 21 % (ff). The design failures (pump_filter layout) list the earlier attempts.

Loop rows with twelve legs
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench fits the pump and the filter from the extracted block, so the scaled filter has to
give back the loop of ten legs. ``signoff sim signoff/tile_pll.toml model --corner CORNER --samples 0
-j 1`` ran at ff and ss on twelve legs, and at ss also on ten legs (the design before the change, on a
scratch copy), all with the extracted block and the other blocks schematic:

==============================  ==================  ==================  ==================
Row (limit)                     ff, twelve legs     ss, twelve legs     ss, ten legs
==============================  ==================  ==================  ==================
Fitted R2, C1, C2               1.55 kΩ, 184 pF,    2.19 kΩ, 231 pF,    2.62 kΩ, 189 pF,
                                9.2 pF              11.6 pF             9.6 pF
bandwidth_n10 (1.2 to 3.6 MHz)  1.70 to 2.94        1.91 to 2.77        1.89 to 2.84
bandwidth_n20 (1.2 to 3.6 MHz)  1.88 to 3.27        **0.894** to 2.38   **0.897** to 2.44
phase_margin_n10 (55°)          58.8                64.8                64.6
phase_margin_n20 (55°)          60.4                57.6                57.1
settling (10 µs)                5.08                6.26                6.26
Slips, lock losses              0, 0                0, 0                0, 0
==============================  ==================  ==================  ==================

Every row that the ten-leg pump met is still met. At ss the low end of bandwidth_n20, already open in
``signoff/pending``, is 0.3 % lower than with ten legs on the same extracted block (band 0 at 125 C,
0.653 V, 43.4 µA of pump gain). The figures in that pending row, 0.94 to 2.57 MHz, are from the
schematic block. At ff the highest bandwidths fell from 3.33 (N = 10) and 3.57 MHz (N = 20) in the
last run on the schematic block to 2.94 and 3.27 MHz, and the least phase margin at N = 10 rose from
56.0° to 58.8°. The model bench was not run at tt.

Open points
-----------

The schematic figures in the sections before Layout were measured on ten legs, except the delay bench
and the pump bench at tt (Twelve legs on the extracted block), and have not been rerun on twelve. The
model bench ran at ff and ss only, and the strike, loop and jitter benches were not rerun.

The pump bench takes 6.4 (ss) to 7.6 (ff) CPU minutes a corner in the runs of Gain, offset and spur,
against the 3.5 minutes aimed at. The close and gain points need Gear at tight tolerances to resolve
0.15 fC, and the offset needs its own search at each control voltage.
