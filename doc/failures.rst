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
   In the first loop's beta multiplier, the resistor was sized from a probe that read all the current
   returning to vss, not the output branch's, so the first cut gave 9.9 uA. The resistor was cut to about 60 % of its length.

No negative temperature coefficient in res_high_po
   The plan mixed res_high_po with a positive-coefficient resistor. In the kit's model the body of
   res_high_po has +0.51e-3/K and its heads none, so it offers nothing to cancel. The first loop's beta
   multiplier used res_generic_nd in series with res_iso_pw instead, and its reference moved 6.5 % over
   -40 to 125 C at tt.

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

Preset benched on the wrong load
   The bias bench charged 84 pF through one transmission gate, while the preset's load is the loop
   filter, C1 (196 pF, behind R2) and C2 (9.6 pF), through pump_filter's two gates. On that load the 95 %
   point at ss moved from 1.05 to 2.58 us, so after the 48-cycle preset wait vctrl was still about 90 mV
   short when the search began, and the model still assumed VDD/2 behind 3 kohm. The bench now drives
   pump_filter itself, and the model's fit measures the preset source at the corner. With the ladder at
   5.6 kohm a half, vctrl took 4.19 us from VDD/3 to within 5 mV at ss and -40 C, and the preset wait of
   216 cycles that this needs brought the model's settling at ss to 9.70 us against 10 us.

Ladder power against source resistance
   A passive ladder takes VDD^2/(4R) alone, so the bias block draws more than its 0.3 mW budget. At
   2.8 kohm the ladder took 0.29 mW and its source resistance was 3.36 kohm at ss, and the preset on its
   real load then needed 216 cycles of wait. The ladder is now 1.4 kohm (0.58 mW at tt, 0.70 mW for the
   block), which brings the slowest preset to 2.84 us and the wait to 150 cycles (bias bench at ss and
   -40 C, extracted pump_filter). A ladder switched by preset would save the power outside preset, but
   needs a port from the controller and is not built.

A flat reference could not hold the ring still
   The ring runs 12 to 20 % faster from -40 to 125 C at a fixed reference current, so a flat bias left
   the low end of the window drifting by about that much. The beta multiplier was replaced by a
   threshold-referenced source: an lvt NMOS holds its own gate-source voltage across generic_nd in
   series with high_po. Its current falls by 22 to 25 % from -40 to 125 C at the three corners and
   moves by only a few percent between ss and ff, because a high threshold and a high resistor come
   together. At the crossings of transistors against passives they add instead, and the current spans
   14.9 to 29.8 uA (benches/bias_beta.sp with low passives at ss and high passives at ff).

Start-up held the reference in the wrong state
   The first threshold-referenced core settled with the start-up device still pulling pg down and the
   follower in its linear region, with regular long PMOS mirrors whose threshold near 1.1 V leaves no
   headroom at 1.71 V. The mirrors are lvt, the start-up device is long (L = 8 um) so that it only
   kicks, and its release device is lvt so that it lets go at ss and -40 C.

Follower in its linear region at ss, 1.71 V and -40 C
   An operating point of the drawn core with the bench's ring load gives the follower M7 a Vds of 0.10 V
   against a Vdsat of 0.19 V, and the mirror output M4 0.20 V against 0.24 V. The reference still starts
   and gives 23.6 uA, but it moves by 3 % to 1.89 V instead of 2 %. Not fixed. A wider M7 would lower nb
   and give M4 room, and wider mirrors would give M7 room. A lower Vgs in M6 would also help but changes
   the temperature slope that ring_vco relies on.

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

