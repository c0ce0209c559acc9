bias_beta
=========

Design
------

bias_beta is a beta-multiplier current reference with a start-up circuit,
followed by a 2:1 PMOS mirror into the output diode M8. The core runs at
10 µA a branch. M6 is the unit NMOS (W = 2, L = 1 µm) and M7 is four unit
devices with the degeneration resistor in their source. The PMOS mirror
M3/M4 closes the loop, and M5 (two of M3) gives 20 µA into M8, whose gate and
drain form ``nbias``. M8 has the size of the ring's mirror devices, so the
ring copies the 20 µA at its own device ratios.

A square-law beta multiplier gives I ∝ 1/(µ R²), so with a temperature-flat
resistor the current rises by roughly (T/T0)^1.5 when hot. The resistor must
therefore rise with temperature by about 2.5e-3/K. We checked the kit's
models first. res_high_po has a body coefficient of +0.51e-3/K and none in its
heads, so it does not supply the negative part that the plan assumed. The
resistor is instead a series pair: res_generic_nd (6.9 kΩ, +1.42e-3/K, ±10 %
over the resistor corners) and res_iso_pw (2.2 kΩ, +3.5e-3/K, about ±27 %).
The diffusion part alone leaves +16 % of current rise from -40 to 125 °C
but only a few percent of process spread. A quarter of p-well flattens the
temperature curve to a few percent and costs some process spread, which the
band search absorbs. res_iso_pw sits in a deep n-well tied to ``vdd``.

The start-up is M9 to M11. M9 is a weak PMOS (W = 0.42, L = 20 µm) that pulls
``sn`` high, and M11 then pulls ``pg`` low and forces current into the core.
Once ``nb`` conducts, M10 holds ``sn`` at 3 to 6 mV, so M11 is fully off in
operation. M9's gate is ``enb``, so the start-up draws nothing while the block
is disabled.

``vpreset`` comes from two res_high_po_1p41 halves of 5.6 kΩ, a source
resistance of 2.8 kΩ at tt. M16 (W = 10 µm) opens the bottom of the ladder
when ``enable`` is low. Its 40 Ω shifts ``vpreset`` by about 3 mV.

Operation
---------

With ``enable`` high the reference starts from any state. ``nbias`` settles
to within 2 mV (about 1 % of the mirrored current) 50 to 65 ns after
``enable`` rises. With ``enable`` held high through the supply ramp the
reference follows the supply and has settled within 60 ns of the end of a
100 ns ramp, and before the end of a 10 µs ramp.

With ``enable`` low, M12 pulls ``pg`` to ``vdd``, M13 and M14 pull ``nb`` and
``nbias`` to ``vss``, M15 holds the start-up off and M16 opens the ladder.
``vpreset`` then rises to ``vdd`` through the upper half.

Ports
-----

=======  =========  ==============================================================
Port     Direction  Function
=======  =========  ==============================================================
enable   input      high runs the reference and the ladder, about 12 fF of gate
nbias    output     gate and drain of M8 (W = 2, L = 1 µm) at 20 µA, 0.85 to 0.89 V,
                    1/gm about 7.5 kΩ at tt
vpreset  output     VDD/2 from the ladder, 2.3 to 3.4 kΩ source resistance
vdd      supply     1.8 V ±5 %, also the deep n-well of R1
vss      supply     ground
=======  =========  ==============================================================

Internal nodes worth probing are ``nb`` (core NMOS gate), ``pg`` (PMOS mirror
gate), ``rs`` and ``rm`` (the resistor string) and ``sn`` (start-up gate), as
``x<instance>.nb`` and so on.

Sizes
-----

======  ========================================  ====================================
Device  Size (µm)                                 Reason
======  ========================================  ====================================
M6      W 2, L 1                                  unit NMOS, 10 µA
M7      4 × (W 2, L 1)                            K = 4
M3, M4  W 4, L 2                                  PMOS mirror, long for matching
M5      2 × (W 4, L 2)                            20 µA into the output
M8      W 2, L 1                                  output diode, as the ring's mirrors
R1      res_iso_pw, W 2.65, L 1                   2.2 kΩ, +3.5e-3/K
R2      res_generic_nd, W 0.42, L 24              6.9 kΩ, +1.42e-3/K
M9      W 0.42, L 20                              start-up pull-up, 0.54 µA at tt
M10     W 2, L 0.5                                releases the start-up
M11     W 0.42, L 1                               start-up kick into ``pg``
R3, R4  res_high_po_1p41, L 23                    5.6 kΩ each
M16     W 10, L 0.15                              ladder switch, about 40 Ω
======  ========================================  ====================================

The wire loads (1 to 3 fF on the internal nets) are estimates.

