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
   A passive ladder at 2.8 kohm takes VDD^2/(4R) = 0.29 mW alone, so the bias block draws more than its
   0.3 mW budget, and its source resistance is 3.36 kohm at ss against 3 kohm. No fix was taken; a ladder
   switched by preset needs a port of the controller.

A flat reference could not hold the ring still
   The ring runs 12 to 20 % faster from -40 to 125 C at a fixed reference current, so a flat bias left
   the low end of the window drifting by about that much. The beta multiplier was replaced by a
   threshold-referenced source: an lvt NMOS holds its own gate-source voltage across generic_nd in
   series with high_po. Its current falls by about a quarter from -40 to 125 C and moves by only a
   few percent between ss and ff, because a high threshold and a high resistor come together.

Start-up held the reference in the wrong state
   The first threshold-referenced core settled with the start-up device still pulling pg down and the
   follower in its linear region, with regular long PMOS mirrors whose threshold near 1.1 V leaves no
   headroom at 1.71 V. The mirrors are lvt, the start-up device is long (L = 8 um) so that it only
   kicks, and its release device is lvt so that it lets go at ss and -40 C.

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
   The first loop's ring ran 42 % faster at 125 C than at -40 C at tt (51 % at ss) at a fixed band and
   vctrl. Taking it apart at tt: the V-to-I's reference current was flat at VDD/2 (128 to 126 uA), rose
   17 % at VDD/3 and fell 19 % at 2VDD/3; the minimum-length PMOS mirror into nstarve added 20 % more
   NMOS current when hot; and with both diodes fed a fixed 129 uA the stages alone ran 32 to 36 % faster
   when hot (bands 15 to 0). The stages' own share came from the minimum-length starving PMOS. With an
   lvt starving PMOS at L = 0.5 um it fell to 12 to 20 %, and a reference current that falls by about a
   quarter when hot (bias_beta's new core and p-well resistance in the V-to-I) cancels the rest. The drift
   is now within +-10 % at every corner.

Ring stuck at a small swing at low current
   With long, wide starving devices, band 0 at low reference current and hot (below about 95 uA at ff
   and 125 C, below 30 uA at tt) leaves rail-to-rail swing for a small, fast oscillation, so its
   frequency rises as the current falls. The operating current stays above that region: the fixed share
   alone gives about 80 uA at vctrl = 0.

V-to-I pair without headroom
   Degenerated pairs of native devices against ladder taps gave a shape that follows VDD and not the
   thresholds, but a native device on the vctrl side has its source near vctrl, so it runs out of drain
   voltage below vi_a near the top of the window and its pair stops delivering current. Only the top
   segment is a pair, of regular devices; the lower part is two degenerated branches.

Kvco/f above its row (three recorded attempts)
   The ring follows its current less at high frequency: d ln f / d ln I falls from about 0.8 near 400 MHz
   to about 0.45 near 1.3 GHz, most at ss and hot. Each half of the window must still reach 1.25 in the
   band that locks 1 GHz at ss, so the reference current must rise faster than exponentially toward the
   top of the window, and the bands that lock 500 MHz, where the ring follows its current well, then see
   Kvco/f up to 1.5 to 1.7 /V when cold. The figures below are from the vco bench's band runs at each
   corner on transistors with estimated wire loads (drift in %, Kvco/f range in 1/V, least half).

   #. Pair at 0.733 VDD, tails of 2.5 bias units: tt +7.7, 0.88 to 1.56, 1.30; ss +9.2, 0.72 to 1.69,
      1.25; ff -9.2, 0.83 to 1.46, 1.34. The half at ss sat on its row.
   #. Pair at 0.72 VDD, tails of 2.75 units: tt +7.5, 0.86 to 1.63, 1.31; ss +8.7, 0.77 to 1.74, 1.28;
      ff -9.4, 0.84 to 1.52, 1.35. Kept.
   #. As the second, with more p-well resistance in both branches so that they fall more when hot and the
      curve stays as convex when hot as when cold: tt +7.1, 0.89 to 1.60, 1.31; ss +8.4, 0.78 to 1.73,
      1.27; ff -10.3, 0.84 to 1.57, 1.35. No gain on Kvco/f, and ff drifted past its row.

   Less fixed share (2.7 units, with the second attempt's pair) steepened the bottom of the window and
   gave ss +10.3 % drift. The row kvco_per_f_high stays unmet with 1.74 /V, and the loop model will
   weigh the resulting bandwidth spread.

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
