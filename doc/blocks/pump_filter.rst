pump_filter
===========

Design
------

The block is the loop's voltage-based charge pump (``vcp``) and its loop filter
(``loop_filter``). The pump has four identical legs (``vcp_leg``). Each leg is a
PMOS switch from vdd and an NMOS switch to vss, both driving the leg's drain
node ``pd``, and a 206 kΩ res_high_po_0p35 resistor from ``pd`` to vctrl. The
resistor is drawn as ten series strips of 19.7 µm, so that the charge stored
along its body is simulated where it sits. A pulse on UP or DN switches the
leg's end of the resistor to a rail, and the current into the filter follows
the voltage across the resistor rather than a current source.

The filter is C2 = 8 pF from vctrl to vss and R2 = 2.25 kΩ (res_high_po_1p41) in
series with C1 = 160 pF (88 cap_mim_m3_1 units of 30 × 30 µm). C2 is four units of
30 × 33 µm, so the MIM area is 83,000 µm². While preset is high, two
transmission gates (N 10 µm, P 20 µm) tie vctrl and the C1 node to vpreset.

The plan's filter was 4.5 kΩ, 80 pF and 4 pF. The ring's gain came out about twice
the plan's, and the strike's phase goes as R2 times Kvco, so R2 was halved and C1
and C2 doubled, which keeps the loop gain, the zero and the C2 pole. The figures
below that depend on the filter (ripple, strike charge into the filter, preset
settling) were measured with the plan's filter and have not been rerun with the
new one; the sign-off benches measure the spur and the strike on the new filter.

We use four legs instead of sixteen. The resistor body holds charge, so a short
pulse moves several times more charge than V·t/R, and four legs already give
76 µA of small-signal gain at 0.9 V (tt). The charge per leg does not depend on
the number of legs, so the gain scales with the leg count.

Ports
-----

========  =========  ====================================================
Port      Direction  Function
========  =========  ====================================================
upb       in         UP, active low, gates of the four PMOS switches
dn        in         DN, active high, gates of the four NMOS switches
preset    in         active high, ties vctrl and the C1 node to vpreset
presetb   in         complement of preset
vpreset   inout      VDD/2 from bias_beta
vctrl     inout      control voltage to ring_vco
vdd       supply
vss       supply
========  =========  ====================================================

With the block instantiated as ``x1``, the drain nodes are ``x1.xvcp.xleg0.pd``
to ``x1.xvcp.xleg3.pd`` and the C1 node is ``x1.xlf.c1``. The gate load is
25 fF on upb and 22 fF on dn at tt, each with a 20 fF wire estimate.

Sizes
-----

=============  ======================  =================================================
Device         Size                    Reason
=============  ======================  =================================================
PMOS switch    W 1.4 µm, L 0.15 µm     2.8 times the NMOS, so that the reset overlap
                                       holds pd near VDD/2 at tt
NMOS switch    W 0.5 µm, L 0.15 µm     small gate and drain load
Leg resistor   10 × 19.7 µm, 0.35 µm   206 kΩ at tt, 20.6 kΩ a strip
R2             8.56 µm, 1.41 µm wide   2.25 kΩ, sets the strike phase with Kvco
C1, C2         88 and 4 MIM units      160 pF and 8 pF, C1/C2 = 20
Preset gates   N 10 µm, P 20 µm        both halves near threshold at VDD/2 at ss
=============  ======================  =================================================

Wire loads are estimates: 1 fF on each pd, 0.3 fF on each strip jumper, 20 fF on
upb and dn, 15 fF on vctrl and 5 fF on the C1 node and on vpreset. The kit's
model gives each 19.7 µm strip 0.75 fF of body capacitance, so a leg carries
about 10 fF with the jumpers.

Gain and offset
---------------

