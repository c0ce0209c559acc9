Loop model
==========

The loop model is a time-domain description of the whole PLL that steps one reference period at a time.
It is written in Python (``tilepll/model.py``) and takes every parameter from transistor runs of the
blocks at one corner (``tilepll/fit.py``). The ``model`` bench computes the bandwidth and phase margin
from it at every lock point the loop can hold and closes ``pll_ctrl`` around it for the settling and
temperature-ramp rows. The logic's cocotb bench closes ``pll_ctrl`` around it as well, and the ``loop``
bench compares it with the whole transistor loop on a reference phase step.

Equations
---------

The state is the control voltage ``vctrl`` (the top of C2), the voltage of the C1 plate, the ring's
phase in output cycles, the detector's state and the inputs of the window comparators. Times are
absolute seconds. Within a period the model moves from event to event: the reference edge, each
feedback edge and each detector reset. Between two events the pump current is constant, so the
filter has a closed form and only the ring's phase needs an integral.

Detector
   UP rises at the reference edge and DN at the feedback edge. Once both are high, both fall after the
   reset width t\ :sub:`r`. The detector's error of a pair is e = t\ :sub:`fb` - t\ :sub:`ref`, positive
   when the feedback lags. An edge that arrives while its own pulse is already high, or during the
   reset, is lost, as in the tri-state detector on transistors.

Pump
   The pump is a table Q(v, e) of the net charge that one pulse pair moves into the filter, over vctrl
   and the error. It holds everything the detector and the V-CP do at that point, including the reset
   overlap and the static offset that it causes. While one pulse is high alone, the pump delivers the
   table's slope at the matching end, I\ :sub:`up` = ∂Q/∂e at the largest error and I\ :sub:`dn` at the
   smallest, which is the large-signal current of a leg's resistor. The rest of the pair's charge,
   Q(v, e) less what the lone pulse delivered, flows evenly during the reset overlap. A pair therefore
   always moves exactly the table's charge, and a long pulse (during acquisition or a slip) moves charge
   as it happens. Beyond the table's errors Q is continued with its end slopes, and beyond its vctrl
   rows with the slope between the last two rows. No current drives vctrl past either rail.

   The table is measured with all twelve V-CP legs running. In bands 8 to 15 (band[3] high) two legs are
   held off, so there every charge and current is scaled by 10/12. The pump bench measures that ratio on
   transistors as ``gain_step``.

Filter
   With Q\ :sub:`t` = C1 v\ :sub:`1` + C2 v\ :sub:`2` and d = v\ :sub:`2` - v\ :sub:`1`, a constant
   current i into vctrl for a time s gives

   Q\ :sub:`t`\ (s) = Q\ :sub:`t`\ (0) + i s

   d(s) = d\ :sub:`∞` + (d(0) - d\ :sub:`∞`) exp(-s/τ), with d\ :sub:`∞` = i τ / C2 and
   τ = R2 C1 C2 / (C1 + C2).

   While preset is high, the charge relaxes toward C\ :sub:`t` V\ :sub:`p` with the time constant
   R\ :sub:`p` C\ :sub:`t` instead, where V\ :sub:`p` and R\ :sub:`p` are the preset source measured at
   the corner. The model bench measured 0.907 V behind 3.04 kΩ at tt, 0.863 V behind 3.68 kΩ at ss and
   0.951 V behind 2.46 kΩ at ff (``signoff sim signoff/tile_pll.toml model --corner X -j 1``, extracted
   pump_filter).

Ring and dividers
   The ring runs at f(band, vctrl, T). Its phase is the integral of f over the closed-form vctrl, taken
   by the trapezoid rule on 17 points a stretch (denser at the start, where the exponential moves
   fastest). The dividers count N = 2M ring cycles from one terminal count to the next, and each count
   gives a feedback edge one divider delay later. A new M takes effect at the next terminal count, as
   counter_div reloads there. With enable low the ring stops, the phase holds and no feedback edge
   comes.

