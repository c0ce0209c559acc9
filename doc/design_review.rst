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
     - ``model`` bench rows ``bandwidth_n10``, ``bandwidth_n20``, ``phase_margin_n10`` and
       ``phase_margin_n20`` at every lock point the loop can hold. The filter values are in ``pump_filter``.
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
     - ``jitter`` bench row ``jitter`` with ``ring_l1mhz_dbc``, ``ring_flicker_corner_khz`` and each
       source's share; ``tests/test_jitter.py`` (white and 1/f\ :sup:`2` known answers for the
       integrator). With the bias chain designed for flicker noise the estimate is 6.51 ps at tt, 7.47 at
       ss and 5.64 at ff (clean-clone ``.ci/run`` of commit 385d907); the first chain gave 27.3 ps.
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
       choice keeps the nearer neighbour. The ``model`` bench runs the ramp from both half-step extremes
       with pll_ctrl acting (``ramp_slips``, ``ramp_lock_losses``).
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
     - ``vc_window`` bench (trip points, also over mismatch and at ss, -40 C); vc_window sits on vctrl in
       the loop cells of the loop and strike benches, and the pump bench's ripple runs hold it.
   * - R9
     - The lock detector ran in preset, so ``locked`` rose with the detector held and an ordinary change
       of M set the sticky flag.
     - high
     - Detector active only while acquiring or locked.
     - Logic bench: every case holds ``locked`` at 0 while preset or cal_fail is 1, and the search at
       each N and the write of M check that lock_lost stays 0.
   * - R10
     - Drift tracking stepped several times before vctrl settled, and a dead divider drove vctrl to a
       rail with nothing to recover it.
     - medium
     - 16-cycle persistence, 128-cycle hold-off, saturation, re-search with three tries; the dividers
       must count at the ring's highest frequency.
     - The divider part: ``vco`` bench row ``dividers_at_top`` (band 0, vctrl = VDD, M = 5 and 10, every
       corner and both crossings). The logic part: logic bench cases ``drift_tracking``,
       ``feedback_dead_after_lock`` and ``slip_and_tries``.
   * - R11
     - A count that needs fb_clk edges to clear froze with a dead divider, so a later search
       "succeeded" on an old count.
     - medium
     - Free-running Gray counter sampled through synchronisers, time-outs on every state.
     - Logic bench cases ``feedback_dead_from_reset`` and ``feedback_dead_after_lock``.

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
     - Logic bench case ``sampling_edge`` (fb_clk swept from 6 ps before to 6 ps after the ref_clk
       edge) and the planted fault ``logic_rising_edge_sample``, which samples on the rising edge.
   * - S2
     - The return to preset after a loss of lock cleared the sticky lock_lost flag, so a status read
       10 us later showed no loss.
     - high
     - Preset and the search clear only the detector's counters and ``locked``. lock_lost is set only
       from the locked state and cleared only by reset or a register write.
     - Logic bench case ``sticky_loss`` (status read after the new search and 10 us later, cleared by a
       register write).
   * - S3
     - Charge stored along the long pump resistors raises the small-signal pump gain above V t / R,
       which a resistor with lumped end capacitance hides.
     - high
     - Each leg's resistor is simulated as ten series segments, the charge per pulse is measured, and
       the leg count is chosen from the measured gain: four legs of 206 kohm give 71 to 76 uA at 0.9 V
       (``benches/pump_filter_gain.sp``, tt, schematic), where sixteen gave about 300 uA.
     - ``benches/pump_filter_gain.sp`` (charge per cycle against phase error), the ``pump`` bench, and
       the model fit's pump table from the detector, pump and filter on transistors.
   * - S4
     - A band that just meets the 1.5 fine range gives only 1.20 in each half, so the ramp can cross a
       threshold when 1 GHz falls half a step off the band centre.
     - medium
     - Each half, f(2VDD/3)/f(VDD/2) and f(VDD/2)/f(VDD/3), at least 1.22 at every corner and
       temperature; the ramp also runs from both half-step extremes.
     - ``vco`` bench row ``fine_half`` at every corner and five temperatures (raised to 1.25 by P4), and
       the ``model`` bench's ramp from both half-step extremes.

