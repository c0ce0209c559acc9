bias_beta
=========

Design
------

bias_beta is a threshold-referenced current source with a start-up circuit, an output diode for
ring_vco and the preset ladder that pump_filter uses to hold vctrl at VDD/2. The reference gives about
22 µA at tt and falls by about a quarter from -40 to 125 °C. ring_vco needs that fall, because its
stages run 12 to 20 % faster when hot at a fixed current, and the falling bias keeps the ring's
frequency at a fixed band and vctrl within 10 % over temperature.

**Core.** M6 is an lvt NMOS whose gate sits on ``rs``, the top of the resistor string R0
(res_generic_nd, about 13 kΩ) and R1 (res_high_po_0p35, about 14 kΩ). The follower M7 drives ``rs`` from
``nb``, the drain of M6, so the loop holds the gate-source voltage of M6 across the string and the
current is Vgs(M6) / R. The lvt PMOS diode M3 takes M7's current, and M4 copies it into M6. M6 is wide
and long for its 20 µA, so its Vgs stays close to its threshold (0.60 V at tt, 27 °C).

Both terms lower the current when hot. The threshold of M6 falls when hot, and the string rises,
mostly through the diffusion resistor (+1.42e-3/K) and a little through high_po. From -40 to 125 °C at
tt, ``rs`` falls from 0.634 to 0.555 V and the string rises by about 15 %, so the current falls by 24 %.
Across process the two terms partly cancel, since the ss corner brings a higher threshold and higher
resistors at once. At 27 °C the current is 21.5 µA at ss, 22.3 µA at tt and 23.4 µA at ff. At the
crossings where slow transistors meet low resistors, or fast transistors meet high ones, they add
instead (see Results).

The mirrors are lvt and long (W = 16 µm, L = 2 µm) to leave headroom for M4 and M7 at 1.71 V and to
match well. M6 and M7 are lvt for the same reason.

**Start-up.** The core has a second stable state with no current. With ``enable`` high, ``enb`` is low
and the weak PMOS M9 (L = 20 µm) lifts ``sn``. M11 then pulls ``pg`` down, the mirrors turn on and M4
charges ``nb``. Once M7 conducts, ``rs`` rises and turns on M10, which pulls ``sn`` down to 3 to 5 mV
and switches M11 off. In operation M9's 0.4 to 0.8 µA flows on through M10, and M11 leaks only
picoamperes. M11 is long (L = 8 µm) so that it only kicks the core and cannot hold ``pg`` down
against it, and M10 is lvt so that it still lets go at ss and -40 °C.

**Output.** M5, a third copy of M3, feeds the NMOS diode M8 (W = 2 µm, L = 1 µm), whose gate and drain
are ``nbias``. M8 is a regular nfet_01v8 of the same length as the ring's mirror devices, so every
ring device copies M8's current in the ratio of widths. The ring takes 1.5 units for its fixed share
(W = 3 µm) and 2.75 units for each of its two tails (W = 5.5 µm). At tt, 27 °C, ``nbias`` sits at
0.89 V and 1/gm of M8 is about 7.1 kΩ.

**Preset ladder.** R3 and R4 are equal res_high_po_1p41 halves of about 2.8 kΩ, so ``vpreset`` is VDD/2
behind about 1.4 kΩ. M16 (W = 20 µm) closes the bottom of the ladder while ``enable`` is high. It has
about 32 Ω at tt (15 Ω at ff and -40 °C, 50 Ω at ss and 125 °C). ``vpreset`` sits 5 to 16 mV above
VDD/2 in the runs below, part of it from M16's drop. The ladder was 5.6 kΩ a half until the preset was
benched on its real load, where it took 4.19 µs at ss and -40 °C to bring vctrl from VDD/3 to within
5 mV, and the wait for it pushed the settling at ss to 9.70 µs against 10 µs (Design failures). pump_filter's preset gates connect vctrl and the C1 node to
``vpreset``.

**Disable.** With ``enable`` low, M12 pulls ``pg`` to ``vdd``, M13 and M14 pull ``nb`` and ``nbias`` to
``vss``, M15 holds ``sn`` low so the start-up is off, and M16 opens the ladder. ``vpreset`` then rises
to ``vdd`` through R3. The inverter M1/M2 makes ``enb``.

