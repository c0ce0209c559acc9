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

``pfd_behavioural`` is a tri-state detector of two XSPICE flip-flops with their data tied high. An AND
of both outputs, through 180 ps of gate delay, an OR with ``enable`` low and the flip-flops' own 10 ps
reset delay, resets both, so the reset path is 200 ps long and each lock pulse lasts 200 ps. Every
digital delay is set, since XSPICE gates default to 1 ns. The outputs are DAC bridges with linear ramps
of 62.5 ps (50 ps from 10 to 90 %). The inputs cross at VDD/2 through ADC bridges, which see an edge at
the first time point past the threshold, so an edge can be seen up to one time step late. In a bench
run with 50 MHz clocks the UP - DN difference was ±13 ps at ±20 ps of offset and ±99 ps at ±100 ps.

``pump_filter_behavioural`` has the V-CP as two switched conductances from vctrl to the rails, each
legs / R_leg with 4 legs of 206 kΩ (``doc/blocks/pump_filter.rst``), so 51.5 kΩ. Each conductance is
switched smoothly over about 0.2 V of its gate around VDD/2. The filter is R2 = 4.5 kΩ, C1 = 80 pF and
C2 = 4 pF as plain elements, scaled with the corner's passive setting (resistors +14 % and -15 %,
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
the last 1 µs (positive when the feedback lags). The loop bench's 8 µs settling run at tt held its
offset from about 2.7 µs after release, so 6 µs leaves the judged 1 µs and about 2 µs to spare, and
keeps four runs within the CPU budget. Stage 4 is the loop bench's settling run, shortened to 6 µs.

Stage 5 is the loop bench's ten-cycle run (``loop.start_in_lock``): the whole tile_pll on transistors,
the filter at the lock point, the detector released 8 ns before the aligned feedback edge and the
reference's first edge 300 ps ahead of stage 4's settled offset. It is judged by ``check_cycles`` of
``benches/loop.py``: 20 output edges in every reference period, a phase error less the settled offset
that ends smaller than it started, and vctrl moving the way that error asks for. Its offset column is
the phase error at the last reference edge. A whole lock from preset on transistors takes over an hour
and is the separate target ``make lock-tt``.

Results at tt
-------------

Schematic, tt (1.8 V, 27 °C), ``benches/bringup.py --corner tt``, with ring_vco as committed in
c759257 (netlist copied before the run). The calibration chose band 2, with the lock point at
0.8958 V, Kvco 1717 MHz/V and a divider delay of 248 ps. The oscillator runs and the held-detector run
took 71 CPU s.

=====  ======  ============  ===================  ======
Stage  Locked  Lock time µs  Settled offset (ps)  CPU s
=====  ======  ============  ===================  ======
1      1       1.55          -3                   18
2      1       1.71          -26                  112
3      1       1.03          188                  130
4      1       0.87          196                  151
5      0       (in lock)     494 at cycle 10      137
=====  ======  ============  ===================  ======

The whole sequence took 621 CPU s.

The lock pulses and the control voltage over the last 1 µs of each settling run, from the same runs:

=====  ========  ========  ==================  ===================
Stage  UP (ps)   DN (ps)   vctrl ripple (mV)   Offset p-p (ps)
=====  ========  ========  ==================  ===================
1      201       202       0.06                5.9
2      212       220       0.25                5.3
3      435       218       0.90                2.3
4      440       217       2.03                35.3
=====  ========  ========  ==================  ===================

What changed at each swap
-------------------------

With the transistor detector (stage 2) the pulses grow by 10 to 20 ps and DN is 8 ps wider than UP,
so the loop settles with the feedback 26 ps early, and lock takes 0.16 µs longer. The behavioural pump
is symmetric at 0.896 V, so this offset is the detector's own.

The transistor pump (stage 3) moves the settled offset by +214 ps. In lock the UP pulse is twice the DN
pulse (435 against 218 ps), so with equal pulses the transistor V-CP moves net charge downward at this
vctrl. ``doc/blocks/pump_filter.rst`` gives +10 ps at 0.9 V with its own pulse shapes, so the pump with
the detector's real pulses differs by about 200 ps from its block bench. Lock is faster (1.03 µs),
since the resistor bodies' charge gives the transistor V-CP a small-signal gain well above
min(v, VDD - v) / R_P.

The transistor bias (stage 4) leaves the offset within 8 ps and locks a little faster, but the loop
no longer rests. The offset wobbles by about 20 ps with a period of four to five reference cycles and
vctrl by about 0.5 mV, so its peak-to-peak spread over the last 1 µs is 35 ps against the 50 ps limit.
In stage 3 the same pattern is 2 ps and dies away.

Stage 5 fails the ten-cycle check. The phase error less the settled offset starts at 216 ps, grows to
308 ps at the seventh cycle while vctrl rises, and ends at 298 ps. The feedback falls behind by 32 ps
in the first cycle, which is the ring running 0.16 % (1.6 MHz) slow at the fitted lock point, about
1 mV of vctrl. The loop turns the error after seven cycles, so the verdict says more about the lock
point's accuracy than about the loop: ten cycles with a 300 ps start error cannot absorb a 0.1 %
error of the fitted oscillator.

Other corners
-------------

Not run yet.

Not run
-------

The whole lock from preset on transistors (``make lock-tt``), the other temperatures and supplies,
mismatch samples, N = 10, and vc_window, which does not exist yet.
