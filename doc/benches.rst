Sign-off benches
================

signoff runs five command benches of ``signoff/tile_pll.toml`` at every corner: ``vco``, ``pump``,
``model``, ``loop`` and ``strike``. Each is a Python script under ``benches/`` that writes its own ngspice decks from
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

The bench first finds three lock points for 1 GHz: the band that calibration would choose (a binary
search at VDD/2 and one comparison with its slower neighbour, keeping the nearer), the slowest band whose
f(2VDD/3) still reaches 1 GHz (lock point near the upper window edge) and the fastest band whose f(VDD/3)
is at most 1 GHz (near the lower edge), the last two as the strike bench chooses them. The three searches
advance together, one oscillator run for each round. A parabola through each band's frequencies at VDD/3,
VDD/2 and 2VDD/3 estimates its lock point, and the secant of two runs 25 mV either side of it gives the
lock vctrl and Kvco.

The detector, pump, filter and bias then run in open loop. In the charge runs ref_clk and fb_clk come
through pad-like drivers as one pair of edges every 15 ns, fb_clk offset by a delay that changes from pair
to pair, and the detector is released 2 ns before the first pair. The pulses, the pump's late drives and
the drains' return to vctrl end well inside 15 ns, and the filter holds vctrl within a millivolt, so the
pairs do not disturb each other. The net charge of each pair is the integral of the ten legs' currents
into vctrl, read at the last strip of each leg. ring_vco's vctrl input is a 10 fF gate capacitance there.

At vctrl = VDD/3, VDD/2 and 2VDD/3 a sweep of five delays over -1.5 to +1.5 ns brackets the static
offset, three delays 30 ps apart give it from a parabola (again about the new estimate while it lies
outside them), and four delays at -20, -5, +5 and +20 ps about it give ``gain_*_lag_ua`` and
``gain_*_lead_ua`` (a later feedback edge lengthens UP) and the dead-zone check. ``dead_zone_ok`` is 1
when every 5 ps step moves charge of its own sign, at least half of what the 20 ps gain on its side
predicts. ``gain_ratio_min`` and ``gain_ratio_max`` take the four window-edge gains over the mean of the
two at VDD/2. ``switch_gap_ps`` is the least time, over both halves of the legs, from the end of a leg's
early pulse to the start of its late one, each where its gate is 0.3 V from the switch's off rail.

At each lock point a ripple run at the real 50 MHz period starts at the offset that a parabola through the
three offsets above gives for its vctrl. Its net charge per period over the local gain corrects the
offset, and a correction of more than 10 ps runs the ripple again there; the offset then comes from the
secant of the two runs. Each run settles for one period and measures two. ``static_offset_ps`` and
``spur_dbc`` (narrowband FM with the measured Kvco, after the mean and the drift are removed) are printed
for each lock point. Two lock points in one band share their runs. The mismatch row runs the whole bench
for eight fixed samples.

Close and gain points run with Gear, reltol 1e-4 and trtol 1, which resolve the 0.15 fC of a 5 ps step;
the sweep only has to bracket the zero and runs at reltol 1e-4.

==========  ====================  =========================================
Corner      CPU minutes (pump)    Run
==========  ====================  =========================================
tt          11.5                  ``signoff sim`` at tt, no samples
ss          10.2                  ``signoff sim`` at ss, no samples
ff          11.5                  ``signoff sim`` at ff, no samples
==========  ====================  =========================================

They were measured on a shared machine while other simulations ran. A run at tt took 7 oscillator decks,
11 charge decks and 5 ripple decks.

loop
----

Calibration's band choice is a binary search at VDD/2 for the slowest band still at or above 1 GHz,
followed by one comparison with its slower neighbour, keeping the nearer of the two. The band's tuning
curve (vctrl from 0.2 V to VDD - 0.2 V in 0.1 V steps) and a secant 40 mV wide around 1 GHz give the
lock point. A short transistor run with the detector held gives the feedback edges and the dividers'
delay.

