pll_ctrl in the loop bench
==========================

Design
------

The loop bench's settling run has pll_ctrl acting in it. The controller's RTL runs in Icarus inside the
same ngspice process as the analog blocks, through ngspice's XSPICE model ``d_cosim``. One transient thus
holds the detector, pump, filter, bias and vc_window on transistors, the oscillator and dividers as the
equations fitted at the corner, and pll_ctrl's registers, sequencer and lock detector. Nothing but
pll_ctrl turns on the bias, presets the filter or releases the detector, and the bench's ``locked``
figure needs pll_ctrl's own ``locked`` flag as well as the settling judge.

The loop cell is ``tile_pll_settling`` of ``spice/tile_pll.spice``, the same as in the plain settling
run, with vc_window now placed on vctrl and clocked by ref_clk. The oscillator and divider lines are
taken from ``loop.settling_deck`` at run time, so the two runs cannot drift apart.

pll_ctrl sits in the wrapper ``tb/pll_ctrl_cosim.sv``, which has one input vector and one output vector.
d_cosim takes a vector's bits in order, most significant first. The wrapper resets pll_ctrl and then
writes M and the band override through the register port, as start-up software would. The band and M
are Verilog parameters, set when ``tilepll/cosim.py`` compiles the wrapper and every file of ``rtl/``
with ``iverilog -g2012 -P`` into the run folder.

========  ====  ===========  ====================================================================
Vector    Bit   Signal       Analog side
========  ====  ===========  ====================================================================
sensed    5     ref_clk      ``ref_clk`` after the reference's bench_driver
sensed    4     fb_clk       ``fb_clk`` of the behavioural divider
sensed    3     up           pfd's ``up``
sensed    2     dn           pfd's ``dn``
sensed    1     vc_low       ``xloop.vc_low`` of vc_window
sensed    0     vc_high      ``xloop.vc_high`` of vc_window
driven    14    preset       pump_filter's ``preset``, through bench_logic
driven    13    presetb      pump_filter's ``presetb``, through bench_logic
driven    12    enable       bias_beta's ``enable``, through bench_logic
driven    11    detect       pfd's ``enable``, through bench_logic
driven    10:7  band[3:0]    recorded only
driven    6:3   div_m[3:0]   recorded only
driven    2     locked       recorded only
driven    1     lock_lost    recorded only
driven    0     cal_fail     recorded only
========  ====  ===========  ====================================================================

``detect`` is ``enable`` and not ``preset``, and ``presetb`` is the inverse of ``preset``. The wrapper
makes both, since pll_ctrl has no such outputs.

Bridges and loads
~~~~~~~~~~~~~~~~~

The six inputs cross into pll_ctrl through one ``adc_bridge`` with its threshold at VDD/2 and 10 ps of
delay on both edges. An adc_bridge sees a crossing at the first time point past it, so an input can reach
pll_ctrl up to one time step late. The run takes steps of up to 500 ps, and pll_ctrl samples UP, DN and
the comparators on the falling edge of ref_clk, 10 ns away from their edges, so this never changes a
decision.

The bridges draw no current, so each analog node carries an estimate of pll_ctrl's input as a
capacitor: 12 fF on ref_clk and 7 fF on fb_clk for the route and the first clock buffer or flop, 5 fF
on ``up`` and ``dn``. ``vc_low`` and ``vc_high`` carry 8 fF of route and 2 fF of synchroniser flop inside
the loop cell, where the ten-cycle and strike runs see them too.

d_cosim's output delay is set to 300 ps, a standard-cell flop's clock-to-output, instead of its default
of 1 ns. The four loop controls leave through ``dac_bridge`` outputs with 100 ps edges, each followed by
a ``bench_logic`` driver of kit transistors on the bench supply, so no ideal source drives a control
node. The other outputs go through bridges alone and are only recorded. An unknown control bit reads
low, which is the reset state of every control. An unknown recorded bit reads VDD/2, which the judge
refuses.

Operation
---------

