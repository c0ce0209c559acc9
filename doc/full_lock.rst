Whole lock on transistors
=========================

``make lock-tt`` runs the whole loop on transistors at tt, N = 20, from preset until lock is held. It
is the one run in which every block, the dividers and the oscillator included, is a transistor
schematic from the start of acquisition to lock; the sign-off's loop bench uses the two shorter runs
instead. The script is ``benches/full_lock.py``.

The script first makes the same oscillator runs as the loop bench (band search at VDD/2, the band's
tuning curve) and a settling run on the fitted behavioural oscillator, which sets how long the
transistor run lasts: 200 ns of preset, the settling run's lock time (at least 2 us), and 2.5 us more.
The transistor run then starts with preset high (vctrl and the C1 node at vpreset, the detector held),
releases both at 200 ns, and is judged as the settling run is: over the last 1 us every reference
period holds 20 output edges of ``clk_out``, the feedback offset moves less than 50 ps peak to peak,
and no slip happens after the phase error first falls below 1 ns.

Recorded run
------------

The run below and the lock transient plot are from commit 385d907, with the preset ladder at 5.6 kΩ
a half. On commit 9d831e8, with the ladder halved, ``make lock-tt`` stopped at 695 ns, after the
release, with ngspice's "Timestep too small" at the p-well diode of ring_vco's branch a resistor
(``xrbranch_a2``). The cause was not found and the run was not repeated, so this design has no whole
transistor lock yet (Design failures, Whole lock stopped by the time step).

Run once on this design (``make lock-tt``, 2026-12-22, commit 385d907: twelve time-shifted pump legs,
the ring with its nbias low-pass and lvt bias chain), schematic with estimated wire loads, on the
machine that runs CI, alongside a clean-clone ``.ci/run``. The filtered bias starts at its operating
point, as after the controller's bias wait.

======================================  ===================================
Figure                                  Value
======================================  ===================================
band chosen by the search               2
lock on the settling run                held, 0.95 us after release
lock on the whole transistor run        held
lock time, whole transistor run         1.33 us after release
feedback offset at lock                 +108 ps (feedback lags)
simulated time                          4.7 us
CPU time of the transistor run          1338 s (0.28 s per simulated ns)
======================================  ===================================

The plot ``doc/plots/lock_transient_tt.png`` (made by the same script) shows vctrl and the phase error
at each reference edge. The loop leaves preset with the feedback late, since the ring's phase at
release is whatever it is, overshoots to about 9 ns while vctrl rises from vpreset (0.907 V) to about
0.965 V, and settles at 0.932 V within about 1.3 us.

Only tt was run. The other corners' whole locks were not run; the loop bench's runs serve there.
