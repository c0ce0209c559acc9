Design failures
===============

Each failure met while building the loop, with its cause and the fix. Figures are from schematic runs
at the corner named.

clock_buffer
------------

Edges too slow
   The first last stage (Wn/Wp 26/60 um) gave 120 ps rise at tt and 138 ps at ss into 0.5 pF, against
   100 ps. It was too weak, and its P/N of 2.3 left the rise slower than the fall. The last stage is now
   44/130 um (P/N 2.95) with the earlier stages scaled, which gives 86 ps at ss.

Duty skew from the P/N ratios
   With 9 um of PMOS in stage 2 the buffer added +0.8 % duty at ss and +1.2 % at ff, and 7.5 um overshot
   to -1.1 % at tt. 8 um in stage 2 and 29 um in stage 3 give -0.5 to +0.6 % over the corners.

Frequency parameter read as a name
   In the bench, ``alterparam freq = $mhz.e6`` made ngspice read ``mhz.e6`` as a variable. The frequency
   is now built in a vector and passed as ``$&hertz``.

bias_beta
---------

Reference at half its target
   The resistor was sized from a probe that read all the current returning to vss, not the output
   branch's, so the first cut gave 9.9 uA. The resistor was cut to about 60 % of its length.

No negative temperature coefficient in res_high_po
   The plan mixed res_high_po with a positive-coefficient resistor. In the kit's model the body of
   res_high_po has +0.51e-3/K and its heads none, so it offers nothing to cancel. The resistor is
   res_generic_nd in series with res_iso_pw instead, and the reference moves 6.5 % over -40 to 125 C at
   tt.

Temperature sweep gave false points
   A ``.dc temp`` sweep alternated between the zero-current state and the right one, because the
   res_iso_pw model reads the temperature in a behavioural expression that the sweep does not update.
   The bench runs one operating point per temperature instead.

Measures fired during the supply ramp
   At 125 C the preset-time measure triggered on the bench driver's output following the ramp. The
   measures now start after the ramp.

Preset gate too weak at ss and -40 C
   A transmission gate of W 4/8 um passing VDD/2 at 1.71 V has both devices near threshold, and vctrl
   never came within 1 % of vpreset. The preset gates need W 10/20 um or more.

Ladder power against source resistance
   A passive ladder at 2.8 kohm takes VDD^2/(4R) = 0.29 mW alone, so the bias block draws 0.36 mW at tt
   against a 0.3 mW budget, and its source resistance is 3.36 kohm at ss against 3 kohm. No fix was taken
   in this release; a ladder switched by preset needs a port of the controller.

ring_vco
--------

Bus pin broke the netlist
   An ipin labelled ``band[3:0]`` netlisted as ``band[3],band[2],band[1],band[0]`` on the restored
   ``.subckt`` line. ngspice then took the supplies as inner nodes and the ring had no supply, with no
   error. The cell uses four single pins, and the Makefile now turns such commas into spaces.

Too slow at twice minimum length
   With L = 0.3 um inverters band 0 reached only 725 MHz at VDD/2 at tt, and the unstarved ring topped
   out near 1 GHz. The inverters are at minimum length; the starving devices stay long.

Plain nfet as the vctrl device
   Its threshold near 0.7 V passed under 1 uA at VDD/3, so the fine range was only 1.35. An lvt device
   drives a V-to-I with a wide PMOS diode instead.

Frequency barely followed the current
   The starving devices' inner nodes acted as charge reservoirs and band 0 ran near unstarved speed
   (fine range 1.18). A fixed three-unit MIM load per node, wider inverters and six times the current
   fixed it.

Current with enable low
   ``vi_d`` floated and 20 to 90 uA kept flowing with the ring stopped. A PMOS pull-up on ``vi_d`` holds
   it off.

Compressed frequency curve (second pass)
   With the real bias, band 0's frequency rose only as about the square root of the stage current
   (current times 2.0, frequency times 1.39 at tt), so the upper half of the window reached only 1.209
   at ss and 1.18 at ff, 125 C and 1.71 V, against the project's row of 1.22. The narrow NMOS inverter
   and series devices and the wide starving PMOS's drain charge caused it. Three recorded attempts
   (``doc/blocks/ring_vco.rst``): a wider NMOS side, then a narrower starving PMOS (48 um), then
   16 um inverters with 32 um series devices. The last meets the row everywhere (1.27 at the fast and hot
   crossing), and a 2 x 2.5 um bank unit brought the slowest band back under 500 MHz there.