Window comparators
   Each comparator sees vctrl through its input filter (a first-order lag of 200 ns) and decides at the
   reference edge. vc_low and vc_high hold that decision for the period.

Ring table
----------

ln f is interpolated rather than f, since the ring's frequency moves by nearly equal ratios for equal
steps of vctrl, so ln f is close to straight between points. The table is measured at five temperatures
(-40, 0, 27, 85 and 125 °C). At the corner's own temperature (the grid temperature nearest to it) every
band runs at VDD/2, and the bands that the calibration picks there for some target (500, 600, ... 1000
MHz) also get a curve: 1/3 and 2/3 VDD for every target, and 0.2 and 0.8 VDD as well for 500 MHz and 1 GHz
(N = 10 and 20), whose rows the bench prints.

At the other four temperatures only N = 10 and 20 matter, since the settling runs stay at the corner's
temperature and the ramp runs at 1 GHz. There the bands picked for 500 MHz and 1 GHz and their
neighbours run at VDD/2, and every other band takes its frequency at the nearest temperature already
done, times the drift of the nearest measured band. Such a band only enters the search's comparisons
far from a target. In a fit at tt the estimates lay within 1.4 % of the measured values of a full scan.
A band picked for N = 10 or 20 at any temperature runs at VDD/2 and gets its curve at all five
temperatures, because the drifted lock points read it there. For example at tt, 1 GHz picks band 1 or
2 and 500 MHz band 7, so away from 27 °C the bench runs bands 1 to 3 and 6 to 8 at VDD/2 (and band 0 at
-40 °C, where band 1 is picked) and curves for bands 1, 2 and 7.

Along vctrl the curve is a PCHIP of ln f, continued as a straight line beyond its end points. A band
without a curve at a temperature borrows the curve of the nearest band that has one there, shifted to
its own VDD/2 frequency. Between temperatures ln f is interpolated linearly. The time-domain loop reads
the same function from a table of ln f every millivolt.

The search is the calibration's rule on the VDD/2 frequencies: a binary search for the slowest band
still at or above the target (code 0 is the fastest), then the nearer of it and its slower neighbour.

Small-signal loop
-----------------

At a lock point the loop settles where the pump moves no net charge, at the static offset
e\ :sub:`0`, with Q(v, e\ :sub:`0`) = 0. The pump gain there is I\ :sub:`P` = ∂Q/∂e (in A, since the
mean current is I\ :sub:`P` e / T\ :sub:`ref`). With the error in seconds the open loop is

   L(s) = I\ :sub:`P` Z(s) K\ :sub:`VCO` / (N s), with Z(s) = (1 + s R2 C1) / (s (C1 + C2) (1 + s τ))

and K\ :sub:`VCO` = ∂f/∂vctrl from the ring table. The detector reads the error once a reference period,
and the pump puts I\ :sub:`P` times it into the filter as one short pulse, which the feedback edges show
from the next reference edge on. The rows therefore come from the sampled loop

   L(z) = T Σ\ :sub:`n ≥ 1` l(nT) z\ :sup:`-n`, with l(t) = g (t + (R2 C1 - τ)(1 - e\ :sup:`-t/τ`)) and
   g = I\ :sub:`P` K\ :sub:`VCO` / (N (C1 + C2)),

