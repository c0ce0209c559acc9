Sign-off benches
================

signoff runs four command benches of ``signoff/tile_pll.toml`` at every corner: ``vco``, ``pump``,
``loop`` and ``strike``. Each is a Python script under ``benches/`` that writes its own ngspice decks from
signoff's header (models, temperature, supply) and the netlist of the cells it lists, runs them one after
another in its own folder, measures the waveforms with ``tilepll.measure`` and prints its figures as
``name = number`` lines. Every figure line names the run that made it. All cells are the xschem
schematics with junction areas and estimated wire loads; the levels above them are
``spice/tile_pll.spice``. Clocks and controls come through drivers of kit transistors
(``spice/bench_parts.spice``) powered from their own supply, so the IP's power excludes them.

Every bench prints ``cpu_s`` (CPU seconds of its ngspice processes, model loading included) and
``cpu_s_per_ns``. ``make check`` adds ``cpu_s`` over every bench point and prints the total.

Oscillator runs
---------------

The oscillator's frequency is measured in one ngspice run for many points. bias_beta feeds ``nbias``,
ring_vco drives div2_tspc and clock_buffer, and the buffer drives the 0.5 pF tile load. vctrl is a DC
source. The band and vctrl sources are changed with ``alter`` between points, and each point starts from
its operating point with one ring stage pulled low, so the ring starts at once with its bias settled.
The frequency comes from the rising edges of ``ring_out`` after the first 2 ns. A point's run grows with
its band code, and a point with fewer than four edges runs again three times as long.

vco
---

The 16 bands at VDD/3, VDD/2 and 2VDD/3 give ``f_lowest_mhz`` (slowest band at VDD/3),
``f_highest_mhz`` (fastest band at 2VDD/3), ``overlap_min_pct``, the largest band step, the smallest
fine range, ``fine_half_min`` (the smaller of f(2VDD/3)/f(VDD/2) and f(VDD/2)/f(VDD/3) over all bands)
and each band's frequency at VDD/2. A second run sets band 0 and vctrl = VDD, the ring's highest
frequency, and counts ring edges between fb_clk edges for M = 5 and M = 10. ``divider_ok`` is 1 only
when every count is exactly 2M. The bench also runs at the two crossings that the corners leave out:
ff at 125 C and 1.71 V, and ss at -40 C.

pump
----

The bench first finds the band that calibration would choose (below) and the lock point vctrl for
1 GHz, with Kvco from two runs 50 mV either side of it. The detector, pump, filter and bias then run in
open loop: ref_clk and fb_clk are 50 MHz clocks through pad-like drivers, fb_clk delayed by a set amount,
and ring_vco hangs on vctrl as its load, stopped so that its 1 GHz kick-back does not set the time step.
The net charge per reference cycle is C1 dV1 + C2 dV2 at equal phases of the cycle. A fit over -100, 0
and +100 ps of delay, then a second over 30 ps either side of its zero, gives ``static_offset_ps``, the
delay at which no net charge flows. At that delay the control ripple over six reference periods gives
``spur_dbc`` with the measured Kvco (narrowband FM, after the mean and the drift are removed). The
mismatch row runs the same bench for eight fixed samples.

loop
----

Calibration's band choice is a binary search at VDD/2 for the slowest band still at or above 1 GHz,
followed by one comparison with its slower neighbour, keeping the nearer of the two. The band's tuning
curve (vctrl from 0.2 V to VDD - 0.2 V in 0.1 V steps) and a secant 40 mV wide around 1 GHz give the
lock point. A short transistor run with the detector held gives the feedback edges and the dividers'
delay.

The settling run has the detector, pump, filter and bias on transistors and the oscillator and dividers
as equations fitted at the corner: the oscillator's phase offset from an ideal 1 GHz clock integrates
f(vctrl) - 1 GHz from the tuning curve, and fb_clk is a smooth square wave of that phase divided by 20,
delayed by the fitted divider delay, behind 1 kohm and 10 fF. It starts in preset (vctrl at VDD/2 from
the bias ladder, detector held) and releases preset at 200 ns with the feedback lagging the reference by
5 ns, then runs to 8 us. It is locked when, over the last 1 us, every reference period holds exactly
20 output edges, the feedback offset moves less than 50 ps peak to peak, and no slip happened after the
phase error first fell below 1 ns. Output edges are counted between instants half an output period away
from the aligned edges, so a phase wobble under pi never changes a count. ``lock_time_us`` is the time
from release until the phase error stays within 50 ps of its settled value.

