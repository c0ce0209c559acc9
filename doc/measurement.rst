Measurement code
================

Every figure that a bench prints is computed from the simulator's own output by two modules.
``tilepll.waveform`` reads the vectors that ngspice writes with ``wrdata``, and ``tilepll.measure``
turns them into edges, periods, phase errors, pulse counts, band tables, the reference spur and
power. Both use numpy only. Times are in seconds, frequencies in hertz and phases in radians. The
judgements that the loop and strike benches build on them (lock, the ten transistor cycles, the
output phase after a strike) are in ``tilepll.loop`` and ``tilepll.strike``, and are described
after the functions.

Anything that cannot be measured raises ``MeasurementError`` (a ``ValueError``). The reader raises
``WaveformError``, a subclass of it. No function returns zero, NaN or an empty result in place of a
figure, so a bench that catches nothing fails loudly rather than printing a wrong number. The one
empty result that is allowed is a valid waveform with no crossing at all: a dead clock has no edges,
and the counting functions then report every pulse as missing.

Reading waveforms
-----------------

``read_wrdata(path)`` reads a file written after ``set wr_singlescale`` and ``set wr_vecnames``. The
first line names the vectors, time first, and each line below holds one number per name. It returns
``{name: array}`` with ``"time"`` included, names as ngspice wrote them (``v(out)``). The file is
rejected when it is missing or empty, has no header, its first column is not time, a name repeats,
a row has the wrong count of numbers, a value is not a number or is NaN or infinite, time does not
strictly increase, fewer than two rows remain, or the last line has no line end. ngspice always
ends a row with a line end, so the last check catches a file cut inside its last number, which would
otherwise read as a plausible row.

Functions
---------

Edge lists are sorted arrays of times. Inputs are checked for length, dimension, order and finite
values before use.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Definition
   * - ``crossings(time, value, level, edge="rise")``
     - Times where ``value`` crosses ``level`` (``"rise"``, ``"fall"`` or ``"both"``), interpolated
       linearly between the two samples around each crossing. A sample exactly at the level counts
       as above it, so a waveform resting on the level crosses once.
   * - ``period(edges)``, ``frequency(edges)``
     - (last edge - first edge) / (count - 1), and its inverse. At least three edges.
   * - ``frequency_of(time, value, level, skip=0)``
     - Frequency of the rising crossings after the first ``skip`` of them (start-up).
   * - ``phase_errors(ref_edges, fb_edges)``
     - For each reference edge, the nearest fb edge minus the reference edge. Positive means fb
       lags. A tie goes to the earlier fb edge.
   * - ``count_in_windows(edges, boundaries)``
     - Edges in each window [b\ :sub:`k`, b\ :sub:`k+1`).
   * - ``edges_per_period(out_edges, ref_edges, shift=0)``
     - Output edges in each reference period [r\ :sub:`k` + shift, r\ :sub:`k+1` + shift).
   * - ``boundary_shift(out_edges, ref_edges)``
     - The shift that puts those boundaries half an output period away from the output edges, found
       from the circular mean of the output phase against the reference.
   * - ``error_pulses(out_edges, period, t_first, t_end)``
     - Missing plus extra pulses against an ideal clock with edges at t_first + k·period. Each ideal
       edge owns the window from half a period before it to half a period after it. Every window
       that ends by ``t_end`` must hold exactly one edge, and the result is the sum of
       \|count - 1\|.
   * - ``fit_ideal_clock(edges, t_start, t_stop, period=None)``
     - Least-squares (t0, period) through the edges inside [t_start, t_stop], the k-th edge of the
       window matched to t0 + k·period. With ``period`` given, only t0 is fitted.
   * - ``phase_displacement(edges, t0, period)``
     - 2π (edge - (t0 + k·period)) / period for every edge, positive when late. Edges are numbered
       in order from the first one at or after t0 - period/2.
   * - ``peak_phase_displacement(edges, fit_start, fit_stop, after)``
     - The ideal clock is fitted over [fit_start, fit_stop], which must end by ``after``. Returns the
       signed displacement of largest size among the edges after ``after``.
   * - ``slips(ref_edges, fb_edges, after)``
     - Count of reference periods, from the reference edges at or after ``after``, whose fb edge
       count differs from one.
   * - ``band_overlap(bands, codes=None)``
     - Overlap of each pair of bands adjacent in frequency, in percent, their minimum, and the
       direction of the code (``code0_fastest``).
   * - ``largest_step(bands, codes=None)``
     - Largest ratio of f\ :sub:`mid` between adjacent codes, less one (0.20 for a 20 % step).
   * - ``fine_ranges(bands, codes=None)``
     - Per band f\ :sub:`high`/f\ :sub:`low`, f\ :sub:`high`/f\ :sub:`mid` and
       f\ :sub:`mid`/f\ :sub:`low`, and the minimum of each.
   * - ``spur_dbc(time, vctrl, f_ref, kvco_hz_per_v, t_start, t_stop)``
     - Reference spur from the control voltage ripple, 20 log\ :sub:`10` (Kvco·A / (2 f\ :sub:`ref`)).
   * - ``average_power(time, current, vdd, t_start, t_stop)``
     - Mean of vdd·current over the window by the trapezoid rule, in watts.