Kvco/f above its row (six recorded attempts)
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

   #. The lvt chain with diodes at half the stage devices, the V-to-I at four times its current and the
      nbias low-pass (the jitter row's fifth attempt, the built ring), with the curve's shape left as in
      the second: tt +5.1, 0.90 to 1.64, 1.32; ss +7.6, 0.78 to 1.72, 1.28; ff -9.2, 0.79 to 1.49,
      1.32. Kept.
   #. As the fourth, with half of each pair tail steered to the dump in bands 2 to 15 by a NOR gate of
      band[3:1] (the slow bands, where the ring follows its current almost linearly): tt +5.0, 0.88
      to 1.39, 1.32; ss +7.6, 0.76 to 1.56, 1.28; ff -8.9, 0.66 to 1.54, 1.27. The ceiling fell at tt
      and ss, but the cut bands at ff lost the top of their curve, and the floor of 0.75 was missed.
      Not kept.

   Less fixed share (2.7 units, with the second attempt's pair) steepened the bottom of the window and
   gave ss +10.3 % drift. With the tails halved in every band, band 0 at ss and 125 C reached only 1.233
   in its lower half (band runs on a copy of the netlist), so the band that locks 1 GHz at ss must keep
   the whole pair. DC sweeps of the reference current on copies of the fourth attempt, with branch b in
   lvt and with a current that follows mobility added into ``vi_s``, showed the same conflict: whatever
   lowers Kvco/f at ff and -40 C, where branch a is well on at VDD/3, also lowers it at ss and 125 C,
   where band 0 already sits at 0.84 to 0.92 with a half of 1.28.

   #. As the fourth, with the starving devices and the diodes that feed them 1.5 times as wide, so that
      the ring follows its current further up (band runs of ``benches/ring_vco_bands.sp`` on a copy of the
      netlist, ss and ff at -40 and 125 C): ss 0.77 to 1.88 /V, ff up to 1.60 /V. The ring then follows its
      current better at the top, so Kvco/f rose with it. Not kept.

   The band runs of the built ring show why a band share cannot close the row. The highest Kvco/f sits at
   the top of the window when cold at tt and ss (the pair's tail current from bias_beta rises when cold,
   so the pair lifts the top most then) and at the bottom of the window at ff (branch a already well on
   at VDD/3). The same band code also runs at very different frequencies over process: band 2 at VDD/2
   runs near 650 MHz at ss and near 1.38 GHz at ff, where the ring follows its current about half as
   well. A share switched by the band code would have to cut the slope at ss and raise it at ff for the
   same code. The row kvco_per_f_high stays unmet with 1.72 /V on the built ring, and the loop model
   weighs the resulting bandwidth spread.

Off bank plates with no DC path
   A bank capacitor whose switch is off had its lower plate floating. The operating point left it at
   0 V, and with the first stage held low for the start the second stage's off plates swung about
   0.8 V below ground once the ring ran, then charged back over microseconds while the ring sped up
   (band 0 at 0.805 V at ss: 977.1 MHz from 20 to 60 ns with the plates started at 0 V, 986.2 MHz with
   them started at 0.97 VDD). The benches started those plates at 0.97 VDD by hand until the fix.
   Each lower plate now has a minimum PMOS to its own stage node, on while its band bit is low (Design,
   Plate hold), and no bench sets a plate. Two 200 ns runs of the ring deck at ss (band 0, 0.805 V,
   schematic, run outside signoff with ``tilepll.decks.ring_lines``) started the second stage's plates
   at 0 V and at 0.97 VDD. They read 986.14 and 986.20 MHz from 160 to 200 ns (-0.007 %), and were
   within 0.011 % of each other from 40 ns on. The 8-unit plate's lowest point rose from -0.57 V to
   0.03 V within 80 ns of the 0 V start.

Plate hold to vdd loaded the bank
   The first hold was a long PMOS (W = 0.42 um, L = 20 um) from each lower plate to vdd with its gate on
   the band bit, 0.5 to 1.1 MOhm with 0.1 V across it over the corners. The off switches of 8 and 1
   units leak 0.7 nA together at ff, 125 C and 1.89 V, so it would hold a still plate within a
   millivolt of VDD. In the running ring, though, band 0 at 0.805 V at ss ran at 745 MHz against
   977 MHz (120 ns runs). An off plate follows 0.97 of its node's swing around its own mean, and the
   pull-up lifted that mean toward VDD, so the first stage's plates swung from 1.2 to 2.2 V. The PMOS's
   channel then sits in its linear region, where the model puts half of its gate (about 67 fF by hand)
   on the plate, which connects most of the bank. The same PMOS as a current source on vi_d gave 800 to 830 MHz, and an NMOS of that
   size to vss on nstarve stopped the operating point from converging. A minimum PMOS to the node
   fixed it (entry above). Its four on each node slowed band 0 by 2.6 % at first, so the fixed units
   went from 2 x 2 um to 2 x 1.8 um. Band 0 and band 15 at VDD/2 at ss then ran 0.06 % and 0.32 % faster
   than before the hold (40 ns runs of the same deck).

Divider run slower with the plate holds (open)
   ``signoff sim`` of the vco bench with ``--corner tt`` also runs the crossings at tt. At 125 C and
   1.71 V its divider run (band 0, vctrl = VDD, 114 ns at 5 ps steps) passed signoff's 30 minutes and
   gave no figure. The first 12 ns of the same deck took 189 CPU s with the plate holds and 131 CPU s
   without them (run by hand, one process each), with nearly the same count of time points (3853
   and 3865), so each point costs about 44 % more and the whole run would need about 30 minutes against
   about 21. The crossings that signoff runs itself (ss at -40 C, ff at 125 C and 1.71 V) finished their
   divider runs in 391 s and 379 s of CPU for the whole part. The cause of the extra cost was not looked
   into.

Divider run ended before its third feedback edge
   The divider runs at the ring's top were sized from the band runs' estimate, 5 ns plus 3.5 feedback
   periods. At tt the first fb_clk edge came 14.3 ns after the start, so M = 5 saw only two edges and
   the bench stopped with an error, and at ss and -40 C the first edge came at 19.4 ns. counter_div's
   first count from its start state lasts about 30 ring periods, so each run now allows 5 ns plus 34
   ring periods before the 3.5 feedback periods, all at 0.9 of the estimate. tt then counts exactly
   (2096 MHz at band 0, vctrl = VDD).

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

Pump bench over its CPU budget
   The pump bench took 11 to 12 CPU minutes a corner, and the mismatch row ran it whole for each of its
   eight samples, 135 CPU minutes of one CI run. A close or gain point cost about 12 s at trtol 1, the
   sweep's interpolated zero fell outside the first close round's 30 ps span at two of the three vctrl,
   every ripple run settled a period before the two it measured and often ran twice, and the oscillator
   runs were sized by band code. A sample now runs only the lock points, a sweep at each and a one-period
   probe before the full ripple run. The close points are 50 ps apart and run, with the gain points and the
   ripple, at trtol 3, the ripple measures from its first edges, and the oscillator points are sized from
   those already run. The bench takes 6.3 CPU minutes at tt (5.7 at ss, 7.1 at ff) and a sample 4.4 to 4.8
   (Sign-off benches, pump), still above the 6 and 4 aimed at. In the samples part of the excess is in
   oscillator decks where, with mismatch on, the trapezoidal method needs about 23 Newton iterations a time
   point. A smaller step limit cured one such deck and slowed another at ff, so it was not taken.

Enable devices too narrow for the shortest pulse
   The first enable devices of vcp_leg_enable were 4 and 2 um wide. ``benches/pump_filter_leg.sp`` showed
   an enabled leg moving 1.8 % (tt) to 2.2 % (ss) less charge than a plain leg on a 0.2 ns UP pulse, and
   0.6 to 0.7 % less on a 1 ns pulse. A short pulse charges mostly the first strips' body through the
   switch's few kOhm, so the enable's on-resistance counts against the switch and not against 206 kOhm.
   8 and 4 um halved that. The devices are now 16 and 8 um in two fingers, and the enabled leg is within
   0.52 % of a plain leg on every pulse at tt, ss and ff.

Gain step read from switch sources at the rails
   The first pump bench runs with the gain step gave 1.68 (tt), 0.849 (ss) and 1.46 (ff) against the
   0.8 expected. A held-off leg's switch sources (``upper`` and ``lower``) float, and the DC point of a
   charge run leaves them at the rails. The first pulses then carry that charge into the filter. On ten
   1 ns UP pulses at ss (a scratch copy of the leg bench), a held-off leg passed 44 %, 17 % and 7 % of
   a plain leg's charge on the first three and settled at 1.35 % (DN: 38 % down to 0.1 %). The locked
   loop keeps those nodes near vctrl, so every run with band3 high now starts them at vctrl, and the
   gain-step run has one pair at the offset before its two points. Started at 0.9 V, the same ten pulses
   passed -0.1 % on the first and 1.3 % from the fourth on. The gain step is now 0.780 (tt), 0.798 (ss)
   and 0.792 (ff).

Lead gain at 2VDD/3 at ss taken from the first pair of its run
   On the extracted block of twelve legs the pump bench gave 37.9 µA at ss and 1.14 V with the feedback
   20 ps late but 13.4 µA with it 20 ps early, so gain_ratio_min fell to 0.197. The pump is not at fault.
   The bench counts each pair's charge from 3 ns before its reference edge to 12 ns after it. At ss the
   extracted delay cell takes 3.2 ns (2.3 ns on the schematic without wire loads) and widens both late
   pulses by 0.36 to 0.37 ns, so in this run they end about 5.6 ns after the edge. At 12 ns the drains of
   legs 0 to 5 are still 23 mV below vctrl and those of legs 6 to 11 12 mV above it, settling with about
   1.7 ns, and 0.57 fC of every pair (17 ps of phase at this gain) reaches the filter in the next pair's
   window. Every later pair gets its predecessor's share back, but the first pair of a run has none, and
   in the gain run the first pair is the -20 ps point. It read -0.267 fC in the bench's window, which is
   the 13.4 µA, where the same pair after one at -20 ps read -0.681 fC. At tt and ff only 0.13 and 0.09 fC
   moved between 12 and 15 ns in the same runs, and their two gains agree within 5 %.

   The delay cell keeps every width at ss. On the extracted block, UP pulses of 1.60 to 2.18 ns and DN
   pulses of 1.79 to 2.19 ns came out 366 to 370 ps longer, within 4 ps of one another.

   After one pair at -20 ps, the 15 ns windows give 35.5 µA early and 36.4 µA late about the bench's
   offset (0.52 and 0.54 of the VDD/2 gain). With the pairs 30 ns apart and settled, the gains are 33 to
   35 µA for both signs in either order. A dropped pair at the first offset of each charge run, as the
   vcp bench and the gain-step run have, would remove the step. It was not made here, and the VDD/3 and
   VDD/2 runs, whose first pairs have the same exposure, were not rerun.

   The runs were ngspice reruns of the bench's gain deck at 1.14 V from the ss corner of one clean-clone CI
   run (pump_filter extracted, the other blocks schematic), with only the feedback edges changed and more
   nodes saved. Their feedback edges were -20, -20, -5, +5, +20 and -20 ps about the 1335 ps offset, six
   pairs at the offset, pairs at ±1.50, ±1.72 and ±1.90 ns (all 15 ns apart), and the offset followed by
   the four gain points 30 ns apart in both orders. Charges are C2·Δv(vctrl) + C1·Δv(c1) with the bench's
   fitted 229.1 pF and 11.55 pF.

   A warm-up pair at the first delay of every charge run, left out of the figures, gave gain_ratio_min
   0.51, 0.48 and 0.52 at tt, ss and ff in a clean-clone CI run. The same run failed the strike bench at
   ss, because the strike starts from the pump's static offset, which the warm-up had moved, and the
   PMOS-drain run's output phase had not fallen below half its peak (-0.325 rad) by the end of its 1803 ns.
   With the warm-up pair leading only the gain runs at VDD/3, VDD/2 and 2VDD/3, the pump bench alone at ss
   gave gain_ratio_min 0.495 but gain_step 0.849988 against the own row's 0.85, since the gain step's
   band3-high run keeps its own first pair at the offset while its divisor, the VDD/2 gain, moved by
   1.2 %. Twelve legs with two held off give 0.833 if every leg carries the same share, so the row has
   little room either way. The pump bench is back as it was, with the first-pair reading of 0.197 at ss
   left standing in ``signoff/pending``; the warm-up pair is to come with a gain-step run measured the
   same way and a strike start that does not depend on it.

pump_filter layout
------------------

Via cut lost to rounding
   A via1 centred on an output line at x = 64.3325 µm came out 0.255 µm wide once each of its edges was
   put on the 5 nm grid, under Magic's 0.26 µm, so the GDS got no cut and lvs found hold_stop_b open in
   the delay cell. Via centres are now put on the grid before the cut is drawn.

High-resistance poly read back as generic poly
   Once Magic's DRC style had been loaded in the session, its GDS output left out the RPM implant, so the
   extraction read every strip and R2 as res_generic_po and lvs found eleven resistors of the wrong kind.
   The script writes the GDS first and runs no DRC of its own, and signoff's drc reads the GDS.

Ports shorted on metal3
   upb's metal3 branch to the UP inverter crossed band3's metal3 drop, and lvs found the ports upb and
   band3 shorted. band3 now climbs to its port on metal4.

Enable gates split at the gap
   Each enable leg's gate link ran under its own devices only, so the right-hand PMOS enable had no band3
   and band3_b reached neither NMOS enable. One link for each gate net now runs under both pairs.

Preset well without its tap
   The vdd drop to the preset gates' well tap landed 1 µm past the tap's end, and lvs found the two PMOS
   bodies on a well of their own. The drop now lands on the tap.

Spacing at two wire ends
   The substrate strip's metal1 stopped 0.05 µm short of its strap's, and dn's via up to its branch sat
   0.12 µm from upb's metal3 branch. Both were moved.

Failing script with exit status 0
   A Tcl error in the layout script still let Magic exit 0, and make kept the old GDS. The drawing now runs
   under catch and exits 1, and make removes the GDS when the script fails.

Strike equivalent over 350 ps on the extracted block (four attempts)
   With ten legs the vcp bench gave 382 (tt), 358 (ss) and 375 ps (ff). A PMOS-drain hit at VDD/3 drives
   the struck drain to 4.3 to 4.6 V, where only the 0.42 µm PMOS switch, turned on backwards, holds it,
   and 21 to 32 fC reach the filter against 58 to 86 µA of gain at VDD/2.

   1. Drain junctions five times as large, on the schematic at tt: the drain still rose to 6.1 V and the
      figure grew from 398 to 411 ps, since the junction clamps little and adds capacitance.
   2. Off-state clamp transistors on every drain, a PMOS to vdd and an NMOS to vss with their gates on
      their own rails, added by hand to the extracted netlist: 369 ps at tt with 1 µm devices and 383 ps
      with 2 µm. They hold the drain near 3 V, but their capacitance carries back most of the charge that
      they save.
   3. Both switches at 0.84 µm, in the extracted netlist: 371 ps at tt, with the offset at VDD/2 moved
      from +109 to +67 ps.
   4. Twelve legs with the filter scaled to keep the loop (R2 1.875 kΩ, C1 196 pF, C2 9.6 pF), drawn and
      extracted: 318 (tt), 288 (ss) and 310 ps (ff). The strike charge stayed at 26.2, 20.9 and
      32.2 fC, while the gain at VDD/2 rose to 82.5, 72.5 and 103.7 µA. The model rows met at ff and ss
      stayed met, and the open bandwidth_n20 at ss moved from 0.897 to 0.894 MHz on the same extracted
      block (pump_filter notes, Layout). This was kept.

Bench gain at ss taken from a disturbed first pair
   The first vcp run on twelve legs gave 196 ps at ss, from a gain of 96.7 and 116.3 µA for the two
   signs where tt and ff gave two nearly equal gains. The first pulse pair of each run at ss left about
   1.5 fC less than the same pair later in the run, so the close point and the gain point that came first
   in their runs were both off, and the offset and the lead gain with them. A single run of fourteen pairs
   from +40 to +140 ps showed the same step at its first pair and a straight line of about 71 µA after
   it. Each pulse-pair run now begins with one pair at its first offset, whose charge is dropped.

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

model
-----

Bandwidth and phase margin below their rows (first loop's pump)
   At tt the model gives 0.75 to 1.44 MHz and 45 to 60 degrees at N = 20, and 0.85 to 1.74 MHz and 49
   to 62 degrees at N = 10, over the 70 lock points of each (model bench, fitted to the schematic's
   block runs). The pump table shows why. With the detector's reset overlap both switches of a leg
   conduct together, so at 0.9 V the loop settles with the feedback 340 ps late, where the pump gain is
   only 20 uA (it is 45 uA over ±100 ps around zero). Toward 1.2 V the offset passes 1 ns and the gain
   falls to 12 uA. The cure is the pump's own fix, the DN drive delayed past the longest lock pulse,
   which is built on its own branch. The model and its fits are not tuned to these numbers and run
   again on the repaired blocks.

Bandwidth over every lock point of the second loop
   The model bench on the second release's blocks gave 1.89 to 4.15 MHz at N = 10 at ff and 0.91 to
   2.55 MHz at N = 20 at ss, against 1.2 to 3.6 MHz (clean-clone sign-off run of 797bd96, model fitted
   to the schematic's block runs). The high points are band 11 locking 500 MHz at ff, where the ring's
   Kvco/f reaches 1.7 /V. The low points are band 0 locking 1 GHz at ss, drifted to 85 and 125 C toward
   the window's lower edge, where the pump gain about its static offset falls to 35 uA and Kvco/f to
   0.87 /V. Within band 0 at ss the loop gain alone spans nearly 3:1, so the band alone cannot choose a
   gain that fits it. Each attempt below was weighed with ``python3 -m tilepll.study`` on that run's three
   ``model_parameters.json`` files (with the pump's legs written as ten in every band, as the pump then
   was).

   1. Filter scaled alone. A grid of R2 (0.7 to 1.1), C1 (0.6 to 1.25) and C2 (0.6 to 1.5) times today's
      gave at best a spread of 3.58:1 over the corners against the row's 3:1, at R2 0.7, C1 0.6 and C2
      0.6 (0.95 to 3.39 MHz), and there the least phase margin fell to 36 deg. A filter that compresses
      the spread lowers the damping, so no filter meets both ends.
   2. Pump gain by band. Two of the ten legs held off while band[3] is high (bands 8 to 15) brings
      N = 10 at ff to 1.59 to 3.33 MHz with a least margin of 56.1 deg and moves nothing else, so it is
      built (pump_filter's gain step). A band-0 gain of 1.35 on top of it reaches only 1.16 to 3.47 MHz at
      N = 20 at ss, and 1.40 reaches 1.19 to 3.61 MHz, because band 0's own spread is nearly 3:1.
   3. Pump gain by band with the filter reshaped. With band 0 at 1.5 times the gain, C1 at 0.9 and C2 at
      0.35 times today's, every corner and N falls within 1.24 to 3.48 MHz with a least margin of 57.7
      deg, the best of a grid of 180 (R2 0.9 to 1.1, C1 0.9 to 1.1, C2 0.35 to 0.6, band-0 gain 1.35 to
      1.6). That margin is 3.5 % at the low end, against the model's 11.9 % disagreement with the
      transistor step at ss (model_agreement), and it needs five more legs that run in band 0 only. It
      is not built.

   The row at N = 20 stays unmet at ss with the built step. Its cure is in the blocks: a pump whose gain
   holds at the window's edges (pump_gain_ratio_min) and a ring whose Kvco/f stays within 0.75 to
   1.15 /V (kvco_per_f_high), each with three recorded attempts of its own under pump_filter and
   ring_vco.

Bandwidth over 3.6 MHz at ff from a coarse ring table
   With the detector's sampling in the bandwidth and the half-step extremes run as a scaled ring, the
   model bench gave 1.76 to 3.64 MHz at N = 20 at ff against 3.6 (``signoff sim signoff/tile_pll.toml
   model`` at ff, pump_filter from its extracted layout, the rest schematic). A filter of 1.69 kohm and
   240 pF was drawn for it and met every row. The loop bench's comparison with the rows' own fit then
   showed that the fit's ring curves, with points at 0.2, 1/3, 1/2, 2/3 and 0.8 VDD only, missed the
   steepening above VDD/2 (Kvco 13.6 % low at band 2's lock point at tt, 38.8 % step error). With four
   more points inside the window the same filter of 1.875 kohm and 196 pF gives 1.75 to 3.18 MHz at ff
   and meets every row it met before, so the filter went back to it. The larger C1 would also have
   slowed the preset by a fifth.

Ten-cycle check failed a loop that pulled in at once
   With the preset ladder halved, the loop bench's transistor run at ss started without the small
   frequency error that had delayed its pull-in. The error, less the settled offset, went from 192 ps to
   -31 ps in ten cycles, with steps of -18 ps at first, -31 ps at the fifth cycle and -13 ps at the tenth,
   so the check that the step per cycle turns toward the offset (the tenth step larger than the first)
   read a lock failure (``signoff sim signoff/tile_pll.toml loop --corner ss``). With the 5.6 kohm ladder
   the same run started about 0.08 % slow and went from 192 to 50 ps. The ladder reaches vctrl only
   through the preset gates, which are off, and why the start moved was not found. The check now also
   passes an error that reaches the offset within the ten cycles and ends smaller than it began, with
   vctrl moving the way the error asks.

Whole lock stopped by the time step (open)
   ``make lock-tt`` on commit 9d831e8 (preset ladder at 2.8 kohm a half) stopped 695 ns into its
   transistor run, 495 ns after preset was released, with "Timestep too small" at the p-well diode of
   ring_vco's branch a resistor. The same target ran to lock on commit 385d907 with the 5.6 kohm ladder.
   The cause was not found in the time taken; the loop bench's transistor runs, which start in lock,
   ran at every corner on the same commit.

Pump table vctrl lost to the convergence shunts
   The pump runs first held vctrl through 1 Gohm. Every strip node of the four legs carries the
   decks' 1e10 ohm convergence shunt, about 0.2 Gohm together, so vctrl sat near 0.16 V instead of
   0.9 V. The hold resistor is now 1 Mohm, and its own charge is taken out of each cycle.

Pump table at long time steps
   With a 50 ps or 200 ps step limit the charge of a cycle moved by up to 3 fC against 20 ps, and its
   curve against the error was no longer monotonic near zero. The pump runs keep 20 ps.

Pump table run stopped at ss
   With trap integration every row stopped at the same fb_clk edge at ss with a time step too small.
   The pump runs use gear, which differs from trap by 0.4 fC or less a cycle at tt.

Filter fit with the hold resistor
   With vctrl held through 1 Mohm the fit of R2, C1 and C2 left 9.5 % of the impedance unexplained at
   10 kHz. A conductance beside the filter is now fitted with them.

Ring curves for every band that any temperature picks
   With the first loop's 42 % drift the calibration picks 15 different bands for the six targets over
   the five temperatures, and curves in all of them at every temperature took about 440 CPU seconds. A
   band now has a curve only where it is picked, and elsewhere borrows the nearest band's curve, which
   brought the ring runs to about 250 s.

Divider run too short and too fine
   The counter's first terminal count came 29 ns into the run at tt, so 45 ns at M = 10 held one whole
   fb_clk pulse and no delay after it. At M = 5 and 40 ns the same happened at ff, where the first count
   came at 30 ns. The run now uses M = 5 for 50 ns, and a 15 ps step limit instead of 5 ps halves its
   cost.

Feedback edge at a period's end
   An fb_clk edge falling exactly on the next reference edge was counted in the period that ends there,
   so a kick that came after it did not move it. Periods are half-open, [t, t + 20 ns).

Ramp cannot start at ss (first loop's ring)
   At ss and -40 C the fastest band runs at only 692 MHz at VDD/2 (model bench, fitted to the
   schematic's block runs). The search's count error for 1 GHz is then about -10 counts against its
   tolerance of 5, so pll_ctrl ends in ``cal_fail`` and neither start of the ramp exists. The loop
   could hold 1 GHz in band 0 at 1.03 V, inside the window, but the search measures at VDD/2. The cause
   is ring_vco's coarse range at ss and cold, which misses the plan's rule that every target lies within
   half a band step of some band's VDD/2 frequency at every corner and temperature. The ring's repair
   (degenerated V-to-I, drift within 10 %) is built on its own branch, and the ramp runs again on the
   refitted model. No setting of the bench was changed for it.

N = 10 never calibrates at ff (first loop's ring)
   At ff and -40 C the slowest band runs at 594 MHz at VDD/2, 19 % above 500 MHz. The search reads
   +6 counts against its tolerance of 5, so every write of M = 5 ends in ``cal_fail`` and the changes to
   and from N = 10 have no settle time (model bench, fitted to the schematic's block runs). The loop
   could hold 500 MHz in band 15 at 0.86 V. The cause is again the ring's coarse range, here at its
   slow end when cold. It waits for the ring's repair like the item above.

Borrowed ring curves at drifted lock points
   The fit gave a ring curve only to the bands picked at each temperature, so a band picked for 1 GHz at
   -40 C and drifted to 125 C read the curve of its neighbour there. At tt band 1 borrowed band 2's curve
   at 125 C, which put Kvco 22 % high at those points, and band 2 at -40 C had only three points, which
   put it 14 % low. The bands picked for N = 10 and 20 at any temperature now get their own five-point
   curves at all five temperatures. The least bandwidth at N = 20 at tt fell from 1.63 to 1.29 MHz with
   that alone (model bench, fitted to the schematic's block runs).

Pump table windows cut short, with the tail's charge estimated
   To save time the pump cycles were cut to 4.5 ns after the reset, and the charge still to come was
   taken from the decay of the flow at each window's end (a time constant near 1.1 ns). On the 7.5 ns
   runs that estimate agreed within 0.02 fC, but in a real run with the short windows the charges moved
   by up to 3 fC and the rows' static offsets by up to 64 ps at tt. The next cycle's switching disturbs the
   leg resistors' bodies while they still discharge, so the tails do not add. The windows stay at
   7.5 ns after the reset.

Device bypass in the pump run
   With ngspice's device bypass the pump run took a fifth less time at tt and moved no charge by more than
   0.06 fC there. At ff, though, every row's operating point kept vctrl near 0.94 V whatever the hold
   source asked, so the three rows were one and a pump gain of 300 uA came out near VDD/2. The pump run
   does without bypass, and a row whose vctrl sits more than a tenth of the supply from its hold now fails
   the fit.

Divider run stalled at ss
   With trap integration the divider run took about 20 Newton iterations a time step at ss and 375 CPU
   seconds for 50 ns. Gear takes 36 s there and moves the delay by 3 to 4 ps, so the divider run uses it.

The logic bench's fast-ring case on the refitted model
   With ``tests/cases/model_tt.json`` fitted to today's ring, the logic bench's ``search_fails_fast``
   case fails 5 of its 6 checks (``logic.failures`` = 5, ``reset_unknown_outputs`` = 0). The case
   scales the ring by 2 and expects the search for 500 MHz to end in ``cal_fail``. The repaired ring's
   slowest band runs at 284 MHz at VDD/2 at 27 C (421 MHz in the first loop's fit), so scaled by 2 it
   runs 13.6 % above 500 MHz, inside the search's tolerance of 5 counts in 32, and the search can
   succeed, which is right for a ring that can still reach 500 MHz. The case now takes its scale from
   the fit, 1.3 times 500 MHz over the slowest band's frequency at VDD/2 (2.29 at tt), so the range is
   out of reach by 30 % for any fit. The logic bench then gives ``failures`` = 0 and
   ``reset_unknown_outputs`` = 0 (``signoff sim signoff/tile_pll.toml logic``, 38 CPU s).

Measurement code
----------------

Slips counted where none happened
   Counting fb edges between consecutive reference edges gave 2 then 0 whenever the phase error in lock
   changed sign. Each reference edge now owns the window between the midpoints with its neighbours.

Flat control voltage not refused
   Rounding left a spur amplitude of about 1e-17 V instead of 0 on a flat vctrl. The ripple must now be
   above 1 pV.

Lock time of a loop that never settled
   The settling verdict gave a lock time of 0 when the error was still outside 50 ps at the last
   reference edge, and ``full_lock`` printed whatever lock time it had. A loop that is not locked now
   has no lock time, and both benches print one only for a locked loop.

Tests that could not fail
   The lock-time test accepted 1.5 to 3.5 µs, so a doubled value passed. The settling verdict had no
   slip or count case, the ten-cycle check had no test at all, a CPU log without a ``cpu_s`` line
   counted as zero, the strike pairing had no case of a missing plus an extra pulse, and the
   band-choice test listed the same table in two orders, which a lookup by code cannot tell apart. Each
   now has a known answer (see the measurement notes), and a list of 38 deliberate edits to the code
   was run to show that every one fails a test.

Absolute tolerance of pytest.approx
   ``pytest.approx(500e-15, rel=0.01)`` also accepts anything within 1e-12, so the test of the strike
   pulse's 500 fC and the pump's net-charge test passed any charge in the femtocoulomb range. Those
   tests now compare in femtocoulombs or give ``abs=0``, and every other comparison of a small quantity
   gives its own absolute tolerance.

A ring that stops read as running
   ``run_tuning`` took the frequency from any four rising edges after 2 ns, so a ring that died at 6 ns
   of a 9 ns run gave a plausible frequency. A point whose last edge is more than 1.5 periods before
   the end of its run now raises.

Sensitivity between kicks read straight
   With linear interpolation between 12 kick phases, the rms of a sinusoidal sensitivity read 2.2 % low
   in the test's known case. The sensitivity is now a periodic cubic spline through the kicks' points.

Device probes that a flat netlist lacks
   The pump bench summed the current of each leg's last resistor strip, found the held-off legs by
   reading the vcp subcircuit, and the strike bench read the struck strip's current. The extracted
   pump_filter is flat and renumbered, so none of these would exist there. The charge now comes from
   the filter's voltages, and every inner net from ``tilepll.nets`` in either form.

C1 fitted with vc_window on vctrl
   The first calibration fitted R2, C1 and C2 to the impedance of the model bench's circuit, which has
   vc_window on vctrl. Its two 1 pF inputs behind 200 kohm passed for part of C1 (162.1 pF against
   160.0 pF at tt), and the charge read from the voltages came out 1 to 2 % high right after each
   pulse. The pump and strike benches now fit the charge runs' circuit, which leaves the window out.

Leg currents integrated over long steps
   In the same charge runs the legs' current count read up to 0.1 fC a window away from the filter's
   voltages at 2VDD/3, and a rerun with a 10 ps step limit moved it by up to 0.12 fC while the two
   counts came within 0.03 fC. The currents are samples at Gear's steps of up to 1 ns, and their
   integral drifts from the charge that the capacitors hold. The voltages are the simulator's state,
   so the new count has no such drift. The runs' own step error (the filter's count moved by up to
   0.06 fC against the 10 ps runs) remains in both.

The window's settling counted as pump charge
   With vc_window on vctrl, the filter's count of a two-period ripple run held the window input
   network's settling from its DC point: -0.28 to +0.57 fC a period at tt, up to 14 ps of static
   offset. An idle run of the same deck with the detector held now gives that draw, which is taken
   out.

Strike bench
------------

PMOS-drain case not quiet within 30 periods at ss
   In the clean-clone sign-off run of b57da85 the PMOS-drain case at ss (band 0, 0.816 V) drifted by
   -0.0093 to -0.0068 rad a reference period from 500 to 643 ns, so the drift carried ten periods ahead
   stayed above the 0.05 rad quiet limit and no strike was placed by the 30th period. The same case had
   been quiet at the 8th period with the bank plates started by hand. All twelve of band 0's bank plates
   are off there, and their holds, which conduct only over part of each cycle, bring the plates from
   the operating point to their running level over several hundred nanoseconds at ss and 125 C, so the
   ring's frequency creeps by tens of ppm while the loop settles. The strike now waits up to 60
   periods for a quiet output, and the quiet limits are unchanged.

Runs started out of lock
   The first strike bench started each run at zero phase error at the oscillator runs' lock point and
   took the displacement as the struck run less a twin without the strike. At tt the loop runs 3700 ppm
   slow at that point in band 0 (the lower lock point), so both runs were pulling in a phase error that
   swung from -84 ps to +640 ps over their 20 cycles, and the strike came at about 250 ps. The
   PMOS-drain peak was 0.48 rad that way and is 0.44 rad from the settled start, where the pump's gain
   is 30 µA rather than the 46 µA it has at zero error. Each run now starts at the loop's own frequency
   and at the pump's static offset, and is struck only once its output has been quiet for five
   reference periods.

Static offset at the upper window edge
   ``pump.static_offset`` gives 1.42 ns at tt in band 7 at 1.173 V, where the pump's open-loop net
   charge is still +5.1 fC per cycle (the pump's offset deck run at fixed delays of 0.6, 1.0, 1.2 and
   1.42 ns, schematic). The zero is near 1.0 ns (+0.04 fC). The search fits a line through -100, 0 and
   +100 ps and a second pair 30 ps either side of its zero, but the charge curve flattens from 45 fC/ns
   near zero to 7 fC/ns at 0.37 ns, so the first zero lands at 0.37 ns and the second is extrapolated
   over a whole nanosecond. The run started there moved by 0.6 rad over every fit window. The design
   review's fix for L4 widens the search to ±1.5 ns, and the strike bench keeps calling the same
   function.

Upper lock point never quiet
   Started at 1.0 ns in a trial run of the same deck, the NMOS-drain case at tt still moved 0.12 to
   0.18 rad over every fit window up to the 30th reference period, with the feedback error drifting 5
   ps a cycle and vctrl moving 0.2 mV in 600 ns. At ss the offset search is close (367 ps against a
   zero near 390 ps in the offset deck), and the case still ends its 30 periods with a wander of 0.14
   rad and a drift of 0.034 rad a period. Near the upper edge the pump's gain is 11 to 12 µA at both
   corners, because the switches overlap (design review L1), so the loop pulls in a frequency error of
   a few hundred ppm over microseconds. No strike is placed, and the case fails until the pump's
   switches no longer overlap.

Ring frequency drifts after its start
   ring_vco with its loads at tt (a 2 µs run of the band-run deck, schematic) runs 1580 ppm faster
   after 2 µs than at 10 ns in band 0 at 0.77 V, and 420 ppm faster in band 7 at 1.17 V, and neither
   has settled. The bank capacitors whose switches are off have floating bottom plates, and their
   voltage drifts with the frequency (0.713 V falling to 0.690 V in band 0), which points to the off
   switches' junction capacitance. The loop follows the drift with a lag that changes as the drift
   slows, so the PMOS-drain case needs 17 (ss) to 21 (tt) reference periods before five of them are
   quiet, about half of the strike bench's CPU time. The cause is in the next note.

Second stage's bank plates start 0.8 V below their running level
   The operating point leaves every off plate of the band bank at 0 V. The runs hold the first stage
   low at the start, so the second stage sits at VDD there, and once the ring runs its off plates swing
   down to about -0.8 V. They then charge back through their switches over microseconds, and the ring
   runs slow meanwhile. In a 600 ns run of the ring with its loads (tt, band 4, 1.19 V, schematic) the
   frequency rose from 1008.9 to 1009.5 MHz and was still rising. In a 300 ns run of the same deck the
   lowest point of one plate (s2_c1) rose from -0.81 V in the first 20 ns to -0.39 V in the last
   50 ns, while the first and third stages' plates swung from 5 mV to 1.6 V from the start. With the
   second stage's off plates started at 0.97 VDD, every plate swung from 7 mV to 1.6 V from the first
   cycle, and the ring ran at 1011.7 MHz, within 70 ppm over 300 ns. The bench started those plates
   there until ring_vco got its plate holds (ring_vco, Off bank plates with no DC path), and no run
   sets them now.

No figure at tt and ss on the rebuilt pump and ring
   The bench as it stood, on the time-shifted pump and the degenerated ring, spent 360 CPU s on its 32
   edge runs at tt and picked band 4 at 1.179 V for the NMOS-drain case (static offset 745 ps). That
   case wandered 0.14 rad with a drift of -0.036 rad a period at the 16th period, was quiet only at
   the 29th, one short of the limit, and after the strike its phase was still rising at 275 ns
   (0.335 rad). The run was stopped there. The second stage's plates (note above) and a start that
   was 30 ps late for the closed loop, which settles at 715 ps, account for the slow settling. With
   the plates started where the running ring holds them, the same case was quiet at the 9th period,
   and the bench gives both figures at every corner (Sign-off benches, strike).

Step limit and integration method do not lower the loop's cost
   A 50 ns run of the whole loop with the detector held (tt, band 4, schematic, on a machine loaded
   with about eight other jobs on eight cores) took 1.27 CPU s a simulated ns with trap and a 20 ps
   step limit, 1.44 with a 50 ps limit, 1.33 with Gear and 1.39 with trap and trtol=20. The steps are
   set by the edges of the ring, the dividers and the comparators, not by the limit. The 50 ps limit
   also moved the loop's frequency by -4400 ppm against the 20 ps runs, so the bench keeps trap and
   20 ps, and its ring runs use the same limit (16 ps instead of 20 ps moves the ring by about 800 ppm).

Offset from the ripple runs started the loop further out
   With the static offset taken from the pump bench's ripple runs at the real reference period, with
   vc_window on vctrl, the NMOS-drain case at tt started at 750 ps and was quiet only at the 17th
   period. From the charge runs' 733 ps the same case was quiet at the 9th. The closed loop, integrated
   with trap, reltol 1e-3 and a 20 ps limit, settles near 715 ps there, and the ripple runs use Gear,
   reltol 1e-4 and trtol 3. The bench stays with the charge runs, and the closed loop's own settling
   takes the rest.

Upper lock point slow to recover
   At tt the NMOS-drain case's lock point (band 4, 1.176 V) has a pump gain of 38 µA at its 733 ps
   offset (the charge runs' close points) and a Kvco of 848 MHz/V (ring runs 20 mV either side), where
   the band's curve flattens toward 2VDD/3. With C1 = 160 pF and R2 = 2.25 kohm that is a natural
   frequency of about 0.5 MHz and a damping of 0.57, so a -3 dB bandwidth near 0.95 MHz, below the
   specification's 1.2 MHz. The PMOS-drain case's point (band 1, 0.809 V) has 87 µA and 1075 MHz/V,
   about 0.86 MHz and 0.97. The NMOS-drain phase peaks 73 ns after the strike and falls to half only
   after 336 ns, against 54 and 139 ns for the PMOS-drain case, so the NMOS-drain run is the bench's
   largest cost. The pump gain at the edge offset is the pump's open row (``pump_gain_ratio_min``), and
   the bandwidth at this lock point is for the model rows to judge.

Pulses of a phase past 2π left uncounted
   The struck runs first stopped once the output phase had fallen below half its peak. For a peak above
   2π that point still lies past π, so the run ended before the edges came back to their own windows,
   and the pulses of the return were not counted. In the first sweep the NMOS-drain hit on vctrl at ss
   (peak 6.84 rad) read 1 pulse. Runs now go on until the last edge is also back within π/2 of its ideal
   time, and the same case reads 2 (``doc/strike_sweep.rst``). A run that ends without that is listed with
   its reason and gives no peak. The pump cases, whose peaks stay under 0.5 rad, are not affected.

Strikes on vctrl and on ring node s2 lose pulses (stretch rows)
   At tt a 500 fC strike on vctrl loses and adds 4 (NMOS drain) and 2 (PMOS drain) output pulses, with
   peaks of 4.8 and 6.0 rad, and a PMOS-drain hit on ring node s2 in its low half loses almost a whole
   period (5.24 rad, 2 pulses). The other five ring cases peak at 0.9 to 1.9 rad and lose nothing. The
   stretch rows ask for no pulse; they gate nothing. On vctrl nothing stands between the hit and the
   filter: 489 fC reaches C1 and C2, twenty times what a pump drain hit sends through its leg's
   206 kohm, and the phase grows to about 2π·Kvco·R2·Q_f, which the plan foresaw. The pump's hardening
   does not reach this node. A larger C2 lowers the first step of vctrl but lengthens it by as much, so
   the phase, set by R2·Q_f, stays. Keeping vctrl free of junctions (the preset switch's drains are its
   only ones) would take the node out of reach of a strike; this was not tried. On the ring, the same
   hit on s1 and s3 moved the output 1.24 and 1.85 rad, and why s2 loses a whole cycle was not looked
   into. The sweep over every corner (``doc/strike_sweep.rst``) finds the same at ff, and at ss the
   NMOS-drain hit on s2 and the PMOS-drain hit on s3 lose and return a period too; s1 keeps every pulse
   at every corner. More capacitance on each stage node would shorten a hit's hold, at the cost of the
   stages' current and power; this was not tried.

Jitter bench
------------

Integrated jitter above its row (five recorded attempts, closed by the fifth)
   The first ring's jitter bench estimated 27.3 ps at tt against 12 ps (``signoff sim``, schematic). The free ring's
   L(1 MHz) is -78.4 dBc/Hz against the plan's -92 dBc/Hz, and its flicker corner is 5.4 MHz against
   300 kHz. The ring stages alone give -97.5 dBc/Hz. The rest is flicker noise in the chain that sets
   every stage's current: bias_beta's ``nbias`` diode M8 (W 2 µm, L 1 µm) gives 41 % of the variance,
   ring_vco's ``nstarve`` diode (W 6 µm, L 0.5 µm) 24 %, its fixed share 12 % and the mirror into ``vi_d``
   6 %. Their noise moves the three stages together, so it acts as frequency noise, and with the corner
   above the loop bandwidth the loop still passes half of its power at 1 MHz. Each attempt below changed
   sizes in a copy of the schematics and ran the bench at tt outside signoff (``python3 benches/jitter.py
   --corner tt``). Only the fifth is kept.

   #. M8, the fixed share and the pair's tails at twice W and L, so that their W/L stays: 22.2 ps, with
      the lock point 9 mV lower. M8's variance fell by 3.9 dB for four times its area.
   #. As the first, with the ``nstarve`` diode and its copy at L = 1 µm (W 12 µm), the ``vi_d`` diode at
      L = 1 µm (W 16 µm) and the ``vi_a`` diode and its mirror at L = 2 µm (W 40 and 108 µm): 19.7 ps.
      The starving devices stay at L = 0.5 µm, so their ratio to the diodes moved, and the lock point
      rose by 17 mV with Kvco at 1609 MHz/V.
   #. As the second, with M8, the fixed share and the tails at L = 4 µm (W 8, 12 and 22 µm) and
      bias_beta's PMOS mirror M3 to M5 at L = 4 µm and W = 32 µm: 14.9 ps. bias_beta's current rose, so
      1 GHz moved to band 1 at 0.839 V, where the pump gain of 100 µA at a +26 ps offset gives 3.0 MHz
      of bandwidth, and that wider loop is part of the gain.
   #. As the third, with the ``nstarve`` diode and its copy at L = 2 µm (W 24 µm) and the ``vi_d`` diode
      at L = 2 µm (W 32 µm): 13.6 ps, with L(1 MHz) at -83.7 dBc/Hz, the corner at 430 kHz and 1 GHz in
      band 1 at 0.878 V. The vco bench at tt on that copy (``signoff sim signoff/tile_pll.toml vco
      --corner tt -j 1``) found band 1 stopped at VDD/3 after 4.9 ns, and at 125 C and 1.71 V band 0 ran
      faster at VDD/3 than at VDD/2, so this ring fails the oscillator rows, most likely because diodes at
      four times the starving devices' length no longer set their current at the bottom of the window.
      The vco bench was not run on the first three attempts.

   Lengthening the chain gains about 3 to 4 dB of its variance for each doubling of L, and the fourth
   attempt already has the devices of the reference chain at 4 to 16 times their area and the ring
   in another band.

   #. A bias chain designed for flicker noise, which is the built ring: ``nbias`` through a res_high_po
      of about 1.1 MΩ onto 10 pF of cap_mim_m3_1 into the fixed share and the pair's tails, 10 pF on the
      ladder tap, the whole vctrl path and the starving NMOS in lvt devices with every diode half of the
      devices it feeds, and the V-to-I at four times its current. The controller's bias wait is 6144
      reference cycles (the filtered node settles to 0.1 % in 73.5, 95.9 and 56.1 µs at tt, ss and ff).
      The first clean-clone ``.ci/run`` of it gave 6.5 ps at tt, 7.5 ps at ss and 5.6 ps at ff but ended
      in SIGNOFF ERROR (next note); with that fixed, the clean-clone ``.ci/run`` of commit 385d907
      (2026-12-22) gave 6.51 ps at tt, 7.47 ps at ss and 5.64 ps at ff (pump_filter from its extracted
      layout, the rest schematic).

Low-pass ring at ss in the loop benches
   The first run of the low-pass ring left two benches without a figure.

   The pump bench's mismatch sample 7 at tt was still in its band search after the 25 minutes of its
   time-out. Its oscillator run at band 4 and vctrl 1.148 V failed Newton, gmin stepping and source
   stepping at the operating point, with ring node s1 held low by ``.ic``, and ngspice's fallback, an
   operating point by a transient of 10 µs in steps of 100 ns, had not ended after 50 minutes (the same
   run without ``.ic``, or without the clock buffer or the divider, converged). Nodesets of every node
   at the operating point without mismatch did not help. Fix: the decks' ``.spiceinit`` bounds that
   fallback at 50 ns in steps of 1 ns (``optran 1 1 1 1n 50n 0``), which ends in 6 s there with the
   ring at 989.7 MHz against 989.4 MHz in the same run without mismatch; decks that converged before
   never reach the fallback. The rerun of the pump bench at tt with its eight samples
   (``signoff sim signoff/tile_pll.toml pump --corner tt --samples 8``) met every row, worst mismatch
   spur -46.0 dBc.

   The strike bench's PMOS-drain case at ss, at band 0 near the lower window edge, drifted by -0.0028 rad
   a reference period before the strike (0.187 rad carried to the peak, against 0.05), and its phase had
   not fallen to half its -0.39 rad peak at the end of the run at 1803 ns. The loop there ran 4377 ppm
   away from the ring runs with the detector held, and the start moved vctrl by that error over the ring
   runs' Kvco; the struck run's filter plate then moved a further 0.6 mV over a microsecond, so the
   loop was still pulling in through the strike. Fix: a second probe of the loop at the corrected vctrl
   (-722 ppm there), and a second correction over the slope between the two probes (1.00 GHz/V). The
   rerun at ss (``signoff sim signoff/tile_pll.toml strike --corner ss``) settled in 13 periods and
   gave 0.24 rad, half of it 141 ns after the strike.

   At ss the jitter bench's free ring takes 24 Newton iterations a time point with the trapezoidal
   method, with 1751 of 8282 time points rejected in 14 ns, against 3 a point at tt; the same deck with
   the Gear method converged in 3 a point. The bench finishes within its time-out as it is, so its
   method was not changed.

Kicks placed from the target period
   The first kicked run placed its kicks at k (5 + 1/K) periods of 1 ns. The ring ran at 1.0066 GHz there,
   so each kick fell 3.3 % of a cycle earlier in its cycle than planned, which nearly cancelled the step
   of 1/K, and 40 kicks covered only phases 0.44 to 0.75. The bench now measures the period and phase 0 in
   a free run of the same deck and places the kicks from them.

Shift of a kick with no charge
   In the same trial a run of kicks with zero charge moved the output by -0.17 to +0.17 ps, a smooth
   function of the phase, because the pulse's corners force short time steps. Against the 1 to 2 ps of a
   2 fC kick that is up to 8 %. The kicks now come in pairs of opposite charge at one phase, and half the
   difference of their shifts is kept.

Integrated jitter at ss and ff above the row (closed)
   The rows ``jitter_slow`` and ``jitter_fast`` hold ss and ff to 12 ps. On the first ring the jitter
   bench with pump_filter from its extracted layout estimated 27.0 ps at ss and 24.8 ps at ff, from the
   same bias chain as at tt (98 % of the variance at both corners). The bias chain designed for flicker
   noise gives 7.47 and 5.64 ps (the clean-clone ``.ci/run`` of commit 385d907, 2026-12-22).

Noise generator written as nan at ff
   The first run at ff stopped on the first held instant, whose rawfile held nan. The nan was the shot
   noise generator of stage 1's series enable device, which carries no current there, and whose power came
   out a rounding error below zero. The device's total was finite. The bench now reads no generator other
   than a device's total and its 1/f part, and stops on a nan in either of those.

Ring devices sorted by their names
   The bench sorted ring_vco's devices into stages and chain by a pattern of the built ring's device
   names, and measured the ring's frequency against ``nstarve`` and ``vi_d`` by name. A redesigned bias
   chain with other names, a low-pass resistor on ``nbias`` or a third bias net would have been misfiled
   or stopped the bench. The groups now come from the cell's nets, and the bias nets from the gates of
   the stage devices. A copy of the cells with seven devices and both bias nets renamed and a 1 MΩ
   res_high_po with 10 pF of MIM on ``nbias`` ran through the bench at tt unchanged (run ``variant/tt``,
   21.5 ps, the low-pass resistor 0.32 % of the variance, an estimate from schematic runs).

Bring-up
--------

Behavioural detector from B-sources
   The first behavioural detector used B-sources on small capacitors. Their charge was below ngspice's
   charge tolerance, so the time step skipped the 5 ps internal events, the reset node rang to -0.24 V
   and a latch missed its set at 100 ps of offset. XSPICE flip-flops with every delay set and DAC
   bridges with 62.5 ps ramps replaced it.

Bench plumbing
--------------

Out-of-reach records given as section names
   For the release run the rows kvco_per_f_high and pump_gain_ratio_min carried ``out_of_reach`` lists
   that named their three attempts by the title and section of these notes. signoff reads each entry as
   the path of a file that holds a record, reported "there is no file" for each, and so counted both
   rows as errors instead of open items. The lists were taken out again, and both rows are open pending
   items as before (``doc/release.rst``). Records as files of their own would serve, but the locked rows
   bandwidth_n20 and jitter cannot carry the key, so a release fails on them in any case.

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

Loop bench past its time-out at ff
   With the ten-leg pump and the degenerated ring, a run of the loop bench at ff took longer than
   signoff's 50 minutes and was stopped in the step run, so no row got a figure. The settling run,
   pll_ctrl's verdict and the ten-cycle check had all passed by then (``locked = 1``, lock time
   1.019 us, 8.14 mW). Its two co-simulated runs alone took 1779 CPU s, since the ten legs' resistor
   strips and delay cells cost about 15 ms a time point, and the run took 100 ps steps between the
   detector's edges for 6.1 us whatever the loop did. The co-simulated run now holds the oscillator's
   phase until the release instead of a first run, takes steps of up to 500 ps, and ends once pll_ctrl's
   ``locked`` is high and the error has settled to 25 ps over 1 us (668 CPU s at ff). The ten-cycle check
   and the 2 ns step share one transistor run.

Ring slower in the loop than in the oscillator runs at ss
   At ss the ten-cycle check failed (output edges per reference period 20, 19, 20, 20, 19, ...), so
   ``locked`` was 0, and the model missed the 2 ns step by 65 %. The settling run and pll_ctrl's verdict
   passed. The oscillator runs put 1 GHz of band 0 at 0.805 V, but the transistor run with the detector
   held at that vctrl ran at 978 MHz from 20 to 50 ns (output periods of 1018 to 1027 ps, after 873, 951
   and 979 ps in the first three). The oscillator runs read the ring from 2 ns to 10.4 ns, while it is
   still fast after its start. At tt and ff the same run was 0.36 % and 0.17 % slow. The transistor run
   thus started 2.2 % slow, its error grew by 437 ps in the first period, and the model, fitted to the
   same fast curve, could not follow it. This is the ring's slow start that the strike bench also meets.
   The cause was ring_vco's floating bank plates (ring_vco, Off bank plates with no DC path). For a
   while every ring run started them where the running ring holds them. A 60 ns run of band 0 at 0.805 V
   at ss then read 988.6 MHz from 2 to 10 ns and 986.2 MHz from 20 to 60 ns, against 990.2 and
   977.1 MHz with the plates started at 0 V (``tilepll.decks`` ring lines, schematic). ring_vco's plate
   holds have since replaced that start, and no bench sets a plate voltage.

Model agreement checked against a fit that no row used
   ``model_error_pct`` compared the 2 ns step with a model fitted to the loop bench's own tuning curve
   and a pump table at the lock point, while the bandwidth and phase-margin rows came from the model
   bench's fit. The row read 3.3 to 6.3 % and could not see an error in the rows' fit, such as the Kvco
   22 % high that a borrowed ring curve once gave. The bench now compares the step with the model from
   ``fit.fit_corner`` at the corner's temperature. In its first run at tt the row read 38.8 %, a miss,
   with the local fit's 3.3 % on the same step (``model_error_local_pct``). The rows' pump table, filter
   and dividers match the local ones within 0.4 fC, 0.1 % and 0.1 % of the figure. The cause is the ring
   table, whose curve points lie at 0.36, 0.6, 0.9, 1.2 and 1.44 V. Band 2's curve is steepest between
   0.9 and 1.1 V, so the interpolation between 0.9 and 1.2 V runs 0.9 % slow at the lock point (0.931 V)
   and gives Kvco 1261 MHz/V against the secant's 1460 (-13.6 %). Started from the transistors' vctrl,
   the model thus sees a 9 MHz frequency step as well as the phase step. With the ring scaled to 1 GHz
   there the miss is 11.3 %, and with a ring table through the loop bench's points every 0.1 V from 0.6
   to 1.2 V it is 2.8 %. The fit now runs four more points inside the window (0.4, 0.45, 0.55 and
   0.6 VDD) for the bands picked for N = 10 and 20, and the comparison starts the model at its own lock
   vctrl with the transistors' state about theirs, so that the table's small frequency error (0.17 % at
   ss) does not enter as a frequency step. The row then read 4.1 % at tt, 12.1 % at ss and 4.0 % at ff
   (clean-clone ``.ci/run`` of commit 9d831e8), and 22.8 % at ss with the denser table alone.

pll_ctrl
--------

Preset too short after the disabled state
   While the bias is off its ladder is open, and the preset switch holds vctrl at VDD. A run of the
   co-simulated deck from its operating point with ``enable`` low reached the release after the fixed 48
   preset cycles with vctrl at 1.035 V at tt. The ladder against the filter gives about 0.46 µs, so after a
   power-up or an enable the search's first window would measure the band with vctrl near 1.0 V and could
   pick a band one off. The sequencer now starts its 48-cycle count only once the synchronised window
   flags both read inside, and stops waiting 256 cycles after preset began. The same deck started with
   vctrl and the C1 node at VDD (tt, band 2 with the model's curve, one run of 337 CPU s) had ``vc_high``
   fall at 856 ns and released preset at 1.846 µs with vctrl at 0.941 V. In the logic bench's
   ``power_up_from_rail`` case (model at tt) the wait took 33 to 39 cycles and vctrl was 27 mV above VDD/2
   when the search began, against 97 to 122 mV with the fixed count. The bands picked at tt were the same
   either way, so the case tells the two apart by the preset timing and by vctrl at the search.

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

flow
----

Band search too slow at the cold corner
   The first flow runs repaired and timed pll_ctrl at ss_100C_1v60 and ff_n40C_1v95 alone and met both
   with 0.84 ns of setup slack. Timed at ss_n40C_1v60, the same layout missed by 1.24 ns on the path from
   the feedback count's synchroniser through the Gray decode and the count error into
   ``band_search.result``, because at 1.60 V these cells are slower cold than hot. The flow now has a
   third corner, cold, with that view, and its repair closes the path with 0.47 ns to spare.

Sign-off run
------------

Flow bench stopped by a loaded machine
   A clean-clone ``.ci/run`` of the fourth release on 8 cores took 95 minutes and 477 CPU minutes and
   failed, because the flow bench hit its 15-minute time-out with the detailed router at 30 %. The strike
   bench had started its ten struck runs at tt at once, beside the points that signoff already runs side
   by side, and the load reached 19. The strike bench now runs its two pump-drain cases a corner one after
   the other, the stretch strikes run only in ``make strike-sweep``, and every time-out is about three
   times its bench's longest point. The clean-clone run of 2026-12-22 took 33.1 minutes and 176.1 CPU
   minutes.
