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

The bench first finds the band that calibration would choose (below) and the lock point vctrl for
1 GHz, with Kvco from two runs 50 mV either side of it. The detector, pump, filter and bias then run in
open loop: ref_clk and fb_clk are 50 MHz clocks through pad-like drivers, fb_clk delayed by a set amount,
and ring_vco hangs on vctrl as its load, stopped so that its 1 GHz kick-back does not set the time step.
The net charge per reference cycle is C1 dV1 + C2 dV2 at equal phases of the cycle. A fit over -100, 0
and +100 ps of delay, then a second over 30 ps either side of its zero, gives ``static_offset_ps``, the
delay at which no net charge flows. At that delay the control ripple over six reference periods gives
``spur_dbc`` with the measured Kvco (narrowband FM, after the mean and the drift are removed). The
mismatch row runs the same bench for eight fixed samples.

loop
----

Calibration's band choice is a binary search at VDD/2 for the slowest band still at or above 1 GHz,
followed by one comparison with its slower neighbour, keeping the nearer of the two. The band's tuning
curve (vctrl from 0.2 V to VDD - 0.2 V in 0.1 V steps) and a secant 40 mV wide around 1 GHz give the
lock point. A short transistor run with the detector held gives the feedback edges and the dividers'
delay.

The settling run has the detector, pump, filter, bias and vc_window on transistors, the oscillator and
dividers as equations fitted at the corner, and pll_ctrl's RTL acting through ngspice's ``d_cosim``. The
oscillator's phase offset from an ideal 1 GHz clock integrates f(vctrl) - 1 GHz from the tuning curve,
and fb_clk is a smooth square wave of that phase divided by 20, delayed by the fitted divider delay,
behind 1 kohm and 10 fF. pll_ctrl is reset at the start and is given M = 10 and the band override (0x80
plus the calibrated band) through its register port, so it skips the search. Its sequencer turns on the
bias, holds preset for 48 reference cycles and releases the detector at 1.046 us. The divider's phase is
set from a first run up to the release so that the feedback lags the first reference edge after it by
about 5 ns, and the second run lasts until 5 us after the release (6.1 us in all). The notes *pll_ctrl
in the loop bench* describe the wrapper, the bridges and this sequence.

The run is locked when, over the last 1 us, every reference period holds exactly 20 output edges, the
feedback offset moves less than 50 ps peak to peak, and no slip happened after the phase error first fell
below 1 ns, and when pll_ctrl's own ``locked`` rose after the release and stayed high, ``lock_lost`` and
``cal_fail`` never rose, and the band and M it drives are those written. Output edges are counted between
instants half an output period away from the aligned edges, so a phase wobble under pi never changes a
count. ``lock_time_us`` is the time from the release until the phase error stays within 50 ps of its
settled value, and ``locked_rise_us`` the time from the release until pll_ctrl's ``locked`` rose.

The ten-cycle run is the whole loop on transistors, started in lock: the filter at the lock point, the
detector released 8 ns before a feedback edge, and the reference's first edge 300 ps ahead of the
settled offset of the settling run. Every reference period must hold exactly 20 output edges, vctrl
must move the way the phase error (less the settled offset) asks for, and the error's step per cycle
must turn toward the settled offset. The last condition, rather than a smaller error after ten cycles,
allows for the small frequency error that the tuning fit leaves at the start (about 0.2 % at tt), which
the loop needs more than ten cycles to remove.
``power_mw`` is the IP's supply power over the last five reference periods of this run, vc_window
included. ``locked`` is 1 when both runs pass, pll_ctrl's verdict included.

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

logic
-----

