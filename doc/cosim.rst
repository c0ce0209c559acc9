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
pll_ctrl up to one time step (100 ps) late. pll_ctrl samples UP, DN and the comparators on the falling
edge of ref_clk, 10 ns away from their edges, so this never changes a decision.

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
85 ns      OVERRIDE is written with 0x80 plus the band, the first write's restart starts preset
1.046 µs   48 cycles of preset have passed, preset falls and detect rises (the release)
2.605 µs   ``locked`` rises, 64 passing cycles after the error came within half a period
=========  =================================================================================

The write of M at 65 ns restarts the sequencer while it is in its bias wait, so the bias gets the 48
preset cycles (0.96 µs) to settle instead of 8 plus 48. This is what software writing at reset does. The
bias settles well within that time, but vctrl is still about 15 mV above VDD/2 at the release (tt),
which is left over from the ladder's pull while the bias was off.

From the release the loop acquires on its own. pll_ctrl's lock detector passes a cycle when neither UP
nor DN is high at the falling edge of ref_clk and fb_clk gave exactly one edge, so ``locked`` can rise
while the phase error is still a few nanoseconds and moving. The settling judge is far stricter (the
feedback offset within 50 ps peak to peak), so its lock time comes later.

Start phase
~~~~~~~~~~~

The behavioural divider's phase at the release depends on how the oscillator ran through reset and
preset. Before the bias runs, preset pulls vctrl toward VDD through the open ladder (by 100 mV in the
first 50 ns at tt), and vctrl then settles back over the preset. We therefore set the divider's phase
from a first, short run. That run goes to 1.1 µs with steps of up to 1 ns, finds the release on
``detect`` and reads the oscillator's phase offset at the first reference edge after it. The second run
sets the divider's phase constant so that the feedback lags that edge by 5 ns, and runs until 5 µs
after the release, which gives 6.1 µs in all. That leaves 0.7 µs between the slowest lock (3.28 µs at
ss) and the judged last 1 µs.

The first run's steps move the phase by about 10 ps. The detector itself moves it more: the release
comes 0.5 ns after a reference edge, so the first edge that the detector sees is the feedback edge,
and the DN pulse that follows lowers vctrl for about 15 ns. The first error therefore lands within a few
hundred picoseconds of 5 ns, and the run prints it as ``start_error_ns``. Note that the detector reads
this start as the feedback leading by about 15 ns, so the loop first slows down and the error passes
through a full reference period before it settles. That is a harder start than a 5 ns lag.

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

``lock_time_us`` is still counted from the release, as in the plain settling run, although the run now
starts 1.05 µs earlier.

Reading a run
-------------

The run folder holds ``cosim_start.sp`` and ``cosim.sp`` with their logs and their waveforms
``cosim_start.txt`` and ``cosim.txt``, and the compiled ``pll_ctrl_cosim.vvp``. The waveforms are wrdata
tables with a header line. Besides ref_clk, fb_clk, vctrl, dphi, up and dn they hold the four controls at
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

Each corner ran once through ``signoff sim signoff/tile_pll.toml loop --corner NAME`` with this design,
one corner at a time, on an 8-core machine shared with other simulations (load average about 7). Every
figure is from the schematic with estimated wire loads. The rows down to the settled offset come from the
co-simulated settling run (behavioural oscillator and dividers, the other blocks on transistors,
pll_ctrl in Icarus), and power comes from the ten-cycle run on transistors alone. Times are from the
release.

==========================================  =======  =======  =======
Figure                                      tt       ss       ff
==========================================  =======  =======  =======
Band written to OVERRIDE                    2        0        6
Release (µs from the start)                 1.0457   1.0457   1.0456
vctrl at the release (V)                    0.915    0.871    0.956
VDD/2 (V)                                   0.900    0.855    0.945
Start error, feedback lags (ns)             5.22     5.00     5.54
pll_ctrl's verdict                          pass     pass     pass
``locked`` rose (µs)                        1.56     1.94     1.42
Lock time, settling judge (µs)              2.88     3.28     2.76
Settled offset (ps)                         327      62       389
Ten-cycle run on transistors                pass     pass     pass
``locked``, the bench's figure              1        1        1
Power, ten-cycle run (mW)                   5.48     4.79     6.40
CPU of the two co-simulated runs (s)        747      712      771
CPU of the whole loop bench (s)             1081     1064     1224
==========================================  =======  =======  =======

In every run pll_ctrl drove the written band and M = 10 to the end, ``lock_lost`` and ``cal_fail``
stayed low, and vc_low and vc_high were both low at the end.

A run of the loop bench as it was before (the plain settling run, no vc_window) took 707 CPU s at tt on
the same machine, 394 s of them in the settling run, so the bench now takes 374 s (6.2 minutes) more at tt. The
other corners were not run in the old form here. The co-simulated run costs about 2.3 times the plain
one per simulated microsecond. vc_window adds about 300 circuit equations to the loop cell (875 to 1182),
and each input crossing that a bridge passes to pll_ctrl forces a time point, which gave 5935 time
points against 4593 in a 0.4 µs comparison at tt with and without the bridges. The run is 6.1 µs long, plus the 1.1 µs first run,
against 8 µs before.

Not covered
-----------

The band search and drift tracking do not act in this run, because the band override skips the search
and turns the tracker off. The oscillator equations hold one band's curve, so a band step could not be
followed anyway. Both are exercised by the logic bench around the loop model.

The run starts from the preset voltage, not from the disabled state. A run of the same deck from its
operating point with ``enable`` low, where the open ladder holds vctrl at VDD, reached the release with
vctrl at 1.035 V at tt, 135 mV above VDD/2. The ladder's 2.8 kΩ against the filter's 166 pF gives a time
constant of about 0.46 µs, and 48 preset cycles are only about two of them. After a power-up or an
enable, the first search window would then measure the band well above its VDD/2 frequency.
