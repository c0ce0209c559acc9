Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below is a failing case worked through with numbers. The table keeps the case, its severity, the
fix taken and the test or run that covers it. Where the covering part is not built yet, the last column
names the part that will build it, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and N = 20 the range reached 1 GHz only at the window edge, where the V-CP gain is half its
       nominal value, so the bandwidth fell to 1.1 MHz. At ff and N = 10 the same gave 51.5 degrees of
       phase margin.
     - high
     - Control window VDD/3 to 2VDD/3, coarse range defined at VDD/2, filter resized to 4.5 kohm,
       80 pF and 4 pF. Since the ring's gain came out twice the plan's, the built filter is 2.25 kohm,
       160 pF and 8 pF, which keeps the loop gain, the zero and the C2 pole of the plan.
     - Model bench (bandwidth and phase margin at every corner and both window edges), not built yet.
       The filter values are in ``pump_filter``.
   * - R2
     - A 500 fC strike on a pump drain clamps the node for about 1 ns, and the struck leg's resistor body
       refills from vctrl. About 25 fC reaches the filter whatever the leg count, which gave 1 to 1.5 rad
       with the first filter.
     - high
     - R2 times Kvco halved at the same loop gain. The built ring's Kvco is about twice the plan's, so
       R2 was halved again (2.25 kohm).
     - ``strike`` bench, both polarities at the worse window edge of each, every corner, printing the
       charge through the struck leg's resistor beside the peak phase.
   * - R3
     - A ring at -88 dBc/Hz at 1 MHz gave 10 to 15 ps of integrated jitter against 12 ps.
     - high
     - Ring target -92 dBc/Hz at 1 MHz with a flicker corner below 300 kHz, twice minimum length.
     - Jitter bench, not built yet.
   * - R4
     - A whole transistor lock takes about 100 CPU minutes a corner.
     - high
     - The two-run scheme at every corner, short strike runs, the whole lock as a recorded make target.
     - Every bench prints ``cpu_s`` and ``cpu_s_per_ns``, ``make check`` prints the total, and
       ``make lock-tt`` records the whole run (``doc/full_lock.rst``).
   * - R5
     - The first overlap formula gave 147 % for bands 700 to 1000 and 560 to 690 MHz, which have a gap.
     - high
     - Bands sorted by frequency, overlap taken against the slower band's span, and a frequency at
       VDD/2 that is not monotonic in the code fails.
     - ``tests/test_measure.py``: the two-band table gives -7.7 % in both code orders, and a
       non-monotonic table and a missing band raise.
   * - R6
     - A plain binary search could leave the loop a whole band step off centre, so the 1 ms ramp would
       step the band and slip.
     - high
     - Nearest-band selection, fine range at least 1.5, Kvco/f about 0.7 /V, drift at most 10 %.
     - ``vco`` bench prints the largest step and the fine ranges at every corner; the loop bench's band
       choice keeps the nearer neighbour. The ramp runs on the model, not built yet.
   * - R7
     - At ff, 125 C and 1.71 V, band 15 ran on the bias share alone at 0.54 to 0.66 GHz, so 0.5 GHz
       could not be reached.
     - high
     - Bias resistor with a positive temperature coefficient part, and the slowest band budgeted near
       0.33 GHz at tt.
     - ``vco`` bench at that crossing and at ss and -40 C, as rows of the project's own configuration
       (``range_low_fast_hot``, ``range_high_slow_cold``).
   * - R8
     - vc_window's comparators kick charge into vctrl every reference period, about -32 dBc of spur.
     - medium
     - Each comparator input isolated by about 200 kohm and 1 pF, PMOS pair for the low comparator.
     - vc_window and its place in the pump and strike benches, not built yet.
   * - R9
     - The lock detector ran in preset, so ``locked`` rose with the detector held and an ordinary change
       of M set the sticky flag.
     - high
     - Detector active only while acquiring or locked.
     - Logic bench, not built yet.
   * - R10
     - Drift tracking stepped several times before vctrl settled, and a dead divider drove vctrl to a
       rail with nothing to recover it.
     - medium
     - 16-cycle persistence, 128-cycle hold-off, saturation, re-search with three tries; the dividers
       must count at the ring's highest frequency.
     - The divider part: ``vco`` bench row ``dividers_at_top`` (band 0, vctrl = VDD, M = 5 and 10, every
       corner and both crossings). The logic part: logic bench, not built yet.
   * - R11
     - A count that needs fb_clk edges to clear froze with a dead divider, so a later search
       "succeeded" on an old count.
     - medium
     - Free-running Gray counter sampled through synchronisers, time-outs on every state.
     - Logic bench, not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In lock the fb_clk Gray counter changes just after each fb_clk edge, which sits on the ref_clk edge
       that samples it. A few ps of jitter decide the sample, the per-cycle count reads 0, 1 or 2, and a
       healthy loop loses lock.
     - high
     - The lock test takes the counter's first synchroniser sample on the falling edge of ref_clk, half a
       reference period from the fb_clk edge in lock.
     - Logic bench with the sampling instant swept through the fb_clk edge, not built yet.
   * - S2
     - The return to preset after a loss of lock cleared the sticky lock_lost flag, so a status read
       10 us later showed no loss.
     - high
     - Preset and the search clear only the detector's counters and ``locked``. lock_lost is set only
       from the locked state and cleared only by reset or a register write.
     - Logic bench and the ramp row's status read, not built yet.
   * - S3
     - Charge stored along the long pump resistors raises the small-signal pump gain above V t / R,
       which a resistor with lumped end capacitance hides.
     - high
     - Each leg's resistor is simulated as ten series segments, the charge per pulse is measured, and
       the leg count is chosen from the measured gain: four legs of 206 kohm give 71 to 76 uA at 0.9 V
       (``benches/pump_filter_gain.sp``, tt, schematic), where sixteen gave about 300 uA.
     - ``benches/pump_filter_gain.sp`` (charge per cycle against phase error) and the ``pump`` bench;
       the model fit is not built yet.
   * - S4
     - A band that just meets the 1.5 fine range gives only 1.20 in each half, so the ramp can cross a
       threshold when 1 GHz falls half a step off the band centre.
     - medium
     - Each half, f(2VDD/3)/f(VDD/2) and f(VDD/2)/f(VDD/3), at least 1.22 at every corner and
       temperature; the ramp also runs from both half-step extremes.
     - ``vco`` bench row ``fine_half`` at every corner. The five temperatures and the ramp run on the
       model, not built yet.
