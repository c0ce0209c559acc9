pfd
===

Design
------

The detector is a tri-state phase-frequency detector built from two static
flip-flops with their data tied high and one shared reset gate. Each
flip-flop has two NAND latches. The arm latch opens while its clock is low,
and the output latch sets on the rising clock edge when the arm latch is set.
The output latch's inverted node ``up_qb`` (or ``dn_qb``) is the flip-flop's
output. All latches are static, so a stopped clock or a long ``enable`` low
holds every state without leakage limits.

The reset gate is a NAND2 of the two set flags ``up_set`` and ``dn_set``. Each
flag is a small inverter on ``up_qb`` or ``dn_qb``, so the reset starts only
after the later flip-flop has fully set, and both latch outputs see the same
load. The NAND has two half-width NMOS stacks with opposite input orders, so
the reset delay does not depend on which clock came last. Its output
``rstb`` drives the reset inputs of the four latches directly. The reset
delay is the loop of the tap inverter, the NAND, the latch's reset gate and
the output latch itself, about 180 ps at tt. It needs no separate delay
element, and the UP and DN pulses in lock are therefore about 200 ps wide
and overlap. ``enable`` enters the arm latches and the output latches as a
third NAND input, so ``enable`` low clears both flip-flops and holds
``up`` and ``dn`` low without passing through the reset loop.

``upb`` comes from ``up_qb`` through two inverters and ``dn`` from ``dn_qb``
through three. The chains are sized so that their delays match within about
20 ps, and the last stage of each drives the pump's switch gates. ``up`` and
``dnb`` are small inverters on ``upb`` and ``dn``.

Ports
-----

=========  =========  ======================================================
Port       Direction  Function
=========  =========  ======================================================
ref_clk    input      reference clock, 4.9 to 6.4 fF effective
fb_clk     input      divided clock from counter_div, 4.9 to 6.4 fF
enable     input      low clears both flip-flops, about 25 fF of gate
up         output     UP, active high, 5 fF (synchroniser)
upb        output     UP inverted, to the pump's PMOS switch gates (45 fF)
dn         output     DN, active high, to the pump's NMOS switch gates (45 fF)
dnb        output     DN inverted, 5 fF
vdd        supply     1.8 V
vss        supply     ground
=========  =========  ======================================================

Sizes
-----

All devices are at L = 0.15 µm. The schematic has 92 MOS devices.

================================  ================  ===============================
Group                             W (P / N, µm)     Reason
================================  ================  ===============================
clock inverter, arm latch         0.84 / 0.42       small clock input load
arm latch NAND2 and NAND3         0.84 / 0.84-1.26  near minimum, not in the loop
output latch set NAND3            1.5 / 2.0         clock to output speed
output latch NAND2 (q)            2.0 / 2.0         sets qb quickly
output latch NAND3 (qb)           2.0 / 3.0         reset input first, loop speed
set flag taps                     2.0 / 1.0         equal light load on both sides
reset NAND2 (two NMOS stacks)     2.0 / 1.5         drives 8 latch reset inputs
upb chain                         3/1.5, 10/5       45 fF of pump gates
dn chain                          3/1.5, 4/2, 10/5  45 fF, delay matched to upb
up and dnb inverters              0.84 / 0.42       5 fF synchroniser load
================================  ================  ===============================

Internal nets carry 1 to 3 fF wire estimates.

Bench
-----

``benches/pfd.sp`` drives ``ref_clk`` and ``fb_clk`` at 50 MHz through
``bench_driver`` and ``enable`` through ``bench_logic``. ``upb`` and ``dn``
are loaded with 16 kit PMOS and NMOS gates (W = 1, L = 0.3 µm) and 5 fF of
wire, ``up`` and ``dnb`` with 5 fF. One run of the control loop sweeps the
offset fb - ref over 13 points from -2 ns to +2 ns, including 0, ±20 ps and
±50 ps. ``enable`` stays low for the first reference edge, and the pulses are
measured on the third edge at VDD/2. Widths and skews are printed in ps.

Results
-------

All figures are from the schematic with ``benches/pfd.sp``.

=============================================  ========  ========  ========
Figure                                         tt        ss        ff
=============================================  ========  ========  ========
UP width at offset 0 (ps)                      207       286       159
DN width at offset 0 (ps)                      222       286       173
UP - DN at offset 0 (ps)                       -14       -0.2      -14
upb low width - dn high width at 0 (ps)        -7        -9        0.6
UP and DN overlap at 0 (ps)                    186       246       144
q rise to rstb fall (ps)                       182       247       139
dn rise - upb fall, leading edge (ps)          19        24        18
dn fall - upb rise, trailing edge (ps)         26        33        18
UP - DN at -20 / +20 ps offset (ps)            -36 / 8   -22 / 21  -36 / 8
slope over ±20 ps                              1.09      1.08      1.09
transfer monotonic over ±2 ns                  yes       yes       yes
up, dn maximum with enable low (µV)            1.5       21        1.7
supply power in lock (µW)                      62        58        66
=============================================  ========  ========  ========

UP - DN follows the offset with a slope of 1.08 to 1.09 and no dead zone.
Its value at offset 0 includes the reshaping of the pulse by the ``up``
inverter, which narrows it at tt and ff and widens it at ss. The pump sees ``upb`` and
``dn``, whose widths differ by 9 ps or less at every corner. The leading and
trailing skews are both positive, so ``dn`` is shifted late by about 20 ps
against ``upb`` while the two pulse widths stay close. A 13-point run takes
about 150 s of CPU.

Crossings
---------

The same 13-point deck ran once at the two crossings that the corners leave out, slow and cold (ss,
-40 °C, 1.71 V) and fast and hot (ff, 125 °C, 1.71 V), through ``python3 -m tilepll.sim benches/pfd.sp``
with ``--temp`` and ``--vdd`` (schematic, about 200 s of CPU each). The detector has no kit resistor or
capacitor, so the passives' crossings do not apply.

=============================================  ==============  ==============
Figure                                         ss, -40 °C      ff, 125 °C
=============================================  ==============  ==============
UP - DN monotonic over ±2 ns                   yes             yes
slope near zero                                1.077           1.095
lock pulse (ps)                                249             206
upb - dn width (ps)                            -14             -10
leading / trailing skew of dn (ps)             21 / 35         17 / 27
supply power in lock (µW)                      54              66
=============================================  ==============  ==============

Both keep the transfer monotonic with no dead zone. Both lock pulses lie within the plan's 150 to 250 ps
and are shorter than the ss corner's 286 ps at 125 °C, which stays the widest that the pump's delayed DN
drive has to clear.

Open points
-----------

The lock pulse is 286 ps wide at ss, above the 250 ps aim, while ff gives
159 ps. The reset loop is made of gates only, and its delay changes by a
factor of 1.8 from ff to ss, more than the 1.67 that the 150 to 250 ps window
allows. Shortening the loop would take ff below 150 ps. A delay that tracks
the corners less, or one that shortens when slow, would be needed to meet
both ends.

``dn`` is 18 to 33 ps late against ``upb`` on both edges. The pulse widths
match, so at vctrl = VDD/2 the shift moves no net charge, but away from the
middle the unequal pump sides turn it into a small offset.

The bench loads ``upb`` and ``dn`` with about 45 fF. pump_filter now has four
legs with 22 to 25 fF of gate and wire, which gives faster output edges and
slightly shorter chain delays than measured here. The skew should be checked
again with the pump's own load.
