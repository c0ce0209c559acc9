pll_ctrl
========

Design
------

pll_ctrl is the loop's controller, written in synthesisable SystemVerilog under ``rtl/`` and clocked by
the 50 MHz reference. After reset it turns on the bias and waits for it to settle, holds the loop in
preset, searches for the oscillator band whose frequency at VDD/2 is nearest the target, and releases
preset so that the loop acquires. It reports lock, steps the band when vctrl drifts toward a rail, and
searches again when lock is lost. Each job has its own module.

====================  ========================================================================
Module                Job
====================  ========================================================================
pll_ctrl              top level: reset release, feedback count, the modules below
pll_sequencer         states, time-outs, tries, the band and the analog controls
pll_band_search       binary search with nearest-band choice, and the band kept for each M
pll_lock_detector     ``locked`` after 64 clean cycles, ``lock_lost`` on 4 failures in 8
pll_drift_tracker     one band step after 16 cycles outside the window, then a hold-off
pll_registers         register port, settings and read-back
pll_gray_counter      free-running Gray counter clocked by fb_clk
pll_synchroniser      two-flop synchroniser into ref_clk, first flop on the falling edge
====================  ========================================================================

Clocks and crossings
~~~~~~~~~~~~~~~~~~~~

Everything runs on ref_clk except an 8-bit Gray counter clocked by fb_clk. The counter has no reset and no
enable, so a dead fb_clk freezes it and the ref_clk side reads a count of 0 rather than an old value.
Its code crosses into ref_clk through a two-flop synchroniser and is turned back into binary. A window's
count is the difference of two such samples, so nothing ever has to clear the counter. UP, DN,
``vc_low`` and ``vc_high`` pass through the same kind of synchroniser.

Every synchroniser takes its first sample on the falling edge of ref_clk. In lock the fb_clk edge and
the UP and DN pulses sit within a few hundred picoseconds of the rising edge, so a sample there would be
decided by jitter. At the falling edge they are 10 ns away. The second flop samples on the next rising
edge, which leaves half a period for a metastable first flop to settle.

``rst_n`` is asserted asynchronously and released through two flops on ref_clk. The registers therefore
take writes from the third rising edge after ``rst_n`` rises. The Gray counter starts from 0 in simulation
only, through an ``initial`` block, because silicon may start anywhere.

Operation
---------

Sequencer
~~~~~~~~~

The sequencer has seven states, read back in the SEQUENCER register. Every state that waits for
something has a limit. Only the disabled, locked and failed states are held indefinitely.

====  ========  ======  ======  ==============================================  ======================
Code  State     enable  preset  Leaves when                                     Limit
====  ========  ======  ======  ==============================================  ======================
0     disabled  0       1       ``enable`` is 1 in CONTROL                      none
1     bias      1       1       the bias has had 6144 cycles (122.88 µs)        6144 cycles
2     preset    1       1       vctrl read inside the window, then 150 cycles   358 cycles in all
3     search    1       1       the band search ends                            512 cycles, then failed
4     acquire   1       0       the lock detector declares lock                 1024 cycles, then a try
5     locked    1       0       lock is lost, or the band is stuck at its end   none
6     failed    1       1       a register write restarts the sequence          none
====  ========  ======  ======  ==============================================  ======================

The bias wait is long because ring_vco takes the fixed share of its stage current from nbias through
a low-pass of about 1 MΩ of res_high_po and 10 pF of cap_mim_m3_1, which keeps the bias chain's flicker
noise out of the ring. The filtered node has no bypass switch, since a junction there would let a strike
move the ring's frequency for about 10 µs. Its time constant is 10.5 µs at tt, 13.8 µs at ss and 7.9 µs
at ff, and it settles to 0.1 % in 73.5, 95.9 and 56.1 µs (``benches/ring_vco_settle.sp`` at each
corner, schematic). The wait is the parameter ``BIAS_CYCLES`` of pll_ctrl (default 6144, about nine
time constants at ss), and the sequencer's 14-bit timer holds up to 16383 cycles.

