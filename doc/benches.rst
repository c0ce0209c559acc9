Sign-off benches
================

signoff runs five command benches of ``signoff/tile_pll.toml`` at every corner: ``vco``, ``pump``,
``model``, ``loop`` and ``strike``. ``jitter`` runs at tt, ss and ff, where its three rows are. ``logic``
and ``sequence`` run the controller's RTL once with no corner, ``flow`` takes it through the stock
OpenROAD flow once, and ``vc_window`` and ``bias_beta`` are plain decks. Each of the others is a Python
script under ``benches/`` that writes its own ngspice decks from signoff's header (models, temperature,
supply) and the netlist of the cells it lists, runs them one after another in its own folder, measures the
waveforms with ``tilepll.measure`` and prints its figures as ``name = number`` lines. Every figure line
names the run that made it. All cells are the xschem schematics with junction areas and estimated wire
loads; the levels above them are ``spice/tile_pll.spice``. Clocks and controls come through drivers of kit
transistors (``spice/bench_parts.spice``) powered from their own supply, so the IP's power excludes them.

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
lock vctrl and Kvco. Every oscillator point after the first round is sized from the points known so far
(the nearest band at the same vctrl, moved by the step per code seen there, or the same band at the
nearest vctrl), so it runs for 2 ns plus five periods instead of a length set by its band code.

The detector, pump, filter and bias then run in open loop. A first AC run of that circuit held idle
gives C1 and C2 at the corner (``c1_pf``, ``c2_pf``), fitted to the impedance at vctrl. In the charge
runs ref_clk and fb_clk come through pad-like drivers as one pair of edges every 15 ns, fb_clk offset
by a delay that changes from pair to pair, and the detector is released 2 ns before the first pair.
The pulses, the pump's late drives and the drains' return to vctrl end well inside 15 ns, and the
filter holds vctrl within a millivolt, so the pairs do not disturb each other. The net charge of each
pair is C2·Δv(vctrl) + C1·Δv(c1) over its 15 ns, read from pump_filter's port and its C1 plate (the
measurement notes, *Charge into the filter*). ring_vco's vctrl input is a 10 fF gate capacitance
there. vc_window is left out of the charge runs. There it adds 24 % to their CPU time, and its only effect is
its clock input's load on ref_clk, which delays the reference edge at the detector: at VDD/3 at tt the
charges of the gain points moved by -0.43 fC (a zero 12 ps later) with the window on ref_clk, and by
under 0.03 fC with the window clocked from a driver of its own. The gains moved by under 1 %.

At vctrl = VDD/3, VDD/2 and 2VDD/3 a sweep of five delays over -1.5 to +1.5 ns brackets the static
offset, three delays 50 ps apart give it from a parabola (again about the new estimate while it lies
outside them), and four delays at -20, -5, +5 and +20 ps about it give ``gain_*_lag_ua`` and
``gain_*_lead_ua`` (a later feedback edge lengthens UP) and the dead-zone check. ``dead_zone_ok`` is 1
when every 5 ps step moves charge of its own sign, at least half of what the 20 ps gain on its side
predicts. ``gain_ratio_min`` and ``gain_ratio_max`` take the four window-edge gains over the mean of the
two at VDD/2. ``switch_gap_ps`` is the least time, over both halves of the legs, from the end of a leg's
early pulse to the start of its late one, each where its gate is 0.3 V from the switch's off rail.
These runs hold the pump's ``band3`` low through a logic driver, so all twelve legs work.

``gain_step`` comes from one more charge run at VDD/2 with ``band3`` high, which holds legs 5 and 11
off. It has only the two gain points 20 ps either side of the band3-low offset, and the figure is the
secant of their charges over the same secant with ``band3`` low (the mean of the two VDD/2 gains). The
secant keeps a small shift of the offset with ``band3`` high out of the ratio.

At each lock point the ripple runs at the real 50 MHz period, with the pump's ``band3`` at bit 3 of the
lock point's band and vc_window on vctrl as in tile_pll:
its clock is ref_clk after the same reference driver, and its outputs carry the wire and flop loads of
the whole loop. A probe of one period starts at the offset that a parabola through the three offsets
above gives for its vctrl, and its net charge over the local gain (times ``gain_step`` in bands 8 to
15) corrects that offset. The full run of
two periods then runs at the corrected offset, and the static offset is the secant of the two runs'
net charges. Both runs measure from the first pair of edges. ``static_offset_ps`` and ``spur_dbc``
(narrowband FM with the measured Kvco, after the mean and the drift are removed) come from the full run
and are printed for each lock point. Two lock points in one band share their runs.

The spur is sensitive to how close the run is to the zero, because a net charge per period leaves a
staircase on vctrl that the linear drift removal turns into a sawtooth at 50 MHz. At the lower lock point
at tt (band 1, 0.808 V) a run 81 ps from the zero gave -52.4 dBc and one 17 ps from it -64.7 dBc.
With vc_window on vctrl the filter's own count of the net charge (``ripple_*_filter_charge_fc``) holds up
to 0.6 fC a period (upper lock point at tt) that the window's input network draws while it settles from
its DC point. One more run of the ripple deck at each lock point, with the detector held, gives that
draw (``ripple_*_window_charge_fc``), and the zero comes from the filter's count less the draw
(``ripple_*_charge_fc``).

Mismatch samples
~~~~~~~~~~~~~~~~

