Tile clock generator datasheet
==============================

The tile clock generator is an integer-N phase-locked loop for SKY130 that gives each tile of a
radiation-tolerant many-core processor its clock. It multiplies a 50 MHz reference by N = 10, 12, ... 20,
so the tile runs at 500 MHz to 1.0 GHz in 100 MHz steps. Its charge pump is voltage-based: each of its
twelve legs switches a drain node to a rail and a res_high_po resistor carries the charge into the
filter, so a single-event strike on the pump gives a bounded excursion on one leg and only the charge
that leaks through that leg's resistor reaches the control voltage. A small controller on the reference
clock (pll_ctrl) presets the filter, searches the 16 oscillator bands, detects lock and follows the
drift with temperature.

Block diagram
-------------

::

               +-----+  up   +---------------+ vctrl +----------------+  ring  +--------+
    ref_clk -->| pfd |------>|  pump_filter  |---+-->|    ring_vco    |---+--->| clock  |--> clk_out
               |     |  dn   | 12 V-CP legs, |   |   | 3 starved      |   |    | buffer |    (0.5 pF)
          +--->|     |------>| R2 C1 C2,     |   |   | stages, 4-bit  |   |    +--------+
          |    +-----+       | preset gates  |   |   | MIM band bank  |   |
          |                  +---------------+   |   +----------------+   |
          |                          +-----------+                        |
          |                          | vc_window: vc_low, vc_high         |
          |        fb_clk    +-------------+   +------------+             |
          +------------------| counter_div |<--| div2_tspc  |<------------+
                             |  /5 ... /10 |   |     /2     |
                             +-------------+   +------------+
     bias_beta: threshold-referenced current with start-up, feeds ring_vco and the preset ladder
     pll_ctrl: sequencer, band search, lock detector, drift tracking and registers, on ref_clk

Operating conditions
--------------------

==========================  ===================================================
Condition                   Range
==========================  ===================================================
Supply vdd                  1.71 to 1.89 V
Junction temperature        -40 to 125 °C
Reference ref_clk           50 MHz, from an on-chip driver
Output clk_out              500 MHz to 1.0 GHz (N = 10 to 20, even), 0.5 pF load
Process                     SKY130 (sky130A), tt, ss and ff with passives at their spread
==========================  ===================================================

Ports
-----

The analog macro is ``tile_pll`` (``spice/tile_pll.spice``). Its digital controls come from pll_ctrl.

============  =========  =============================================================================
Port          Direction  Function
============  =========  =============================================================================
ref_clk       in         50 MHz reference
band[3:0]     in         oscillator band code from pll_ctrl (0 is the fastest); band[3] also holds two
                         pump legs off in bands 8 to 15
m[3:0]        in         counter setting M from pll_ctrl, 5 to 10, so N = 2M
enable        in         runs the bias and the ring
detect        in         releases the phase detector (low during preset)
preset        in         ties vctrl and the C1 node to VDD/2 from the bias ladder
presetb       in         complement of preset
clk_out       out        tile clock, driven into up to 0.5 pF
fb_clk        out        divided clock to pll_ctrl (ref_clk when locked)
up, dn        out        detector pulses to pll_ctrl's lock detector
vctrl         inout      control voltage (for test and observation only)
vdd, vss      supply     1.8 V and ground
============  =========  =============================================================================

pll_ctrl (``rtl/pll_ctrl.sv``) adds ``rst_n``, the register port ``reg_addr[3:0]``, ``reg_wdata[7:0]``,
``reg_write`` and ``reg_rdata[7:0]``, the window comparators' outputs ``vc_low`` and ``vc_high``, and the
status outputs ``locked``, ``lock_lost`` and ``cal_fail``.

Registers
---------

Writes take one rising edge of ref_clk with ``reg_write`` high. Reads are combinational. Every write
clears ``lock_lost``. The full description, with the side effects of each write, is in the register
notes (``doc/registers.rst``).

=======  =========  ======  ======  ======  ==========================================================
Address  Name       Bits    Access  Reset   Function
=======  =========  ======  ======  ======  ==========================================================
0x0      CONTROL    0       RW      1       enable: 1 runs the loop, 0 turns off the bias and the ring
0x1      DIVIDE     3:0     RW      10      M, 5 to 10 (N = 2M)
0x2      OVERRIDE   3:0     RW      0       band code used while the override is on
0x2      OVERRIDE   7       RW      0       1 turns the override on: the band above, no search
0x3      STATUS     0       RO      0       locked
0x3      STATUS     1       RO      0       lock_lost, sticky
0x3      STATUS     2       RO      0       cal_fail
0x3      STATUS     3       RO      0       busy
0x4      BAND       3:0     RO      0       band code driven to the ring
0x5      SEQUENCER  2:0     RO      0       sequencer state
0x5      SEQUENCER  5:4     RO      0       failed tries since the last restart
=======  =========  ======  ======  ======  ==========================================================