The settling run has the detector, pump, filter, bias and vc_window on transistors, the oscillator and
dividers as equations fitted at the corner, and pll_ctrl's RTL acting through ngspice's ``d_cosim``. The
oscillator's phase offset from an ideal 1 GHz clock integrates f(vctrl) - 1 GHz from the tuning curve,
and fb_clk is a smooth square wave of that phase divided by 20, delayed by the fitted divider delay,
behind 1 kohm and 10 fF. pll_ctrl is reset at the start and is given M = 10 and the band override (0x80
plus the calibrated band) through its register port, so it skips the search. Its sequencer turns on the
bias, holds preset for 48 reference cycles and releases the detector at 1.046 us. The divider's phase is
set from a first run up to the release so that the feedback lags the first reference edge after it by
about 5 ns, and the second run lasts until 5 us after the release (6.1 us in all). The notes *pll_ctrl
in the loop bench* describe the wrapper, the bridges and this sequence.

The run is locked when, over the last 1 us, every reference period holds exactly 20 output edges, the
feedback offset moves less than 50 ps peak to peak, and no slip happened after the phase error first fell
below 1 ns, and when pll_ctrl's own ``locked`` rose after the release and stayed high, ``lock_lost`` and
``cal_fail`` never rose, and the band and M it drives are those written. Output edges are counted between
instants half an output period away from the aligned edges, so a phase wobble under pi never changes a
count. ``lock_time_us`` is the time from the release until the phase error stays within 50 ps of its
settled value, and ``locked_rise_us`` the time from the release until pll_ctrl's ``locked`` rose.

The ten-cycle run is the whole loop on transistors, started in lock: the filter at the lock point, the
detector released 8 ns before a feedback edge, and the reference's first edge 300 ps ahead of the
settled offset of the settling run. Every reference period must hold exactly 20 output edges, vctrl
must move the way the phase error (less the settled offset) asks for, and the error's step per cycle
must turn toward the settled offset. The last condition, rather than a smaller error after ten cycles,
allows for the small frequency error that the tuning fit leaves at the start (about 0.2 % at tt), which
the loop needs more than ten cycles to remove.
``power_mw`` is the IP's supply power over the last five reference periods of this run, vc_window
included. ``locked`` is 1 when both runs pass, pll_ctrl's verdict included.

The bench then compares the loop model with the transistors. The whole loop on transistors starts in
lock as in the ten-cycle run, at the settled offset, and after two reference periods the reference's
edges move 2 ns later through the same driver (a PWL source). The run goes on for 0.6 us after the
step. The model is fitted from this bench's own runs: the band's tuning curve and the secant points
within 0.35 V of the lock point, the divider delay and fb_clk width of the run with the detector held,
the filter's impedance, and a pump table 60 mV either side of the lock point (13 errors from -2.5 to
+1 ns). It starts half a period before the moved edge from the transistors' vctrl, C1 voltage
and next feedback edge, and is given the transistors' own reference edges. ``model_error_pct`` is
100 max |e_model - e_transistor| / 2 ns over the reference edges of the 0.6 us, with e the detector's
phase error (nearest fb_clk edge less the ref_clk edge) of each cycle.

model
-----

The bench fits the loop model (``doc/model.rst``) to block runs at its corner and five temperatures,
through signoff's header and netlist, and runs it. The block runs are the ring at -40, 0, 27, 85 and
125 C, the filter's AC impedance, the pump table from the detector, pump, filter and bias at VDD/3, VDD/2
and 2VDD/3, and the dividers' delay. At the corner's own temperature the ring runs in all 16 bands at
VDD/2 and over vctrl in the bands that the calibration picks for every target. At the other four it runs
only around the bands picked for N = 10 and 20, whose rows the bench prints, and the other bands follow
the drift of their nearest measured band. It prints the fitted filter, reset width and divider delay, then
for N = 10 and 20 one ``bw_n10_mhz`` / ``pm_n10_deg`` (or ``_n20_``) pair for every lock point the loop
can hold, each after a note line that names the point: band, how it was picked, frequency, temperature,
vctrl, Kvco, static offset and pump gain. Points outside the comparator window are listed as not held.
A time-domain 10 ps phase step at three points for each N (the search's own point at the corner's
temperature and the lowest and highest bandwidth at the target) gives ``step_bw_n10_mhz`` and
``step_agreement_n10_pct``, the step response's bandwidth against the small-signal one.