The logic bench runs once, at no corner, because pll_ctrl is RTL. ``benches/logic.py`` first compiles the
Icarus reset test ``tb/reset_tb.sv`` with every file under ``rtl/`` and runs it. The testbench drives
``rst_n`` low from time zero, releases it, and takes the sequencer through start-up, lock, a write of M,
a disable and enable, and a stopped fb_clk that ends in ``cal_fail``, reading every register address in
turn. Its fb_clk runs at a rate set by the band while preset is high and follows ref_clk otherwise, so
the search makes real decisions and the detector locks. Half a nanosecond after each clock edge it
checks every output bit for X and Z. ``reset_unknown_outputs`` is the number of output ports that were
ever unknown. The testbench also counts the sequencer states it did not reach, and the bench fails when
that count is not 0, since the test would then have checked too little.

The bench then builds pll_ctrl for Icarus with cocotb's runner and runs the cases of
``tb/pll_ctrl_cases.py`` in one simulation, each around the loop model with the parameters of
``tests/cases/model_tt.json``. The harness (``tilepll/harness.py``) drives ref_clk, reads pll_ctrl's
outputs just after each rising edge, steps the model by one reference period with them as its controls,
and plays the period's fb_clk edges, UP and DN pulses and comparator decisions back into the RTL with
1 ps resolution. Register writes and reads take two cycles and one cycle. Each case saves its named
checks. ``failures`` is the number of failed checks, plus one for each case that did not finish. The
bench exits with an error when a simulation cannot run, a result file is missing, or the cases that ran
differ from those the file declares.

=========================  ==================================================================================
Case                       Checks
=========================  ==================================================================================
startup                    outputs in reset; busy during the search; bias, settling wait and search in that
                           order; the band kept is the nearest measured; lock within 1000 cycles; output
                           within 0.1 % of 1 GHz; the status, band, M and enable registers
search_each_n              a write of each M from 5 to 10 locks within 1000 cycles with the nearest band and
                           the output within 0.1 % of 100 M MHz; ``lock_lost`` stays 0 (R9); a second visit to
                           M = 5 and 10 starts from the kept band (at most two windows in preset)
write_m                    writes of 4, 11, 0x15 and 0xFF to M are refused and leave the loop locked; a write
                           of the same M searches and locks again with ``lock_lost`` at 0
search_fails_slow          ring scaled by 0.5 at M = 10: ``cal_fail`` within 400 cycles, ``locked`` always 0,
                           preset held afterwards, status reads ``cal_fail`` only
search_fails_fast          the same with the ring scaled by 2.0 at M = 5
feedback_dead_from_reset   fb_clk held low, then high, from reset: ``cal_fail`` within 400 cycles, ``locked``
                           always 0 (R11)
feedback_dead_after_lock   fb_clk held low, then high, after lock: ``locked`` falls within 10 cycles,
                           ``lock_lost`` set, ``cal_fail`` within 400 cycles (R11)
slip_and_tries             three slips, each soon after lock: ``lock_lost``, a new search and lock, the tries
                           counted, and ``cal_fail`` with preset held at the third; a write then locks again,
                           and a slip after 2048 locked cycles counts as the first try again
drift_tracking             ``vc_high`` and then ``vc_low`` forced for 300 cycles: steps of -1 and +1, the first
                           after 16 cycles, at least 128 cycles apart, lock held (R10); at band 0 with
                           ``vc_high`` held, preset after 256 cycles and a new lock without ``lock_lost``
sampling_edge              fb_clk as the RTL sees it swept from 6 ps before to 6 ps after the ref_clk rising
                           edge in 1 ps steps of 40 cycles, with 2 ps of uniform jitter: lock held (S1)
sticky_loss                after a slip and a new lock, STATUS shows ``lock_lost`` at once and 500 cycles later;
                           preset and the search leave it set; a write to STATUS clears it without a restart (S2)
disable_and_override       ``enable`` written 0 and 1; the band override locks with no search and no drift
                           step; clearing it searches and locks again
=========================  ==================================================================================

Every case also checks R9 in each cycle it ran: ``locked`` is 0 whenever ``preset`` or ``cal_fail`` is 1.
A slip is eight kicks of the ring by a quarter of a reference period in consecutive cycles, and the case
checks that the model then gave a cycle without exactly one fb_clk edge. In the drift case the model
keeps the band it locked with, so that the loop stays locked while the tracker acts on the forced
comparator decisions. The case checks the tracker's timing, not the loop's response to a band step.