The operating-point figures in this section (node voltages, 1/gm, switch resistance, start-up current)
come from ngspice's device values in an operating-point deck with the load of ``benches/bias_beta.sp``,
run at tt, ss and ff at -40, 27 and 125 °C on the schematic.

Ports
-----

=======  =========  ====================================================================
Port     Direction  Function
=======  =========  ====================================================================
enable   input      high runs the reference and the ladder, drives M1, M2, M12 and M16
nbias    output     gate and drain of M8, 22.3 µA at tt (18.4 at ss, 26.2 at ff),
                    0.84 to 0.93 V
vpreset  output     VDD/2 from the ladder, 1.2 to 1.7 kΩ source resistance
vdd      supply     1.8 V ±5 %
vss      supply     ground
=======  =========  ====================================================================

Internal nodes worth probing are ``nb`` (M6 drain, M7 gate), ``pg`` (the PMOS mirror gate), ``rs`` and
``rm`` (top and middle of the resistor string), ``sn`` (start-up gate), ``enb`` and ``lb`` (ladder
bottom), as ``x<instance>.nb`` and so on.

Sizes
-----

=================  ===============================  ==============================================
Device             Size (µm)                        Reason
=================  ===============================  ==============================================
M1, M2             W 0.42 and 0.84, L 0.15          enable inverter
M3                 pfet lvt, W 16, L 2              mirror diode, lvt for headroom at 1.71 V
M4                 pfet lvt, W 16, L 2              copies M3 into M6
M5                 pfet lvt, W 16, L 2              1:1 output copy into M8
M6                 nfet lvt, W 8, L 1               low current density, its Vgs sets the current
M7                 nfet lvt, W 4, L 1               follower that drives ``rs``
R0                 res_generic_nd, W 0.42, L 45     about 13 kΩ, +1.42e-3/K
R1                 res_high_po_0p35, L 14           about 14 kΩ
M8                 nfet, W 2, L 1                   output diode, the ring's mirror unit
M9                 pfet, W 0.42, L 20               weak start-up pull-up, 0.54 µA at tt
M10                nfet lvt, W 4, L 0.5             releases the start-up, lvt for ss and -40 °C
M11                nfet, W 0.42, L 8                start-up kick into ``pg``, long so it
                                                    cannot clamp
M12                pfet, W 0.84, L 0.15             holds ``pg`` at ``vdd`` when disabled
M13, M14, M15      nfet, W 0.42, L 0.15             empty ``nb`` and ``nbias``, hold ``sn`` low
R3, R4             res_high_po_1p41, L 10.9         about 2.8 kΩ each
M16                nfet, W 20, L 0.15               ladder switch, 32 Ω at tt
=================  ===============================  ==============================================

The wire loads (1 to 3 fF on the internal nets) are estimates.

Results
-------

``benches/bias_beta.sp`` ramps the supply from 0 to VDD in 100 ns and raises ``enable`` through
bench_logic at 200 ns. ``nbias`` drives the ring's gates (the fixed share of W = 3 µm, two tails of
W = 5.5 µm, all L = 1 µm with drains at VDD/2), a W = 2 µm copy whose current through a zero-volt
source is the reference current, and 5 fF of wire. ``vpreset`` feeds pump_filter itself, with the pump
held idle by bench drivers and ``band3`` low. At 1.5 µs bench logic raises ``preset`` and lowers
``presetb``, so that both of pump_filter's preset gates connect ``vpreset`` to vctrl and to the C1 node,
which start at 0 V. vctrl also carries vc_window, with ``ref_clk`` held low, and ring_vco's three V-to-I
gates as kit devices of the ring's sizes. The drivers, pump and loads run from their own supply, so that
``vdd`` carries bias_beta's current alone. The source resistance comes from a 10 µA load step at the
operating point, with the preset gates open. The temperature figures are operating points at five
temperatures in the same run, at the run's process, supply and passives. ``benches/bias_beta_ramp.sp``
holds ``enable`` high through a 100 ns and a 10 µs supply ramp.

Every figure below is from the schematic of bias_beta and vc_window with estimated wire loads. The signoff
runs use the extracted layout of pump_filter, and the ``tilepll.sim`` runs, with DECK
``benches/bias_beta.sp`` and ``ROOT`` set to the project's root, its schematic. Each run took 31 to 39 CPU
seconds.