Temperature drift
   The ring runs 42 % faster at 125 C than at -40 C at tt (51 % at ss) at a fixed band and vctrl,
   against the plan's 10 %. The reference current is flat to 2 %, so the stages themselves move less
   charge before the next one switches as they warm. Not fixed in this release; it stands in
   ``signoff/pending`` as a budget the ramp rows depend on.

pfd
---

Reset path too slow
   A first reset path of a NAND, an RC stage, an inverter, a NOR and two latch gates gave 600 to 800 ps
   pulses. The loop is now the set-flag inverter, the NAND and the latch.

Reset race
   Taking the reset from ``q``, one gate before the output node, let it catch the later flip-flop while
   its ``qb`` was still falling. The UP pulse vanished at -50 ps of offset and the gain near zero was
   4.7. The reset now starts from set flags tapped after ``qb``.

Offset-dependent pulse width
   Matching skew by weakening an output-chain NMOS left an inner node too slow to settle in 180 ps. The
   output chains now have a fan-out near 3.

Pulse width at ss
   The gate-only reset loop gives 286 ps at ss against the plan's 150 to 250 ps, and narrowing it
   would take ff below 150 ps. Not fixed in this release; a delay that tracks the corners less is
   needed.

pump_filter
-----------

Gain four times the plan with sixteen legs
   The resistor body and the pump output charge almost at once on a short pulse, so sixteen legs gave
   about 300 uA of small-signal gain at 0.9 V against the plan's 70 uA. The leg count was chosen from
   the measured gain: four legs give 71 to 76 uA at 0.9 V.

Overlap midpoint low
   With a 1 um PMOS switch the overlap midpoint sat below VDD/2 and the offset was +150 ps at 0.9 V.
   The PMOS switch is 1.4 um.

Series resistors in the switches
   Strips of about 10 kohm in series with each switch made the gain linear (24 uA) but pushed the
   offset at the window edges past 300 ps, so they were dropped.

Gain and offset away from mid-rail
   During the detector's reset overlap both switches are on and every pump output sits at the switches'
   midpoint, whatever vctrl is. Equal pulses therefore move charge toward mid-rail, and the loop settles
   with one pulse longer than the other. At tt the small-signal gain falls to 15 to 18 uA at 0.6 and
   1.2 V, and the static offset reaches hundreds of ps. This is a property of the V-CP with an
   overlapping detector; it stays open for the loop model to weigh, since a shorter overlap trades
   against the detector's dead zone.

counter_div
-----------

High time just under one clock period
   A one-cycle fb_clk measured 0.98 to 0.99 clock periods at VDD/2. An output flip-flop now holds it for
   two periods.

Bench values lost
   Vectors made with ``let`` at the operating point vanished after ``tran``, and a failed measure kept its
   old value. Values are carried in ``set`` variables and each time is cleared before its measure, so a
   dead output fails.

div2_tspc
---------

Bench artefacts
   In the slow-edge bench the tap inverter inverts the clock, so the first measurements fell on the
   falling edge and gave a negative capacitance, and with 20 fF of route the clock stopped reaching the
   rails, which looked like a divider failure. The pulse now starts high, a swing check flags a clock
   that does not reach the rails, and the route is 15 fF. The circuit itself met every requirement on
   its first run.

vc_window
---------

Offset from the reference taps' own recovery
   The first cut had the vctrl inputs behind 200 kohm and 1 pF but decoupled each ladder tap with 1 pF
   alone. The common-mode kick at each clock edge then recovered through 200 kohm on one input and
   about 27 kohm on the other, and both trip points sat 2.4 mV outside the window at tt and ss (at ff
   the time-step fault below hid the high one). Each reference input now has the same 200 kohm and
   1 pF, and the error is within the bisection's 0.12 mV.