The ten-cycle run is the whole loop on transistors, started in lock: the filter at the lock point, the
detector released 8 ns before a feedback edge, and the reference's first edge 300 ps ahead of the
settled offset of the settling run. Every reference period must hold exactly 20 output edges, vctrl
must move the way the phase error (less the settled offset) asks for, and the error's step per cycle
must turn toward the settled offset. The last condition, rather than a smaller error after ten cycles,
allows for the small frequency error that the tuning fit leaves at the start (about 0.2 % at tt), which
the loop needs more than ten cycles to remove.
``power_mw`` is the IP's supply power over the last five reference periods of this run. ``locked`` is 1
when both runs pass.

strike
------

The bench strikes one pump leg's drain in the loop on transistors, locked at 1 GHz with N = 20. It
runs two cases, the worst lock point for each polarity:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Lock point
     - Strike
   * - ``nmos``
     - the slowest band whose f(2VDD/3) still reaches 1 GHz, so vctrl sits just below the upper
       window edge
     - charge drawn out of pd of leg 3 toward vss (NMOS drain junction)
   * - ``pmos``
     - the fastest band whose f(VDD/3) is at most 1 GHz, so vctrl sits just above the lower edge
     - charge driven into pd of leg 3 from the n-well at vdd (PMOS drain junction)

The strike is a double exponential of 500 fC with 10 ps rise and 200 ps fall, placed at mid reference
period, where the detector's pulses are over and the switches are off.

Lock point and start
~~~~~~~~~~~~~~~~~~~~

The 16 bands are run at VDD/3 and 2VDD/3 to choose the band. A straight line between the band's two
frequencies gives a first vctrl for 1 GHz, and two secants 40 mV wide on oscillator runs refine it
and give Kvco. The loop itself runs a fraction of a percent away from the oscillator runs (at tt,
-260 ppm at the upper point and -3700 ppm at the lower one), so a 50 ns run of the whole loop with
the detector held measures its own output frequency, and vctrl is moved by that error over Kvco. The
same run gives the first feedback edge after 22 ns, which the start is aligned to, and the delay of
the reference's driver. The output's rising edges alternate between two periods a few picoseconds
apart with div2_tspc's state, so the frequency is taken over whole pairs of periods. The pump's
offset runs (``pump.static_offset``) then give the static offset at the corrected vctrl.

The struck run starts with both filter capacitors at the corrected vctrl and the detector held. The
detector is released 8 ns before the aligned feedback edge, and the reference's first edge is placed
so that the detector sees the feedback lag it by the static offset.

Quiet window, strike and end of the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output phase displacement is measured against an ideal clock at 20 times the reference, whose
phase is fitted over the five reference periods before the strike (see the measurement notes). The
run is judged while it runs. From the eighth reference period after the aligned edge, ngspice pauses
a quarter period after each feedback edge and the output so far is checked. The window is quiet when
the means of its five periods lie within 0.05 rad of each other and their drift, carried ten periods
on, stays under 0.05 rad. The strike is then written into its source for the next mid period. A loop
that is not quiet by the 30th period gets no strike, and the case fails. After the strike the run is
checked every two periods and stops at the first check after the phase has fallen below half its
peak, or when a pulse is lost or added. A run that has not recovered 50 periods (1 µs) after the
strike fails, since a time-out is never a pass. The whole run is measured again after it ends, and
the drift before the strike, carried to the actual peak, must also stay under 0.05 rad.

Figures
~~~~~~~