=========  =================================================================  ==============================
Run        Command                                                            Conditions
=========  =================================================================  ==============================
tt         ``signoff sim signoff/tile_pll.toml bias_beta --corner tt``        1.8 V, 27 °C, nominal passives
ss         ``signoff sim ... --corner ss``                                    1.71 V, 125 °C, high passives
ff         ``signoff sim ... --corner ff``                                    1.89 V, -40 °C, low passives
ss cold    ``signoff sim ... --corner ss --at temp=-40``                      1.71 V, -40 °C, high passives
ff hot     ``python3 -m tilepll.sim DECK --corner ff --temp 125 --vdd 1.71``  1.71 V, 125 °C, low passives
ss low R   ``python3 -m tilepll.sim DECK --corner ss --passives low``         1.71 V, 125 °C, low passives
ff high R  ``python3 -m tilepll.sim DECK --corner ff --passives high``        1.89 V, -40 °C, high passives
=========  =================================================================  ==============================

Reference current from the operating points of ``benches/bias_beta.sp`` (µA). The ss cold run repeats
the ss row, and the ff hot run gives the ff row at 1.71 V.

=================================  ======  ======  ======  ======  ======  ===========
Process, supply, passives          -40 °C  0 °C    27 °C   85 °C   125 °C  Fall (%)
=================================  ======  ======  ======  ======  ======  ===========
tt, 1.8 V, nominal                 24.85   23.33   22.33   20.28   18.94   23.8
ss, 1.71 V, high                   23.61   22.36   21.48   19.61   18.37   22.2
ff, 1.89 V, low                    26.16   24.48   23.39   21.16   19.73   24.6
ff, 1.71 V, low                    25.65   24.03   22.97   20.81   19.41   24.3
ss, 1.71 V, low (ss low R)         29.82   28.84   27.93   25.72   24.19   18.9
ff, 1.89 V, high (ff high R)       19.94   18.62   17.76   16.02   14.90   25.3
=================================  ======  ======  ======  ======  ======  ===========

The fall is taken from -40 to 125 °C relative to the -40 °C value. At the three corners and their
supplies the current stays within 18.4 to 26.2 µA over temperature. The supply moves it by about 2 %
from 1.71 to 1.89 V at ff. The resistor crossings move it by +26 to +32 % (ss low R) and by -24 %
(ff high R) against the corner with the same transistors, so the whole range becomes 14.9 to 29.8 µA.

Transient figures of ``benches/bias_beta.sp``. The settle time runs from ``enable`` rising until
``nbias`` stays within 2 mV of its final value (about 1 % of the mirrored current).

=========================  ======  ======  ======  =======  ======  ========  =========
Quantity                   tt      ss      ff      ss cold  ff hot  ss low R  ff high R
=========================  ======  ======  ======  =======  ======  ========  =========
Reference current (µA)     22.33   18.37   26.16   23.61    19.41   24.19     19.94
nbias (V)                  0.888   0.873   0.891   0.922    0.836   0.927     0.855
nbias settle (ns)          103     150     74      139      106     154       78
Start-up gate sn (mV)      3.3     3.2     3.7     2.6      3.9     2.7       4.7
vpreset (V)                0.907   0.863   0.951   0.861    0.865   0.866     0.949
vpreset resistance (kΩ)    1.41    1.68    1.18    1.54     1.28    1.26      1.56
Supply current (µA)        386     309     479     345      391     409       361
Power (µW)                 696     529     906     590      669     700       683
Disabled supply (nA)       4.2     67.4    1.1     0.02     3452    67.5      1.1
=========================  ======  ======  ======  =======  ======  ========  =========

The reference started from the supply ramp and settled in every run. The disabled supply is bias_beta's
alone.

The preset figures run from ``preset`` rising until vctrl or the C1 node last crosses the given share of
its move from 0 V to its settled level, and from vctrl's last crossing of VDD/3, where the window
comparators first read it inside, until it stays within 5 mV and 2 mV of that level.

