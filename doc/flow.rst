pll_ctrl through the stock flow
===============================

Design
------

pll_ctrl is placed and routed on sky130hd by the OpenROAD flow scripts as installed at ``$FLOW_HOME``,
with no step of our own inside the flow. ``flow/pll_ctrl/config.mk`` is the flow's design
configuration, ``flow/pll_ctrl/constraint.sdc`` its constraints, and ``flow/timing.tcl`` the timing
session that we run on the routed result. ``benches/flow.py`` runs all of it from an empty folder, so it
never reads an earlier run. It is the ``flow`` bench of ``signoff/tile_pll.toml``, and ``make flow`` runs
the same script outside signoff with its work under ``build/flow/run``. Nothing under ``build/`` is
committed.

The RTL is read by Yosys through its built-in ``read_slang`` (the flow's ``SYNTH_HDL_FRONTEND = slang``).
Synthesis gives 1322 cells. The routed block holds 1443 cells besides tap and fill cells, among them 240
flip-flops, 51 clock-tree cells and 136 repair buffers, in a die of 196 µm by 196 µm.

Flow settings
-------------

========================  =======================================  ============================================
Setting                   Value                                    Why
========================  =======================================  ============================================
``CORNERS``               slow cold fast                           the flow repairs against every view at once
``SLOW_LIB_FILES``        ``sky130_fd_sc_hd__ss_100C_1v60.lib``    slow process, hot, below the 1.71 V floor
``COLD_LIB_FILES``        ``sky130_fd_sc_hd__ss_n40C_1v60.lib``    slow process, cold, where these cells are slowest
``FAST_LIB_FILES``        ``sky130_fd_sc_hd__ff_n40C_1v95.lib``    fast process, cold, high supply, for hold
``CORE_UTILIZATION``      35 %                                     room for the repair buffers
``PLACE_DENSITY``         0.6                                      leaves room for routing around the repairs
``SETUP_SLACK_MARGIN``    0.2 ns                                   repair aims above zero at every corner
``HOLD_SLACK_MARGIN``     0.1 ns
``NUM_CORES``             4                                        the machine is shared with simulations
``TMPDIR``                ``/tmp``                                 abc inside Yosys needs a short writable path
========================  =======================================  ============================================

The Liberty files are in ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The kit has no view at
1.71 V or at 125 °C, so the slow views at 1.60 V stand in for the low end of the supply and are slower
than it. The cold slow view was added after the first runs (Design failures, flow), because at 1.60 V
the slow cells are slower at -40 °C than at 100 °C.

Constraints
-----------

ref_clk is a 20 ns clock. fb_clk clocks only the Gray counter of feedback edges. Its fastest rate is the
fastest band at 2VDD/3 divided by the least N of 10, which is about 140 MHz at ss and 280 MHz at ff (1367
and 2771 MHz in the vco bench's band runs of the clean-clone run, schematic). OpenSTA takes one period for
every view, so fb_clk gets 5 ns, which covers the slow views. At the fast view the worst slack of any
path is 2.89 ns against that 5 ns, so the counter's path with its setup time and uncertainty takes at
most 2.11 ns and fits in the 3.6 ns of 280 MHz. A vctrl above 2VDD/3 with the fastest band is not
covered. Both clocks have 0.2 ns of setup and
0.05 ns of hold uncertainty, and every cell and net delay is derated by 5 %, early and late
(``set_timing_derate``). Inputs are driven by a ``buf_2`` and outputs load 10 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock edge
     - Delay, max / min (ns)
     - Reason
   * - ``reg_addr``, ``reg_wdata``, ``reg_write``
     - ref_clk rise
     - input 8.0 / 1.0
     - the processor's bus register and the tile's wiring take 40 % of the period
   * - ``reg_rdata``, ``locked``, ``lock_lost``, ``cal_fail``
     - ref_clk rise
     - output 8.0 / -0.5
     - the same for the read multiplexer and the bus's capture register
   * - ``vc_low``, ``vc_high``
     - ref_clk fall
     - input 5.0 / 0.0
     - vc_window decides within 5 ns of the falling edge
   * - ``band``, ``div_m``, ``preset``, ``enable``
     - ref_clk rise
     - output 10.0 / 0.0
     - level shift and wiring to the analog switches, half a period
   * - ``up``, ``dn``, ``rst_n``
     - ref_clk rise
     - input 0.0, then a bound of 10.0
     - asynchronous, each into a two-flop synchroniser

With 8 ns on each side of the bus, a write has 12 ns inside pll_ctrl and the combinational read from
``reg_addr`` to ``reg_rdata`` has 4 ns, less the uncertainty. A bus that is slower than this needs a
register stage of its own.

There is no full false path and no clock group. The asynchronous inputs and the fb_clk to ref_clk
crossing keep a bound instead: ``set_max_delay -ignore_clock_latency`` of half the reference period on
``up``, ``dn`` and ``rst_n`` and of one fb_clk period on the Gray count, with ``set_false_path -hold`` on the same paths. A hold check has no meaning on a
crossing into a synchroniser, and the Gray code lets only one bit change between samples.

Timing and violations
---------------------

After the flow, ``flow/timing.tcl`` opens ``6_final.odb`` in OpenROAD, reads the three Liberty views as
the corners slow, cold and fast, the committed SDC and the flow's ``6_final.spef`` (OpenRCX on the routed
nets with the platform's rules), and propagates the clocks. It writes back the constraints that OpenSTA
then holds and reads the derate from that file, so ``derate_pct`` is what the timer applied, not what we
meant to apply. The bench stops if ``check_setup`` finds an unconstrained endpoint, an input without a
delay, a register without a clock or a loop.

``setup_slack_ns`` is the worst setup or recovery slack over every path group at the three corners, and
``hold_slack_ns`` the worst hold or removal slack. ``route_violations`` adds the last violation count of
the detailed router's log to the nets that ``check_antennas`` finds on the routed design.

Results
-------

These figures come from one ``signoff sim signoff/tile_pll.toml flow -j 1`` on this machine, held to
two cores with other simulations beside it, after the sequencer's timer was widened to 14 bits for the
bias wait. They come from the routed layout with its extracted wiring and the
cells' Liberty views, not from transistor simulation.

===================  ========  ===========================================================
Figure               Value     Worst case
===================  ========  ===========================================================
setup_slack_ns       0.510     cold corner, the fb_clk Gray counter's own increment
hold_slack_ns        0.102     fast corner, removal of the reset at the sequencer's timer
derate_pct           5         cell and net delays, early and late
route_violations     0         detailed route 0, antenna nets 0
cpu_s                582       about 10 CPU minutes, Yosys and OpenROAD included
===================  ========  ===========================================================

At the slow corner the worst setup slack is 0.830 ns and at the fast corner 2.87 ns. The flow's own
final report gives a worst setup slack of 0.48 ns for the same run. That difference has not been traced,
and the rows are judged on our session. In the run before the timer was widened, the worst path
(0.473 ns, cold) ran from the feedback count's synchroniser through the Gray decode, the count
difference and the nearest-band choice into ``band_search.result``. In this run every ref_clk path has
at least 0.631 ns at the cold corner, the worst being ``reg_addr`` through the read multiplexer to
``reg_rdata``.

What is not run
---------------

The flow's ``make lvs`` is not run, because it fails as installed on sky130hd. No other LVS or DRC of the
flow's GDS is run for pll_ctrl, so the figures above rest on the flow's own router and antenna checks.
The parasitics are one extraction with the platform's single set of rules, used at all three corners,
with no separate minimum and maximum RC. No corner at 125 °C is timed, since the kit has no such view for
these cells.