The bench then writes the fitted parameters to ``model_parameters.json`` in its folder, builds pll_ctrl
once for Icarus and runs the settling and ramp tests of ``tb/pll_ctrl_loop_runs.py`` around the model in
one simulation (``doc/model.rst`` describes both). A note line gives every change of M with its settle
time, and ``settle_worst_us`` is the worst of the 65. Each start of the ramp gets two note lines (how it
was set up, then the band, drift steps, vctrl range and least margin to a comparator trip) and its own
``ramp_slips``, ``ramp_lock_losses`` and ``ramp_peak_error_ns``. When a change does not settle within
30 µs, or a ramp start is not reached, the bench says why in a note and leaves out the figures that
depend on it, so their rows fail as not measured while the others keep their values. A run that crashes
or leaves a missing or garbled record makes the bench exit with an error.

The bench prints ``fit_cpu_s`` (the ngspice runs of the fits), ``closed_loop_cpu_s`` (the Icarus build
and both cocotb tests) and ``cpu_s``, the whole bench with its own Python, so ``make check`` counts the
closed-loop runs in its total. ``cpu_s_per_ns`` stays that of ngspice.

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

logic
-----

The logic bench runs once, at no corner, because pll_ctrl is RTL. ``benches/logic.py`` first compiles the
Icarus reset test ``tb/reset_tb.sv`` with every file under ``rtl/`` and runs it. The testbench drives
``rst_n`` low from time zero, releases it, and takes the sequencer through start-up, lock, a write of M,
a disable and enable, and a stopped fb_clk that ends in ``cal_fail``, reading every register address in
turn. Its fb_clk runs at a rate set by the band while preset is high and follows ref_clk otherwise, so
the search makes real decisions and the detector locks. Half a nanosecond after each clock edge it
checks every output bit for X and Z. ``reset_unknown_outputs`` is the number of output ports that were
ever unknown. The testbench also counts the sequencer states it did not reach, and the bench fails when
that count is not 0, since the test would then have checked too little.

The bench then builds pll_ctrl for Icarus with cocotb's runner and runs the cases of
``tb/pll_ctrl_cases.py`` in one simulation, each around the loop model with the parameters of
``tests/cases/model_tt.json``. The harness (``tilepll/harness.py``) drives ref_clk, reads pll_ctrl's
outputs just after each rising edge, steps the model by one reference period with them as its controls,
and plays the period's fb_clk edges, UP and DN pulses and comparator decisions back into the RTL with
1 ps resolution. Register writes and reads take two cycles and one cycle. Each case saves its named
checks. ``failures`` is the number of failed checks, plus one for each case that did not finish. The
bench exits with an error when a simulation cannot run, a result file is missing, or the cases that ran
differ from those the file declares.

=========================  ====================================================================
Case                       Checks
=========================  ==================================================================================
startup                    outputs in reset; busy during the search; bias, settling wait and search in that
                           order; the band kept is the nearest measured; lock within 1000 cycles; output
                           within 0.1 % of 1 GHz; the status, band, M and enable registers
search_each_n              a write of each M from 5 to 10 locks within 1000 cycles with the nearest band and
                           the output within 0.1 % of 100 M MHz; ``lock_lost`` stays 0 (R9); a second visit to
                           M = 5 and 10 starts from the kept band (at most two windows in preset)
write_m                    writes of 4, 11, 0x15 and 0xFF to M are refused and leave the loop locked; a write
                           of the same M searches and locks again with ``lock_lost`` at 0
search_fails_slow          ring scaled by 0.5 at M = 10: ``cal_fail`` within 400 cycles, ``locked`` always 0,
                           preset held afterwards, status reads ``cal_fail`` only
search_fails_fast          the same with the ring scaled by 2.0 at M = 5
feedback_dead_from_reset   fb_clk held low, then high, from reset: ``cal_fail`` within 400 cycles, ``locked``
                           always 0 (R11)
feedback_dead_after_lock   fb_clk held low, then high, after lock: ``locked`` falls within 10 cycles,
                           ``lock_lost`` set, ``cal_fail`` within 400 cycles (R11)