Only the way out of the disabled state, after reset or a write of 1 to ``enable``, passes through the
bias wait. A retry, a write of M and an override write restart at preset with the bias already settled.
A register write during the wait is taken, but the wait still runs to its end, because software
typically writes M straight after reset. A write of 0 to ``enable`` ends the wait at once.

A failed try is an acquisition that runs out of time, a loss of lock, or 256 cycles with vctrl outside
the window while the band is already at 0 or 15. After a failed try the sequencer goes back to preset
and searches again, and the third failed try in a row ends in the failed state. A try that has held lock
for 2048 cycles (41 µs) clears the count, so a rare slip, for example from a strike, never adds up to a
calibration failure over time. A search that finds no band within tolerance, or reads no fb_clk edges at
all, ends in the failed state at once. In the failed state ``cal_fail`` is 1, ``locked`` is 0 and the
loop stays in preset with the bias on.

Preset ties vctrl to VDD/2 through the bias block's ladder, but while the bias is off that ladder is
open and the preset switch holds vctrl at VDD. After a power-up or an enable, vctrl comes down from the
rail with the ladder's time constant against the filter (about 0.46 µs at tt on transistors). Preset is
already high during the bias wait, so vctrl is normally back at VDD/2 long before the preset state
begins. The sequencer still starts its 150-cycle count only at the first cycle in which the window
comparators read vctrl inside the window, that is ``vc_low`` and ``vc_high`` both 0 after their
synchroniser, so that a bias wait shorter than the ladder's settling could not let the search measure a
band with vctrl near the rail. When vctrl is inside already, the first cycle of preset counts and preset
lasts exactly 150 cycles. If the comparators never read inside, for example with a flag stuck high,
preset ends 358 cycles after it began and the search runs as usual, with its own ways to fail. The
synchronised flags read 0 (inside) in reset, but every path from reset into preset passes through the
bias state, and by its end they carry the comparators' decisions.

The count of 150 cycles (3.0 µs) comes from the bias bench, which charges pump_filter's C1 and C2 through
both preset gates with vc_window and the ring's V-to-I gates on vctrl (bias_beta notes, schematic with the
extracted pump_filter). vctrl took 2.84 µs from VDD/3, where the comparators first read it inside, to within
5 mV of the preset voltage at ss and -40 °C (``signoff sim signoff/tile_pll.toml bias_beta --corner ss --at
temp=-40``), 2.08 µs at ss, 1.55 µs at tt and 1.08 µs at ff. From VDD/3, 5 mV is an eighth of a search count
(41 mV at ss), so the search loses little of its margin to vctrl. A write of M restarts preset with vctrl
anywhere in the window. From 2VDD/3 at ss and -40 °C both preset gates are near threshold, and the 150
cycles leave vctrl more than a search count above the preset voltage, so a write of M there searches with
vctrl high (69 mV above after 3.0 µs in one run of a copy of the bias bench with vctrl and the C1 node held
at 2VDD/3 until preset rises, extracted pump_filter, the rest schematic, 2026-12-23, not part of CI). The
earlier count of 48 cycles left vctrl about 90 mV short at ss, more than two search counts. The comparators'
input filter and synchroniser start the count a little after vctrl crosses the trip, which adds margin.

``locked`` and ``cal_fail`` are decoded from the next state and registered, as are ``enable`` and
``preset``. ``locked`` can only be 1 in the locked state, where preset is 0, so it is never 1 together with
preset or ``cal_fail``.

Band search
~~~~~~~~~~~

The search runs in preset, with vctrl at VDD/2. Each trial sets a band code, waits 4 cycles for the ring
and the divider to follow, and counts fb_clk edges over a window of 32 reference cycles. Its count error
is the count less 32, so positive means the band is too fast. One trial takes 36 cycles (0.72 µs).