The run starts with vctrl and the C1 node at VDD/2, as preset leaves them, and with every digital output
low. ``rst_n`` starts high and falls at 1 ns, since the flops' asynchronous reset needs an edge, and rises
at 11 ns. The reference's first rising edge is at 5 ns. The reset synchroniser drops writes on the first
two rising edges after ``rst_n`` rises, so the wrapper writes on the third and fourth.

=========  =================================================================================
Time       Event (tt, from the run below)
=========  =================================================================================
1 ns       ``rst_n`` falls, every output takes its reset value
11 ns      ``rst_n`` rises
65 ns      DIVIDE is written with M = 10, the sequencer leaves its disabled state and enable rises
85 ns      OVERRIDE is written with 0x80 plus the band, the one-cycle bias wait ends and preset starts
1.046 µs   48 cycles of preset have passed, preset falls and detect rises (the release)
2.605 µs   ``locked`` rises, 64 passing cycles after the error came within half a period
=========  =================================================================================

The run starts from preset voltages with the bias settled, so the wrapper builds pll_ctrl with a bias wait
of one cycle instead of the product's 6144 (122.88 µs) and a preset wait of 48 cycles instead of 150,
which would add that much transistor time for nothing. The writes then meet the same sequence as before:
the bias gets the 48 preset cycles (0.96 µs), and vctrl is still about 15 mV above VDD/2 at the release
(tt), which is left over from the ladder's pull while the bias was off.

From the release the loop acquires on its own. pll_ctrl's lock detector passes a cycle when neither UP
nor DN is high at the falling edge of ref_clk and fb_clk gave exactly one edge, so ``locked`` can rise
while the phase error is still a few nanoseconds and moving. The settling judge is far stricter (the
feedback offset within 50 ps peak to peak), so its lock time comes later.

Start phase
~~~~~~~~~~~

The behavioural oscillator's phase offset from an ideal 1 GHz clock is held at zero until the first
rising edge of ref_clk after the release. A ``d_dff`` clocked by the bridged ref_clk samples pll_ctrl's
detect and drives ``phase_start`` through a dac_bridge, and the phase integrator's current is
multiplied by a smooth step of v(phase_start) about VDD/2. The reference edges fall on 5 ns plus whole
periods, so the divider's phase constant alone puts the feedback 5 ns behind that edge, wherever
preset left vctrl. The oscillator does not count for anything before it, since the detector is held
during preset and the band override skips the search.

Until that edge the feedback runs at exactly 50 MHz. The detector acts from the release, which comes
0.6 ns after a reference edge, so the first edge that it sees is the feedback edge 5 ns after that
reference edge, and the DN pulse that follows lowers vctrl for about 15 ns. The loop thus starts with
the feedback 5 ns behind and vctrl a little low, and the run prints the error at the first reference
edge after the release as ``start_error_ns``. Note that the detector reads this start as the feedback
leading by about 15 ns, so the loop first slows down and the error passes through a full reference
period before it settles. That is a harder start than a 5 ns lag.

An earlier form of the run found the phase from a first, short run up to the release and started a
second run from it, which left the start error a few hundred picoseconds from 5 ns. Holding the phase
until the release itself (on detect) gave 7.0 ns at tt, since the oscillator then ran for 19 ns at
954 MHz or less before the first edge and fell 1.4 output cycles behind.

Run length
~~~~~~~~~~

The run pauses every 0.2 µs from 2.4 µs on, and a Python check (``cosim.check_run``) reads the
waveform so far. It ends the run once pll_ctrl's ``locked`` is high and the phase error over the last
1 µs has moved less than 25 ps peak to peak, half the settling judge's 50 ps. The margin keeps the
lock time from depending on where the run stops: a slow tail that still passes the judge's 50 ps would
otherwise end the run early and shift the settled value that the lock time is counted against. A loop
that never gets there runs to 6.1 µs (5 µs after the release), as before. A check that cannot read the
waveform ends the run and fails the bench. Each check costs about half a CPU second.