slip_and_tries             three slips, each soon after lock: ``lock_lost``, a new search and lock, the tries
                           counted, and ``cal_fail`` with preset held at the third; a write then locks again,
                           and a slip after 2048 locked cycles counts as the first try again
drift_tracking             ``vc_high`` and then ``vc_low`` forced for 300 cycles: steps of -1 and +1, the first
                           after 16 cycles, at least 128 cycles apart, lock held (R10); at band 0 with
                           ``vc_high`` held, preset after 256 cycles and a new lock without ``lock_lost``
sampling_edge              fb_clk as the RTL sees it swept from 6 ps before to 6 ps after the ref_clk rising
                           edge in 1 ps steps of 40 cycles, with 2 ps of uniform jitter: lock held (S1)
sticky_loss                after a slip and a new lock, STATUS shows ``lock_lost`` at once and 500 cycles later;
                           preset and the search leave it set; a write to STATUS clears it without a restart (S2)
disable_and_override       ``enable`` written 0 and 1; the band override locks with no search and no drift
                           step; clearing it searches and locks again
=========================  ==================================================================================

Every case also checks R9 in each cycle it ran: ``locked`` is 0 whenever ``preset`` or ``cal_fail`` is 1.
A slip is eight kicks of the ring by a quarter of a reference period in consecutive cycles, and the case
checks that the model then gave a cycle without exactly one fb_clk edge. In the drift case the model
keeps the band it locked with, so that the loop stays locked while the tracker acts on the forced
comparator decisions. The case checks the tracker's timing, not the loop's response to a band step.

One run through ``signoff sim signoff/tile_pll.toml logic --corner tt`` printed ``reset_unknown_outputs =
0`` and ``failures = 0`` (157 checks in 12 cases) and took 36 s of CPU, almost all of it in the cocotb
cases. The pll_ctrl notes give the lock and settling times that the cases logged.

vc_window
---------

This bench is a plain deck, ``benches/vc_window.sp``, that signoff runs with the corner's models,
temperature and supply. ``clk`` is a 50 MHz ref_clk through ``bench_driver``. vctrl comes from an ideal
source behind the loop filter's R2 (2.25 kΩ, res_high_po_1p41) with C2 (8 pF of MIM) on the node, which is
the impedance vctrl has at the reference frequency, where C1 acts as a short. Each flag drives a
``bench_logic`` input and 10 fF of route. The drivers and loads have their own supply, so ``vdd``
carries the cell's current alone.

The 200 kΩ and 1 pF in front of each comparator delay vctrl by about 200 ns, so a ramp would need
tens of microseconds for millivolt resolution. We step instead. Every trial is its own transient that
starts from the operating point at the trial's vctrl, so the isolation has settled by construction. The
clock starts high (both comparators in reset), and the flag is read 9 ns after the second falling edge.
A bisection over ±250 mV around VDD/3 (for ``vc_low``) and around 2VDD/3 (for ``vc_high``) takes eleven
trials, which leaves a bracket of 0.24 mV. The trip point is the bracket's middle, so it is known to
±0.12 mV. A search whose bracket end never moved found no trip point in the range and prints nothing,
which fails the row.

The figures are:

==================  =================================================================================
Figure              Meaning
==================  =================================================================================
trip_low_mv         vctrl at which ``vc_low`` changes
error_low_mv        trip_low_mv less VDD/3, signed
trip_high_mv        vctrl at which ``vc_high`` changes
error_high_mv       trip_high_mv less 2VDD/3, signed
rails_ok            1 when the flags are right at vctrl = 0.1 V and VDD - 0.1 V
decision_ns         slowest time, 5 mV either side of each trip point, from the falling clock edge
                    until the comparator's two outputs are VDD/2 apart
supply_ua           the cell's mean supply current with vctrl held at VDD/2
comparator_ua       supply_ua less the current while both comparators are in reset (the ladder)
kick_peak_uv        largest excursion of vctrl from its mean over one period, with vctrl held at
                    VDD/3, VDD/2 and 2VDD/3, the worst of the three
kick_peak_na        the same for the current out of the vctrl source
kick_ripple_uv      the 50 MHz component of vctrl over that period, the worst of the three
==================  =================================================================================

