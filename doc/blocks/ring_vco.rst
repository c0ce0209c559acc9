ring_vco
========

Design
------

The oscillator is a ring of three current-starved inverters. A small V-to-I
converter sets the stage current. Its reference branch sums a fixed share from
nbias (three W=2 L=1 mirror units, 60 µA at tt) and a share from a low-Vt NMOS
driven by vctrl (nfet_01v8_lvt W=2 L=0.5). The branch current flows through the
PMOS diode ``vi_d`` and is copied once more into the NMOS diode ``nstarve``.
Each stage then gets six times the reference current on both rails, so the rise
and fall edges are starved alike. Because the nbias share never switches off,
the ring runs at every vctrl, vctrl = 0 included.

We use the low-Vt device for the vctrl share because the plain nfet_01v8 passes
under 1 µA at VDD/3 (tt), which left the lower half of the window with almost
no gain. The inverters are at minimum length. At L = 0.3 µm the unstarved ring
reached only about 1 GHz, below what band 0 needs at 2VDD/3. The starving
devices carry the current that sets the frequency, and the NMOS ones are at L =
0.5 µm.

Each stage node carries a fixed cap_mim_m3_1 load of three units to ground and
a binary bank of 1, 2, 4 and 8 units, each unit the kit's smallest MIM (2 µm by
2 µm, about 9.5 fF). A bank capacitor has its top plate on the stage node and
its bottom plate on an NMOS switch to ground, driven by ``band[k]``. A high bit
adds its capacitance, so code 0 is the fastest band and code 15 the slowest.
The fixed load keeps the internal nodes of the starving stack small next to the
node capacitance. Without it band 0 ran close to the unstarved speed and its
fine range fell to 1.3 at ss.

Only stage 1 sees ``enable``. Its pull-up PMOS forces the node high and its
series NMOS opens the pull-down. Stages 2 and 3 have the same devices, tied
off, so that the three nodes carry equal loads. With enable low the ring rests
with node 1 high, and the first edge after enable rises is clean. Enable low
also opens the V-to-I branch and pulls ``vi_d`` to vdd, so no bias current
flows. The node vi_d then needs about 2 ns to settle after enable rises. Every
node drives one identical tap inverter (W_n = 1, W_p = 2, L = 0.15). The tap on
node 1 is ``ring_out``, the other two drive a dummy of the ring_out load (one
inverter of the same size and 5 fF).

Ports
-----

=========== ========= ==========================================================
Port        Direction Description
=========== ========= ==========================================================
vctrl       in        Control voltage from pump_filter, gate of one lvt W=2 L=0.5 (about 10 fF)
band[3:0]   in        Band code, high adds capacitance; band[k] drives three switches of W = 0.5 · 2^k µm
nbias       in        From bias_beta, gate of three W=2 L=1 mirror units (about 60 fF)
enable      in        High runs the ring, low stops it with node 1 high
ring_out    out       Tap inverter W_n = 1 W_p = 2 L = 0.15, for div2_tspc clk and clock_buffer in
vdd, vss    inout     Supply
=========== ========= ==========================================================

The netlist lists the band bits as four pins (``band[3] band[2] band[1]
band[0]``). Probe ``xring.s1``, ``xring.s2`` and ``xring.s3`` for the stage
nodes, ``xring.vi_d`` and ``xring.nstarve`` for the starving bias.

Sizes
-----

========================= ============================ =================================
Device                    Size                         Reason
========================= ============================ =================================
vctrl share               lvt W=2 L=0.5                conducts from VDD/3
nbias share               3 × W=2 L=1                  mirror of bias_beta's diode
vi_d diode and its mirror PMOS W=12 L=0.15             low Vsg, headroom at 1.71 V
nstarve diode             NMOS W=6 L=0.5               long L against flicker
stage starving devices    PMOS W=72, NMOS W=36 (nf=2)  six times the diodes
stage inverter            PMOS W=12, NMOS W=6, L=0.15  band 0 speed
enable series / pull-up   NMOS W=8, PMOS W=0.42        small drop / holds the node
band switch, bit k        W = 0.5 · 2^k, L=0.15        same RC for every bit
fixed load                3 MIM units per node         sets the coarse range
========================= ============================ =================================

Results
-------

All figures are schematic with estimated wire loads, from
``benches/ring_vco_bands.sp``. The bench makes nbias from one W=2 L=1 diode fed
by an ideal 20 µA source and loads ring_out with one inverter (W_n = 1, W_p =
2, L = 0.15) and 5 fF. Fine range is f(2VDD/3) / f(VDD/3), the halves are
f(VDD/2) / f(VDD/3) and f(2VDD/3) / f(VDD/2), and overlap follows the project's
definition with the bands sorted by frequency. The worst band is band 0 for
every fine-range figure. Kvco/f is (f(2VDD/3) - f(VDD/3)) / (VDD/3) divided by
f(VDD/2).

