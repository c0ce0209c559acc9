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
   * - ``filter_charges(time, control, plate, c1, c2, bounds)``
     - Charge into the loop filter between successive bounds, C2·Δv(vctrl) + C1·Δv(c1), each voltage
       interpolated at the bounds.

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

Charge into the filter
----------------------

The pump and strike benches count the charge that reaches the loop filter from its two voltages, as
the model bench's pump table already did. The filter's stored charge C2·v(vctrl) + C1·v(c1) changes only by what flows in from
outside, whatever R2 is moving between the two capacitors at that moment, so a window's count needs
no wait for the filter to settle. Only the ports of pump_filter and one inner net, the C1 plate, are
read, which keeps the count the same on the schematic and on the flat netlist of the drawn layout.
Positive charge raises vctrl.

In the pump and strike benches C1 and C2 come from a calibration run at the bench's corner
(``pump.measure_filter``). The charge
runs' circuit is held idle, vctrl is held at VDD/2 through 1 MΩ, and the impedance at vctrl from 10 kHz
to 30 MHz is fitted with R2 and C1 beside C2 (``fit.fit_filter``, the model bench's fit). The fitted
capacitors hold whatever else sits on the two nets (wires, switch junctions and the leg resistors'
own capacitance), so no device is named. vc_window is left out of this run, because its two 1 pF
inputs behind 200 kΩ pass for part of C1 below 1 MHz. At tt the fit gives C1 = 160.0 pF and
C2 = 8.16 pF, against 160.0 pF and 8.00 pF for the MIM devices alone. The model bench keeps its own
fit of the loop with vc_window on vctrl, whose C1 is 162.1 pF at tt.

Three uses differ in what they take out of the count:

* The charge runs count each window of 15 ns as it is.
* A ripple run has vc_window on vctrl. The window's input network starts from its DC point and takes
  some 200 ns to settle, so in the two measured periods it draws a fraction of a femtocoulomb a period
  from vctrl, which a locked loop does not see. An idle run of the same deck with the detector held
  reset gives that draw (``pump.window_draw``): its count in each period, less its steady drain before
  the first clock edge (leakage and ngspice's ``rshunt``, which the charge runs count too), carried to
  a whole period. The ripple run's count less this draw is ``ripple_*_charge_fc``. At tt the draw
  was -0.28, +0.05 and +0.57 fC a period at the lower, middle and upper lock points, worth about 5, 1
  and 14 ps of static offset.
* The strike bench counts 8 ns from the strike and takes away the count over the same part of the
  reference period before (``strike.filter_charge``). Both windows lie between the detector's pulses,
  so the earlier one holds what the locked loop moves there anyway.

The steady drain is mostly ngspice's ``rshunt`` of 10 GΩ, which every bench deck puts on every node
(``decks.CONVERGENCE``). Through the some 200 inner nets of the leg resistors it draws about 22 nA per
volt of vctrl from the filter. In a 3 ns idle piece of the gain run at VDD/2 at tt it was 19.5 nA,
and 0.14 nA with ``rshunt`` at 1 TΩ. The legs' count held it as well. Over a 15 ns window it comes to
about 4 ps of static offset at VDD/2 and 10 ps at 2VDD/3 (its charge over the gain). An extracted
pump_filter has another number of nets, so this part of the offsets will move with the layout.

pump_filter's inner nets
~~~~~~~~~~~~~~~~~~~~~~~~

Once pump_filter is drawn, signoff simulates its extracted netlist. That netlist is flat: the devices
are renumbered, and an inner net keeps its schematic path with underscores in place of the hierarchy's
separators (``xvcp/xleg3/pd`` becomes ``xvcp_xleg3_pd``). ``tilepll.nets`` reads the cells' netlist
that the bench simulates (``$SIGNOFF_NETLIST``) and names each inner net in the form it finds there.
pump_filter is taken as the schematic when it instantiates cells of the netlist, and as flat when it
holds kit devices and primitives only. Every instance must name a cell of the netlist or a kit device,
a flat net may not hold a ``.`` or ``/``, and a net asked for must exist, or the lookup raises
``NetlistFormError``. The benches reach these nets, under pump_filter's instance ``xpump``:

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 24

   * - Net
     - Schematic
     - Flat
     - Use
   * - C1 plate
     - ``xlf.c1``
     - ``xlf_c1``
     - start of every run (``.ic``), the charge count, the model's start state
   * - late switch gates
     - ``xvcp.dn_late``, ``xvcp.up_late_b``
     - ``xvcp_dn_late``, ``xvcp_up_late_b``
     - ``switch_gap_ps``
   * - held-off legs' sources
     - ``xvcp.xleg4.upper`` ... ``xvcp.xleg9.lower``
     - ``xvcp_xleg4_upper`` ... ``xvcp_xleg9_lower``
     - start at vctrl when band3 is high, found by their names
   * - struck drain
     - ``xvcp.xleg3.pd``
     - ``xvcp_xleg3_pd``
     - the strike's current source

``python3 -m tilepll.flatten IN OUT`` writes a copy of a cells' netlist with pump_filter flat in that
form, so that the benches can run on it before the layout exists. The four benches were run at tt on
such a copy of signoff's tt netlist, by hand with signoff's tt header, each in its own
folder. Each printed the same figures as on the schematic, to the last digit, and only its CPU time
differed: the pump and strike benches against their runs with the filter's count described below, and
the loop and model benches against a ``.ci/run`` before the change (``locked`` 1, ``lock_time_us``
1.579, ``power_mw`` 6.94, ``model_error_pct`` 4.49, and the same 244 model figures). These runs are on
the schematic's devices in the flat form. Nothing has been run on an extracted layout yet. The block decks
``benches/pump_filter_*.sp`` are not among the benches above. They probe devices by name (the strike
deck reads a strip's current and the MIM devices' values) and instantiate vcp_leg alone, so they run on
the schematic only.

Against the legs' currents
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before this change the pump bench summed the current of the last resistor strip of each leg, a device
probe that the flat netlist does not have. Both counts ran side by side on the same waveforms in one
run of the pump bench at tt on the schematic (``signoff sim signoff/tile_pll.toml pump --corner tt
--samples 0``, 210 CPU s). Its figures are compared below with the same bench's run on the legs'
count, from a whole ``.ci/run`` of the same design before the change (203 CPU s). Where the legs'
figure from the new run is given, it comes from the same close or ripple runs as the new one.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Legs, own run
     - Filter
     - Legs, same runs
     - Filter against legs' own run
   * - ``offset_low_ps``
     - -411.47
     - -413.17
     - -411.34
     - +0.4 %
   * - ``offset_mid_ps``
     - 94.98
     - 95.29
     - 95.11
     - +0.3 %
   * - ``offset_high_ps``
     - 816.50
     - 818.38
     - 816.26
     - +0.2 %
   * - ``gain_low_lag_ua``, ``gain_low_lead_ua``
     - 35.96, 38.01
     - 36.89, 39.19
     -
     - +2.6 %, +3.1 %
   * - ``gain_mid_lag_ua``, ``gain_mid_lead_ua``
     - 68.91, 74.84
     - 69.69, 74.73
     -
     - +1.1 %, -0.1 %
   * - ``gain_high_lag_ua``, ``gain_high_lead_ua``
     - 38.06, 37.54
     - 37.63, 39.06
     -
     - -1.1 %, +4.0 %
   * - ``gain_mid_ua``
     - 71.87
     - 72.21
     - 71.37
     - +0.5 %
   * - ``gain_ratio_min``, ``gain_ratio_max``
     - 0.500, 0.530
     - 0.511, 0.543
     -
     - +2.1 %, +2.5 %
   * - ``gain_step``
     - 0.780
     - 0.794
     - 0.792
     - +1.8 %
   * - ``static_offset_ps``, lower, middle, upper
     - 6.0, 174.4, 746.6
     - 6.8, 174.9, 747.8
     - 6.4, 174.4, 746.6
     - +0.7 ps, +0.3 %, +0.2 %
   * - ``spur_dbc``, lower, middle, upper
     - -66.2, -60.7, -51.7
     - -67.0, -60.5, -51.7
     -
     - -0.8, +0.1, 0.0 dB
   * - ``switch_gap_ps``
     - 728.6
     - 727.1
     -
     - -0.2 %

The offsets, the mean gain at VDD/2, the static offsets away from zero and the spurs agree within
1 %. The gains of one sign, their ratios and ``gain_step`` do not, for two reasons that the runs
show:

* The legs' count integrates currents that ngspice gives at its time points, which run up to 1 ns
  apart under Gear between the pulses. In the same gain runs it read 0.08 to 0.10 fC a window away from
  the filter's count at 2VDD/3, 0.05 to 0.07 fC at VDD/3 and up to 0.03 fC at VDD/2, against 0.7 to
  1.5 fC at a 20 ps point. The gain runs at the three vctrl were run again with a 10 ps step limit.
  There the two counts agreed within 0.03 fC a window, and the legs' count had moved by up to
  0.12 fC from its value at the bench's limit, the filter's by up to 0.06 fC. The filter's count reads
  the state that the simulator keeps, not an integral over its steps.
* The charge runs scatter from run to run by about 1 % of a 20 ps point. Three gain runs at VDD/2 with
  the bench's deck, at offsets of 94.980, 94.985 and 94.990 ps, gave 1.378 to 1.395 fC at +20 ps in
  both counts. A gain of one sign is the charge 20 ps from an offset that an earlier run found, so a
  fraction of a picosecond between that offset and the gain run's own zero moves the two signs apart.
  At VDD/3 the new gain run's zero lay 0.55 ps after its offset, about 3 % of each sign. ``gain_step``
  agrees within 0.2 % between the two counts of the same runs (0.794 and 0.792), and 0.788 and 0.786
  with the 10 ps limit, so the earlier run's 0.780 is this scatter.

The difference of about 0.02 fC a window that remains at a 10 ps limit comes from the leg resistors'
own capacitance, which follows vctrl and sits in the fitted C2 but outside the legs' probes, and
from ``rshunt`` on the filter's nets (about 1 nA at 0.9 V).

In the strike bench the filter's count of the strike gave -22.5 fC (NMOS drain) and +24.3 fC (PMOS
drain) at tt, and the struck leg's current over the same 8 ns of the same run -22.8 and +24.7 fC. The
filter's count also holds what the loop's other loads on vctrl return in those 8 ns. For vc_window's
two inputs behind 200 kΩ alone, the strike's step of 2.8 mV on vctrl gives an estimate of 0.2 fC.

The model bench already counted its pump table from the filter's voltages, and only the C1 plate's
name changed there. A run at tt (``signoff sim signoff/tile_pll.toml model --corner tt --samples 0``)
printed the same 244 figures as the earlier ``.ci/run``, to the last digit: ``bw_n10_mhz`` 2.09 to
3.11, ``bw_n20_mhz`` 1.80 to 2.99, least ``pm_n10_deg`` 64.0 and ``pm_n20_deg`` 62.6.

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
   * - ``frequency_sensitivities``, ``bias_slopes``
     - df/dv for K nodes from a base run and K runs that each moved every node. ``bias_slopes`` drops
       the nets at a logic level with their runs first, and a net that its own current moved by more
       than 50 mV raises.
   * - ``ring_devices``
     - ring_vco's devices in stages, chain and nbias low-pass, from the cell's nets alone, with the
       nets outside the stages that gate a stage device.
   * - ``read_raw``, ``device_noise``
     - An ngspice ASCII rawfile of real vectors, and each device's white and flicker power from a
       noise plot's root densities. A device's vectors are grouped under the project's instance
       (``onoise_r.xbias.xr1.x0.rbody`` belongs to ``xbias.xr1``). A nan is read only in a generator
       that a device's total covers.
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
   * - ``filter_charges``
     - A charge into vctrl that moves on to C1 through R2, as the exact two-capacitor response, counts
       in full in its window and zero in the next, for kicks of either sign landing 2.5 ns before a
       window closes. Swapped voltages or a doubled C1 or C2 miss by over 30 %, and bounds outside the
       data or out of order, NaN, unequal lengths and capacitors that are not positive raise.
   * - ``pump.charges_per_edge``, ``pump.window_draw``, ``pump.locked_ripple``
     - The same response per reference edge, with swapped capacitors missing by over 50 %, and a
       missing node or window raising. An idle run with a drain of 20 nA from the start and a window
       draw of 0.5 and 0.45 fC, or -0.3 and -0.27 fC, in its two periods gives that draw within 0.1 aC,
       and an idle run shorter than two periods raises. A ripple run with 1.2 and 0.8 fC from the pump
       and such a draw on top gives 1.0 fC a period over two periods and 1.2 fC over the first, once
       the draw is taken out.
   * - ``strike.filter_charge``
     - A strike of -25, +25 or -12 fC over a background of 0.4 fC every period gives its charge within
       0.1 aC. A run that ends before the window, a strike with no period before it and a missing C1
       plate raise.
   * - ``tilepll.nets``
     - The current schematic (``build/xschem/pump_filter.spice``) names the C1 plate, the late gates,
       the struck drain and the held-off legs' sources by their paths, and
       ``tests/cases/pump_filter_flat.spice``, a few lines in the extracted form, by their flat names.
       A flat copy of the schematic (``tilepll.flatten``) holds every one of its 169 inner nets under
       the flat name. A netlist without pump_filter, with unconverted separators, an instance of a
       missing cell or with the wrong node count, no ``.ends``, two definitions, no elements, an element
       of unknown kind, a missing net, a port asked for as an inner net and an enable leg without both
       floating nodes all raise.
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
   * - ``read_raw``, ``device_noise`` with nan
     - A nan in a MOS's shot-noise generator under a finite total reads, and a nan in a total or a 1/f
       generator raises.
   * - ``ring_devices``, ``ring_groups``
     - A ring unlike the built one (stages in a subcircuit, a two-part low-pass on ``nbias``, a
       band-switched share, a bank switch on an inner logic net) splits into its 22 stage devices, 11
       chain devices and two low-pass resistors, with the bias nets in order. The same ring with
       devices and a bias net renamed splits the same way, and ports renamed are taken by position. A
       missing stage node, a port that is not one, an unknown kit device, an instance short of a node, a
       missing cell and a ring with no bias net raise.
   * - ``frequency_sensitivities``, ``bias_slopes``
     - Three nodes with known slopes give them to 10\ :sup:`-9` with the runs in either order. Two
       bias nets and a logic net give the two slopes and drop the third, also with the nets swapped.
       Dependent runs, too few runs, a NaN, every net at a logic level and a 100 mV move raise.
   * - ``kind``, ``pump_average``
     - Stage, chain, low-pass, bias, pump, R2, window and bench devices get their classes and an
       unknown one raises, a device inside ring_vco included. Duties of 2 % and 1 % weight the three
       pump states, and duties over one period raise.
   * - ``r2_source``, ``r2_noise_ratio``
     - Twice 4kT/R at 3 kΩ and 27 °C reads 2, and 4 at 6 kΩ. No R2 source or two raise.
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
the pump's duties swapped and the corner at a fixed share between points. Each of 15 edits to the ring's
device groups, the bias nets and R2's check also made the tests fail: the gate rule or the supply stop
left out of the stage nets, any chain device taken into the low-pass, ports taken as bias nets, no
logic-level drop, the net moves transposed, the move limit ten times wider, the singular check or the
nan check left out, infinity let through, 2kT in place of 4kT, two R2 sources let through, the ports
read backwards, the low-pass filed as chain and the low-pass left in the chain.
A third list of 17 edits to the filter's count and the inner nets (C1 and C2 swapped, C2 doubled, the
count's sign swapped, bounds out of order let through, the idle run's drain left in or added, vc_window's
draw added instead of taken out, the strike's earlier window left out or swapped, the flat form's
separator check, the missing-cell check, the node-count check and the double-definition check left
out, a flat name looked up with dots, an enable leg with one floating node let through, the strike's
polarity swapped and a flat copy with dots) was applied in the same way. The draw added instead of
taken out passed at first, and the ripple test above was written for it. Every one now fails a test.