Review of the first loop
------------------------

The first loop was read as built, its benches and measurement tests included, and the parts of the plan
that it changed were reviewed once more. Findings L come from the built loop and P from the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - During the detector's reset overlap both switches of every leg conducted and parked the leg's
       drain at their midpoint. The small-signal gain fell from 71 to 76 uA at 0.9 V to 12 to 18 uA at
       0.6 and 1.2 V, which spread the bandwidth over about 0.5 to 4.5 MHz.
     - high
     - Switches that never conduct together and no dead zone, by the time shift of P1.
     - ``pump`` bench: gain at VDD/3, VDD/2 and 2VDD/3 for both error signs, rows
       ``pump_gain_ratio_min``, ``pump_gain_ratio_max``, ``pump_dead_zone`` and ``pump_switch_gap`` at
       every corner; the ``model`` bench's bandwidth and phase-margin rows at every lock point.
   * - L2
     - ring_vco drifted +42 % (tt) to +51 % (ss) from -40 to 125 C at a fixed band and vctrl, and its
       curves were flat below about 0.7 V. The 1 ms ramp then needed band steps while locked.
     - high
     - Degenerated V-to-I and a bias current that falls when hot, so the drift stays within 10 % and
       Kvco/f within 0.75 to 1.15 /V.
     - ``vco`` bench rows ``temperature_drift``, ``kvco_per_f_low`` and ``kvco_per_f_high`` at five
       temperatures and every corner; the ``model`` bench's ramp from both half-step extremes.
   * - L3
     - The strike runs started at zero phase error, where the pump gain is highest, and ended 330 ns after
       the strike, before the slow corner's peak had passed.
     - high
     - Each run starts at its lock point's settled static offset and lasts until the output phase has
       fallen below half its peak. A run that ends earlier fails.
     - ``strike`` bench at every corner, and ``tests/test_strike.py``
       (``test_judge_progress_stops_after_half_the_peak_or_at_the_longest_run``).
   * - L4
     - Spur and static offset were measured only at the search's band near VDD/2, and the window edges'
       offset lay outside the 600 ps sweep.
     - medium
     - Spur and offset also at both edge lock points, offset search over 1.5 ns either side.
     - ``pump`` bench at every corner and over the eight mismatch samples.
   * - L5
     - The V-to-I mirror devices that set every stage current were at minimum length, while the sizing
       notes credited the long starving devices with the flicker budget.
     - medium
     - Long mirror devices and corrected sizing notes (``doc/blocks/ring_vco.rst``).
     - The ``jitter`` bench's contributor notes. At tt the ``vi_a`` diode and its mirror (L = 1 µm) give
       3 % of the variance, and the ``nstarve`` diode at L = 0.5 µm (24 %) and bias_beta's ``nbias``
       diode (41 %) lead.
   * - L6
     - Measurement tests that could not fail: a lock time accepted over 1.5 to 3.5 us, no slip or count
       case for the settling judge, no test of the ten-cycle check, a CPU log without a figure counted as
       zero, a strike pairing blind to a missing plus an extra pulse, a stopped ring read as running, and
       a loop that never settles given a lock time.
     - high
     - Known answers tight enough for a factor of 2, both orders, garbled and missing inputs that fail.
     - ``tests/test_loop_measures.py`` (``test_settling_lock_time_of_a_decaying_error``,
       ``test_settling_slip_after_the_error_fell_below_1_ns``, the ``test_ten_cycles_*`` cases,
       ``test_cpu_log_without_one_figure_fails``, ``test_tuning_refuses_a_ring_that_stops_before_the_end``,
       ``test_full_lock_prints_no_lock_time_when_not_locked``), ``tests/test_measure.py``
       (``test_error_pulses_missing_and_extra_add``, ``test_peak_phase_displacement_takes_larger_size``)
       and ``tests/test_strike.py`` (``test_band_near_edge_in_either_code_direction``).
   * - P1
     - Gating the switches off during the overlap swallows the remainder pulse and leaves a dead zone of
       about 120 ps (tt) to 160 ps (ss), inside which a strike is never corrected.
     - high
     - No gating. Half of the legs have their DN drive delayed past the longest lock pulse and half their
       UP drive, through the ``vcp_delay`` cell, so every pulse keeps its reset width.
     - ``pump`` bench rows ``pump_dead_zone`` (5 ps either side of the offset) and ``pump_switch_gap``.
   * - P2
     - With non-overlapping switches and zero offset a lagging and a leading error see (VDD - v) / R and
       v / R, a spread of 3.5 against the window's 3.2.
     - high
     - The time shift of P1, so the side that carries the static offset sets the slope for both signs.
     - ``pump`` bench gains for both signs at three vctrl.
   * - P3
     - A filter centred on the floor of the Kvco/f range lets ff at 1.89 V reach 4.5 MHz.
     - high
     - Kvco/f held within 0.75 to 1.15 /V and the filter centred on the loop-gain spread, the strike
       budget read as Q_f / I_P.
     - ``model`` bench bandwidth rows at every corner for N of 10 and 20.
   * - P4
     - A drift that slows the ring when hot runs the upper half of the window out at ff during the ramp.
     - high
     - Each half of the window at least 1.25 at every corner and temperature, drift measured with its
       sign.
     - ``vco`` bench row ``fine_half`` (1.25) and the ``model`` bench's ramp from both half-step extremes.
   * - P5
     - The model's fits and the comparison add 120 to 150 CPU minutes, and a comparison started from the
       model's lock state carries a 0.5 % ring error into the 2 ns step.
     - high
     - Lean fits, a CPU table per bench and corner, the comparison started from the transistors' own lock.
     - ``make check`` prints the CPU total; ``doc/benches.rst`` holds the table; the ``loop`` bench's
       ``model_error_pct``.