Counting windows
~~~~~~~~~~~~~~~~

A count is only as good as the place of its window boundaries. In a locked loop the fb edges sit
within a few picoseconds of the reference edges, so a window that starts at a reference edge would
catch two fb edges in one period and none in the next whenever the detector error changes sign.
``slips`` therefore gives each reference edge the window between the midpoints with its neighbours.
A detector error under half a reference period then never changes a count, and a missing or extra fb
edge shows as exactly one slip. ``error_pulses`` places its boundaries half an output period from the
ideal edges for the same reason, so a phase wobble under π never changes a count while a drift of a
whole period shows as one pulse. Output edges counted per reference period sit near the reference
edges plus the divider delay, so ``edges_per_period`` should be given the shift from
``boundary_shift``.

Phase displacement numbers the edges instead of comparing each with its nearest ideal edge. A lost
pulse then shows as +2π and an extra one as -2π, where a nearest-edge rule would wrap both to zero.
The first edge is taken half a period before t0, because a fitted t0 often lands a little after the
edge it stands for.

Band tables
~~~~~~~~~~~

A band table holds rows of (code, f\ :sub:`low`, f\ :sub:`mid`, f\ :sub:`high`) at VDD/3, VDD/2 and
2VDD/3, in any order. The codes must be 0 to n-1 with none missing, or exactly ``codes`` where that
is given. Every frequency must be positive and finite with f\ :sub:`low` < f\ :sub:`mid` <
f\ :sub:`high`, and a code may appear once. ``band_overlap`` also requires f\ :sub:`mid` to be
strictly monotonic in the code, in either direction, because the band search relies on it. The bands
are then sorted by f\ :sub:`mid`. For each adjacent pair, with s the slower band and f the faster,

   overlap = (f\ :sub:`high`\ (s) - f\ :sub:`low`\ (f)) / (f\ :sub:`high`\ (s) - f\ :sub:`low`\ (s))

and a negative value is a gap. As an example, bands of 700 to 1000 MHz and 560 to 690 MHz give
(690 - 700) / (690 - 560) = -7.7 %, whichever of them is code 0.

Spur
~~~~

``spur_dbc`` trims the window to the whole reference periods that start at ``t_start`` (it does not
raise on a partial period, and needs at least two whole ones inside the data). The waveform is
resampled uniformly at four points per simulator step or 256 points a period, whichever is finer, so
the pump's short kicks do not alias onto f\ :sub:`ref`. The mean and linear trend are removed, the
trend being fitted to the mean of each reference period, so the ripple itself, which averages to
zero over a period, does not leak into it. The amplitude A of the f\ :sub:`ref` component comes from
direct correlation with cosine and sine over the window, and the narrowband FM sideband is
20 log\ :sub:`10` (Kvco·A / (2 f\ :sub:`ref`)). A ripple below 1 pV raises, since it is below the
resolution of the written data.