signoff runs the bench once for each of the eight fixed samples of ``reference_spur_mismatch`` and
gives it the sample's number in ``SIGNOFF_SEED``, which is empty at a corner. A sample runs only what
that row and the offsets need: the lock points, the AC run for C1 and C2, a sweep of five delays over
-1.5 to +1.5 ns at each lock point's own vctrl, and the idle and the two ripple runs there, the probe
starting at the sweep's interpolated zero and corrected by the slope between the two delays that
bracket it. The AC deck holds its instances in the charge decks' order, so that a sample draws the
same mismatch for pump_filter in both. It prints the lock points,
``static_offset_ps``, ``spur_dbc`` and the ripple charges, and leaves out the gain, dead-zone and switch-gap
figures, whose rows judge the corners. vc_window follows the pump in the ripple deck because ngspice
draws a sample's mismatch in the order of the instances, so the pump of the ripple runs has the same
mismatch as that of the charge runs, which leave the window out.

Tolerances
~~~~~~~~~~

The close and gain points and the ripple runs use Gear at reltol 1e-4 and trtol 3, and the sweep, which
only has to bracket the zero, Gear at reltol 1e-3. Against the earlier settings (trtol 1 for the close,
gain and ripple runs, reltol 1e-4 for the sweep, one period of settling before the ripple's two) at tt:

* the gain points at VDD/3 moved by 0.03 to 0.05 fC, which shifts the offset there by 1.4 ps and the
  mean of the two 20 ps gains by 0.8 %;
* the sweep at VDD/2 put its bracket's zero at 135.6 ps against 133.8 ps, the charges within 1 fC;
* the ripple at the lower lock point (13.9 ps, without vc_window) gave a net charge of 1.30 fC against
  1.24 fC (about 1 ps of offset) and a spur of -64.1 dBc against -64.7 dBc;
* the sized oscillator runs moved the lock points by at most 0.6 mV and Kvco by at most 1 %.

Over the whole bench at tt the gains moved by up to 3 % (``gain_ratio_max`` 0.538 against 0.521,
``gain_ratio_min`` 0.511 against 0.505), the offsets at VDD/3, VDD/2 and 2VDD/3 by under 2 ps, and the
spur at the three lock points by at most 0.7 dB. The offsets at the lock points moved by +10 to +13 ps,
most of it from vc_window's load on ref_clk: at the lower lock point a ripple run at 13.9 ps gave 0.15 fC
with the window and 1.30 fC without it, a zero about 17 ps later.

CPU time
~~~~~~~~

The runs below are ``signoff sim signoff/tile_pll.toml pump`` with ``-j 2`` on a shared 8-core machine
with a load of about 7, one at each corner and two mismatch samples at tt, before the enable legs. The
earlier bench took 728 CPU seconds at tt on this design, and 10.2 to 11.5 minutes a corner in its own
runs on the earlier ring.

============  ===========  ==========  ===========  ===========  ============
Run           Oscillator   Charge      Ripple       Whole (s)    CPU minutes
============  ===========  ==========  ===========  ===========  ============
tt            60           207         114          381          6.3
ss            58           217         66           341          5.7
ff            95           222         108          425          7.1
tt sample 1   134          44          109          288          4.8
tt sample 2   77           50          134          261          4.4
============  ===========  ==========  ===========  ===========  ============

With the enable legs and the gain step, ``signoff sim signoff/tile_pll.toml pump --corner CORNER
--samples 0 -j 1`` ran at the three corners side by side, with other simulations on the machine. The
gain-step run is part of the charge column, 19 to 23 s of it.

============  ===========  ==========  ===========  ===========  ============
Run           Oscillator   Charge      Ripple       Whole (s)    CPU minutes
============  ===========  ==========  ===========  ===========  ============
tt            61           239         113          413          6.9
ss            75           242         68           385          6.4
ff            106          239         111          456          7.6
============  ===========  ==========  ===========  ===========  ============

The mismatch samples were not run with the enable legs. Their lock points at tt lie in bands 1 to 4,
where all the legs work, so only the inverter and the enables' series devices are new to them.

At ss the lower and middle lock points share band 0 and their runs. At ff the oscillator runs cost most,
since the ring runs fastest there and the first search round, which nothing sizes yet, runs band 8 for
20 ns at three vctrl. In the mismatch samples some oscillator decks take four to ten times as long as at the corner: in sample
1 a deck of two points of about 6.5 ns took 52 s, where its trapezoidal steps of 12 to 13 ps needed about
23 Newton iterations each. With the step limit halved the same deck took 5.4 s, and without mismatch
6.2 s against 6.4 s, but halving the limit made a deck of the first search round at ff slower (56 s
against 15 s), so it is no general cure. Gear avoids the iterations but moves the frequency by 0.3 %, and
the oscillator runs stay on the trapezoidal method.

Counting the charge from the filter's voltages added the AC run (1.2 CPU s) and one idle ripple run at
each lock point (about 4 CPU s each). At tt the bench took 210 CPU s in ``signoff sim signoff/tile_pll.toml
pump --corner tt --samples 0`` on a shared machine, against 203 s in the ``.ci/run`` before the change. The same command with ``--samples 2`` gave the same
figures at tt and ran two mismatch samples in 127 and 136 CPU s, with spurs of -61.0 to -51.3 dBc
over their six lock points. ss and ff have not been run with the new count yet.

The tt figures are compared with the earlier bench under Tolerances. The ss and ff figures of the pump_filter notes came from an earlier ring, so their lock points differ.
At ss this bench gives a mid-rail gain of 63.4 µA, window-edge ratios of 0.451 to 0.494, offsets of
-527, +117 and +1047 ps, a switch gap of 1087 ps and spurs of -66.5 dBc (bands 0, shared) and -55.1 dBc
(band 1). At ff it gives 88.3 µA, 0.504 to 0.528, -373, +62 and +626 ps, 506 ps and -58.2, -69.9 and
-52.1 dBc (bands 2, 4 and 8). The two samples at tt gave spurs of -50.9 to -73.5 dBc.

loop
----

Calibration's band choice is a binary search at VDD/2 for the slowest band still at or above 1 GHz,
followed by one comparison with its slower neighbour, keeping the nearer of the two. The band's tuning
curve (vctrl from 0.2 V to VDD - 0.2 V in 0.1 V steps) and a secant 40 mV wide around 1 GHz give the
lock point. A short transistor run with the detector held gives the feedback edges and the dividers'
delay.

The settling run has the detector, pump, filter, bias and vc_window on transistors, the oscillator and
dividers as equations fitted at the corner, and pll_ctrl's RTL acting through ngspice's ``d_cosim``. The
oscillator's phase offset from an ideal 1 GHz clock integrates f(vctrl) - 1 GHz from the tuning curve, and
fb_clk is a smooth square wave of that phase divided by 20, delayed by the fitted divider delay, behind 1
kohm and 10 fF. pll_ctrl is reset at the start and is given M = 10 and the band override (0x80 plus the
calibrated band) through its register port, so it skips the search. Its sequencer turns on the bias, holds
preset for 48 reference cycles (the wrapper's wait, where the product waits 150) and releases the detector
at 1.046 us. The oscillator's phase is held until the first reference edge after the release, so the
divider's phase constant puts the feedback 5 ns behind that edge. The run is checked every 0.2 us from 2.4
us on and ends once pll_ctrl's ``locked`` is high and the phase error has moved less than 25 ps peak to
peak over the last 1 us, or at 6.1 us (5 us after the release). Time steps are up to 500 ps. The notes
*pll_ctrl in the loop bench* describe the wrapper, the bridges, this sequence and the stop rule.

The run is locked when, over the last 1 us, every reference period holds exactly 20 output edges, the
feedback offset moves less than 50 ps peak to peak, and no slip happened after the phase error first fell
below 1 ns, and when pll_ctrl's own ``locked`` rose after the release and stayed high, ``lock_lost`` and
``cal_fail`` never rose, and the band and M it drives are those written. Output edges are counted between
instants half an output period away from the aligned edges, so a phase wobble under pi never changes a
count. ``lock_time_us`` is the time from the release until the phase error stays within 50 ps of its
settled value, and ``locked_rise_us`` the time from the release until pll_ctrl's ``locked`` rose.

The transistor run is the whole loop on transistors, started in lock: the filter at the lock point, the
detector released 8 ns before a feedback edge, and the reference's first edge 300 ps ahead of the
settled offset of the settling run. Its first ten reference cycles are the ten-cycle check. Every
reference period must hold exactly 20 output edges, vctrl must move the way the phase error (less the
settled offset) asks for, and the error's step per cycle must turn toward the settled offset, or the error
must reach the offset within the ten cycles and end smaller than it began. The last condition, rather than a smaller error after ten
cycles, allows for the small frequency error that the tuning fit leaves at the start (about 0.2 % at tt),
which the loop needs more than ten cycles to remove. Without that error the loop pulls in at once, and by
the tenth cycle its step can already be slowing past the offset.
``power_mw`` is the IP's supply power over the last five of these ten reference periods, vc_window
included. ``locked`` is 1 when both runs pass, pll_ctrl's verdict included.

After the ten cycles the reference's edges move 2 ns later through the same driver (a PWL source), and
the run goes on for 0.6 us after the step. The bench compares the loop model with the transistors over
that time. The model is the one that gives the bandwidth and phase-margin rows: the model bench's fit
(``fit.fit_corner``, ``doc/model.rst``) run in the folder ``rows_fit``, with the ring at the corner's own
temperature only. That is every band at VDD/2 and the curves of every target's band, the filter's
impedance, the pump table at VDD/3, VDD/2 and 2VDD/3 and the dividers' run, all as the rows have them.
The model starts half a period before the moved edge from the transistors' next feedback edge, and from
their vctrl and C1 voltage moved by the difference between the model's own lock vctrl for 1 GHz and the
transistors' (a few millivolts), so that the model's small error in the ring's frequency does not enter as
a frequency step of its own. It is given the transistors' own reference edges. ``model_error_pct`` is 100 max
``|e_model - e_transistor|`` / 2 ns over the reference edges of the 0.6 us, with e the detector's phase
error (nearest fb_clk edge less the ref_clk edge) of each cycle. Note lines give the model's ring
frequency and Kvco at the transistors' lock point against the secant, the band that its own search picks
and its divider delay.

The bench also fits a model to its own runs: the band's tuning curve and the secant points within
0.35 V of the lock point, the divider delay and fb_clk width of the run with the detector held, the
filter's impedance, and a pump table 60 mV either side of the lock point (13 errors from -2.5 to
+1 ns). This was once the model of the row. It matches the transistors at the lock point by
construction, so an error in the rows' own fit, such as a Kvco 22 % high from a borrowed ring curve,
never reached the row. It is now compared with the same step as a diagnostic,
``model_error_local_pct``, which no row reads. ``rows_fit_cpu_s`` is the CPU time of the rows' fit,
and ``cpu_s`` includes both fits.

With the ring curves of the first fit (five points) the row read 38.8 % at tt, because the rows' ring
table ran 0.9 % slow at the lock point with Kvco 13.6 % low (Design failures). With nine points and the
model started at its own lock vctrl it read 4.1 % at tt, 12.1 % at ss and 4.0 % at ff in the
clean-clone ``.ci/run`` of commit 9d831e8, against 4.2 %, 8.6 % and 3.7 % from the local fit
(``model_error_local_pct``). The rows' fit took 111 CPU s at tt, 137 s at ss and 147 s at ff there.

The ten-cycle check and the step were two transistor runs before, the second started at the settled
offset with two periods before the step. One run now serves both, so the step comes after ten periods,
and the model starts from whatever is left of the 300 ps start error then (89 ps at ff, 287 ps at tt,
where the error first grew). The model starts from the transistors' own state in either case, but its
figure now also covers the end of that correction. The two forms were not run side by side on this
design.

Loop bench CPU time
~~~~~~~~~~~~~~~~~~~

CPU seconds of the ngspice processes of one ``signoff sim signoff/tile_pll.toml loop --corner NAME``
each, two corners at a time on the shared 8-core machine (load average 7 to 8 from other simulations,
which makes the same run's CPU time vary by up to about 1.5 times). The tt column comes from a later
run with ring_vco's plate holds, alone at tt beside two vco runs of this design and other engineers'
jobs.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - tt
     - ss
     - ff
     - ff, before
   * - Oscillator runs (search, curve, secant)
     - 122
     - 322
     - 126
     - 89
   * - Transistor run with the detector held (50 ns)
     - 62
     - 70
     - 78
     - 79
   * - Co-simulated settling run
     - 773 (4.0 us)
     - 708 (4.2 us)
     - 668 (3.6 us)
     - 1779 (1.1 and 6.1 us)
   * - Ten-cycle run
     - 
     - 
     - 
     - 331
   * - Transistor run with the step (ten cycles, then 0.6 us)
     - 1593 (861 ns)
     - 1083 (871 ns)
     - 1116 (861 ns)
     - not finished
   * - Model fits (filter, pump table)
     - 109
     - 184
     - 149
     - 177
   * - Whole bench (``cpu_s``)
     - 2660 (44.3 min)
     - 2368 (39.5 min)
     - 2136 (35.6 min)
     - 2455 (40.9 min) when stopped

At ss three of the band search's single-point oscillator runs (bands 1, 2 and 4) took 50 to 72 s each
against about 5 s for the others, with an average step of 2.7 ps against their 6.9 ps limit. The cause
was not looked into.

The ff run before these changes was the bench on the ten-leg pump and the degenerated ring. It passed
the settling run, pll_ctrl's verdict and the ten-cycle check, and was stopped by signoff's 50-minute
time-out during its 681 ns step run. At the merged run's 1.30 CPU s per ns that step run would have
taken about 880 s, so the whole bench about 3340 s (56 minutes).

The bench misses the aim of 15 CPU minutes a corner. The transistor run alone holds 860 ns at 20 ps
steps, about 1.3 to 1.5 CPU s per simulated ns (1.85 in the tt run with the plate holds), so it takes
19 to 27 minutes by itself. Ten reference cycles and the 0.6 us after the step are what the rows need,
and the 20 ps limit gives the 50 steps a 1 GHz cycle that frequency counts need. The co-simulated run is the next largest part, and about two
thirds of its time points fall within 4 ns of the reference's edges, where the detector, the pump's
delay cells and vc_window switch. signoff's time-out for the bench is 70 minutes.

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

The bench strikes the loop on transistors, locked at 1 GHz with N = 20. At every corner it strikes one
pump leg's drain, the binding rows' node, with both polarities, and the two struck runs go one after the
other. ``make strike-sweep`` also strikes the control node and each of the ring's three stage nodes, the
stretch rows' nodes, and a leg of the pump's other timing group, at every corner with the struck runs of
a corner side by side; CI does not run these. Each node is struck with both polarities, each from the lock
point that is worst for that polarity of a pump hit:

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
   * - ``vctrl_nmos``, ``vctrl_pmos``
     - as ``nmos`` and ``pmos``
     - the same two polarities on vctrl, whose junctions are the drains of the preset switch's NMOS
       and PMOS
   * - ``s1_nmos`` to ``s3_pmos``
     - as ``nmos`` and ``pmos``
     - the same two polarities on ring node s1, s2 or s3, which carry the drains of their stage's
       inverter

The strike is a double exponential of 500 fC with 10 ps rise and 200 ps fall. On the pump and on vctrl
it lands at mid reference period, where the detector's pulses are over and the switches are off. On a
ring node it lands in the middle of the level that it flips: an NMOS-drain hit while the node is high,
a PMOS-drain hit while it is low. Half a reference period is ten output periods, so the run that finds
the lock point (the loop with the detector held, below) saves the three nodes, and the time from its
aligned feedback edge to the middle of each node's high and low half-cycle
(``KIND_sN_high_middle_ps``, ``KIND_sN_low_middle_ps``) moves the strike from mid period. The struck run
prints the node's voltage at the strike and the time since its last crossing of VDD/2, which show where
the hit landed. Only the stage nodes are struck; the stages' inner nodes (between the inverters and
their starving and enable devices), the bank plates and the other blocks' nodes are not.

Every case's struck run has its own folder and runs in a process of its own, all at once, each with one
ngspice thread, from the start that its lock point gives. Until the strike the runs of one lock point are
the same run.

Lock point and start
~~~~~~~~~~~~~~~~~~~~

Two binary searches over the band code pick the bands, one for each edge, and they advance together,
so that each round is one ring run for every band it asks about. About ten ring runs at each corner
replace a run of all 16 bands at both edges. A ring run lasts 23 ns and is measured from 3 ns on, and a
point with fewer than five edges there runs again four times as long (slow bands at ss).

Every ring run of this bench uses the loop runs' step limit of 20 ps, because ngspice's ring frequency
moves by about 0.1 % between limits of 16 and 20 ps.

A straight line between the band's frequencies at VDD/3 and 2VDD/3 gives a first vctrl for 1 GHz, and
two ring runs 20 mV either side of it give the lock point and Kvco. The loop itself runs a few hundred
to a few thousand ppm away from the ring runs (``KIND_probe_error_ppm``), so a 40 ns run of the whole
loop with the detector held measures its own output frequency after 12 ns, and vctrl is moved by that
error over Kvco. That first correction misses by about a tenth at the lower lock point at ss, so a
second probe at the corrected vctrl (``KIND_second_probe_error_ppm``) gives the loop's own slope
between the two probes (``KIND_loop_kvco_ghz_per_v``, used where it lies within a factor of two of the
ring runs' Kvco), and vctrl is moved once more by the second probe's error over that slope. The second
run gives the first feedback edge after 22 ns, which the start is aligned to, the ring nodes' timing
and the delay of the reference's driver. The output's rising edges alternate between two periods a few
picoseconds apart with div2_tspc's state, so every frequency is taken over whole pairs of periods.

The pump's charge runs (``pump.static_offset``) then give the static offset at the corrected vctrl.
The closed loop, with its own integration settings, settles 10 to 20 ps away from it, which at the
upper lock point is a frequency error of about 3.5 ppm per picosecond through R2 and most of what the
quiet wait below waits for. The pump bench's ripple runs at the real reference period, with vc_window
on vctrl, were tried in its place and were worse (750 ps against 733 ps at tt, with the loop settling
near 715 ps).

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
that is not quiet by the 60th period gets no strike, and the case fails. After the strike the run is
checked every two periods and stops at the first check after the phase has fallen below half its
peak with its last edge back within π/2 of its ideal time. An edge less than π away lies in its own
window of the ideal clock, so a run whose phase went past π goes on until every pulse that it lost or
added on the way out has come back and been counted; π/2 leaves room for the ripple on the edges. The
pump cases' peaks are far below π/2, so for them the first condition decides. A run that has not
recovered 80 periods (1.6 µs) after the strike fails, since a time-out is never a pass. The whole run is measured again after it ends, and
the drift before the strike, carried to the actual peak, must also stay under 0.05 rad.

Figures
~~~~~~~

Each case's figures carry its name (``nmos``, ``pmos``, ``vctrl_nmos``, ``s2_pmos`` and so on) in place of
``KIND``; the lock points' figures carry ``nmos`` or ``pmos``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``band_points``
     - ring runs that the two band searches needed
   * - ``c1_pf``, ``c2_pf``
     - C1 and C2 at the corner from the pump bench's AC run, for ``KIND_leg_charge_fc``
   * - ``KIND_band``, ``KIND_lock_vctrl``
     - band and corrected vctrl of the case's lock point
   * - ``KIND_probe_error_ppm``
     - the loop's frequency error at the ring runs' lock point, with the detector held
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
   * - ``KIND_leg_charge_fc``, ``KIND_filter_charge_fc``
     - charge that the strike sent into the filter (through the struck leg's resistor for a pump case,
       hence ``leg``): the filter's count over 8 ns from the strike less its count over the same 8 ns
       of the period before
   * - ``KIND_sN_high_middle_ps``, ``KIND_sN_low_middle_ps``
     - from the run with the detector held: the middle of ring node sN's high (NMOS-drain cases) or
       low (PMOS-drain cases) half-cycle after an aligned feedback edge, modulo the output period
   * - ``KIND_node_at_strike_v``, ``KIND_since_crossing_ps``
     - ring cases: the struck node's voltage at the strike, and the time since its last crossing of
       VDD/2
   * - ``KIND_error_pulses``
     - missing plus extra output pulses against the ideal clock, from the fit window to the end
   * - ``KIND_peak_phase_rad``, ``KIND_peak_after_strike_ns``, ``KIND_half_peak_after_strike_ns``
     - size of the peak displacement, and when it came and when it had fallen to half
   * - ``KIND_run_after_strike_ns``
     - length of the struck run after the strike, up to the check that ended it
   * - ``pump_error_pulses``, ``pump_peak_phase_rad``
     - the worst of the pump cases, printed only when every pump case gives a peak
   * - ``control_error_pulses``, ``control_peak_phase_rad``
     - the worse of the two vctrl cases (the stretch row's figure), at tt
   * - ``ring_error_pulses``, ``ring_peak_phase_rad``
     - the worst of the six ring cases (the stretch row's figure), at tt

A pump case without a peak is listed with its reason, the bench prints no worst pump figure and exits
non-zero. A vctrl or ring case without a peak is listed the same way, and its group's figures are left
out, so that signoff prints the stretch row as not measured; the pump's figures still stand.

Results and CPU time
~~~~~~~~~~~~~~~~~~~~

The figures below come from one ``signoff sim signoff/tile_pll.toml strike`` run at each corner, on the
transistor schematics with estimated wire loads. The tt row comes from a later run with ring_vco's plate
holds and the loop run built by ``loop.transistor_run``, whose CPU minutes count its ngspice processes
only. The band of each case, its lock vctrl and static
offset come first, then the reference periods of settling before the strike, the charge into the
filter through the struck leg, and the peak with the times of the peak and of its half after the
strike.

.. list-table::
   :header-rows: 1
   :widths: 8 34 34 10 14

   * - Corner
     - NMOS-drain case (upper edge)
     - PMOS-drain case (lower edge)
     - Worst (rad)
     - CPU minutes
   * - tt
     - band 4, 1.174 V, 726 ps. 11 periods, -22.8 fC. 0.256 rad, peak 73 ns, half 318 ns
     - band 1, 0.806 V, -2 ps. 12 periods, +24.7 fC. 0.354 rad, peak 54 ns, half 141 ns
     - 0.354
     - 23.8 (ngspice only)
   * - ss
     - band 1, 0.985 V, 425 ps. 12 periods, -19.4 fC. 0.299 rad, peak 73 ns, half 200 ns
     - band 0, 0.817 V, 59 ps. 8 periods, +21.2 fC. 0.387 rad, peak 66 ns, half 231 ns
     - 0.387
     - 25.6
   * - ff
     - band 8, 1.206 V, 495 ps. 8 periods, -24.3 fC. 0.312 rad, peak 51 ns, half 236 ns
     - band 2, 0.713 V, -205 ps. 11 periods, +28.5 fC. 0.476 rad, peak 54 ns, half 277 ns
     - 0.476
     - 28.9

No case lost or added a pulse, and every strike source delivered 500 to 504 fC. The drift before the
strike, carried to the peak, was at most 0.030 rad, so each peak is good to that much. The loop
itself runs 470 to 4300 ppm away from the ring runs at the ring runs' lock point, which the probe
removes.

These runs took the strike's charge and the starting offset from the legs' currents. A run at tt with
the filter's count (the bench run by hand with signoff's tt header and netlist, 827 CPU s) is compared
here with the tt strike run of a ``.ci/run`` of the same design before the change. The NMOS case
started at 728 ps instead of 726 ps and gave 0.249 rad against 0.257 rad, with its peak 71 ns after
the strike in both and its half at 276 ns against 316 ns. The PMOS case ran the same (0.361 rad) from
-1.30 ps instead of -1.24 ps. The filter's count gave -22.5 and +24.3 fC, and the struck leg's current
in the same run -22.8 and +24.7 fC, 1.4 % more (the measurement notes give the reason).

The CPU minutes are the user and system time of the whole ``signoff sim`` run, the in-run checks
included, on a machine of eight cores that ran five to seven other simulations at the same time. The
aim of 15 minutes a corner is not met. The loop on transistors costs 1.2 to 1.4 CPU s a simulated ns
there whatever the step limit or method (see the design failures), and the two struck runs are four
fifths of each corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Part (CPU seconds)
     - tt
     - ss
     - ff
   * - band searches, 9 or 10 ring runs (32 before)
     - 50
     - 68
     - 67
   * - secants, two ring runs for each case
     - 22
     - 19
     - 25
   * - loop runs with the detector held, 40 ns for each case
     - 92
     - 137
     - 140
   * - the pump's offset runs, both cases
     - 67
     - 85
     - 81
   * - struck runs, NMOS-drain and PMOS-drain case
     - 690 and 508
     - 667 and 553
     - 654 and 759

The struck runs are set by the loop. About a third of each is the wait for a quiet loop (8 to 12
reference periods after the release, against 17 to 21 while the bank plates still started 0.8 V low and
the full 30 where no strike was placed), and the rest is the recovery to half the peak, 140 to 340 ns
after the strike. Each in-run check is a Python process of about 1.2 CPU s, about 20 of them a corner.
Before this bench the last CI run took about 40 CPU minutes a corner and gave a figure at ff only.

Strikes on vctrl, the ring's nodes and nbias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make strike-sweep`` runs, at every corner, the two pump-drain cases of CI, both polarities on leg 9's
drain, on vctrl, on the ring's three stage nodes and on nbias, the input of ring_vco's bias low-pass;
its table is ``doc/strike_sweep.rst``. The run of 2026-12-22 on commit 385d907 (pump_filter from its
extracted layout, the rest from schematics with estimated wire loads) took 163 CPU minutes (44.2 at tt,
74.4 at ss, 44.1 at ff) and 39 minutes of wall time with nothing else running.

No pump drain hit loses a pulse at any corner, and leg 9, of the other timing group, peaks within
0.01 rad of leg 3 (0.22 to 0.40 rad). A hit on vctrl puts its whole charge on the filter, about twenty
times what a pump drain hit sends through its leg's resistor, and the output follows it to 4.9 to
6.7 rad, as the plan's estimate of 2π·Kvco·R2·Q_f foresees; the phase passes π and back, which loses and
adds a pulse (2). A hit on a ring node moves the ring's phase at once; the cases that keep every pulse
peak at 0.70 to 1.66 rad, and s1 never loses one. The PMOS-drain hit on s2 in its low half costs the
ring almost a whole cycle at every corner, which the loop gives back within about 100 ns (2), and at ss
the NMOS-drain hit on s2 does too; at ss the PMOS-drain hit on s3 costs one pulse and had not come back
to half its 6.4 rad at the end of its run. Why s2 differs was not looked into. A hit on nbias keeps
every pulse at every corner: the low-pass lets through a slow frequency step, 0.48 to 0.54 rad of
output phase at ff with half of it gone 474 to 553 ns later, and at tt and ss no peak above the loop's
own drift before the strike.

logic
-----

The logic bench runs once, at no corner, because pll_ctrl is RTL. ``benches/logic.py`` first compiles the
Icarus reset test ``tb/reset_tb.sv`` with every file under ``rtl/`` and runs it. The testbench drives
``rst_n`` low from time zero, releases it, and takes the sequencer through start-up, lock, a write of M,
a disable and enable, and a stopped fb_clk that ends in ``cal_fail``, reading every register address in
turn. Its fb_clk runs at a rate set by the band while preset is high and follows ref_clk otherwise, so
the search makes real decisions and the detector locks. The testbench runs pll_ctrl with its own bias
wait of 6144 cycles, and ``vc_high`` is held high until 2 µs into preset, so the start-up goes through
the preset's wait for vctrl to enter the window. Half a nanosecond after each clock edge it checks every
output bit for X and Z. ``reset_unknown_outputs`` is the number of output ports that were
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

=========================  ==================================================================================
Case                       Checks
=========================  ==================================================================================
startup                    outputs in reset; pll_ctrl built with the product's bias wait; the bias state for
                           exactly that wait, then the settling wait and the search; busy during the search;
                           the band kept is the nearest measured; lock; output within 0.1 % of 1 GHz; the
                           status, band, M and enable registers
power_up_from_rail         from reset with vctrl at VDD, at each M from 5 to 10 (M written during the bias
                           wait): the bias state for exactly the bias wait with preset held, vctrl above the
                           window when the bias is enabled and inside it when preset begins, the search
                           exactly 150 cycles later, vctrl within a millivolt of VDD/2 there, the nearest
                           band, lock; a write of M and an override write then preset for exactly 150 cycles
                           with no bias wait
window_stuck_outside       ``vc_high`` and then ``vc_low`` forced high from reset: preset ends at its limit of
                           358 cycles, then the loop searches and locks; ``vc_high`` forced until 100 cycles
                           into preset: the search 150 cycles after the first reading inside
search_each_n              a write of each M from 5 to 10 locks within 1000 cycles with the nearest band and
                           the output within 0.1 % of 100 M MHz; ``lock_lost`` stays 0 (R9); a second visit to
                           M = 5 and 10 starts from the kept band (at most two windows in preset)
write_m                    writes of 4, 11, 0x15 and 0xFF to M are refused and leave the loop locked; a write
                           of the same M searches and locks again with no bias wait and ``lock_lost`` at 0
search_fails_slow          ring scaled by 0.5 at M = 10: ``cal_fail`` within the bias wait and 568 cycles,
                           ``locked`` always 0, preset held afterwards, status reads ``cal_fail`` only
search_fails_fast          the same with the ring scaled by 2.0 at M = 5
feedback_dead_from_reset   fb_clk held low, then high, from reset: ``cal_fail`` within the bias wait and 568
                           cycles, ``locked`` always 0 (R11)
feedback_dead_after_lock   fb_clk held low, then high, after lock: ``locked`` falls within 10 cycles,
                           ``lock_lost`` set, ``cal_fail`` within 568 cycles (R11)
slip_and_tries             three slips, each soon after lock: ``lock_lost``, a new search and lock with no
                           bias wait, the tries counted, and ``cal_fail`` with preset held at the third; a
                           write then locks again, and a slip after 2048 locked cycles counts as the first
                           try again
drift_tracking             ``vc_high`` and then ``vc_low`` forced for 300 cycles: steps of -1 and +1, the first
                           after 16 cycles, at least 128 cycles apart, lock held (R10); at band 0 with
                           ``vc_high`` held, preset after 256 cycles and a new lock without ``lock_lost``
sampling_edge              fb_clk as the RTL sees it swept from 6 ps before to 6 ps after the ref_clk rising
                           edge in 1 ps steps of 40 cycles, with 2 ps of uniform jitter: lock held (S1)
sticky_loss                after a slip and a new lock, STATUS shows ``lock_lost`` at once and 500 cycles later;
                           preset and the search leave it set; a write to STATUS clears it without a restart (S2)
disable_and_override       ``enable`` written 0 and 1, then the bias state for exactly the bias wait and a
                           new lock; the band override locks with no search and no drift step; clearing it
                           searches and locks again
=========================  ==================================================================================

Every case also checks R9 in each cycle it ran: ``locked`` is 0 whenever ``preset`` or ``cal_fail`` is 1.
A slip is eight kicks of the ring by a quarter of a reference period in consecutive cycles, and the case
checks that the model then gave a cycle without exactly one fb_clk edge. In the drift case the model
keeps the band it locked with, so that the loop stays locked while the tracker acts on the forced
comparator decisions. The case checks the tracker's timing, not the loop's response to a band step.

One run through ``signoff sim signoff/tile_pll.toml logic -j 1`` printed ``reset_unknown_outputs = 0``
and ``failures = 0`` (247 checks in 14 cases) and took 65 s of CPU, almost all of it in the cocotb
cases. A run of the same bench with the earlier bias wait of 8 cycles took 11.8 s, so the 24 waits of
4096 cycles (one after each reset and enable) cost about 53 s. The pll_ctrl notes give the lock and
settling times that the cases logged.

sequence
--------

The sequence bench also runs once, at no corner. ``benches/sequence.py`` builds pll_ctrl for Icarus and
runs the two tests of ``tb/pll_ctrl_sequence.py`` around the model with the same harness and the
parameters of ``tests/cases/model_tt.json``. The first makes all 30 changes between the six settings of
M by writing DIVIDE and polling STATUS, as software does, and the second makes writes to undefined
addresses and of M outside 5 to 10 on a locked loop. The frequency-change sequence notes list the
checks and the figures. ``failures`` counts the failed checks, plus one for each test that did not
finish, and the bench exits with an error when the simulation cannot run or a result file is missing
or garbled. ``lock_worst_us`` and ``settle_worst_us`` are printed for the notes and have no row.

flow
----

The flow bench runs once, at no corner. ``benches/flow.py`` takes pll_ctrl through the stock OpenROAD flow
on sky130hd from an empty folder, then times the routed layout in an OpenSTA session of its own at the
flow's slow, cold and fast corners, and prints ``setup_slack_ns``, ``hold_slack_ns``, ``derate_pct`` and
``route_violations``. Its ``cpu_s`` holds Yosys, OpenROAD and the timing session, not ngspice. The flow
notes give the settings, the constraints and the figures.

jitter
------

The bench estimates the integrated jitter at the corner's lock point for 1 GHz and N = 20. It finds the
lock point with the calibration's search and a short curve of the picked band, fits the model's filter
and a two-row pump table there, measures the ring's impulse sensitivity with 24 pairs of ±2 fC kicks in
one transient, runs ``.noise`` of the current into a stage node held at 48 instants of the cycle,
measures the ring's frequency against the nets that bias its stages and the noise of that combination,
and runs ``.noise`` of the current into vctrl from the pump, the filter and vc_window's inputs. ring_vco's
devices are sorted into stages, chain and nbias low-pass by the cell's nets, not by their names. The
model's loop at the lock point shapes each source, and the bench prints ``rms_ps``, ``ring_l1mhz_dbc``,
``ring_flicker_corner_khz``, a ``share_*_pct`` for every source class, the lock point and two checks of
the sensitivities against the fitted Kvco. Note lines give the sensitivity by phase, the ring's devices
by group, the largest device contributors overall and in each class, R2's noise against 4kT/R2 and the
CPU of every run. The notes *Jitter estimate* describe the method, the figures and what is estimated.
``make jitter-tt`` runs it outside signoff at tt and writes the plot ``doc/plots/phase_noise_tt.png``.

vc_window
---------

This bench is a plain deck, ``benches/vc_window.sp``, that signoff runs with the corner's models,
temperature and supply. ``clk`` is a 50 MHz ref_clk through ``bench_driver``. vctrl comes from an ideal
source behind the loop filter's R2 (1.875 kΩ, res_high_po_1p41) with C2 (9.6 pF of MIM) on the node, which is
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

bias_beta
---------

This bench is a plain deck, ``benches/bias_beta.sp``, that signoff runs at every corner. It starts the
reference from a supply ramp, measures its current, settle time, supply and temperature sweep, and then
charges pump_filter's loop filter from 0 V through both preset gates, with vc_window and the ring's
V-to-I gates on vctrl. Its figures and runs are in the bias_beta notes. No row of the specification
judges them yet, and pll_ctrl's preset wait is set from the preset times. Outside signoff it runs as
vc_window's deck does, with ``ROOT`` set.

vcp
---

``signoff/pump_filter.toml`` runs one command bench, ``benches/vcp.py``, on the extracted pump_filter at
tt, ss and ff. It drives ``upb`` and ``dn`` through ``bench_driver`` with detector-shaped pulse pairs at
VDD/2 and finds the static offset and the gain 20 ps either side of it, then strikes leg 3's drain with
500 fC, once as an NMOS-drain hit at 2VDD/3 and once as a PMOS-drain hit at VDD/3, each beside a run
without the strike. Every charge comes from the filter's node voltages, because the extracted block has
no device probes. ``strike_equivalent_ps`` is the larger strike charge over the mean gain. The bench also
prints the offset, both gains, the dead-zone check, each strike's charge and the struck drain's extreme,
and the extracted wiring on the two filter nodes. The pump_filter notes (Layout) give the method and the
figures.

The runs use Gear at reltol 1e-4 and trtol 1, with a 1 ns step limit in the pulse-pair runs and 5 ps in
the 55 ns strike runs. Each pulse-pair run begins with one warm-up pair whose charge is dropped. In one
``signoff run signoff/pump_filter.toml -j 2`` on twelve legs the bench took 113 (tt), 111 (ss) and 118 (ff)
CPU seconds, 0.25 to 0.26 CPU s per simulated ns.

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

CPU per bench and corner
------------------------

CPU minutes of each sign-off point, from the ``cpu_s`` lines of one ``.ci/run`` on a clean clone of this
design (2026-12-23, commit 7c1c0c8, pump_filter from its extracted layout in every bench that holds it),
with the points of the run sharing the machine's 8 cores and nothing else running. The strike bench runs
its two pump-drain cases a corner one after the other, and the stretch strikes are left to ``make
strike-sweep``.

=========  ======  ======  ======  ==============================================  ==========
Bench      tt      ss      ff      Other points                                    Total
=========  ======  ======  ======  ==============================================  ==========
vco        4.6     6.6     5.1     13.9 (ss, -40 C), 6.3 (ff, 125 C, 1.71 V)       36.5
pump       2.2     2.6     3.3     1.2 to 1.4 for each of the 8 mismatch samples   18.4
model      4.5     4.7     5.7                                                     14.9
loop       12.6    22.9    14.6                                                    50.0
strike     9.3     9.9     9.0                                                     28.2
jitter     2.0     19.9    3.3                                                     25.2
logic      1.3                                                                     1.3
sequence   0.3                                                                     0.3
flow       11.1                                                                    11.1
vcp        1.3     1.3     1.3     signoff/pump_filter.toml                        3.9
=========  ======  ======  ======  ==============================================  ==========

tile_pll's benches came to 185.9 CPU minutes (``python3 -m tilepll.cputime``) and pump_filter's vcp bench to
3.9. The whole ``.ci/run``, timed by the ``time`` in ``.ci/run`` (faults, flow, netlists, layout and pytest
included), took 49.5 minutes of wall time and 212.1 CPU minutes (209.0 user and 3.1 system), against the
aims of 45 minutes and about 250 CPU minutes, so the wall time misses its aim by 4.5 minutes. The spec check
took 2212 s and the faults' reruns 626 s. The loop bench grew by the rows' own fit (111 to 147 CPU s a
corner) and the model bench by the four more ring curve points and the preset run. The jitter bench at ss is
the run's last point: signoff starts it after the corners' own points, and its free and kicked rings at ss
take about 24 Newton iterations a time point with the trapezoidal method (Design failures, Low-pass ring at
ss in the loop benches). The loop and jitter benches at ss, the two longest points, took 22.9 and 19.9 CPU
minutes here against 21.0 and 17.8 in the clean-clone run of commit 9d831e8 (2026-12-22, the same circuits,
with the loop bench's ten-cycle check tightened since), which took 46.2 minutes and 205.4 CPU minutes in
all. The vc_window deck, the extraction and the layout checks print no ``cpu_s`` and count only in the
``time`` figure.

A bench's CPU time on this machine depends on how busy the machine is. The fourth release's clean-clone
run of 2026-12-21 read 175.6 CPU minutes in tile_pll's benches with the eight stretch strikes at tt,
which alone took most of the strike bench's 52.9 minutes there.
