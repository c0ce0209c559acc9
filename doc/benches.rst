Sign-off benches
================

signoff runs four command benches of ``signoff/tile_pll.toml`` at every corner: ``vco``, ``pump``,
``loop`` and ``strike``. Each is a Python script under ``benches/`` that writes its own ngspice decks from
signoff's header (models, temperature, supply) and the netlist of the cells it lists, runs them one after
another in its own folder, measures the waveforms with ``tilepll.measure`` and prints its figures as
``name = number`` lines. Every figure line names the run that made it. All cells are the xschem
schematics with junction areas and estimated wire loads; the levels above them are
``spice/tile_pll.spice``. Clocks and controls come through drivers of kit transistors
(``spice/bench_parts.spice``) powered from their own supply, so the IP's power excludes them.

Every bench prints ``cpu_s`` (CPU seconds of its ngspice processes, model loading included) and
``cpu_s_per_ns``. ``make check`` adds ``cpu_s`` over every bench point and prints the total.

Oscillator runs
---------------

The oscillator's frequency is measured in one ngspice run for many points. bias_beta feeds ``nbias``,
ring_vco drives div2_tspc and clock_buffer, and the buffer drives the 0.5 pF tile load. vctrl is a DC
source. The band and vctrl sources are changed with ``alter`` between points, and each point starts from
its operating point with one ring stage pulled low, so the ring starts at once with its bias settled.
The frequency comes from the rising edges of ``ring_out`` after the first 2 ns. A point's run grows with
its band code, and a point with fewer than four edges runs again three times as long.

vco
---

The 16 bands at VDD/3, VDD/2 and 2VDD/3 give ``f_lowest_mhz`` (slowest band at VDD/3),
``f_highest_mhz`` (fastest band at 2VDD/3), ``overlap_min_pct``, the largest band step, the smallest
fine range, ``fine_half_min`` (the smaller of f(2VDD/3)/f(VDD/2) and f(VDD/2)/f(VDD/3) over all bands)
and each band's frequency at VDD/2. A second run sets band 0 and vctrl = VDD, the ring's highest
frequency, and counts ring edges between fb_clk edges for M = 5 and M = 10. ``divider_ok`` is 1 only
when every count is exactly 2M. The bench also runs at the two crossings that the corners leave out:
ff at 125 C and 1.71 V, and ss at -40 C.

pump
----

The bench first finds three lock points for 1 GHz: the band that calibration would choose (a binary
search at VDD/2 and one comparison with its slower neighbour, keeping the nearer), the slowest band whose
f(2VDD/3) still reaches 1 GHz (lock point near the upper window edge) and the fastest band whose f(VDD/3)
is at most 1 GHz (near the lower edge), the last two as the strike bench chooses them. The three searches
advance together, one oscillator run for each round. A parabola through each band's frequencies at VDD/3,
VDD/2 and 2VDD/3 estimates its lock point, and the secant of two runs 25 mV either side of it gives the
lock vctrl and Kvco.

The detector, pump, filter and bias then run in open loop. In the charge runs ref_clk and fb_clk come
through pad-like drivers as one pair of edges every 15 ns, fb_clk offset by a delay that changes from pair
to pair, and the detector is released 2 ns before the first pair. The pulses, the pump's late drives and
the drains' return to vctrl end well inside 15 ns, and the filter holds vctrl within a millivolt, so the
pairs do not disturb each other. The net charge of each pair is the integral of the ten legs' currents
into vctrl, read at the last strip of each leg. ring_vco's vctrl input is a 10 fF gate capacitance there.

At vctrl = VDD/3, VDD/2 and 2VDD/3 a sweep of five delays over -1.5 to +1.5 ns brackets the static
offset, three delays 30 ps apart give it from a parabola (again about the new estimate while it lies
outside them), and four delays at -20, -5, +5 and +20 ps about it give ``gain_*_lag_ua`` and
``gain_*_lead_ua`` (a later feedback edge lengthens UP) and the dead-zone check. ``dead_zone_ok`` is 1
when every 5 ps step moves charge of its own sign, at least half of what the 20 ps gain on its side
predicts. ``gain_ratio_min`` and ``gain_ratio_max`` take the four window-edge gains over the mean of the
two at VDD/2. ``switch_gap_ps`` is the least time, over both halves of the legs, from the end of a leg's
early pulse to the start of its late one, each where its gate is 0.3 V from the switch's off rail.