where l(t) is the impulse response of L(s) and the sums have a closed form. The bandwidth is the -3 dB
frequency of L / (1 + L) on the unit circle, and the phase margin is the phase of -L where the size of L
is 1, both below half the reference frequency. Against the continuous loop the sampled one reads about
2 % more bandwidth near 1.6 MHz and about 7 % more near 3.6 MHz (the model bench's notes at tt and ff),
with up to about 2.5° less margin.

A lock point is a band, a ring and a temperature. For N = 10 and 20 the bench takes the band that
the search picks at each of the five temperatures, with three rings: the ring as fitted and the two
half-step extremes of the search, the worst rounding the search can leave. An extreme is the ring with
every frequency scaled so that the frequency half way to a neighbour's VDD/2 frequency moves onto the
target, and the loop then locks the target itself at the same vctrl with Kvco times the scale. Each of
these is then taken at every temperature at that band, which is the drift over a ramp. A point whose vctrl falls outside the comparator window is not held, since drift tracking
would step the band there, and the bench lists it in a note.

The time-domain model confirms the small-signal figures. It starts in lock at a point, moves the
reference edges 10 ps later, and records the detector's error for 200 periods. The loop gain of the
sampled loop's step response is then scaled until it fits that record, and the bandwidth at the fitted
gain is compared with the small-signal one. The step is small because a larger one reaches into the
curved part of the pump table (at 50 ps the step read 15 % high at 0.65 V, tt).

Fits
----

``python3 -m tilepll.fit --corner tt --out tests/cases/model_tt.json`` writes a corner's parameters, and
the ``model`` bench makes the same fit from signoff's header and netlist. Every run uses the cells of
the netlist and the corner's models, supply and passives.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Run
     - Fitted as
   * - Ring table
     - ring_vco with bias_beta, div2_tspc and clock_buffer into 0.5 pF, vctrl a DC source, decks a
       temperature with ``.temp`` after the header, each point at least 4.5 cycles after 2 ns of start
       and 50 steps a cycle
     - frequency from the rising edges of ring_out
   * - R2, C1, C2
     - AC impedance at vctrl of ``tile_pll_settling`` (bias, detector, pump and filter) held idle,
       10 kHz to 30 MHz
     - least squares on the relative error, with a conductance beside the filter for the hold resistor
   * - Pump table
     - ``tile_pll_settling`` with ref_clk and fb_clk through bench drivers, vctrl held through 1 Mohm at
       1/3, 1/2 and 2/3 VDD, the fb_clk edge moved to the next of 15 errors (0 to ±2.5 ns) every cycle
     - C1 dV1 + C2 dV2 over each cycle with the fitted capacitors, less the hold resistor's charge
   * - Reset width
     - the pump runs, errors within 1 ns
     - median of the UP and DN widths less the error
   * - Divider delay, fb_clk width
     - ring_vco into div2_tspc and counter_div at M = 5, band of 1 GHz, vctrl VDD/2, gear integration
     - median ring_out edge to fb_clk edge, and the fb_clk high time in ring cycles
   * - Window trips
     - none yet
     - VDD/3 and 2VDD/3, 200 kohm and 1 pF at each input
   * - Preset source
     - ``tile_pll_settling`` held idle with ring_vco's three V-to-I gates on vctrl, both preset gates
       closed at 0.4 µs with vctrl and C1 at 0 V, 12 µs
     - voltage the settled vctrl; resistance from the time constant, over C1 + C2, of the least-squares
       line through the origin of the times of vctrl and C1 to 63 ... 99.5 % of their move

Each pump cycle lasts from 0.2 ns before its first edge to 7.5 ns after its reset, rather than a whole
reference period. After the pulses the leg resistors' bodies keep handing charge to the filter, a flow
that decays with a time constant near 1.1 ns, so 7.5 ns leaves up to about 0.1 fC. A shorter window
with the rest of the tail estimated from its decay did not work (see the design failures). The lead only
has to hold the bench driver's delay. The rows sit at the window's edges and middle, since every lock
point lies inside the window and the table continues as a line beyond its last rows, and the errors of
±1 ns are left out, since the charge is nearly straight from 600 ps to 2.5 ns. Against the table of
five rows and 17 errors, the same data with these three rows and 15 errors moved no lock point's pump
gain by more than 0.4 % at any corner.

The pump run needs a 20 ps step limit. At 50 ps the charges of a tt run moved by up to 0.4 fC, which
moved the pump gain at lock points whose offset is near zero by up to 16 %, because there the gain comes
from charges 20 ps apart that differ by only 2 fC. The run uses gear integration, because trap stopped at
one fb_clk edge at ss, and the KLU solver, which gave the same charges within 0.01 fC in three quarters of
the time. A row whose mean vctrl sits more than a tenth of the supply from its hold fails the fit.

Plant interface
---------------

The logic's bench drives the model through ``Parameters``, ``Loop`` and ``Controls``:

.. code-block:: python

   from tilepll.model import Parameters, Loop, Controls

   parameters = Parameters.load("tests/cases/model_tt.json")
   loop = Loop(parameters, temperature=27.0)
   loop.preset()
   controls = Controls(band=7, m=10, preset=False, enable=True, temperature=27.0)
   period = loop.period(start=t, controls=controls)

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Name
     - Meaning
   * - ``Controls``
     - band (code 0 fastest), m (5 to 10, N = 2m), preset (detector held reset, vctrl pulled to VDD/2),
       enable (ring on), temperature (None keeps the loop's own)
   * - ``period.fb_edges``
     - rising edges of fb_clk in the period (s)
   * - ``period.fb_width``
     - how long fb_clk stays high after each rising edge (s), 0 with the ring stopped
   * - ``period.up``, ``period.dn``
     - (rise, fall) of each pulse in the period (s)
   * - ``period.vctrl``
     - control voltage at the end of the period (V)
   * - ``period.vc_low``, ``period.vc_high``
     - the comparators' decisions at the period's reference edge
   * - ``period.frequency``
     - output frequency averaged over the period (Hz)
   * - ``period.phase_error``
     - nearest feedback edge less the reference edge (s), or None without a feedback edge within half a
       period
   * - ``loop.kick(t)``
     - every later output and feedback edge moves t later
   * - ``parameters.scaled(k)``
     - every ring frequency times k

A pulse still high at the end of a period is closed there and opens again at the start of the next, so
the lists of consecutive periods join. Where the caller starts a period later than the previous one
ended (a reference phase step), the gap runs first and its edges and pulses are listed with that
period. A divide setting outside 5 to 10 raises ``ModelError`` while the ring runs.

One period takes about 0.5 ms of Python, so a 1 ms ramp of 50,000 reference periods takes about half a
minute. Closed around pll_ctrl through cocotb, a period costs about 1.5 ms of CPU in all, since the
harness plays every edge of the period into Icarus.

The cocotb harness (``tilepll/harness.py``) adds three things for the settling and ramp runs.
``harness.set_ring_scale(k)`` scales every ring frequency of the harness's own parameters by k from the
next period on. ``harness.temperature_profile``, when set, is a function of a period's start time that
gives the temperature the ring table is read at. ``harness.feedback_edges`` keeps every feedback edge the
model has given, in the model's seconds.

pll_ctrl around the model
-------------------------

The settling and ramp rows are the model closed around the logic. Each corner's bench builds pll_ctrl
once for Icarus and runs two cocotb tests in one simulation (``tb/pll_ctrl_loop_runs.py``) with the
parameters it has just fitted. The harness steps the model one reference period at a time with
pll_ctrl's outputs as its controls and plays the period's fb_clk edges, UP and DN pulses and comparator
decisions back into the RTL. The tests save their records, and ``tilepll/closed_loop.py`` measures
them. The same runs can be made outside signoff from a parameter file, for example
``python3 -m tilepll.closed_loop --parameters tests/cases/model_tt.json --folder build/closed_loop_tt``,
which prints every change and both ramps.

Settling
~~~~~~~~

A change starts with a write of M through the register port, as software would make it, and its time
runs from the rising edge of ref_clk that takes the write. The output frequency is the ring's, averaged
over each reference period. The change has settled from the start of the first period after which every
period stays within 0.1 % of 2M × 50 MHz. Each change runs until the output has been inside for 250
periods (5 µs) with ``locked`` high, and for at most 1500 periods (30 µs). A change that does not get
there has no settle time. The bench then names it in a note and prints no ``settle_worst_us``, so the
row fails as not measured.

pll_ctrl keeps the band it locked with for each M, and a later write of that M searches from it in two
windows instead of four, so the first visit to a setting is slower than a later one. We therefore run
every ordered pair of the six settings both ways:

- First visits. Each of the 30 pairs starts from its own reset. The first setting is written and
  searched, and once it has settled the second is written. The second setting has no kept band.
- Kept bands. After one reset, the settings are visited in the order N = 20, 10, 12, 14, 16 and 18
  (warm-up changes, which are first visits as well). A tour of 30 more writes then covers every ordered
  pair once, each to a setting that has its kept band: N = 18, 10, 12, 10, 14, 10, 16, 10, 18, 12, 14,
  12, 16, 12, 18, 14, 16, 14, 18, 16, 18, 20, 10, 20, 12, 20, 14, 20, 16, 20, 18.

Every change starts from the loop settled at the first setting after its own search. ``settle_worst_us``
is the worst of all 65 changes.

Temperature ramp
~~~~~~~~~~~~~~~~

The ramp runs at N = 20 from -40 to 125 °C in a straight line over 1 ms (50,000 reference periods). The
ring table is read at each period's temperature, and pll_ctrl tracks drift with the comparators as in
the product. It runs twice, from both half-step extremes of the band choice. We set up each start by
scaling the ring, not with the band override, because the override turns drift tracking off:

#. After reset at -40 °C, pll_ctrl searches for 1 GHz and the loop locks with the band it picks.
#. Over 1000 periods (20 µs) the ring's frequencies are scaled, in equal ratios a period, until
   1 GHz lies half way from that band's VDD/2 frequency to its faster neighbour's plus one count of the
   search (the start above, with vctrl above VDD/2), or half way to its slower neighbour's plus one
   count (the start below). The search counts fb_clk edges over 32 reference periods, so one count is
   1/32 of the target, and this is the worst choice it can leave. Band 0 has no faster neighbour,
   so its step above is taken as large as the step to band 1, and band 15 mirrors band 14 the same way.
#. The loop runs until it has settled as above. The start counts only if the band has not moved
   during these steps and ``lock_lost`` stayed 0.

When the search at -40 °C does not lock, or a start does not count, the ramp is not run from it. The
bench gives the reason in a note and prints none of that start's figures, so the rows fail as not
measured.

The scale stays at its last value through the ramp. The ramp's figures, printed for each start, are:

``ramp_slips``
   Cycles that slip. Each reference edge owns the window from half a period before it to half a period
   after it. A cycle slips when its window does not hold exactly one feedback edge, or when the
   detector's error jumps by more than half a period from the cycle before, which is a wrap by a whole
   period. After a loss of lock the windows of the new search are empty or hold two edges in many
   cycles, so one loss counts many slips.

``ramp_lock_losses``
   Rises of ``lock_lost``. The flag is sticky, so the test writes STATUS after each rise. That write
   changes nothing but the flag, and a later loss raises it again.

``ramp_peak_error_ns``
   The largest size of the detector's error, the nearest feedback edge less the reference edge, over the
   ramp. It includes the static offset. A window without a feedback edge counts as half a period.

Weighing a change
-----------------

``python3 -m tilepll.study`` reads the model bench's ``model_parameters.json`` of one or more corners and
prints the bandwidth spread and the least phase margin at N = 10 and 20 with the filter scaled
(``--filter 1,1,0.5`` for R2, C1 and C2) and the pump gain scaled by band (``--band-scale 0=1.5,8-15=0.8``).
It was used to weigh the gain step and the filter before drawing them (Design failures, model).

Results
-------

The figures below come from the model fitted to the schematic's block runs (transistors with estimated
wire loads, with pump_filter from its extracted layout of twelve legs), from the model bench in one
``.ci/run`` on a clean clone (2026-12-22, commit 9d831e8). Bandwidth and phase margin are the sampled
loop's. The offsets and pump gains are those of the lock points that the bench names in its notes, over
N = 10 and 20.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Lock points held, N = 10 / 20
     - 55 / 55
     - 55 / 30
     - 60 / 55
   * - Bandwidth, N = 10 (MHz)
     - 2.27 to 3.04
     - 1.78 to 3.23
     - 1.75 to 2.73
   * - Bandwidth, N = 20 (MHz)
     - 1.71 to 3.03
     - 0.90 to 2.79
     - 1.83 to 3.18
   * - Least phase margin, N = 10 / 20 (deg)
     - 64.0 / 62.1
     - 63.1 / 57.5
     - 58.2 / 58.9
   * - Static offset at the lock points (ps)
     - -61 to +335
     - -430 to +377
     - -3 to +199
   * - Pump gain at the lock points (uA)
     - 60 to 113
     - 41 to 91
     - 65 to 127
   * - Step response against the sampled loop's bandwidth (%)
     - -2.5 to +1.5
     - -1.7 to +0.6
     - -1.3 to +1.5
   * - R2 (kohm), C1 (pF), C2 (pF)
     - 1.84, 207.2, 10.36
     - 2.19, 231.4, 11.56
     - 1.55, 184.3, 9.23

tt and ff meet every row. At ss the N = 20 rows miss at band 0, picked at -40 and 0 °C half a step
below 1 GHz and drifted to 85 and 125 °C. At 125 °C vctrl sits near the lower window edge (0.634 V), the
static offset is -430 ps, the pump gain about it only 40.8 uA and Kvco 0.811 GHz/V, so the bandwidth
falls to 0.90 MHz. This comes from the pump's gain against its static offset, whose own row
(``pump_gain_ratio_min``) is unmet, and from the ring's Kvco/f at the window edges. Band 0's own loop
gain at ss spans nearly 3:1 over the temperatures it holds, so no filter or band gain meets every point
with margin (Design failures, model). The fitted C1 holds the drawn 196 pF, the metal over the MIM array
and vc_window's inputs. With the sampled loop the time-domain step agrees with the small-signal
bandwidth within 2.5 %, where the continuous loop read 6.5 to 17 % low at the highest bandwidths.

The settling and ramp figures come from the same runs, with pll_ctrl's RTL in Icarus around the model
fitted at each corner, the measured preset source and the preset wait of 150 cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``settle_worst_us``, all 65 changes
     - 7.24 (N = 14 to 16, first visit)
     - 8.28 (N = 16 to 20, first visit)
     - 7.12 (N = 16 to 14, first visit)
   * - Worst with a kept band (µs)
     - 5.80
     - 6.20
     - 5.66
   * - Band picked for 1 GHz at -40 °C
     - 2
     - 0
     - 4
   * - Ring scale for the start above / below
     - 0.9492 / 1.1954
     - 0.9160 / 1.1814
     - 0.8713 / 1.0585
   * - vctrl over the ramp from above (V)
     - 0.948 to 0.979
     - 0.872 to 0.934
     - 1.014 to 1.044
   * - vctrl over the ramp from below (V)
     - 0.758 to 0.826
     - 0.594 to 0.751
     - 0.877 to 0.891
   * - Least margin to a moved comparator trip (mV)
     - 136 (from below)
     - 2 (from below)
     - 205 (from above)
   * - Drift steps, slips, lock losses (each start)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - ``ramp_peak_error_ns``, above / below
     - 0.272 / 0.118
     - 0.333 / 0.614
     - 0.242 / 0.014

No ramp needs a band step. The closest call is ss from below, where vctrl falls to 0.594 V, 2 mV above
the low trip moved inward by three standard deviations of its mismatch (0.5925 V), from a start half a
step and one search count below the band. A band step there would lose lock and start a new search.

The comparison with the transistors (``model_error_pct``) belongs to the ``loop`` bench. It runs this
fit at the corner's own temperature (``fit_corner`` with one temperature, so that the ring runs only
there) and compares the model with a 2 ns reference step in the whole loop on transistors, started from
the transistors' state about their lock vctrl, moved to the model's own lock vctrl. In the same
``.ci/run`` it read 4.1 % at tt, 12.1 % at ss and 4.0 % at ff.