Review of the second to fourth releases
---------------------------------------

The built design was read after the fourth release, and its plan was changed for the findings. Findings
D come from the built design and Q from the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The integrated jitter was 27.3 ps at tt against 12 ps, nearly all of it flicker noise in the ring's
       bias chain behind diode-to-stage current gains of 6 and 2.7.
     - high
     - nbias low-pass inside ring_vco (1.1 Mohm, 10 pF, no diffusion on the filtered node), an lvt chain
       with diodes at half the stage devices, the chain's pole above 20 MHz.
     - ``jitter`` bench rows at tt, ss and ff with each source's share; ``vco`` bench row ``chain_pole``.
   * - D2
     - The bandwidth at N = 20 and ss falls to 0.79 to 0.89 MHz at band 0 hot, where the pump gain and
       Kvco/f both fall at the lower window edge.
     - high
     - Pump legs switched in at the lower window edge by a third comparator, and Kvco/f held to 1.15 /V.
     - Not built: the boost legs and the third comparator (``pump_boost_legs`` in ``signoff/pending``).
       The band-switched V-to-I share was tried and is recorded under Design failures, ring_vco; rows
       ``bandwidth_n20`` and ``kvco_per_f_high`` stand in ``signoff/pending``.
   * - D3
     - The half-step extremes ran the unscaled ring half a step away from the target, which understated
       Kvco at one extreme and overstated it at the other by up to 17 %.
     - medium
     - A half-step extreme is the ring scaled by the step, locking the target itself.
     - ``tests/test_model.py`` (``test_scaled_ring_gives_kvco_times_the_scale_at_the_target``,
       ``test_half_step_extremes_lock_the_target_on_a_scaled_ring``); the ``model`` bench rows.
   * - D4
     - The bandwidth and phase margin came from the continuous loop. The model's own time-domain step read
       6.5 to 17 % more bandwidth at the high end.
     - medium
     - Bandwidth and phase margin of the sampled loop, L(z) from the samples of L(s)'s impulse response,
       on ring curves with four more points inside the window.
     - ``tests/test_model.py`` (``test_sampled_figures_of_a_sampled_integrator``,
       ``test_sampled_gain_matches_the_sum_of_impulse_response_samples``,
       ``test_linear_step_follows_the_sampled_closed_loop``); the ``model`` bench's
       ``step_agreement_n10_pct`` and ``step_agreement_n20_pct`` against the time-domain step.
   * - D5
     - The agreement row compared the transistors with a local fit, not with the fit that prints the rows.
     - high
     - The comparison uses the model bench's fit code at the corner's temperature.
     - ``loop`` bench row ``model_agreement``.
   * - D6
     - clk_out has no gate, so the tile sees 1.5 to 3.2 GHz in the bias state and about 1.1 GHz during a
       search.
     - high
     - A glitch-free gate in clock_buffer, opened by pll_ctrl only while locked.
     - Not built (``clock_buffer_gate`` in ``signoff/pending``).
   * - D7
     - The lock test samples UP and DN only at the falling edge of ref_clk, so any error under 10 ns passes.
     - medium
     - lock_window, with UP and DN sampled a delay after their own edges, and a triple-modular detector.
     - Not built (``lock_window`` and ``lock_detector_tmr`` in ``signoff/pending``).
   * - D8
     - The preset was benched into 84 pF through one gate, while its load is C1 and C2 through two.
     - medium
     - The bias bench drives the real loop filter, and the model and the preset wait take its figures.
     - ``bias_beta`` bench; the ``model`` bench's settling row.
   * - D9
     - The ss ramp from below reached 82 mV above the low trip, with neither a count of search
       quantisation nor the trip's mismatch counted.
     - medium
     - The ramp starts half a step and one search count off, with both trips moved inward by three
       standard deviations of their mismatch (7.5 and 3.5 mV from vc_window's mismatch run at tt).
     - ``tests/test_closed_loop.py`` (``test_half_step_scales_add_one_count_of_the_search``,
       ``test_ramp_parameters_move_both_trips_inward``); the ``model`` bench's ramp rows.
   * - D10
     - The documents held two results tables with different figures and results of superseded designs.
     - medium
     - One results table, in the datasheet, from one named run.
     - Read at review (``results_table`` in ``signoff/pending`` until done).
   * - D11
     - A clean-clone ``.ci/run`` took 95 minutes and 477 CPU minutes and failed on a time-out.
     - high
     - Bench jobs one after another, the stretch strikes in ``make strike-sweep``, time-outs for a loaded
       two-core machine.
     - The clean-clone ``.ci/run`` under ``time``, recorded in ``doc/benches.rst``.
   * - D12
     - The notes took the preset wait from VDD/3 as the worst start, and drift steps as keeping lock.
     - low
     - The notes state the start from 2VDD/3 and that a step loses lock.
     - pll_ctrl notes, Sequencer and Drift tracking.
   * - Q1
     - clk_enable following ``locked``, with ``near`` counted toward a loss, would stop the tile clock for
       about 7 us after an ordinary band step.
     - high
     - ``near`` never clears ``locked``; clk_enable falls only on a slip or count failure, preset, the
       search, cal_fail or a write of M.
     - Not built (``lock_detector_tmr``).
   * - Q2
     - A window sampled from the reference edge cannot see a leading feedback edge.
     - high
     - DN sampled the same delay after the feedback edge; a step toward a faster band taken with the clock
       gated.
     - Not built (``lock_window``).
   * - Q3
     - A bypass switch on the filtered nbias node puts a junction on a 10 us node.
     - high
     - No diffusion on the node, and a bias wait at power-up that covers its settling (122.88 us).
     - ``make strike-sweep`` on the filter's input node (``doc/strike_sweep.rst``);
       ``benches/ring_vco_settle.sp``.
   * - Q4
     - An lvt diode mirrored into a regular device moved its gain from 0.21 to 0.44 over temperature.
     - high
     - A diode and every device it feeds are of one flavour.
     - ``vco`` bench drift and band rows at every corner and crossing.
   * - Q5
     - A single clk_enable net into one latch lets one struck flop stop the clock for a reference period.
     - medium
     - Three clk_enable lines, voted 2 of 3 at the gate.
     - Not built (``clock_buffer_gate``).

Which of these rows are met, and with what figures, is in the README's results table and in
``signoff/pending``.