Each held run starts from its operating point, lasts 205 ns and uses the last period. ngspice's measures
keep six digits, so the kick-back figures come from the vectors themselves. The deck sets ``trtol=1``
with a 100 ps step limit, which agreed with a 10 ps step limit on every figure at ff (the same trip
points, 1.5 % on the decision time and the kick-back).

In ``signoff sim signoff/tile_pll.toml vc_window -j 1`` the twelve runs of the bench's rows (three
corners, ss at -40 C and eight mismatch samples) took 5.2 CPU minutes, about 26 CPU seconds (0.43 CPU
minutes) a run. The deck prints no ``cpu_s`` line, so the CPU total of ``make check``, which reads the
command benches' logs, leaves it out.

Outside signoff the deck needs ``ROOT`` set to the project's root for its ``.include``, for example
``ROOT=$PWD python3 -m tilepll.sim benches/vc_window.sp --corner ss --temp -40``. ngspice then warns
that ``bench_driver`` and ``bench_logic`` are defined twice, since ``tilepll.sim`` includes them as well.

CPU time of the model's runs
----------------------------

CPU seconds measured one corner at a time, two runs side by side, on a shared 8-core machine that was
running other simulations, which inflates them against an idle one. Repeated runs of the same fits
differed by up to 10 % there. The ``model`` bench's figures are from the runs of ``signoff sim
signoff/tile_pll.toml model`` whose results are in the model notes. Its fits are the CPU of the ngspice
processes (model loading included), and the closed-loop runs that of the Icarus process with cocotb and
the model inside it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run
     - tt
     - ss
     - ff
   * - Ring at five temperatures
     - 208 s
     - 161 s
     - 246 s
   * - Pump table (three vctrl, 15 errors)
     - 199 s
     - 203 s
     - 217 s
   * - Filter and dividers
     - 43 s
     - 50 s
     - 57 s
   * - Settling, 65 changes of M
     - 56 s
     - 64 s
     - 54 s
   * - Ramp, both starts
     - 151 s
     - 146 s
     - 158 s
   * - ``model`` bench in all (``cpu_s``)
     - 670 s (11.2 min)
     - 639 s (10.6 min)
     - 744 s (12.4 min)
   * - ``loop`` bench: the model comparison (filter, pump rows, 0.65 us step run), an earlier run
     - 633 s (10.6 min)
     - 611 s (10.2 min)
     - 700 s (11.7 min)

Before these changes the bench took 1296 CPU s at tt (1040 s of fits, the pump table alone 565 s),
1458 s at ss and 1347 s at ff on the same machine. The aim is 8 minutes a corner, which the bench still
misses by 2.5 to 4.5 minutes. The fits were cut as follows, each checked against the earlier fit of the
same design:

- The pump table has three rows instead of five and 15 errors instead of 17, the cycles start 0.2 ns
  before their first edge instead of 1 ns, and the run uses KLU. Against the earlier table at tt no lock
  point's pump gain moved by more than 0.8 %, and no bandwidth by more than 0.7 %.
- Away from the corner's temperature the ring runs only around the bands picked for N = 10 and 20, and
  every run's length and step limit come from the frequency already known for the point, at 50 steps a
  cycle, with KLU. The curves of those bands are now measured at every temperature, which moved some
  drifted lock points (see the design failures).
- The divider run uses gear, which took 36 s at ss against 375 s with trap.
- The model builds each pump row without scipy's set-up, which made the closed-loop runs about a
  quarter faster (270 s to 215 s at tt).

The closed-loop runs of a corner share one Icarus build and one simulation. A reference period costs
about 1.5 ms of CPU there, two thirds of it in cocotb's handling of the edges played into the RTL, so
the two ramps of 50,000 periods take most of the time. A change of M that does not settle runs to its
limit of 1500 periods. The whole bench runs 10.5 to 12.5 CPU minutes a corner, of which the closed-loop
runs take about 3.5.

The tt comparison figure is from a run with four reference periods before the step and three pump rows,
and the ss and ff ones have two of each, as now. The step run on the whole transistor loop takes about 0.85 CPU s per
simulated ns here, and nearly all of the comparison's time.