Planted fault
-------------

``tests/faults/loop_filter_c1_half.patch`` draws C1 with 54 MIM units instead of 108, as a 6 × 9
array in the layout script and as the multiplier in the schematic, so the drawn block still matches its
schematic while the label reads 196 pF. The loop benches simulate the extracted block, so the fault is
drawn in both views. The filter fit then reads about half, the zero moves up
by two, and C1/C2 halves, so the phase margin falls at every lock point. ``phase_margin_n10``, which
holds at every corner on the clean design, fails at each with the fault (the faults group of the same
``.ci/run``, model bench on a patched copy):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Least phase margin, N = 10 (deg)
     - tt
     - ss
     - ff
   * - Clean
     - 64.0
     - 63.1
     - 58.2
   * - C1 halved
     - 52.0 (55 of 55 points below 55)
     - 52.8 (14 of 55)
     - 43.6 (60 of 60)

These figures are from the sampled loop in the clean-clone ``.ci/run`` of commit 9d831e8, with C1 halved
to 54 of 108 units and fitted at 104.7 pF at tt (207.2 pF clean).

Limits of the model
-------------------

- The pump table and the filter come from the corner's own temperature. Their drift with temperature
  is left out of the drift points and the ramp.
- The ring curves of the bands picked for N = 10 and 20 have nine points (0.2, 1/3, 0.4, 0.45, 0.5,
  0.55, 0.6, 2/3 and 0.8 VDD), and the other picked bands three. Kvco between them comes from the PCHIP,
  and a band without a curve at a temperature has the shape of a band a few codes away (its Kvco / f
  differs by a few percent a code). With five points the table missed the steepening above VDD/2 from
  the V-to-I pair: at tt it ran 0.9 % slow at band 2's lock point (0.931 V) with Kvco 13.6 % low, and the
  loop bench's step comparison missed by 38.8 % (Design failures, model).