``benches/pump_filter_gain.sp`` drives upb and dn through ``bench_driver`` at
50 MHz with the detector's pulse shape. Both pulses end together, the shorter
lasts 200 ps and the other 200 ps plus the phase error t. The filter starts at
0.6, 0.9 or 1.2 V, and the net charge per cycle is taken from the two filter
capacitors, at the kit's values for the corner, three cycles apart. The
effective current I_eff is the slope of that charge against t, so that the
average pump current is I_eff · t / T_ref. "Small" is the slope over ±20 ps,
"wide" the slope over ±100 ps, and "at the offset" the slope between the two
points around the zero crossing, which is the gain of the locked loop.

The charge is far from linear in t. In the first tens of picoseconds of a pulse
the drain node and the near end of the resistor charge almost at once, and the
reset overlap takes back only part of it. Both slopes are well above
min(v, VDD - v)/R_P, which is 17.5 µA for four legs at 0.9 V.

While both switches are on, each pd sits at the switches' midpoint whatever
vctrl is. Near the window edges every cycle therefore moves charge toward
mid-rail, and the loop must lock with one pulse a few hundred picoseconds
longer than the other. There the local slope is close to the plain
(VDD - v)/R_P of a resistor, about a quarter of the slope near t = 0. The
midpoint also moves with process and temperature, which shifts the offset at
0.9 V from -170 ps (ss) to +223 ps (ff).

Results
-------

All figures are from the schematic. Each deck is ``benches/pump_filter_<name>.sp``.
An offset outside the swept -600 to +600 ps is given as a bound, with the slope
of the two outermost points.

========================================================  ==================  ==================  ==================  ======
Figure                                                    tt                  ss                  ff                  Deck
========================================================  ==================  ==================  ==================  ======
I_eff small, 0.6 / 0.9 / 1.2 V (µA)                       73 / 76 / 74        77 / 73 / 63        54 / 60 / 65        gain
I_eff wide, 0.6 / 0.9 / 1.2 V (µA)                        45 / 45 / 45        47 / 46 / 45        39 / 40 / 41        gain
Static offset, 0.6 V (ps)                                 -172                below -600          +33                 gain
Static offset, 0.9 V (ps)                                 +10                 -170                +223                gain
Static offset, 1.2 V (ps)                                 +287                -21                 above +600          gain
I_eff at the offset, 0.6 V (µA)                           18                  12 (at -600)        56                  gain
I_eff at the offset, 0.9 V (µA)                           71                  29                  25                  gain
I_eff at the offset, 1.2 V (µA)                           15                  73                  16 (at +600)        gain
Ripple fundamental, equal pulses, 0.6 / 0.9 / 1.2 V (mV)  0.34 / 0.05 / 0.45  0.77 / 0.44 / 0.10  0.18 / 0.65 / 1.13  ripple
Ripple fundamental, 300 ps offset, 0.6 / 1.2 V (mV)       0.17 / 0.09         0.32 / 0.45         0.65 / 0.55         ripple
Strike, NMOS drain, vctrl 1.2 V (fC)                      -23.6               -22.2               -24.6               strike
Strike, PMOS drain, vctrl 0.6 V (fC)                      +24.0               +21.1               +26.4               strike
Preset settling to 1 % (µs)                               1.38                1.65                1.13                preset
Preset settling to 1 mV (µs)                              2.18                2.57                1.75                preset
========================================================  ==================  ==================  ==================  ======

The strike is 500 fC with 10 ps rise and 200 ps fall on ``x1.xvcp.xleg3.pd``,
with the switches off. The charge is the change of the filter's charge from
1 ns before to 40 ns after the strike, less the same run without it. The
integral of the struck leg's current at its vctrl end,
``@r.x1.xvcp.xleg3.xr10.x0.rhead[i]`` (positive out of the filter, named in a
``.save`` line), agrees within 0.3 %. The struck node reaches -1.8 V (NMOS drain
hit) and +3.6 V (PMOS drain hit) at tt.

Open points
-----------

The loop gain at the lock point falls to 15 to 18 µA at the window edges (tt),
about a third of the 47 µA that the bandwidth budget assumes there, while it is
71 µA at 0.9 V. More legs would lift the edges but raise the mid-rail gain by
the same factor. The spread of gain and offset with vctrl and corner needs the
loop model's bandwidth and phase margin checked with these figures before the
leg count is frozen.