Results
-------

Every figure below comes from one ``.ci/run`` on a clean clone of this design (2026-12-22, commit
9d831e8), except the window rows, which come from a run of the vc_window bench alone, and the stretch
strike rows, which come from ``make strike-sweep`` (``doc/strike_sweep.rst``, 2026-12-22, on commit
385d907, before the preset ladder was halved; the sweep was not rerun). The view column says what was
simulated. "Extracted pump" means pump_filter from its extracted layout (capacitance only) and the
other blocks from their transistor schematics with estimated wire loads. "Model" means the loop model
fitted to those transistor runs at the corner. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C,
resistors and capacitors high) and ff (1.89 V, -40 °C, resistors and capacitors low). Rows marked
"own" are the project's own; figures in bold miss their row. Stretch rows gate nothing, and their
misses are written plainly.

==============================================  ==============  ============  ============  ============  =====================================
Row                                             Limit           tt            ss            ff            Bench and view
==============================================  ==============  ============  ============  ============  =====================================
Slowest band at VDD/3 (MHz)                     at most 500     197           148           270           vco, schematic
Fastest band at 2VDD/3 (MHz)                    at least 1000   1889          1382          2793          vco, schematic
Least overlap of adjacent bands (%)             at least 10     72            65            76            vco, schematic
Each half of the window (own)                   at least 1.25   1.32          1.28          1.32          vco, schematic
Drift -40 to 125 °C, fixed band (own, %)        within 10       +5.1          +7.6          -9.2          vco, schematic
Least Kvco/f (own, /V)                          at least 0.75   0.90          0.78          0.79          vco, schematic
Greatest Kvco/f (own, /V)                       at most 1.15    **1.64**      **1.72**      **1.49**      vco, schematic
Bias chain pole (own, MHz)                      at least 20     186           135           226           vco, schematic, AC run
Window-edge pump gain over VDD/2 (own)          at least 0.667  **0.51**      **0.20**      **0.52**      pump, extracted pump
Pump gain in bands 8 to 15 (own)                0.75 to 0.85    0.82          0.84          0.83          pump, extracted pump
Dead-zone check, 5 ps either side (own)         1               1             1             1             pump, extracted pump
Reference spur (dBc)                            at most -32     -46.6         -49.9         -47.6         pump, extracted pump
Reference spur, 8 mismatch samples (dBc)        at most -32     worst -46.0                               pump, extracted pump
Window trip points (own, mV)                    within 30       +0.1, -0.1    +0.1, -0.1    +0.1, -0.1    vc_window, schematic
Lock at N = 20                                  1               1             1             1             loop, extracted pump
Lock time (µs, stretch)                         none            1.32          2.26          1.12          loop, extracted pump
Power at 1 GHz (mW)                             at most 14      9.74          7.48          11.47         loop, extracted pump
Model against transistors (%)                   at most 20      4.1           12.1          4.0           loop, extracted pump and model
Bandwidth, N = 10 (MHz)                         1.2 to 3.6      2.27 to 3.04  1.78 to 3.23  1.75 to 2.73  model, extracted pump
Bandwidth, N = 20 (MHz)                         1.2 to 3.6      1.71 to 3.03  **0.90**      1.83 to 3.18  model, extracted pump
                                                                              **to 2.79**
Phase margin, N = 10 (deg)                      at least 55     64.0          63.1          58.2          model, extracted pump
Phase margin, N = 20 (deg)                      at least 55     62.1          57.5          58.9          model, extracted pump
Settling, worst change of N (µs)                at most 10      7.24          8.28          7.12          model with pll_ctrl, extracted pump
Slips, lock losses in the 1 ms ramp             0               0, 0          0, 0          0, 0          model with pll_ctrl, extracted pump
Integrated jitter, 10 kHz to 25 MHz (ps)        at most 12      6.51          7.47          5.64          jitter (estimate), extracted pump
Strike on a pump drain, error pulses            0               0             0             0             strike, extracted pump
Strike on a pump drain, peak phase (rad)        at most 1       0.31          0.26          0.39          strike, extracted pump
Strike as phase error (ps)                      at most 350     318           288           310           vcp, extracted pump alone
Strike on vctrl, error pulses (stretch)         0               2             2             2             strike sweep, extracted pump
Strike on a ring node, error pulses (stretch)   0               2             2             2             strike sweep, extracted pump
Controller checks failed                        0               0                                         logic, RTL around the model
Outputs X or Z from reset                       0               0                                         logic, RTL in Icarus
Sequence checks failed                          0               0                                         sequence, RTL around the model
Worst setup slack, routed pll_ctrl (ns)         at least 0      0.366                                     flow, OpenSTA, three views
Worst hold slack, routed pll_ctrl (ns)          at least 0      0.089                                     flow, OpenSTA, three views
Derate applied by the timer (%)                 at least 5      5                                         flow, OpenSTA
Route and antenna violations                    0               0                                         flow, router and check_antennas
==============================================  ==============  ============  ============  ============  =====================================