- Beyond 0.2 and 0.8 VDD the ring is extrapolated in ln f, so the ring's flat foot near 0 V is not in
  the model.
- A ring point's frequency is the mean period after 2 ns of start, but the ring's period still grows
  for about four cycles after its start. At a slow point (about 600 MHz) the mean read 2.5 % fast against
  the settled period, and two fits whose runs differed in length differed by up to 1.4 % at 0.2 VDD.
- Away from the corner's own temperature the VDD/2 frequencies of the bands that are not measured are
  estimates from the drift of the nearest measured band.
- The bias start-up and the window comparators are nominal until their own benches give figures.
- The preset source is one resistance. The transistors' charge starts faster and ends slower than that
  exponential, and the model's times to 63 ... 99.5 % of the move differ from theirs by up to 115 ns at
  tt, 145 ns at ss and 53 ns at ff (model bench runs). With the bias off, the model pulls vctrl to VDD
  through the same resistance, where the open ladder has about twice it.
- The detector's reset width is one number. Its small change with the error is in the pump table's
  charge but not in the pulse times handed to the logic.
- The ring follows vctrl at once, and no noise is modelled.
- The comparators' trips and the divider delay do not follow the temperature in the ramp either. The
  ramp moves both trips inward by three standard deviations of their mismatch instead (22.5 mV for the
  low trip and 10.5 mV for the high one, from vc_window's eight mismatch samples at tt).