At each lock point a ripple run at the real 50 MHz period starts at the offset that a parabola through the
three offsets above gives for its vctrl. Its net charge per period over the local gain corrects the
offset, and a correction of more than 10 ps runs the ripple again there; the offset then comes from the
secant of the two runs. Each run settles for one period and measures two. ``static_offset_ps`` and
``spur_dbc`` (narrowband FM with the measured Kvco, after the mean and the drift are removed) are printed
for each lock point. Two lock points in one band share their runs. The mismatch row runs the whole bench
for eight fixed samples.

Close and gain points run with Gear, reltol 1e-4 and trtol 1, which resolve the 0.15 fC of a 5 ps step;
the sweep only has to bracket the zero and runs at reltol 1e-4.

==========  ====================  =========================================
Corner      CPU minutes (pump)    Run
==========  ====================  =========================================
tt          11.5                  ``signoff sim`` at tt, no samples
ss          10.2                  ``signoff sim`` at ss, no samples
ff          11.5                  ``signoff sim`` at ff, no samples
==========  ====================  =========================================

They were measured on a shared machine while other simulations ran. A run at tt took 7 oscillator decks,
11 charge decks and 5 ripple decks.

loop
----

Calibration's band choice is a binary search at VDD/2 for the slowest band still at or above 1 GHz,
followed by one comparison with its slower neighbour, keeping the nearer of the two. The band's tuning
curve (vctrl from 0.2 V to VDD - 0.2 V in 0.1 V steps) and a secant 40 mV wide around 1 GHz give the
lock point. A short transistor run with the detector held gives the feedback edges and the dividers'
delay.

The settling run has the detector, pump, filter and bias on transistors and the oscillator and dividers
as equations fitted at the corner: the oscillator's phase offset from an ideal 1 GHz clock integrates
f(vctrl) - 1 GHz from the tuning curve, and fb_clk is a smooth square wave of that phase divided by 20,
delayed by the fitted divider delay, behind 1 kohm and 10 fF. It starts in preset (vctrl at VDD/2 from
the bias ladder, detector held) and releases preset at 200 ns with the feedback lagging the reference by
5 ns, then runs to 8 us. It is locked when, over the last 1 us, every reference period holds exactly
20 output edges, the feedback offset moves less than 50 ps peak to peak, and no slip happened after the
phase error first fell below 1 ns. Output edges are counted between instants half an output period away
from the aligned edges, so a phase wobble under pi never changes a count. ``lock_time_us`` is the time
from release until the phase error stays within 50 ps of its settled value.

The ten-cycle run is the whole loop on transistors, started in lock: the filter at the lock point, the
detector released 8 ns before a feedback edge, and the reference's first edge 300 ps ahead of the
settled offset of the settling run. Every reference period must hold exactly 20 output edges, vctrl
must move the way the phase error (less the settled offset) asks for, and the error's step per cycle
must turn toward the settled offset. The last condition, rather than a smaller error after ten cycles,
allows for the small frequency error that the tuning fit leaves at the start (about 0.2 % at tt), which
the loop needs more than ten cycles to remove.
``power_mw`` is the IP's supply power over the last five reference periods of this run. ``locked`` is 1
when both runs pass.

strike
------

The bench finds two lock points: the slowest band whose f(2VDD/3) still reaches 1 GHz (lock point near
the upper window edge) and the fastest band whose f(VDD/3) is at most 1 GHz (near the lower edge). At
each, the loop on transistors starts in lock and runs 20 reference periods (400 ns) twice: once clean and
once with a 500 fC double-exponential current (10 ps rise, 200 ps fall) across a drain junction of leg 3's
pump output pd, at mid reference period after 3.5 periods, while the switches are off. The NMOS-drain hit
(charge drawn out of pd) runs at the upper lock point and the PMOS-drain hit (charge driven in from the
n-well) at the lower one, the worse polarity for each. The clean run's output edges are the ideal
clock: the peak output phase displacement is the largest 2 pi (t_struck - t_clean) / 1 ns over the edges
after the strike, and the error pulses are the missing plus extra edges in windows between the clean
run's edge midpoints. The charge through the struck leg's resistor into the filter is the integral of
its last strip's current over 9 ns from the strike.