Results
-------

``benches/bias_beta.sp`` ramps the supply from 0 to VDD in 100 ns and raises
``enable`` through bench_logic at 200 ns. ``nbias`` drives six ring-mirror
devices (W = 2, L = 1 µm, drains at VDD/2) and 5 fF of wire. The reference
current is that of one of those mirrors, through a zero-volt source. At
1.5 µs a transmission gate (W = 10 and 20 µm) connects ``vpreset`` to 84 pF
of MIM that starts at 0 V. The source resistance comes from a 10 µA load
step at the operating point. The temperature figures are operating points at
five temperatures in the same run. ``benches/bias_beta_ramp.sp`` holds
``enable`` high through a 100 ns and a 10 µs ramp. All figures are
schematic.

Reference current, operating points in ``benches/bias_beta.sp`` at each
process and the corner's supply (µA):

=================  ======  ======  ======  ======  ======
Process, supply    -40 °C  0 °C    27 °C   85 °C   125 °C
=================  ======  ======  ======  ======  ======
tt, 1.8 V          18.81   19.77   20.11   20.01   19.77
ss, 1.71 V         16.91   17.77   17.95   17.85   17.49
ff, 1.89 V         20.74   22.05   22.51   22.61   22.31
ss, 1.89 V         17.89   18.69   18.90   18.55   18.24
ff, 1.71 V         19.62   20.90   21.31   21.55   21.26
=================  ======  ======  ======  ======  ======

Over temperature the current moves by 6.5 % at tt, 6 % at ss and 8.6 % at
ff. Over all processes, supplies and temperatures it stays within 16.9 to
22.6 µA. The supply moves it by about ±2 % over ±5 %.

Transient figures, ``benches/bias_beta.sp`` (settle is from ``enable`` rising
to within 2 mV on ``nbias``; preset times are from ``preset`` rising to 63 %,
95 % and 99 % of ``vpreset`` on the 84 pF):

=========================  ======  ======  ======  ======  ======  ======  ============  ============
Quantity                   tt      tt      tt      ss      ss      ff      ff            ff 125 °C
                           27 °C   -40 °C  125 °C  125 °C  -40 °C  -40 °C  125 °C        1.71 V
=========================  ======  ======  ======  ======  ======  ======  ============  ============
Reference current (µA)     19.93   18.79   19.71   17.57   16.91   20.76   22.34         21.37
nbias (V)                  0.871   0.870   0.862   0.865   0.880   0.860   0.861         0.854
nbias settle (ns)          63      56      62      57      63      49      59            48
vpreset (V)                0.907   0.906   0.908   0.863   0.861   0.951   0.955         0.865
vpreset resistance (kΩ)    2.81    2.73    2.98    3.36    3.08    2.35    2.57          2.57
Preset 63 % (ns)           246     237     262     332     300     180     200           202
Preset 95 % (ns)           771     748     810     1050    1043    552     614           628
Preset 99 % (ns)           1232    1232    1265    1670    1998    867     952           982
Supply current (µA)        200     203     191     163     173     243     230           210
Power (µW)                 361     365     344     278     296     460     434           359
Disabled supply (nA)       2.7     0.05    342     45      0.04    0.66    2704          1956
=========================  ======  ======  ======  ======  ======  ======  ============  ============

The crossing ss, -40 °C, 1.89 V gives 17.90 µA, a source resistance of
3.08 kΩ and 358 µW. The disabled supply current includes the bench's
enable driver and is mostly the off current of M16 when hot.

Start-up with ``enable`` held high, ``benches/bias_beta_ramp.sp``:

==========================  ======  ======  ======  ================  ================
Quantity                    tt      ss      ff      ss -40 °C 1.89 V  ff 125 °C 1.71 V
==========================  ======  ======  ======  ================  ================
Current (µA)                20.04   17.42   20.86   17.87             21.31
Settle after 100 ns (ns)    47      59      39      47                25
==========================  ======  ======  ======  ================  ================

After the 10 µs ramp ``nbias`` was already within 2 mV of its final value
before the ramp ended, at every corner.

Limits and open points
----------------------

The ladder alone takes VDD² / (4 R) = 0.29 mW at 2.8 kΩ, so the block uses
0.36 mW at tt and 0.46 mW at ff, -40 °C, against a plan figure of 0.3 mW. A
passive divider cannot meet both the 3 kΩ source resistance and that power.
At ss the resistance reaches 3.36 kΩ, and the 84 pF reaches 63 % in 330 ns.
The last percent of the preset charge is slow at ss and -40 °C because a
transmission gate passing VDD/2 at 1.71 V has both devices near threshold,
which the preset switches in pump_filter should be sized for.
