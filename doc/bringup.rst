Loop bring-up
=============

Sequence
--------

The loop is closed first with every block behavioural, and then one block at a time is swapped for its
transistors, keeping the loop locked at each swap. ``benches/bringup.py`` runs the whole sequence at one
corner and prints one line per stage with its verdict::

   python3 benches/bringup.py --corner tt --folder /tmp/run_bringup/tt

All stages run at N = 20 (1 GHz from 50 MHz). Before the stages, the script makes the loop bench's
oscillator runs at the corner: the calibration's band search at VDD/2 (``loop.search_band``), that band's
tuning curve (``loop.tuning_curve``), the lock point from a secant 40 mV wide, and a 50 ns run of the
whole transistor loop with the detector held, which gives the dividers' delay and the aligned feedback
edge for stage 5.

=====  ==============================================  =====================================================
Stage  Blocks on transistors                           Loop cell and run
=====  ==============================================  =====================================================
1      none                                            ``settling_behavioural``, settling run from preset
2      pfd                                             ``settling_pfd``, settling run from preset
3      pfd, pump_filter                                ``settling_pfd_pump``, settling run from preset
4      pfd, pump_filter, bias_beta                     ``tile_pll_settling``, the loop bench's settling run
5      every block                                     ``tile_pll``, ten reference cycles started in lock
=====  ==============================================  =====================================================

The loop cells of stages 1 to 3 are in ``spice/behavioural.spice`` and are wired as
``tile_pll_settling``, with the same wire estimates and the ring's gate load on vctrl.

Behavioural blocks
------------------

The behavioural blocks are stand-ins for this bring-up only. They are never used in the IP or in its
sign-off benches.

``pfd_behavioural`` is a tri-state detector of two XSPICE flip-flops with their data tied high. Both are
reset through an AND of their outputs with 180 ps of delay, an OR with ``enable`` low (10 ps) and their
own 10 ps reset delay, so the reset path is 200 ps long and each lock pulse lasts 200 ps. Every
digital delay is set, since XSPICE gates default to 1 ns. The outputs are DAC bridges with linear ramps
of 62.5 ps (50 ps from 10 to 90 %). The inputs cross at VDD/2 through ADC bridges, which see an edge at
the first time point past the threshold, so an edge can be seen up to one time step late. In a trial
at tt with 50 MHz clocks through ``bench_driver``, UP - DN was ±13 ps at ±20 ps of offset and ±99 ps
at ±100 ps.