PMOS pair too slow at ss and -40 C
   With a standard pfet pair (W 8, L 0.5 um) the low comparator took 8.2 ns to decide at 5 mV from its
   trip point at ss and -40 C, most of the 10 ns evaluation phase. The kit's pfet at L = 0.5 um has a
   much higher threshold than at minimum length and passed 1.7 uA at VDD/3 there. In a copy with the
   ladder fault planted (reference at 0.72 V) it did not decide at all at tt and -40 C, and vc_low kept
   a stale value. The pair is now pfet_01v8_lvt (16 / 0.35 um), and the slowest decision is 0.95 ns.

Offset spread from the latch devices
   With minimum-length latch devices the mismatch spread was 9 to 10 mV in both comparators (eight
   samples of our own at tt). Longer latch devices (2 / 0.3 um) brought the NMOS comparator to 5.0 mV
   and a larger pair to 3.7 mV. In the PMOS comparator a standard pfet latch at L = 0.3 um doubled the
   spread to 18 mV, and an lvt latch (4 / 0.35 um) brought it to 4.5 mV. The sign-off's own eight
   samples give 7.5 mV (low) and 3.5 mV (high).

Decisions that depended on the time step
   With a 100 ps step limit and ngspice's default trtol, the high trip point read 40 mV low at ff, while
   a 20 ps limit gave 0.5 mV. The regeneration after the clock edge needs finer steps than the rest of
   the period. The deck sets trtol=1, which agrees with a 10 ps run on every figure at ff, at about a
   fifth of the CPU time.

Kick-back figures in 10 uV steps
   ngspice keeps six digits of a measure, so an excursion of tens of microvolts on a 1.2 V node came out
   in 10 uV steps. The kick-back figures are computed from the vectors instead.

Comparison lost to a redirection
   In the deck's control block, ``<`` on a ``let`` line is an input redirection, so the vector that held
   the expected flag was never made. The comparisons use ``lt`` and ``gt``.

Measurement code
----------------

Slips counted where none happened
   Counting fb edges between consecutive reference edges gave 2 then 0 whenever the phase error in lock
   changed sign. Each reference edge now owns the window between the midpoints with its neighbours.

Flat control voltage not refused
   Rounding left a spur amplitude of about 1e-17 V instead of 0 on a flat vctrl. The ripple must now be
   above 1 pV.

Bring-up
--------

Behavioural detector from B-sources
   The first behavioural detector used B-sources on small capacitors. Their charge was below ngspice's
   charge tolerance, so the time step skipped the 5 ps internal events, the reset node rang to -0.24 V
   and a latch missed its set at 100 ps of offset. XSPICE flip-flops with every delay set and DAC
   bridges with 62.5 ps ramps replaced it.

Bench plumbing
--------------

Oscillator runs too short for slow bands
   A fixed 16 ns run left band 15 with only two rising edges. Each point's run length now grows with the
   band code, and a point with fewer than four edges runs again three times as long.

Model loading repeated for every point
   ``alterparam`` with ``reset`` parsed the models again for every point, about 7 s each. The band runs
   now change the band and vctrl sources with ``alter``, which needs no reset.

Strike phase near the limit with the planned filter
   The ring's gain near 1 GHz came out at 1.5 to 1.7 GHz/V at tt and 1.9 GHz/V at ff (oscillator runs of
   the loop bench, schematic), about twice the plan's 0.7 /V times f, because the fine-range row pulls the other way. With R2 = 4.5 kohm the PMOS-drain
   strike moved the output by 0.84 rad at tt (strike bench, schematic), so ff would have passed 1 rad.
   The strike phase goes as R2 times Kvco, so R2 was halved to 2.25 kohm, with C1 and C2 doubled to
   160 pF and 8 pF to keep the zero and the C2 pole where they were. The loop gain Icp R2 Kvco / N is then
   back near the plan's, and the filter takes about 83,000 um^2 of MIM. The preset gates grew to
   10/20 um, since the bigger capacitors and the weak gate at ss and -40 C slowed preset.