Code 0 is the fastest band, so the binary search looks for the slowest band whose count error is not
negative. It tries 8 first, then keeps or clears each bit from the top down. By the time the four trials
are done it has measured both that code (the last trial that passed) and its slower neighbour (the last
trial that failed), and it keeps whichever of the two has the smaller count error. On a tie it keeps the
faster band. When no trial passes, code 0 itself was never measured, so one more window measures it. When
every trial passes, code 15 has no slower neighbour and is kept.

For example, with the target between bands 5 and 6, the trials are 8 (slow), 4 (fast), 6 (slow) and 5
(fast). Band 5 reads +3 counts and band 6 reads -1, so band 6 is kept and the loop starts within half a
band step of VDD/2.

The band kept at lock is stored for each value of M, and so are the steps that drift tracking makes
later. When the search runs again for an M that has a stored band, it measures that band first, then its
neighbour on the side that the count error points to (slower for a positive error). When the two errors
bracket zero, the nearer band is kept after two windows. When they do not, the full binary search runs.
An error of exactly 0 on the neighbour counts as bracketing.

The band kept must be within 5 counts (about 16 %) of the target, otherwise the search reports failure.
Each count is 1/32 of the target frequency, so the nearest-band choice can be off by up to one count
beyond half a band step.

Lock detector
~~~~~~~~~~~~~

The detector runs only in the acquire and locked states, and it is cleared in every other state, so
preset, the search, ``cal_fail``, a write of M and ``enable`` low all clear it. A cycle passes when
neither UP nor DN was high at the falling edge of ref_clk and the fb_clk count rose by exactly 1 since
the previous cycle. Both samples come through the synchronisers above. Lock is declared after 64
consecutive passing cycles.

While locked, the detector keeps the results of the last 8 cycles. When 4 of them fail, it reports the
loss, which sets ``lock_lost`` and returns the sequencer to preset in the same clock edge, so ``locked``
falls then too. ``lock_lost`` is set only from the locked state and is cleared only by reset or by a
register write. Preset and the search leave it alone, so a status read after the new search still shows
the loss.

Drift tracking
~~~~~~~~~~~~~~

Drift tracking runs only in the locked state, and not while the band override is on. ``vc_high`` means
vctrl is above 2VDD/3, so the ring is too slow and the band moves one code faster (lower). ``vc_low``
moves it one code slower. A step needs 16 consecutive cycles of the same comparator, and after a step
the tracker waits 128 cycles before it counts again, so vctrl can settle after each step. Steps are
therefore at least 143 cycles apart. Both comparators high in the same cycle counts as neither. The band
saturates at 0 and 15, and 256 consecutive cycles outside the window at a saturated band count as a
failed try. A step moves the ring by a whole band, more than the loop follows within the lock detector's
tolerance, so in the loop a drift step loses lock, sets ``lock_lost`` and searches again. Within -40 to
125 °C the model needs no step: its 1 GHz ramp takes none at tt, ss or ff, and every lock point of the
model bench at N = 10 and 20 lies inside the window (model bench in the clean-clone ``.ci/run`` of commit
7c1c0c8; Loop model notes).

Timing of a change of M
~~~~~~~~~~~~~~~~~~~~~~~

A write of M restarts from preset with vctrl inside the window, so the settling count starts at once.
Preset is released after the 150-cycle settling wait plus the search, that is 4 windows for an M that has
not been seen before, 5 when no trial passes, and 2 for an M with a stored band in the usual case. This
gives 5.88 µs, 6.60 µs and 4.44 µs from the write to the release of preset. The loop then acquires from
within half a band step of VDD/2, and ``locked`` follows at least 64 cycles after the phase error has
settled. After a power-up or an enable, the bias wait of 122.88 µs comes first, and vctrl is then inside
the window when preset begins.

Ports
-----

