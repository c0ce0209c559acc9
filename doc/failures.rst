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

Measurement code
----------------

Slips counted where none happened
   Counting fb edges between consecutive reference edges gave 2 then 0 whenever the phase error in lock
   changed sign. Each reference edge now owns the window between the midpoints with its neighbours.

Flat control voltage not refused
   Rounding left a spur amplitude of about 1e-17 V instead of 0 on a flat vctrl. The ripple must now be
   above 1 pV.

Bench plumbing
--------------

Oscillator runs too short for slow bands
   A fixed 16 ns run left band 15 with only two rising edges. Each point's run length now grows with the
   band code, and a point with fewer than four edges runs again three times as long.

Model loading repeated for every point
   ``alterparam`` with ``reset`` parsed the models again for every point, about 7 s each. The band runs
   now change the band and vctrl sources with ``alter``, which needs no reset.

Whole loop too slow to simulate
   The whole transistor loop (about 550 devices) ran at 1.65 CPU s per simulated ns with ngspice's
   default solver and a 10 ps step limit. KLU and a 20 ps limit (50 steps in a 1 GHz cycle) bring it to
   about 0.6 s/ns.