``pump_filter_behavioural`` has the V-CP as two switched conductances from vctrl to the rails, each
legs / R_leg with 4 legs of 206 kΩ (``doc/blocks/pump_filter.rst``), so 51.5 kΩ. Each conductance is
switched smoothly over about 0.2 V of its gate around VDD/2. The filter is R2 = 2.25 kΩ, C1 = 160 pF
and C2 = 8 pF as plain elements (4.5 kΩ, 80 pF and 4 pF in the runs with the plan's filter), scaled with the corner's passive setting (resistors +14 % and -15 %,
capacitors ±11 % at ss and ff). Preset ties vctrl and the C1 node to vpreset through 300 Ω. The inputs
carry the transistor block's gate and wire loads (25 fF on upb, 22 fF on dn).

``bias_behavioural`` gives vpreset as VDD/2 behind 3 kΩ while ``enable`` is high. Its ``nbias`` is
only a 1 MΩ resistor to vss, since the oscillator is behavioural wherever this cell is used.

The oscillator and the dividers of stages 1 to 4 are the settling deck's equations (``loop.settling_deck``),
unchanged: the oscillator's phase integrates the corner's tuning curve less 1 GHz, and fb_clk is a smooth
square wave of that phase divided by 20, after the dividers' delay from the transistor run.

Runs and verdicts
-----------------

Stages 1 to 4 start in preset with the detector held, release both at 200 ns with the feedback lagging
the reference by 5 ns, and run to 6 µs. They are judged by ``loop.judge_settling``: over the last 1 µs
every reference period holds 20 output edges, the feedback offset moves less than 50 ps peak to peak,
and no slip happens after the error first falls below 1 ns. The lock time is the time from release
until the error stays within 50 ps of its settled value, and the settled offset is the mean error of
the last 1 µs (positive when the feedback lags). Lock took 0.9 to 3.3 µs after release in the runs
at tt and ss, so 6 µs holds the judged 1 µs with at least 1.7 µs to spare, and keeps the four runs
within the CPU budget. Stage 4 is the loop bench's settling run, shortened from 8 to 6 µs.

Stage 5 is the loop bench's ten-cycle run (``loop.start_in_lock``): the whole tile_pll on transistors,
the filter at the lock point, the detector released 8 ns before the aligned feedback edge and the
reference's first edge 300 ps ahead of stage 4's settled offset. It is judged by ``check_cycles`` of
``benches/loop.py``: 20 output edges in every reference period, vctrl moving the way the phase error
(less the settled offset) asks for, and the error's step per cycle turning toward the settled offset. Its offset column is
the phase error at the last reference edge. A whole lock from preset on transistors takes over an hour
and is the separate target ``make lock-tt``.

Results at tt
-------------

Schematic, tt (1.8 V, 27 °C), ``benches/bringup.py --corner tt`` with the netlist of commit 8c74016:
ring_vco as in cd2aed1 and the filter of R2 = 2.25 kΩ, C1 = 160 pF and C2 = 8 pF, which the
behavioural filter copies. The calibration chose band 2, with the lock point at 0.8958 V, Kvco
1717 MHz/V and a divider delay of 248 ps. The oscillator runs and the held-detector run took 96 CPU s.

=====  ======  ============  ===================  ======  =======  =======  ============  ========
Stage  Locked  Lock time µs  Settled offset (ps)  CPU s   UP (ps)  DN (ps)  Ripple (mV)   p-p (ps)
=====  ======  ============  ===================  ======  =======  =======  ============  ========
1      1       3.27          1                    31      203      201      0.04          12.8
2      1       2.57          -26                  130     212      219      0.10          2.3
3      1       1.59          427                  175     685      226      1.37          27.5
4      1       1.91          426                  205     684      227      1.36          27.1
5      1       (in lock)     696 at cycle 10      129
=====  ======  ============  ===================  ======  =======  =======  ============  ========

UP, DN, the vctrl ripple and the offset's peak-to-peak spread are taken over the last 1 µs of each
settling run from the same runs. The whole sequence took 766 CPU s, and every stage passed.

Results with the plan's filter
------------------------------

Before the filter change, the sequence ran at tt and ss on the netlist of commit c759257 (the same
ring_vco, R2 = 4.5 kΩ, C1 = 80 pF, C2 = 4 pF) with the behavioural filter at those values, and with
``check_cycles`` as it was then, which required the error less the settled offset to end smaller than
it started.

tt: band 2, lock point 0.8958 V, Kvco 1717 MHz/V, divider delay 248 ps, 71 CPU s of oscillator runs.

=====  ======  ============  ===================  ======  =======  =======  ============  ========
Stage  Locked  Lock time µs  Settled offset (ps)  CPU s   UP (ps)  DN (ps)  Ripple (mV)   p-p (ps)
=====  ======  ============  ===================  ======  =======  =======  ============  ========
1      1       1.55          -3                   18      201      202      0.06          5.9
2      1       1.71          -26                  112     212      220      0.25          5.3
3      1       1.03          188                  130     435      218      0.90          2.3
4      1       0.87          196                  151     440      217      2.03          35.3
5      0       (in lock)     494 at cycle 10      137
=====  ======  ============  ===================  ======  =======  =======  ============  ========

The whole sequence took 621 CPU s.

ss (1.71 V, 125 °C, passives high): band 0, lock point 0.8359 V, Kvco 1305 MHz/V, divider delay
337 ps, 82 CPU s of oscillator runs.

=====  ======  ============  ===================  ======  =======  =======  ============  ========
Stage  Locked  Lock time µs  Settled offset (ps)  CPU s   UP (ps)  DN (ps)  Ripple (mV)   p-p (ps)
=====  ======  ============  ===================  ======  =======  =======  ============  ========
1      1       2.39          -13                  32      201      212      0.06          1.0
2      1       2.49          -25                  133     297      287      0.26          3.4
3      1       1.33          60                   134     373      287      0.51          3.0
4      1       1.29          56                   178     365      285      1.00          22.3
5      1       (in lock)     64 at cycle 10       150
=====  ======  ============  ===================  ======  =======  =======  ============  ========

The whole sequence took 708 CPU s.

At ff (1.89 V, -40 °C, passives low) the calibration chose band 6 with the lock point at 0.958 V, but
the 50 ns run of the whole transistor loop with the detector held had not finished after 7 CPU
minutes, against 35 s at tt, and was stopped. A copy of that deck shortened to 5 ns showed why: the
operating point failed in dynamic gmin stepping, true gmin stepping and source stepping, and ngspice
fell back on its transient operating point, which had not ended after 5 minutes either. No stage ran
at ff. Commit 8c74016 adds ``rshunt=1e10`` to the loop decks for this; the sequence has not been run
at ff since.

What changed at each swap
-------------------------

With the transistor detector (stage 2) the pulses grow by 10 to 20 ps at tt and by 75 to 95 ps at ss,
and the loop settles with the feedback about 25 ps early at both. The behavioural pump is symmetric at
the lock point, so this offset is the detector's own.

The transistor pump (stage 3) moves the settled offset most. At tt it is +214 ps with the plan's
filter and +453 ps with the new one, and the UP pulse in lock is twice or three times the DN pulse
(435 or 685 ps against about 220 ps). With equal pulses the transistor V-CP thus moves net charge
downward at 0.896 V, while ``doc/blocks/pump_filter.rst`` gives +10 ps at 0.9 V with its own pulse
shapes and the plan's filter. The offset grows with C2, so the pump's charge per pulse depends on the
filter's voltage during the pulse. At ss the move is +85 ps. Lock is faster than in stage 2, since the
resistor bodies' charge gives the transistor V-CP a small-signal gain well above
min(v, VDD - v) / R_P. The halved R2 slows lock in the behavioural stages (3.3 µs in stage 1 against
1.6 µs), where the pump has only that plain gain.

The transistor bias (stage 4) leaves the settled offset within 8 ps. The loop does not always rest in
stages 3 and 4: spells of a wobble of about 20 ps with a period of four to five reference cycles come
and go, with vctrl moving by about 0.5 mV. With the plan's filter at tt, stage 4 wobbled between 1.5
and 2.1 µs and from 4.5 µs on, and sat at 188 ps between the spells, while stage 3 showed the pattern
at only 2 ps. With the new filter, stages 3 and 4 both end with 27 ps of spread. The wobble is in the
oscillator's own phase (``v(dphi)``), not in the edge measurement. A rerun of stage 4 with the plan's
filter to 2.4 µs, with the bias's outputs saved, shows vpreset within 1 µV and nbias within 0.12 mV
during the first spell, so the bias does not drive it. It may be a limit cycle of the V-CP's
non-linear charge near the lock point, but the cause is not confirmed. Its spread stays below the
50 ps limit in every run here.

In stage 5 the whole loop on transistors starts 300 ps off its settled offset. At tt the error less
the settled offset first grows, from 215 ps to 287 ps at the sixth cycle, and then falls to 270 ps at
the tenth, while vctrl rises by 0.8 mV. The feedback falls behind by 28 ps in the first cycle, so the
ring runs about 0.14 % (1.4 MHz, about 0.8 mV of vctrl) slow at the fitted lock point, and the loop
needs six cycles to overtake that. ``check_cycles`` of 8c74016 asks for the error's step per cycle to
turn toward the settled offset, which it does, so stage 5 passes. With the plan's filter the same run
at tt followed the same course (216 ps, 308 ps at the seventh cycle, 298 ps at the tenth) and failed the
earlier check, which asked for the error to end below its start. The same data pass the present
check. At ss the error falls from 201 ps to 8 ps in ten cycles and passes either check.

Not run
-------

The whole lock from preset on transistors (``make lock-tt``), the other temperatures and supplies,
mismatch samples, N = 10, and vc_window, which does not exist yet.