Power is a row at tt only; the ss and ff figures are given for reference. The jitter row holds tt, and
two rows of the project's own hold ss and ff to the same limit. Each figure is an estimate from the
ring's impulse sensitivity and its devices' noise, shaped by the model's loop (Jitter estimate).

Untrimmed static offsets
------------------------

The time-shifted pump balances its charge with a static phase offset between ref_clk and fb_clk that
depends on vctrl. These are the offsets of the pump bench's ripple runs at the lock points it finds,
with the feedback edge later than the reference for a positive figure (pump bench, extracted pump).

======================  ================================  ================================  ================================
Corner                  Lower lock point                  Middle lock point                 Upper lock point
======================  ================================  ================================  ================================
tt                      -42 ps (band 1, 0.788 V)          +185 ps (band 2, 0.932 V)         +895 ps (band 4, 1.161 V)
ss                      +20 ps (band 0, 0.790 V)          +20 ps (band 0, 0.790 V)          +475 ps (band 1, 0.964 V)
ff                      -307 ps (band 2, 0.702 V)         +62 ps (band 4, 0.924 V)          +628 ps (band 8, 1.196 V)
tt, 8 mismatch samples  -57 to -4 ps                      +174 to +218 ps                   +885 to +942 ps
======================  ================================  ================================  ================================

Plots
-----

.. image:: plots/bands_tt.png

.. image:: plots/lock_transient_tt.png

.. image:: plots/phase_noise_tt.png

.. image:: plots/pump_filter_layout.png

The band curves and the lock transient are from the transistor schematics at tt (``make bands-tt`` and
``make lock-tt``, both run on commit 385d907, 2026-12-22, with the preset ladder at 5.6 kΩ a half; ``make lock-tt`` stops with a time-step error on this design, ``doc/full_lock.rst``). The phase noise by
source is the jitter bench's estimate at tt on the same design (``make jitter-tt``, schematic, the
run recorded in ``doc/jitter.rst``). The layout is
pump_filter as drawn by ``layout/pump_filter.tcl`` (402 × 340 µm).

What is not met
---------------

Each item below but the last stands in ``signoff/pending`` with its figure and cause. The last is two
stretch rows, which signoff prints and which gate nothing.

- The bandwidth at N = 20 at ss falls to 0.90 MHz at band 0 drifted to 125 °C, where vctrl sits near the
  lower window edge (0.634 V) and both the pump's gain about its static offset and the ring's Kvco/f
  fall. Three attempts are recorded (Design failures, model). The pump's low-side legs, the plan's fix,
  are not built yet.
- Parts of the plan not built yet stand in ``signoff/pending`` by name: the pump's low-side legs, the
  gated clock in clock_buffer, lock_window and the triple-modular lock detector.
- The pump's gain at the window edges is about half its gain at VDD/2 at every corner, against 2/3.
  The bench reads 0.20 at ss from the first pulse pair of a run, which misses the spill of a pair before
  it; runs led by a warm-up pair read 0.48 to 0.50 there.
- The ring's Kvco/f reaches 1.72 /V in the slow bands when cold, against 1.15.
- Two stretch rows, which gate nothing, are missed at every corner. CI does not strike these nodes;
  ``make strike-sweep`` does (``doc/strike_sweep.rst``). A 500 fC strike on vctrl puts its whole charge
  on the filter, moves the output 4.9 to 6.7 rad, and loses and adds 2 pulses. A PMOS-drain hit on
  ring node s2 loses almost a whole output period and then adds it back (2 pulses) at every corner; at
  ss the NMOS-drain hit on s2 does so too, and the PMOS-drain hit on s3 costs one pulse and had not
  recovered by the end of its run. No pump drain hit and no hit on nbias loses a pulse anywhere.
