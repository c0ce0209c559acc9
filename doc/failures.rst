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
   During the detector's reset overlap both switches of every leg were on and every pump output sat at
   the switches' midpoint, whatever vctrl was. Equal pulses therefore moved charge toward mid-rail, and
   the small-signal gain fell from 71 to 76 uA at 0.9 V to 15 to 18 uA at 0.6 and 1.2 V (tt). The
   overlap is now removed by time: half of the legs take DN late and the other half UP late, through a
   transistor delay longer than every lock pulse, so a leg's two switches never conduct together and no
   pulse is cut short.

Spur with every leg's DN late
   Delaying DN in every leg, as first planned, separates the UP and the DN charge of each cycle by the
   delay. Leg runs at tt (one leg per pulse width and vctrl, combined by superposition with the filter's
   impedance) gave -33 dBc at 2VDD/3 with a 1.3 ns delay and Kvco of 1.5 GHz/V, and -31 dBc at ss with
   1.6 ns, against the specification's -32 dBc. With the late side split between DN (legs 0 to 4) and UP
   (legs 5 to 9) the charge of each sign arrives at both instants, and the same estimate gave -41 to
   -50 dBc whatever the delay.

Delay chain swallowed short pulses
   A plain inverter chain long enough for the delay (20 stages at L = 0.3 um, 85 ps a stage) lost every
   pulse under 240 ps at tt, and 60 fast stages cost 25 s of CPU for 70 ns. The delay cell now carries
   the start and the stop edge of each pulse as wide pulses down two matched six-stage chains.

Late pulses widened near the shortest width
   In the first delay cell the stop edge depended on how far hold_stop had risen, and the NOR's inner node
   discharged while in was high. Between 190 and 250 ps the output grew 1.3 to 1.9 ps for each picosecond
   of input, which raised the gain of the late-UP legs near zero offset and put a peak of 111 uA into the
   slope at 0.9 V. stop now follows in by five more gates and the NOR's in_delayed device sits next to the
   output; the output's end then stays within 3 ps from the shortest pulse up at every corner.

Late pulse glitch under mismatch
   In the first mismatch sample at tt, stop_late fell before start_late at the end of a cycle, and
   dn_late gave a 30 ps pulse above 0.3 V after the real one (the pump bench's switch-gap measure refused
   the run). The two hold nodes were released only 0.1 to 0.16 ns apart. The long release device now sits
   between the hold node and the switch, so that closing the switch no longer shares the hold node's
   charge with that device's channel, and hold_stop is released through 10 um against hold_start's 5 um.
   stop_late now falls about 0.9 ns after start_late at tt.

Offset moved by the simulator's charge tolerance
   The default reltol of 1e-3 gave charges per edge that wandered by 20 fC, and reltol 3e-4 with chgtol
   1e-15 still put the offset at VDD/3 90 ps from its true place (-280 against -191 ps with the first cell
   at tt), because ngspice's 10 fC charge tolerance leaves the small drain and delay nodes uncontrolled.
   The close and gain points run with Gear, reltol 1e-4 and trtol 1, which agree with the trapezoidal
   method at the same tolerances within 0.07 fC; the trapezoidal method alone at times shrank its steps to
   3 ps for 7 ns and took four times as long.

Gain at the window edges below 2/3 of the mid-rail gain (three attempts)
   The time shift makes the side that carries the static offset set the slope for both error signs,
   which in the plan gives min(vctrl, VDD - vctrl)/R_P, exactly 2/3 of the mid-rail value at VDD/3 and
   2VDD/3. The leg resistor's body charge breaks this: a pulse of one reset width (about 0.2 ns) still
   charges the line, so its incremental charge is 1.5 to 2 times V/R, while the long pulse at a window
   edge (0.6 to 1 ns) sees only V/R. The ratio can therefore only approach 2/3 from below.

   1. The plan as drawn: DN late in every leg and the first loop's switches (1.4 and 0.5 um). Leg runs at
      tt combined for the detector's pulses gave 0.41 at both edges and offsets of -1.09 and +0.88 ns.
   2. Least drain charge: both switches at 0.42 um, which cuts the fixed charge per pulse from 6.3 to
      4.9 fF per volt. The same estimate gave 0.41 to 0.44. The pump bench measures 0.51 (tt), 0.43 (ss)
      and 0.51 (ff) on this design, since the late pulses come out 0.08 to 0.24 ns wider and so see
      less of the body's charge.
   3. All pulses stretched by 0.15 to 0.3 ns, so that even the mid-rail pulse sees the resistive slope.
      The estimate gave 0.50 to 0.59 at tt, but the offsets grew to 1.9 ns at ss, outside the bench's
      1.5 ns search, and the delay would have to exceed 2.5 ns. Shorter legs (103 kohm) were estimated at
      0.64 to 0.68, but a 500 fC strike on one of them sends 30 to 34 fC to the filter against 23 to 25 fC,
      which puts the strike equivalent near 490 ps against the specification's 350 ps.

   Attempt 2 is kept. The row stands in ``signoff/pending`` with its best figure.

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