On a full 6.1 µs run of this design at ff, the rule would have stopped at 3.6 µs. Cut there, the
run gives the same lock time (1.019 µs) and a settled offset 1.6 ps from the full run's 39.4 ps. Cut at
3.4 µs, where the spread was 29.8 ps, the lock time would have read 1.039 µs.

Verdict and figures
-------------------

The settling judge (``loop.judge_settling``) is the same as in the plain run, with the release taken from
the rising edge of ``detect``: over the last 1 µs every reference period holds exactly 20 output edges,
the feedback offset moves less than 50 ps peak to peak, and no slip happens after the error first fell
below 1 ns. pll_ctrl's verdict needs ``locked`` to rise after the release and stay high to the end,
``lock_lost`` and ``cal_fail`` never to rise after 50 ns, and the band and M that were written to be
driven at the end. Each recorded output is read as a logic level: a value outside the rails, or between
10 % and 90 % of VDD for more than 1 ns, fails the run.

The loop bench's ``locked`` figure is 1 only when the settling judge, pll_ctrl's verdict and the
ten-cycle transistor run all pass. The run adds these lines to the loop bench's output.

====================  ==================================================================
Figure                Meaning
====================  ==================================================================
release_us            time of the release from the start of the run
start_error_ns        feedback lag at the first reference edge after the release
controller_locked     1 when pll_ctrl's verdict passes
locked_rise_us        time from the release until ``locked`` rose, beside ``lock_time_us``
====================  ==================================================================

``lock_time_us`` is still counted from the release, as in the plain settling run, although the run
starts 1.05 µs earlier.

Reading a run
-------------

The run folder holds ``cosim.sp`` with its log and its waveform ``cosim.txt``, the compiled
``pll_ctrl_cosim.vvp``, and the last check's ``cosim_part.txt`` and ``cosim_verdict.raw``. The log has
one line from each check (``cosim check: goes on`` or ``ends the run``). ``cosim_check.txt`` appears
only when a check could not read the waveform, and names the reason. The waveforms are wrdata tables
with a header line. Besides ref_clk, fb_clk, vctrl, dphi, up and dn they hold the four controls at
the loop's nodes, ``xloop.vc_low`` and ``xloop.vc_high``, and every recorded output. For example, to see
the sequence and the acquisition::

   python3 -c "
   from tilepll import waveform
   data = waveform.read_wrdata('cosim.txt')
   import matplotlib.pyplot as plot
   for name in ('vctrl', 'preset', 'detect', 'locked'):
       plot.plot(data['time'] * 1e6, data[f'v({name})'], label=name)
   plot.legend(); plot.show()"

The pytest cases in ``tests/test_cosim.py`` also run the wrapper alone in ngspice with ideal digital
stimuli. There the release comes at 1045.4 ns and ``locked`` exactly 64 reference periods later, with
the band and M as written. An input held high in UP's place stops the lock, and one held high in
vc_low's place does not, which pins the order of the input vector.

Results
-------

Each corner ran once through ``signoff sim signoff/tile_pll.toml loop --corner NAME`` with this design
(ten-leg pump, degenerated ring), two corners at a time, on an 8-core machine shared with other
simulations (load average about 8). Every figure is from the schematic with estimated wire loads. The
rows down to the settled offset come from the co-simulated settling run (behavioural oscillator and
dividers, the other blocks on transistors, pll_ctrl in Icarus), and power comes from the first ten
cycles of the transistor run. Times are from the release.

==========================================  =======  =======  =======
Figure                                      tt       ss       ff
==========================================  =======  =======  =======
Band written to OVERRIDE                    2        0        4
Release (µs from the start)                 1.0457   1.0457   1.0456
vctrl at the release (V)                    0.915    0.871    0.956
Start error, feedback lags (ns)             5.49     4.78     5.19
pll_ctrl's verdict                          pass     pass     pass
``locked`` rose (µs)                        1.38     1.68     1.42
Lock time, settling judge (µs)              1.64     1.88     1.04
Settled offset (ps)                         145      45       38
Run ended at (µs from the start)            4.0      4.2      3.6
Ten-cycle check on transistors              pass     fail     pass
``locked``, the bench's figure              1        0        1
Power, first ten cycles (mW)                6.95     5.59     8.13
Model error on the 2 ns step (%)            9.4      64.9     2.1
CPU of the co-simulated run (s)             848      708      668
CPU of the whole loop bench (s)             2344     2368     2136
==========================================  =======  =======  =======