==============  =========  ================================================================
Port            Direction  Function
==============  =========  ================================================================
ref_clk         input      50 MHz reference, the controller's clock
rst_n           input      reset, asynchronous, active low
reg_addr[3:0]   input      register address
reg_wdata[7:0]  input      write data
reg_write       input      write strobe, sampled on the rising edge of ref_clk
reg_rdata[7:0]  output     read data, combinational from ``reg_addr``
fb_clk          input      divided clock from counter_div
up, dn          input      detector pulses from pfd
vc_low          input      vctrl below VDD/3, from vc_window
vc_high         input      vctrl above 2VDD/3, from vc_window
band[3:0]       output     ring band code, 0 is the fastest
div_m[3:0]      output     counter setting M, 5 to 10
preset          output     holds the detector in reset and ties vctrl to VDD/2
enable          output     turns on the bias and the ring
locked          output     the loop is locked
lock_lost       output     sticky, lock was lost since the last write or reset
cal_fail        output     the search or three tries failed, the loop is held in preset
==============  =========  ================================================================

The registers are described in the register notes.

Checks and results
------------------

``verilator --lint-only -Wall`` passes with no warning, and ``yosys -p "read_slang rtl/*.sv; synth -top
pll_ctrl"`` reads and synthesises the RTL with no warning, into 240 flip-flops and 1426 generic cells. The
stock OpenROAD flow places and routes it on sky130hd with positive slack at its slow, cold and fast corners
and no route or antenna violation. The flow notes give its settings, constraints and figures.

The figures below come from one run of the logic bench (``signoff sim signoff/tile_pll.toml logic
--corner tt -j 1``), with the RTL in Icarus 13 and cocotb 2.1 around the loop model fitted at tt
(``tests/cases/model_tt.json``, from ``python3 -m tilepll.fit`` on the schematic blocks). They are model
figures, since the plant is the model, not transistors.

=============================================================  ====================================
Figure                                                         Value
=============================================================  ====================================
Outputs unknown after reset (Icarus reset test)                0
Failed checks of the cocotb cases                              0 of 247
Write of a new M to ``locked``                                 8.56 to 8.66 µs
Write of a new M to the output within 0.1 %                    8.44 to 8.56 µs
Write of an M with a kept band to ``locked``                   7.12 to 7.18 µs
Write of an M with a kept band to within 0.1 %                 6.90 to 7.06 µs
Bias state after reset or enable, M written or not             6144 cycles (122.88 µs)
Power-up from VDD, vctrl when preset begins                    0.907 V, inside the window
Power-up from VDD to ``locked``                                6569 to 6575 cycles (131.38 to 131.50 µs)
Drift steps, comparator held 300 cycles, model's band held     after 18 and 161 cycles
CPU time of the bench                                          82.0 s
=============================================================  ====================================

The power-up figures come from the ``power_up_from_rail`` case, which starts the model's filter at VDD
with ``enable`` low, as the open ladder leaves it, and counts from the end of reset or from the write of
M. The model has no bias settling of its own, so the case checks the sequence, not the ring. vctrl is back
at the preset voltage long before the bias wait ends, so preset lasts exactly 150 cycles and the search
starts with vctrl within a millivolt of it. The ``window_stuck_outside`` case holds ``vc_high`` and then
``vc_low`` high from reset and checks that preset ends after exactly 358 cycles and that the loop then
searches and locks. Because vctrl is now inside the window when preset begins, the same case also holds
``vc_high`` for the first 100 cycles of preset and checks that the search follows 150 cycles after the
first reading inside.

``locked`` can rise while the output is still ringing by a few tenths of a percent, because the lock test
looks at phase and count, not at frequency. In this run the changes of M raised it 0.04 to 0.22 µs after
the output had stayed within 0.1 %, but with an earlier fit of the model it came up to 1.2 µs before, so
software that needs the settled frequency should wait that much longer.

The planted fault ``tests/faults/logic_rising_edge_sample.patch`` moves the first synchroniser flop to
the rising edge of ref_clk. The bench's ``sampling_edge`` case then loses lock and fails, which is
exactly the failure of S1. The comparator flags then also arrive a cycle later, so the forced hold in
``window_stuck_outside`` counts one cycle more than the wait from the first reading inside. Every other check
still passes (2 failed checks in one run of ``benches/logic.py`` on a patched copy with an earlier bias
wait of 4096 cycles). The patch still applies to the present RTL. signoff's fault check has not been run with it
since the preset wait was added.