Each case's figures carry its name (``nmos`` or ``pmos``) in place of ``KIND``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``KIND_band``, ``KIND_lock_vctrl``
     - band and corrected vctrl of the case's lock point
   * - ``KIND_probe_error_ppm``
     - the loop's frequency error at the oscillator runs' lock point, with the detector held
   * - ``KIND_static_offset_ps``
     - the pump's static offset at that point, where the run starts
   * - ``KIND_settled_periods``
     - reference periods from the aligned edge to the strike
   * - ``KIND_fit_ripple_rad``, ``KIND_fit_wander_rad``, ``KIND_fit_drift_rad``
     - over the fit window, the peak-to-peak displacement of single edges and of the reference-period
       means, and the means' drift per reference period
   * - ``KIND_drift_at_peak_rad``
     - that drift carried from the window's centre to the peak
   * - ``KIND_strike_charge_fc``
     - charge the strike source delivered (it must be within 2 % of 500 fC)
   * - ``KIND_leg_charge_fc``
     - charge into the filter through the last strip of the struck leg's resistor, over 8 ns from
       the strike
   * - ``KIND_error_pulses``
     - missing plus extra output pulses against the ideal clock, from the fit window to the end
   * - ``KIND_peak_phase_rad``, ``KIND_peak_after_strike_ns``, ``KIND_half_peak_after_strike_ns``
     - size of the peak displacement, and when it came and when it had fallen to half
   * - ``pump_error_pulses``, ``pump_peak_phase_rad``
     - the worse of the two cases, printed only when both cases give a peak

A case without a peak is listed with its reason, the bench prints no worst figure and exits non-zero.

Results and CPU time
~~~~~~~~~~~~~~~~~~~~

The figures below come from one ``signoff sim signoff/tile_pll.toml strike`` run at each corner, on
the transistor schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 15 15

   * - Corner
     - NMOS-drain case (upper edge)
     - PMOS-drain case (lower edge)
     - Worst, first loop
     - CPU minutes
   * - tt
     - band 7, 1.173 V. Not quiet by the 30th period (wander 0.38 rad, drift -0.096 rad a period),
       no strike
     - band 0, 0.770 V. 0.437 rad after 21 periods of settling, peak 52 ns and half 133 ns after
       the strike, 22.1 fC through the leg
     - none, 0.48
     - 26.7
   * - ss
     - band 3, 1.072 V. Not quiet by the 30th period (wander 0.14 rad, drift -0.034 rad a period),
       no strike
     - band 0, 0.837 V. 0.319 rad after 17 periods, peak 53 ns and half 141 ns after the strike,
       18.3 fC
     - none, 0.30
     - 26.5
   * - ff
     - band 14, 1.228 V. 0.411 rad after 9 periods, peak 129 ns and half 612 ns after the strike,
       25.0 fC out of the filter
     - band 0, 0.689 V. 0.431 rad after 17 periods, peak 32 ns and half 93 ns after the strike,
       25.6 fC
     - 0.431, 0.52
     - 31.2

No case lost or added a pulse, and every strike source delivered 497 to 504 fC. The drift carried to
the peak was at most 0.044 rad (ff, NMOS-drain case), so each peak is good to that much.

The first loop's figures came from runs that were not in lock. At tt the loop with the detector held
runs 3700 ppm slow at the oscillator runs' lock point in band 0, and the first bench's clean run
pulled in a feedback error from -84 ps to +640 ps over its 20 cycles, with the strike at about
250 ps. Run again that way, the PMOS-drain case at tt gives 0.48 rad, against 0.437 rad from the
settled start. The other corners' first figures were not run again. The NMOS-drain case at ff shows
the slow tail near the upper edge: its phase took 612 ns to fall to half, which the first bench's
330 ns after the strike would not have covered.

The NMOS-drain cases at tt and ss fail because the pump's gain near the upper edge is 11 to 12 µA,
the pump's offset search misses its zero at tt (1.42 ns against about 1.0 ns), and ring_vco's
frequency drifts for microseconds after its start (see the design failures). Until they are fixed
the two strike rows stand in ``signoff/pending``.

Each corner takes 26 to 31 CPU minutes against an aim of about 18. At tt they are spent as follows.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part
     - CPU seconds (tt)
   * - band runs, 16 bands at VDD/3 and 2VDD/3
     - 142
   * - lock points and loop runs with the detector held, both cases
     - about 120
   * - the pump's offset runs, both cases
     - about 370
   * - struck runs (NMOS-drain to its 30-period limit, PMOS-drain to half its peak)
     - 499 and 469

About half of the whole is the settling before the strike (17 to 21 periods in the cases that are
struck, and the full 30 in those that are not), which follows the ring's start-up drift. Each in-run
check is a Python process that reads the output so far, about 1 CPU second, which comes to 40 to 50 s
a corner and is counted in the struck runs.