At ss the ten-cycle check failed, because the ring runs 2.2 % slower in the loop than the oscillator
runs say (Design failures, Loop bench), so the bench's ``locked`` is 0 there although the settling run
and pll_ctrl's verdict pass.

In every run pll_ctrl drove the written band and M = 10 to the end, ``lock_lost`` and ``cal_fail``
stayed low, and vc_low and vc_high were both low at the end. The run ended through the stop rule at
every corner, after 9, 10 and 7 checks (tt, ss, ff).

CPU time
~~~~~~~~

A run at ff of the bench as it was before (a first run to the release, then a second to 5 µs after
it, steps of up to 100 ps, every node stored) locked, but its two co-simulated runs took 123 and
1656 CPU s, 1779 s in all. The second run held 112,213 time points in 6.1 µs. In a locked period about
a third of them sat at the 100 ps limit between the detector's edges, and the rest within 3.5 ns of the
reference's rising edge and 0.5 ns of its falling edge, where the detector, the pump's delay cells and
vc_window's comparators switch.

Five 1.6 µs runs of the same ff deck (0.55 µs past the release, the loop's largest errors) measured the
changes, two at a time on the same machine (CPU is user plus system time of the ngspice process):

=====================================  ===========  ==========  ======================================
Run                                    Time points  CPU (s)     Largest change of the phase error
=====================================  ===========  ==========  ======================================
Steps up to 100 ps, every node stored  26,839       381         (reference)
Saved vectors only                     26,839       366         0
Steps up to 500 ps                     17,284       301         1.6 ps, and 13 µV on vctrl
Steps up to 1 ns                       16,382       303         1.1 ps
500 ps and reltol 3e-3                 11,832       225         8.3 ps, and 79 µV on vctrl
=====================================  ===========  ==========  ======================================

The run now takes steps of up to 500 ps. 1 ns gains nothing more, since the larger steps need more
Newton iterations. reltol 3e-3 would save another quarter but moves the error by up to 8 ps, and the
pump's offset is known to follow the simulator's charge tolerance (Design failures, pump_filter), so the
default tolerances stay. With the phase held until the first reference edge after the release, the
first run is gone, and the stop rule ends the run at 3.6 µs at ff instead of 6.1 µs. In the bench's ff
run the co-simulated run then took 668 CPU s, 2.7 times less, and locked with a lock time of 1.040 µs
(1.019 µs before), a settled offset of 37.6 ps (39.4 ps before), a start error of 5.19 ns (5.19 ns)
and the same ``locked`` rise (1.420 µs).

Not covered
-----------

The band search and drift tracking do not act in this run, because the band override skips the search
and turns the tracker off. The oscillator equations hold one band's curve, so a band step could not be
followed anyway. Both are exercised by the logic bench around the loop model.

The run starts from the preset voltage, not from the disabled state. It starts inside the window, so
pll_ctrl's wait for the window comparators ends in the first cycle of preset and the timeline above
stays as it was. The bench has not been run again since the wait was added or since the wrapper took
its one-cycle bias wait, but the wrapper's own test in ngspice, with both flags low, still releases
preset at 1045.4 ns. The product's bias wait and the settling of the filtered nbias are not part of
this run. While the bias is off, the
open ladder holds vctrl at VDD, and the ladder's 2.8 kΩ against the filter's 166 pF gives a time constant
of about 0.46 µs. A run of the same deck from its operating point with ``enable`` low reached the
release after the fixed 48 preset cycles with vctrl at 1.035 V at tt. With the wait, one run of the deck
started with vctrl and the C1 node at VDD (tt, band 2 with the model's curve, 2.4 µs, 337 CPU s) had
``vc_high`` fall at 856 ns and released preset at 1.846 µs with vctrl at 0.941 V. That run is not part
of the bench.