Operating point lost at ff and -40 C
   The whole loop's operating point failed at ff: gmin and source stepping both failed, and ngspice's
   transient start ran for over 20 minutes without finishing a 50 ns run. The dividers' dynamic nodes
   have almost no DC path when cold. Every loop deck now sets ``rshunt=1e10`` (0.1 nA a volt to ground
   on each node), after which source stepping converges in seconds.

Divider run too short at ss and -40 C
   The divider check ran 40 ns. At ss and -40 C the ring's highest frequency is only 1.5 GHz, so M = 10
   gave two feedback edges after the first 5 ns and the bench stopped without a count. The run is now
   60 ns, which holds three edges down to a 1.2 GHz ring.

Oscillator runs missing their loads in the pump bench
   The pump bench's tuning runs load ring_vco with div2_tspc and clock_buffer, which its cell list
   left out, so ngspice found no div2_tspc. Both cells are now listed for that bench.

Ring started by its enable in the band runs
   The band runs first stepped ring_vco's enable to start the ring. Its V-to-I then settled during the
   measurement window, so the ring read about 0.7 % slow, and the whole loop started "in lock" drifted
   by 150 ps a cycle. The ring now starts from its settled operating point with one stage node pulled
   low.

Pump sign in the offset search
   The offset search expected the net charge to fall as the feedback lags, which is backwards: a later
   feedback edge lengthens UP. The check was turned round, and a second fit 30 ps either side of the
   first zero keeps the answer inside the measured points.

Whole loop too slow to simulate
   The whole transistor loop (about 550 devices) ran at 1.65 CPU s per simulated ns with ngspice's
   default solver and a 10 ps step limit. KLU and a 20 ps limit (50 steps in a 1 GHz cycle) bring it to
   about 0.6 s/ns.

Loop bench
----------

Divider phase at the release missed by three periods
   The co-simulated settling run first set the behavioural divider's phase from the oscillator's drift
   at VDD/2, as the plain settling run does. With pll_ctrl in charge, preset pulls vctrl toward VDD
   through the open ladder until the bias runs, and vctrl then settles back through the 0.96 us of
   preset. At tt the drift came to 62.9 output cycles at the release against 6.7 predicted, almost three
   reference periods off. A first run up to the release now gives the phase, and the second run starts
   the divider from it.

Start error read at the release
   The phase was next taken at the release itself, 19 ns before the first reference edge after it, and
   the first error came out at 4.59 ns at tt instead of 5 ns. The phase is now read at that reference
   edge. What remains comes from the DN pulse that the detector gives right after the release, and is
   printed as ``start_error_ns`` (5.22 ns at tt, 5.00 ns at ss, 5.54 ns at ff).

Preset too short after the disabled state (open)
   A run of the co-simulated deck from its operating point with ``enable`` low, where the open ladder
   holds vctrl at VDD, reached the release with vctrl at 1.035 V at tt. The ladder's 2.8 kohm and the
   filter's 166 pF give about 0.46 us, and the 48 preset cycles are about two of these. After a
   power-up or an enable, the search's first window would measure the band well above its VDD/2
   frequency. The loop bench starts from vctrl at VDD/2 and skips the search, so it does not show this.
   It is not fixed here. A longer preset wait, or a ladder that holds VDD/2 while the bias is off, would
   remove it.

pll_ctrl
--------

Flops never reset in the reset test
   The first reset testbench gave ``rst_n`` the value 0 in its declaration. Icarus makes no falling edge
   from that, so no flop was reset and all 8 outputs stayed unknown. The testbench now drives ``rst_n``
   low from an initial block. Any other bench of pll_ctrl (cocotb, or ngspice through d_cosim) must
   also give ``rst_n`` a falling edge.

Kept band fell back to the full search
   In the reset test the kept band read +1 count and its slower neighbour exactly 0. Only a negative
   neighbour counted as bracketing, so the search ran four more windows. An error of 0 on the neighbour
   now brackets, and the search ends after two windows.

Write of M lost after reset
   The harness wrote M one cycle after ``rst_n`` rose, while the reset synchroniser still held the
   registers in reset. The write was lost, the search ran for M = 10, and the case that should have
   ended in ``cal_fail`` locked instead. The harness now returns from reset after the third rising
   edge, and the register notes give the rule.