One run through ``signoff sim signoff/tile_pll.toml logic --corner tt`` printed ``reset_unknown_outputs =
0`` and ``failures = 0`` (157 checks in 12 cases) and took 36 s of CPU, almost all of it in the cocotb
cases. The pll_ctrl notes give the lock and settling times that the cases logged.

vc_window
---------

This bench is a plain deck, ``benches/vc_window.sp``, that signoff runs with the corner's models,
temperature and supply. ``clk`` is a 50 MHz ref_clk through ``bench_driver``. vctrl comes from an ideal
source behind the loop filter's R2 (2.25 kΩ, res_high_po_1p41) with C2 (8 pF of MIM) on the node, which is
the impedance vctrl has at the reference frequency, where C1 acts as a short. Each flag drives a
``bench_logic`` input and 10 fF of route. The drivers and loads have their own supply, so ``vdd``
carries the cell's current alone.

The 200 kΩ and 1 pF in front of each comparator delay vctrl by about 200 ns, so a ramp would need
tens of microseconds for millivolt resolution. We step instead. Every trial is its own transient that
starts from the operating point at the trial's vctrl, so the isolation has settled by construction. The
clock starts high (both comparators in reset), and the flag is read 9 ns after the second falling edge.
A bisection over ±250 mV around VDD/3 (for ``vc_low``) and around 2VDD/3 (for ``vc_high``) takes eleven
trials, which leaves a bracket of 0.24 mV. The trip point is the bracket's middle, so it is known to
±0.12 mV. A search whose bracket end never moved found no trip point in the range and prints nothing,
which fails the row.

The figures are:

==================  =================================================================================
Figure              Meaning
==================  =================================================================================
trip_low_mv         vctrl at which ``vc_low`` changes
error_low_mv        trip_low_mv less VDD/3, signed
trip_high_mv        vctrl at which ``vc_high`` changes
error_high_mv       trip_high_mv less 2VDD/3, signed
rails_ok            1 when the flags are right at vctrl = 0.1 V and VDD - 0.1 V
decision_ns         slowest time, 5 mV either side of each trip point, from the falling clock edge
                    until the comparator's two outputs are VDD/2 apart
supply_ua           the cell's mean supply current with vctrl held at VDD/2
comparator_ua       supply_ua less the current while both comparators are in reset (the ladder)
kick_peak_uv        largest excursion of vctrl from its mean over one period, with vctrl held at
                    VDD/3, VDD/2 and 2VDD/3, the worst of the three
kick_peak_na        the same for the current out of the vctrl source
kick_ripple_uv      the 50 MHz component of vctrl over that period, the worst of the three
==================  =================================================================================

Each held run starts from its operating point, lasts 205 ns and uses the last period. ngspice's measures
keep six digits, so the kick-back figures come from the vectors themselves. The deck sets ``trtol=1``
with a 100 ps step limit, which agreed with a 10 ps step limit on every figure at ff (the same trip
points, 1.5 % on the decision time and the kick-back).

In ``signoff sim signoff/tile_pll.toml vc_window -j 1`` the twelve runs of the bench's rows (three
corners, ss at -40 C and eight mismatch samples) took 5.2 CPU minutes, about 26 CPU seconds (0.43 CPU
minutes) a run. The deck prints no ``cpu_s`` line, so the CPU total of ``make check``, which reads the
command benches' logs, leaves it out.

Outside signoff the deck needs ``ROOT`` set to the project's root for its ``.include``, for example
``ROOT=$PWD python3 -m tilepll.sim benches/vc_window.sp --corner ss --temp -40``. ngspice then warns
that ``bench_driver`` and ``bench_logic`` are defined twice, since ``tilepll.sim`` includes them as well.
