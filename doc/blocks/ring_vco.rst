ring_vco
========

Design
------

The oscillator is a ring of three current-starved inverters. A small V-to-I
converter sets the stage current. Its reference branch sums a fixed share from
nbias (three W=2 L=1 mirror units, 60 µA at tt with bias_beta's 20 µA) and a
share from a low-Vt NMOS driven by vctrl (nfet_01v8_lvt W=2 L=0.5). The branch
current flows through the PMOS diode ``vi_d`` and is copied once more into the
NMOS diode ``nstarve``. Each stage then gets six times the reference current on
both rails, so the rise and fall edges are starved alike. Because the nbias
share never switches off, the ring runs at every vctrl, vctrl = 0 included.

The frequency of a starved ring is proportional to its stage current only
while the starving devices, and not the inverters, set the edge. In the first
cut the reference current doubled over each half of the window at tt, but the
fastest band's frequency rose by only 39 % and 33 %, and hot corners
compressed further. Most of that loss came from the NMOS side, where the
inverter device (W = 6) and the enable series device (W = 8) sat in series with
the starving device. Both are now wider (W = 16 and W = 32). The inverter PMOS
went from W = 12 to 16. The starving PMOS went from W = 72 to 48, with its
diode from 12 to 8 to keep the ratio of six, because the charge held on the
wide device's drain node ``s<k>_p`` is delivered unstarved at each edge.

Each stage node carries a fixed cap_mim_m3_1 load of three 2 µm by 2 µm units
to ground and a binary bank of 1, 2, 4 and 8 units of 2 µm by 2.5 µm. A bank
capacitor has its top plate on the stage node and its bottom plate on an NMOS
switch to ground, driven by ``band[k]``. A high bit adds its capacitance, so
code 0 is the fastest band and code 15 the slowest. The larger bank unit
restores the coarse range that the stronger stages took away at the fast and
hot crossing.

Only stage 1 sees ``enable``. Its pull-up PMOS forces the node high and its
series NMOS opens the pull-down. Stages 2 and 3 have the same devices, tied
off, so that the three nodes carry equal loads. With enable low the ring rests
with node 1 high, and the first edge after enable rises is clean. Enable low
also opens the V-to-I branch and pulls ``vi_d`` to vdd, so no bias current
flows. Every node drives one identical tap inverter (W_n = 1, W_p = 2,
L = 0.15). The tap on node 1 is ``ring_out``. The taps on nodes 2 and 3 each
drive copies of the real ring_out load: the clock_buffer input stage (W_n = 1,
W_p = 2.4), an inverter of the div2_tspc clock width (W_n = 1.2, W_p = 2.2) and
4 fF of wire.

Ports
-----

=========== ========= ==========================================================
Port        Direction Description
=========== ========= ==========================================================
vctrl       in        Control voltage from pump_filter, gate of one lvt W=2 L=0.5 (about 10 fF)
band[3:0]   in        Band code, high adds capacitance; band[k] drives three switches of W = 0.5 · 2^k µm
nbias       in        From bias_beta, gate of three W=2 L=1 mirror units (about 60 fF)
enable      in        High runs the ring, low stops it with node 1 high; about 60 fF (series NMOS W = 32)
ring_out    out       Tap inverter W_n = 1 W_p = 2 L = 0.15, for div2_tspc clk and clock_buffer in
vdd, vss    inout     Supply
=========== ========= ==========================================================

The netlist lists the band bits as four pins (``band[3] band[2] band[1]
band[0]``). Probe ``xring.s1``, ``xring.s2`` and ``xring.s3`` for the stage
nodes, ``xring.vi_d`` and ``xring.nstarve`` for the starving bias.

Sizes
-----

========================= ============================== =================================
Device                    Size                           Reason
========================= ============================== =================================
vctrl share               lvt W=2 L=0.5                  conducts from VDD/3
nbias share               3 × W=2 L=1                    mirror of bias_beta's diode
vi_d diode and its mirror PMOS W=8 L=0.15                one sixth of the starving PMOS
nstarve diode             NMOS W=6 L=0.5                 long L against flicker
stage starving devices    PMOS W=48, NMOS W=36 (nf=2)    six times the diodes
stage inverter            PMOS W=16, NMOS W=16, L=0.15   the starving devices set the edge
enable series / pull-up   NMOS W=32 (nf=2), PMOS W=0.42   small drop / holds the node
band switch, bit k        W = 0.5 · 2^k, L=0.15          same RC for every bit
bank unit                 MIM 2 × 2.5 µm                 coarse range
fixed load                3 MIM units of 2 × 2 µm        sets band 0
========================= ============================== =================================

Results
-------

All figures are schematic with estimated wire loads, from
``benches/ring_vco_bands.sp``. The bench takes nbias from bias_beta (enabled,
on its own supply) and loads ring_out with div2_tspc, clock_buffer into
0.5 pF and 4 fF of wire, as the loop does. Power is taken from the ring's own
supply, so it holds the ring, the taps and the V-to-I. Fine range is
f(2VDD/3) / f(VDD/3), the halves are f(VDD/2) / f(VDD/3) and
f(2VDD/3) / f(VDD/2), and overlap follows the project's definition with the
bands sorted by frequency. The worst band is band 0 for every fine-range
figure. Kvco is (f(2VDD/3) - f(VDD/3)) / (VDD/3) for the band whose
frequency at VDD/2 is nearest 1 GHz, and Kvco/f divides by f(VDD/2).

==================================== ============ ============ ============ ============ ================
Figure                               tt           ss           ff           ss -40 °C    ff 125 °C 1.71 V
==================================== ============ ============ ============ ============ ================
band 0 at VDD/2 (MHz)                1250         1044         1636         689          1687
band 15 at VDD/2 (MHz)               421          323          595          216          607
monotonic in code                    yes          yes          yes          yes          yes
largest band step (%)                11.6         12.7         10.5         13.2         10.5
smallest fine range                  2.24         1.83         2.76         2.86         1.63
smallest lower half                  1.559        1.390        1.787        1.640        1.305
smallest upper half                  1.436        1.316        1.547        1.741        1.247
f_lowest, band 15 at VDD/3 (MHz)     250          210          319          123          415
f_highest, band 0 at 2VDD/3 (MHz)    1796         1374         2530         1200         2104
least overlap (%)                    90           84           94           92           82
highest, band 0 at vctrl = VDD (MHz) 2203         1638         3227         1529         2451
band near 1 GHz                      2 (1009)     0 (1044)     6 (974)      0 (689)      6 (1005)
Kvco near 1 GHz (MHz/V)              1480         1090         1710         1370         1160
Kvco/f, bands 0 to 15 (1/V)          1.33 to 1.64 1.05 to 1.42 1.57 to 1.81 1.98 to 2.35 0.84 to 1.21
power near 1 GHz (mW)                1.76         1.46         2.19         1.01         1.99
CPU (s)                              236          209          333          222          205
==================================== ============ ============ ============ ============ ================

The band curves at tt (schematic, ``benches/ring_vco_bands.sp``):

==== ============ ============ ============
Band VDD/3 (MHz)  VDD/2 (MHz)  2VDD/3 (MHz)
==== ============ ============ ============
0    802          1250         1796
1    705          1126         1657
2    622          1009         1509
3    561          919          1394
4    507          835          1274
5    464          770          1186
6    428          711          1099
7    397          662          1030
8    368          616          958
9    345          579          904
10   324          544          852
11   306          514          808
12   290          486          764
13   275          463          728
14   261          440          694
15   250          421          664
==== ============ ============ ============

``benches/ring_vco_enable.sp`` starts the ring at vctrl = 0 in band 15, the
least current, and stops it after 20 ns. Figures are schematic, read 14 ns
after enable falls.

================================== ====== ====== ======
Figure                             tt     ss     ff
================================== ====== ====== ======
f at vctrl = 0, band 15 (MHz)      235    197    294
ring_out swing, enable low (mV)    0.001  0.02   0.0004
stage 1 node, enable low (V)       1.79   1.67   1.89
supply current, enable low (µA)    0.7    4.0    0.4
CPU (s)                            5.6    4.7    6.6
================================== ====== ====== ======

Temperature drift
-----------------

``benches/ring_vco_drift.sp`` runs bands 0, 7 and 15 at VDD/2 and is run once
at each temperature. Figures are schematic, MHz.

======= ========== ========== ========== ===========
Process Band       -40 °C     27 °C      125 °C
======= ========== ========== ========== ===========
tt      0          1049       1250       1491 (+42 %)
tt      7          552        661        788 (+43 %)
tt      15         352        421        492 (+40 %)
ss      7          344                   527 (+53 %)
ff      7          911                   1155 (+27 %)
======= ========== ========== ========== ===========

The ss and ff rows are at 1.71 V and 1.89 V. The V-to-I is not the cause. Its
reference current at VDD/2 is 131, 132 and 129 µA at -40, 27 and 125 °C (tt,
from a DC run of the branch with bias_beta). The frequency rises at a fixed
stage current, so the charge that a stage moves before the next one switches
falls as the devices warm, as the first cut suspected. The stronger stages
made the ring follow its current more closely, which made this drift larger
than in the first cut (+34 % there, with an ideal bias source).

Design record
-------------

The first cut met the binding rows but its upper half fell to 1.21 at ss and
1.18 at ff, 125 °C, 1.71 V. With bias_beta in place of the ideal source it gave
1.237 and 1.180 (band 0, schematic, a six-point version of the bands bench).
Each change below was first run on band 0 at tt and at the fast and hot
crossing, and on band 15 where the coarse range could move.

#. Wider NMOS inverter and enable series devices (6 and 8 µm to 12 and 24 µm).
   Band 0 at tt went from 1.39 and 1.33 to 1.45 and 1.38, at the crossing to
   1.26 and 1.21. The ring got faster, and band 15 at VDD/3 reached 511 MHz at
   the crossing, above the 500 MHz row, so the bank unit grew to 2 × 2.5 µm
   (442 MHz). Kept.
#. Starving PMOS and its diode at 108 and 18 µm gave 1.19 and 1.17 at the
   crossing and were dropped. At 48 and 8 µm they gave 1.31 and 1.22. Kept.
#. PMOS inverter at 16 µm and the NMOS side at 16 and 32 µm gave 1.33 and
   1.26 at the crossing. Kept, and this is the design above.

Two other changes were tried and dropped. Two nbias units instead of three
gave 1.34 and 1.26 at the crossing but raise the gain at every corner. A plain
nfet_01v8 of W = 4 for the vctrl share gave 1.66 and 1.58 at tt against 1.41
and 1.34 at the crossing, the same spread with more gain. Four nbias units
on the final stages lowered Kvco near 1 GHz at tt to about 1.36 GHz/V (band 2 at 1104 MHz) but left the
upper half at the crossing at 1.214, below the row.

Open points
-----------

The fine-half row holds at every corner and both crossings, at 1.247 or more,
just short of the 1.25 aimed for at the fast and hot crossing.

The gain went up, not down. Near 1 GHz at tt Kvco is about 1.5 GHz/V
(Kvco/f 1.3 to 1.6 /V over the bands), against 1.2 GHz/V in the first cut and
the plan's 0.7 /V. With R2 = 4.5 kΩ and 25 fC, 2π Kvco R2 Q is about 1.0 rad at
tt and 1.2 rad at ff, at or above the 1 rad limit of the strike budget. In log
terms the halves at tt are about 1.6 times those at the fast and hot
crossing, because both the V-to-I ratio and the ring's current-to-frequency slope
fall when hot. The same cause sets the drift. So any shape change of the curve
that keeps 1.22 at the crossing leaves tt well above 0.9 GHz/V. A stage
current that falls with temperature, or a stage whose switching charge does
not follow the threshold, would reduce the drift and the gain spread together.

At ss, -40 °C, band 0 runs at 689 MHz at VDD/2, so 1 GHz locks near 1.05 V,
above the middle of the window, and the coarse-range figure at VDD/2 is not
met there. The fastest band at 2VDD/3 (1200 MHz) still meets its row.

At ff, -40 °C, the ring's highest frequency is 3.23 GHz (band 0 at vctrl =
VDD). The dividers must count there. Phase noise has not been simulated yet.