Power
~~~~~

``average_power`` takes the current as given, positive into the circuit. ngspice reports the current
of a voltage source into its + terminal, so for a supply source from vdd to ground the bench passes
-i(vdd). The window's ends are interpolated, so they need not fall on samples, and ``vdd`` may be a
number or a waveform on the same time points.

Loop and strike judgements
--------------------------

Settling run
~~~~~~~~~~~~

``loop.judge_settling`` takes the reference and feedback edges after release and the output edges.
The loop is locked when, over the last 1 µs, every reference period holds exactly N output edges,
the feedback offset moves less than 50 ps peak to peak, and no slip (``slips``) happened after the
phase error first fell below 1 ns. Each failed condition is returned as a reason. The lock time is
the time from release to the reference edge after which the error stays within 50 ps of its mean
over the last 1 µs. A loop that is not locked has no lock time (``None``), and the benches print
``lock_time_us`` only for a locked loop.

Ten transistor cycles
~~~~~~~~~~~~~~~~~~~~~

``loop.check_cycles`` judges the run on transistors alone that starts in lock with a small phase
error. Every reference period must hold exactly N output edges, vctrl must move the way the phase
error less the settled offset asks (up when the feedback lags), and the error's step per cycle must
turn toward the settled offset (the last step smaller than the first, with the error's sign). A run
with fewer than four reference edges, without vctrl, or that starts within 1 ps of the settled
offset cannot be judged and raises.

Output phase after a strike
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``strike.response`` measures the output phase displacement as the specification defines it: the
output edge times against an ideal clock at N times the reference. The ideal clock's period is fixed
at 1 ns and only its phase t0 is fitted, over a window of whole reference periods before the strike
(``fit_window`` takes the last 5 × 20 output edges, from midpoint to midpoint). The displacement of
each edge is then ``phase_displacement`` against that clock. A fitted period would absorb a
frequency error of the loop and extrapolate it over hundreds of output periods, so the period is
never fitted here.

``strike.quiet`` judges the fit window. The control ripple moves the output edges inside each
reference period by a few hundredths of a radian (0.05 rad peak to peak at ff), and repeats every
period, so the window's edges are grouped by reference period and only the groups' means count as
wander. The figures are:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ripple
     - Peak-to-peak displacement of the single edges over the fit window.
   * - wander
     - Peak-to-peak of the five reference-period means. It must stay under 0.05 rad.
   * - drift
     - Slope of a line through the period means, in rad per reference period.
   * - drift at the peak
     - The drift times the reference periods from the window's centre to the peak. It must stay
       under 0.05 rad, because a loop still pulling in a frequency error carries on doing so
       through the response. A loop 50 ppm off frequency drifts 0.006 rad a period, which fails
       once the peak comes 8 periods after the window's centre.
   * - peak
     - The signed displacement of largest size after the strike (``peak_phase_displacement`` with
       the period given).
   * - recovered
     - The first edge after the peak whose displacement is under half the peak, provided the peak
       is at least twice the ripple. A run that ends before it gives no peak.
   * - error pulses
     - ``error_pulses`` against the same ideal clock, from the start of the fit window to the end
       of the run.

The strike run is judged while it runs. ngspice pauses the transient at set times, writes the
output so far, and calls ``python3 -m tilepll.strike``, which runs ``judge_progress`` and answers
through a one-value raw file that ngspice loads: go on, stop, or place the strike. Before the strike
it asks for the last five reference periods to have a wander under 0.05 rad and a drift that,
carried ten periods past the window's centre, stays under 0.05 rad, and it places the strike at the
next mid period once they do. After the strike it stops the run once the phase has recovered or a
pulse is lost or added, or at the longest run. The state (strike time, fit window, last wander and
drift) is kept in a small JSON file that the bench reads after the run, and the bench measures the
whole run again with ``response``. If the in-run check cannot read its data it stops the run, and
the bench's own measurement then fails it.

Oscillator runs and CPU time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``decks.run_tuning`` takes a point's frequency from the rising edges of ``ring_out`` after 2 ns, and
refuses a point whose last edge is more than 1.5 periods before the end of its run, since a ring
that stops part way would otherwise read as running. ``cputime`` adds the one ``cpu_s`` line of
every bench point's log. A log with no such line, more than one, or a value that is not a finite,
non-negative number fails the total.

Phase noise and jitter
~~~~~~~~~~~~~~~~~~~~~~

``tilepll.jitter`` holds the jitter bench's measurement, in seconds of output timing error throughout.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Result
   * - ``kick_shifts``
     - Each kick's phase in the node's cycle and its output time shift, from one least-squares fit of
       the output's rising and falling crossings: one period, a slow quadratic drift, an offset for
       each edge and cycle parity, and one offset for each stretch between kicks. Crossings within the
       settling cycles after a kick are left out. Kicks outside the crossings, a stretch with fewer
       than two crossings left, a kick before the node's first crossing and garbled edges raise.
   * - ``pair_sensitivity``
     - The sensitivity (s/C) from kicks in pairs of opposite charge at one phase, as half the
       difference of the pair's shifts over the charge. A pair that does not start with the positive
       kick or whose two kicks land more than 0.05 of a cycle apart raises.
   * - ``Sensitivity``
     - A periodic cubic spline through the pairs' points, with its mean and rms over the cycle.
   * - ``stage_rates``
     - Each device's white rate, mean(h\ :sup:`2` S), and flicker rate, mean(h √S)\ :sup:`2`, from
       noise held at instants spread evenly over one cycle.
   * - ``frequency_sensitivities``
     - df/dv for two nodes from a base run and two runs that each moved both nodes.
   * - ``read_raw``, ``device_noise``
     - An ngspice ASCII rawfile of real vectors, and each device's white and flicker power from a
       noise plot's root densities. A device's vectors are grouped under the project's instance
       (``onoise_r.xbias.xr1.x0.rbody`` belongs to ``xbias.xr1``).
   * - ``transfers``, ``integrate``, ``rms_jitter``
     - \|1 / (1 + L)\|\ :sup:`2` and \|L / (1 + L)\|\ :sup:`2` of the model's open loop, and the integral
       of a density as a power law between grid points.
   * - ``flicker_corner``
     - Where a flicker part falls to the white part, by a log-log crossing. No crossing, or more than
       one, raises.

Tests
-----

``python3 -m pytest -q tests`` runs the tests in a few seconds. Each function is checked on a
signal with a known answer, tight enough to catch a factor of two, a swapped edge or a swapped
sign. Wherever a function picks a worst case or a minimum, the unequal values are given in both
orders. Missing, empty, truncated and garbled inputs must raise.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Known answers
   * - ``read_wrdata``
     - ``tests/cases/rc_sine.txt``, written by ngspice from ``tests/cases/rc_sine.sp`` (a 1 MHz sine
       into an RC with its corner at 1 MHz), reads as 408 rows at 1 MHz, with the output at
       1/√2 of the input and 125 ns late. Garbled copies of it (each fault in the list above) must
       raise.
   * - ``crossings``
     - A trapezoid clock of 30 % duty gives its rise and fall times exactly, and the level moves
       the crossing by the known fraction of the edge.
   * - ``frequency_of``
     - A 1 GHz clock behind three slow start-up edges gives 1 GHz with ``skip=3`` and the
       end-to-end mean without.
   * - ``phase_errors``
     - fb 100 ps late gives +100 ps, 100 ps early gives -100 ps.
   * - ``edges_per_period``, ``boundary_shift``
     - 20 edges per period, 19 with one removed. Output edges jittering across the reference
       edges give wrong counts unshifted and 20 with the shift, also with the output phase near
       half a period.
   * - ``error_pulses``
     - One edge removed gives 1, one extra edge 1, two extra in one window 2, a wobble of 0.4
       period 0, a slow drift of a whole period either way 1.
   * - ``peak_phase_displacement``
     - A displacement bump of +0.5 rad or -0.5 rad is found within 1 % with its sign, bumps of
       0.3 and 0.5 rad of opposite sign give the larger in both orders, and a lost pulse gives 2π.
   * - ``slips``
     - A missing or extra fb edge gives 1, one before ``after`` gives 0, and fb jittering on both
       sides of the reference gives 0.
   * - ``band_overlap``
     - The 700 to 1000 MHz and 560 to 690 MHz table gives -7.7 % with code 0 fast and with code 0
       slow, three bands give their pairwise overlaps and minimum in both code orders, and a
       non-monotonic table or a missing band raises.
   * - ``spur_dbc``
     - A 1 mV sine at 50 MHz on a ramp, with harmonics, on uneven time steps, gives -43.10 dBc at
       700 MHz/V within 0.02 dB. Doubling the amplitude or Kvco adds 6.02 dB, a window of 10.6
       periods gives the same figure as one of 10, and a train of 200 ps kicks gives its computed
       fundamental.
   * - ``average_power``
     - 2 mA at 1.8 V gives +3.6 mW, and the same current with the source's sign gives -3.6 mW.
   * - ``judge_settling``
     - A feedback error of 3 ns · exp(-t/τ) gives a lock time of τ ln 60 less the release, within
       half a reference period, for τ of 0.3 and 0.4 µs, and 10 ns for a loop settled at release.
       A slip of one reference period after the error fell below 1 ns gives only the slip reason, a
       missing or an extra output edge in the last 1 µs only the count reason ([19, 20] or
       [20, 21]), an error that never falls below 1 ns and one that decays too slowly their own
       reasons. None of these has a lock time.
   * - ``check_cycles``
     - A correction of either sign passes, vctrl moving against the error fails in both signs, an
       error whose step does not turn fails in both signs, a missing output edge gives its count,
       and a run without vctrl, with too few cycles or with no starting error raises.
   * - ``response``, ``quiet``
     - Bumps of ±0.5 rad give their peak and sign within 1 %, bumps of 0.3 and 0.5 rad give the
       larger in both orders, a Gaussian bump recovers w√ln 2 after its peak and a rise with an
       exponential fall τ ln 2 after it, a run cut before half the peak fails, a missing plus an
       extra pulse gives 2, an extra pulse before the strike 1, a slip 1 with 2π, and a clock 10 ppm
       slow shows the drift against the fixed period. A clock off by e has a wander of 2π · 80 · e
       and a drift of 2π · 20 · e with its sign: 3 · 10\ :sup:`-4` of either sign fails on the
       wander, 5 · 10\ :sup:`-5` of either sign on the drift at the peak, and 2 · 10\ :sup:`-5`
       passes. A sine of 0.03 rad at the reference period gives a ripple of 0.06 rad and no wander,
       and a peak inside the ripple never recovers.
   * - ``judge_progress``, ``check_run``
     - A quiet output places the strike at the next mid period, also under 0.03 rad of ripple. An
       output 0.1 %, 0.01 % or 0.005 % off frequency waits and stops at the settling limit. A struck
       run stops after half its peak or at its longest run, and a garbled output file stops the run.
   * - ``band_near_edge``
     - The band nearest inside each window edge in both code directions and with the codes shuffled
       against frequency. No band that fits raises.
   * - ``integrate``, ``rms_jitter``
     - A white density gives its level times 25 MHz less 10 kHz and 4 · 10\ :sup:`-18` / f\ :sup:`2`
       gives 4 · 10\ :sup:`-18` (1/10 kHz - 1/25 MHz), both to 10\ :sup:`-9`, also with band edges
       between grid points. A flat -100 dBc/Hz at 1 GHz gives √(2 · 10\ :sup:`-10` · 24.99 MHz) / 2π GHz.
       A band outside the grid, NaN, zero, falling frequencies and a short density raise.
   * - ``transfers``
     - At 1 kHz the ring's transfer is 1/\|L\|\ :sup:`2` with L = I\ :sub:`P` K\ :sub:`VCO` /
       (N C\ :sub:`total` s\ :sup:`2`) within 1 % and the reference's is 1, at 1 GHz the ring's is 1 and
       the reference's \|I\ :sub:`P` K\ :sub:`VCO` / (N C2 s\ :sup:`2`)\|\ :sup:`2` within 1 %.
   * - ``kick_shifts``, ``pair_sensitivity``
     - A clock whose phase moves at 12 pairs of ±2 fC kicks by h = 0.8 sin 2πφ + 0.1 ps/fC, with odd
       cycles 3 ps late and a step artefact of 0.15 ps cos 2πφ for either sign, gives h within
       10 s/C with its sign, its mean within 2 % and its rms within 1 %. One sign alone is 50 s/C off,
       and phases read from the node's falling edge are 1000 s/C off. Swapped charges, kicks beyond
       the run, too long a settling, a NaN crossing and too few crossings raise.
   * - ``stage_rates``, ``kvco_from_sensitivity``
     - A constant h = 2 ps/fC on white noise gives h\ :sup:`2` S. A sinusoidal h with flicker
       only in the first half of the cycle gives (√S 10\ :sup:`3` / π)\ :sup:`2` within 1 %, and over the
       whole cycle nearly nothing. Uneven instants, mismatched devices, negative noise and too few
       instants raise. h = -500 s/C and +1 mA/V give +1.5 GHz/V.
   * - ``read_raw``, ``device_noise``
     - A rawfile written in ngspice's layout gives each device's white and flicker power, a resistor's
       body and heads added, and a wrong point count, a complex plot, a missing file or a word in
       place of a number raises.
   * - ``kind``, ``pump_average``
     - Stage, chain, bias, pump, R2, window and bench devices get their classes and an unknown one
       raises. Duties of 2 % and 1 % weight the three pump states, and duties over one period raise.
   * - ``run_tuning``, ``cputime``
     - A ring at 1.25 GHz reads as 1.25 GHz, and the same ring stopped at 6 ns of a 9 ns run raises.
       A log without a ``cpu_s`` line, with two, or with a garbled, NaN or negative value fails.

Note that ``pytest.approx`` adds an absolute tolerance of 10\ :sup:`-12` unless one is given, which
passes any charge in femtocoulombs and any time within a picosecond. Tests of such quantities give
their own absolute tolerance or compare in scaled units.

Each fault in a list of 30 deliberate edits to the two measurement modules (a swapped sign, edge or
order, a missing factor of two, the old overlap formula, a window without its half-period offset, a
wrapped phase) was applied to a copy, and every one made the tests fail. A second list of 38 edits
to the loop, strike, oscillator-run and CPU code and to the lock-time print (a doubled or halved
lock time, a lock time for an unlocked loop, swapped signs in the ten-cycle check and in the start
correction, a fitted instead of a fixed period, single edges in place of period means, a drift left
out of the quiet test, the wrong half-peak factor, a missing check of the ring's end or of the CPU
line) was applied in the same way, and every one made the tests fail. So did each of 15 edits to the
jitter measurement: a missing factor of 2 in either dBc conversion, the trapezoid rule in place of the
power law, the two transfers swapped, the kicks' shifts or the Kvco check with the wrong sign, one kick
of a pair alone, the mean of h\ :sup:`2` for flicker or of h for white noise, root densities taken as
power, the pump's gain over the period inverted, the parity classes left out, phases half a cycle off,
the pump's duties swapped and the corner at a fixed share between points.