==================================== ============ ============ ============ ============ ================
Figure                               tt           ss           ff           ss -40 °C    ff 125 °C 1.71 V
==================================== ============ ============ ============ ============ ================
band 0 at VDD/2 (MHz)                1321         1085         1809         803          1679
band 15 at VDD/2 (MHz)               443          351          633          247          624
monotonic in code                    yes          yes          yes          yes          yes
largest band step (%)                11.7         12.1         11.2         13.8         10.0
smallest fine range                  1.85         1.54         2.16         2.23         1.47
smallest lower half                  1.389        1.271        1.554        1.445        1.244
smallest upper half                  1.328        1.209        1.388        1.544        1.182
f_lowest, band 15 at VDD/3 (MHz)     287          256          376          158          462
f_highest, band 0 at 2VDD/3 (MHz)    1754         1311         2511         1240         1985
least overlap (%)                    84           77           89           88           77
highest, band 0 at vctrl = VDD (MHz) 2043         1471         3085         1469         2215
Kvco/f, bands 0 to 15 (1/V)          1.01 to 1.31 0.74 to 0.96 1.18 to 1.47 1.49 to 1.82 0.66 to 0.91
power near 1 GHz (mW)                1.48 (b3)    1.25 (b1)    1.86 (b7)    0.94 (b0)    1.61 (b6)
CPU (s)                              82           88           122          70           121
==================================== ============ ============ ============ ============ ================

The band curves at tt (schematic, ``benches/ring_vco_bands.sp``):

==== ============ ============ ============
Band VDD/3 (MHz)  VDD/2 (MHz)  2VDD/3 (MHz)
==== ============ ============ ============
0    951          1321         1754
1    831          1183         1597
2    732          1059         1448
3    657          963          1330
4    592          876          1217
5    541          807          1129
6    497          746          1048
7    460          695          980
8    427          647          915
9    400          608          862
10   375          572          813
11   354          541          771
12   334          512          731
13   317          487          696
14   301          464          664
15   287          443          635
==== ============ ============ ============

``benches/ring_vco_enable.sp`` starts the ring at vctrl = 0 in band 15, the
least current, and stops it after 20 ns. Figures are schematic, read 14 ns
after enable falls.

================================== ====== ====== ======
Figure                             tt     ss     ff
================================== ====== ====== ======
f at vctrl = 0, band 15 (MHz)      272    245    349
ring_out swing, enable low (mV)    0.004  0.0001 0.0003
stage 1 node, enable low (V)       1.79   1.71   1.89
supply current, enable low (µA)    1.3    6.2    0.2
CPU (s)                            3.2    2.5    3.0
================================== ====== ====== ======

The power is taken from the ring's own supply, so it holds the ring, the taps
and the V-to-I. A whole sweep (49 points) takes 70 to 122 CPU seconds a corner.

Open points
-----------

The gain is higher than planned. Kvco/f is 1.0 to 1.3 /V at tt against the aim
of 0.7 /V, and 1.5 to 1.8 /V at ss and -40 °C, because the vctrl device runs
near its threshold. Near 1 GHz at tt that is about 1.2 GHz/V, above the 840
MHz/V that the strike budget assumes. The loop and strike budgets must use
these measured values.

The frequency at a fixed vctrl drifts with temperature far more than the 10 %
budget. At tt (``benches/ring_vco_bands.sp`` with ``--temp``), band 7 at VDD/2
runs at 600 MHz at -40 °C, 695 MHz at 27 °C and 806 MHz at 125 °C (+34 %). The
vctrl device is not the cause, since at 0.9 V it sits near its
zero-temperature-coefficient point (76, 72 and 68 µA at -40, 27 and 125 °C for
W=2 L=0.5 at tt, from a DC run of the device alone). With the bench's constant
20 µA the stage current is nearly constant, so the drift most likely comes from
the stages themselves. A starved node ramps slowly, and the next stage switches
once the ramp passes its threshold, which falls as the device warms. Cold ss
also puts band 0 at only 803 MHz at VDD/2, so 1 GHz then locks above VDD/2 and
the coarse-range row at VDD/2 is not met there. A bias current that falls with
temperature (from bias_beta) would cancel part of it. A stage whose trip point
does not follow the threshold would be the full fix.

At ss the upper half of band 0 is 1.209, and at ff, 125 °C and 1.71 V band 0
has a fine range of 1.47 and an upper half of 1.182, short of the targets of
1.5 and 1.22. Band 0 runs closest to the unstarved speed, so its upper half
compresses first. The PMOS starving devices are at minimum length for headroom,
which costs flicker noise. Phase noise has not been simulated yet.