=========================  ======  ======  ======  =======  ======  ========  =========
Preset charge (ns)         tt      ss      ff      ss cold  ff hot  ss low R  ff high R
=========================  ======  ======  ======  =======  ======  ========  =========
vctrl to 63 %              302     401     225     368      233     230       362
vctrl to 95 %              989     1349    713     1316     780     802       1140
vctrl to 99 %              1629    2219    1144    2705     1250    1336      1813
C1 node to 63 %            326     443     237     399      260     261       379
C1 node to 95 %            1054    1445    743     1478     824     869       1179
C1 node to 99 %            1709    2327    1183    2901     1297    1410      1864
vctrl at VDD/3             328     436     246     401      253     249       396
VDD/3 to within 5 mV       1546    2084    1076    2840     1160    1274      1692
VDD/3 to within 2 mV       1929    2592    1331    3764     1430    1587      2088
=========================  ======  ======  ======  =======  ======  ========  =========

At the end of the 10 µs run both nodes sit within 0.03 mV of ``vpreset`` in every run. The C1 node trails vctrl by 2 to 6 %, since R2 stands
between vctrl's preset gate and C1 while each node has a gate of its own. Most of the time constant is the
ladder's source resistance against C1 and C2 (206 pF), 0.29 µs at tt. The gates add about a tenth, and
more in the tail, where both devices of each gate are close to threshold near VDD/2. The model's single
resistance fit to these curves reads 3.04 kΩ at tt against the ladder's 2.81 kΩ (Loop model). The slowest
run is ss cold, with the highest thresholds. pll_ctrl's preset wait is set from it (pll_ctrl notes). The
schematic of pump_filter charges about 3 % faster than its extracted layout (2744 against 2840 ns to within
5 mV at ss cold), so the three crossings run on the schematic read a little fast.

Start-up with ``enable`` held high, ``benches/bias_beta_ramp.sp``:

==================================================  ======  ======  ======
Quantity                                            tt      ss      ff
==================================================  ======  ======  ======
Reference current (µA)                              22.33   18.37   26.16
Settle after the end of the 100 ns ramp (ns)        73      65      59
Settled before the end of the 10 µs ramp by (ns)    725     507     1016
==================================================  ======  ======  ======

Limits and open points
----------------------

The architecture's power budget (Budgets) gives the bias 0.3 mW. The block draws
0.70 mW at tt, 0.53 mW at ss and 0.91 mW at ff. The ladder alone takes VDD² / (4 R) = 0.58 mW at 1.4 kΩ,
and the core's three branches add about 0.12 mW at tt. A passive divider cannot meet both a fast preset
and that power. A ladder switched by ``preset`` rather than ``enable`` would save it
outside preset, but needs a port from the controller.

The ladder's source resistance is at most 1.68 kΩ (ss), below the 3 kΩ that the architecture asks of
the ladder. The loop model no longer assumes 3 kΩ. Its fit measures
the preset source at each corner in the same circuit (Loop model). The preset charge here starts from
0 V, while in the sequence vctrl starts inside the window after a write of M, or from ``vdd`` after a
power-up (preset is high while the bias is off, and the open ladder holds ``vpreset`` at ``vdd``). The
discharge from ``vdd`` was not simulated on transistors.

``nbias`` settles in up to 154 ns (ss low R), well inside the sequencer's bias wait of 122.88 µs, which
is set by the slower low-pass on ``nbias`` inside ring_vco.

At ss, 1.71 V and -40 °C the core runs short of headroom. An operating point with the bench's ring
load (ngspice device values, schematic) gives M7 a Vds of 0.10 V against a Vdsat of 0.19 V, and M4
0.20 V against 0.24 V, so both are in their linear region. M6 then carries 20.0 µA while M7 carries
23.7 µA. The reference still starts and settles (23.6 µA, ``sn`` at 2.6 mV), and it rises by 3 % to
24.3 µA at 1.89 V, against about 2 % at ss at 27 and 125 °C and at ff. At ss and 27 °C both devices
are just saturated (M4 at 0.29 V against 0.28 V), and at 125 °C with margin.

The resistor crossings span 14.9 µA (ff high R at 125 °C) to 29.8 µA (ss low R at -40 °C), about twice
the spread of the three corners. In both crossings the transistor corner works against the current's
effect on the ring, since slow stages get more current and fast stages less. Whether the band range
covers the ring at those two extremes is for ring_vco's bench, which this block's runs do not show.

The output diode M8 is the largest single source of jitter in the loop: its flicker noise moves
``nbias``, which the ring's fixed share and pair tails copy into every stage's current, and it gives 41 %
of the integrated variance at tt (Jitter estimate). Twice its W and L, with the ring's copies scaled
alike, lowered its variance by 3.9 dB (Design failures, Jitter bench), but that change is
not built.
