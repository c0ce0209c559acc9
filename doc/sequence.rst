Frequency-change sequence
=========================

The tile's processor changes the clock through pll_ctrl's registers. It writes the new M to DIVIDE and
polls STATUS until it reads locked, and the clock is then usable. The sequence bench does the same
against pll_ctrl's RTL in Icarus, with the loop model as the plant, and checks what the processor sees
as well as what the loop does in every cycle. The harness is the logic bench's
(``tilepll/harness.py``), so ref_clk, the register port and the plant's edges reach the RTL exactly as
they do there. The model takes the tt parameters of ``tests/cases/model_tt.json``.

Changes of M
------------

After reset the sequence polls STATUS until it reads locked at M = 10, and waits 10 µs more. Most of
the time to that first lock is pll_ctrl's bias wait of 6144 cycles (122.88 µs), which lets the filtered
nbias inside ring_vco settle. The power-up must read locked within 7144 cycles of reset (the bias wait
plus 1000), and the search must not start until more than the bias wait after ``enable`` rises. The
sequence then writes the six settings in an order that makes every ordered pair of two different
settings follow exactly once, from M = 10 back to M = 10 (``tilepll.closed_loop.tour``):

    10, 5, 6, 5, 7, 5, 8, 5, 9, 5, 10, 6, 7, 6, 8, 6, 9, 6, 10, 7, 8, 7, 9, 7, 10, 8, 9, 8, 10, 9, 10

These are the 30 changes of the specification's settling row, made by register writes. The first visit
to each M runs the whole band search, and later visits start from the band kept for that M.

Each change is given 500 reference cycles (10 µs, the settling row's limit) from the cycle in which the
write is presented. STATUS is read in every cycle after the write until it reads 0x01 (locked, and
nothing else), and the run then holds to the end of the 500 cycles before it reads STATUS, DIVIDE and
BAND. A change passes when all of these hold:

==============================  ========================================================================
Check                           Condition
==============================  ========================================================================
Lock seen by software           a poll reads STATUS = 0x01 within the 500 cycles
Lock held                       ``locked`` is 1 in every cycle from that poll to the end, and STATUS
                                still reads 0x01 at the end
No fault flag                   no poll shows ``lock_lost`` or ``cal_fail``, and both outputs are 0 in
                                every cycle of the change
Frequency                       the model's output is within 0.1 % of 100·M MHz over the last 50 cycles
DIVIDE                          reads the new M
BAND                            reads the code driven to the ring, and that band's frequency at the
                                comparator window's two trips brackets the target
R9                              ``locked`` is 0 in every cycle in which ``preset`` or ``cal_fail`` is 1
==============================  ========================================================================

A last check asks that the changes made were exactly the 30 ordered pairs.

Bad writes
----------

A second test locks at M = 7, which is neither the reset value nor an aliased low nibble of a valid M,
and then makes writes that software must not make. The answers are defined in the register notes.

==================================  ================================  ====================================
Write                               Values                            Expected answer
==================================  ================================  ====================================
Each undefined address, 6 to 15     0x00, 0x05, 0x80 plus another     ignored, and the address reads 0
                                    band code
DIVIDE with M outside 5 to 10       0x00, 0x04, 0x0B, 0x0F, 0x15,     refused, and DIVIDE reads 7
                                    0x1A, 0x85, 0xFF
==================================  ================================  ====================================

The three values at an undefined address are those that would disable the loop, change M or set the
band override if the address decode aliased CONTROL, DIVIDE or OVERRIDE. The values for DIVIDE include
bytes whose low four bits are a valid M (0x15, 0x1A, 0x85), which a decode of the low nibble alone
would take. After each write and for 100 cycles after the last, ``locked`` must stay 1 with ``preset``,
``lock_lost`` and ``cal_fail`` at 0, and the band and M must not change. CONTROL, DIVIDE, OVERRIDE,
STATUS and BAND must then read back 1, 7, 0, 0x01 and the band held, and the output must still be
within 0.1 % of 700 MHz.

Bench
-----

``benches/sequence.py`` builds pll_ctrl for Icarus with cocotb's runner and runs both tests of
``tb/pll_ctrl_sequence.py`` in one simulation with seed 1. Each test saves its named checks, and
``tilepll.sequence.tally`` counts them. ``failures`` is the number of failed checks, plus one for each
test that raised or saved nothing. The bench exits with an error when the simulation cannot run, a
result file is missing or garbled, or the tests that ran differ from those the file declares. It also
prints ``lock_worst_us`` (the longest time from a write to the poll that read locked),
``settle_worst_us`` (the longest time from a write until the output stays within 0.1 %) and ``cpu_s``.
Only ``failures`` has a row.

Results
-------

The sequence bench in the clean-clone ``.ci/run`` of commit 9d831e8 passed all 306 checks (244 in the
changes, 62 in the bad writes) and printed ``failures = 0``, ``lock_worst_us = 7.34`` and
``settle_worst_us = 7.24``, in 13.2 CPU seconds. These figures come from the model with its tt parameters
(``tests/cases/model_tt.json``, fitted from the schematic blocks with the twelve-leg pump and the measured
preset source) and pll_ctrl's RTL with its preset wait of 150 cycles. The time from each write to the
poll that read locked was as follows (µs, rows from, columns to):

======  =====  =====  =====  =====  =====  =====
From    5      6      7      8      9      10
======  =====  =====  =====  =====  =====  =====
5              7.32   7.34   7.32   7.24   5.90
6       5.88          5.94   5.80   5.80   5.80
7       5.80   5.80          5.80   5.80   5.82
8       5.80   5.88   5.80          5.88   5.96
9       5.86   5.90   5.80   5.80          5.84
10      7.34   5.90   5.90   5.80   5.80
======  =====  =====  =====  =====  =====  =====

The changes that took about 7.3 µs are the first visits to M = 5 to 9, which run the whole search. M = 10
was visited from reset, and every later change starts from a kept band, which saves about 1.4 µs. Of each
change, 3.0 µs is the preset wait. In every change the output came within 0.1 % between 0.04 and 0.74 µs
before STATUS read locked, because the lock detector needs 64 clean cycles after the loop has settled. The
settling row itself is judged by the model bench, whose closed-loop runs watch the frequency alone.
