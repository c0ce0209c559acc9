pll_ctrl registers
==================

pll_ctrl has a small register port on ref_clk. A write presents ``reg_addr`` and ``reg_wdata`` with
``reg_write`` high for one rising edge of ref_clk. A read is combinational, so ``reg_rdata`` follows
``reg_addr`` within the same cycle and shows the status as of the last rising edge. Bits not listed read
0, and the answers to writes that software must not make are given below.

Writes are taken from the third rising edge after ``rst_n`` rises, because reset is released through a
two-flop synchroniser. A write on either of the first two edges is lost.

Map
---

=======  =========  ======  ======  ======  ==========================================================
Address  Name       Bits    Access  Reset   Function
=======  =========  ======  ======  ======  ==========================================================
0x0      CONTROL    0       RW      1       ``enable``: 1 runs the loop, 0 turns off the bias and the
                                            ring and holds preset
0x1      DIVIDE     3:0     RW      10      M, the counter setting (5 to 10, so N = 2M is 10 to 20)
0x2      OVERRIDE   3:0     RW      0       band code used while the override is on
0x2      OVERRIDE   7       RW      0       1 turns the override on: the band above, no search
0x3      STATUS     0       RO      0       ``locked``
0x3      STATUS     1       RO      0       ``lock_lost``, sticky
0x3      STATUS     2       RO      0       ``cal_fail``
0x3      STATUS     3       RO      0       busy: the sequencer is in bias, preset, search or
                                            acquire
0x4      BAND       3:0     RO      0       band code driven to the ring now (0 is the fastest)
0x5      SEQUENCER  2:0     RO      0       sequencer state (codes in the pll_ctrl notes)
0x5      SEQUENCER  5:4     RO      0       failed tries counted since the last restart
=======  =========  ======  ======  ======  ==========================================================

Writes and their side effects
-----------------------------

Every register write, to any address, clears ``lock_lost``. Nothing else does apart from reset, so a
loss of lock stays visible through the new search and acquisition that follow it. Software that only
wants to clear the flag can write to STATUS, which changes nothing else.

A write to CONTROL, to OVERRIDE, or of a valid M to DIVIDE restarts the sequence from preset, and the
loop searches and acquires again. This holds even when the value written equals the old one. The
restart also clears ``cal_fail`` and the count of failed tries. With ``enable`` written 0 the sequencer
goes to its disabled state instead, and a later write of 1 starts from the bias wait, as reset does.

The bias wait lasts 6144 reference cycles (122.88 µs). It lets the low-pass on nbias inside ring_vco
settle, which has no bypass switch, because a junction on its filtered node would make the ring
sensitive to strikes. A write made during the wait is taken, but the wait still runs to its end, so
software can write M straight after reset. A write of M or OVERRIDE at any later time does not repeat
the wait. After reset STATUS therefore reads busy and first reads locked 6578 cycles (131.6 µs) later
at M = 10, against at most 8.7 µs after a write of M (sequence bench, RTL around the model at tt).

Writes that software must not make
----------------------------------

Every such write has a defined answer, and none of them disturbs a locked loop. Like every write, each
one clears ``lock_lost``, and that is its only effect.

=====================================  =================================================================
Write                                  Answer
=====================================  =================================================================
Any value to an undefined address,     ignored, and the address reads 0
6 to 15
Any value to STATUS, BAND or           ignored
SEQUENCER (read only)
DIVIDE with its whole byte outside     refused, M keeps its value and DIVIDE reads it back, so a read
5 to 10 (for example 4, 11 or 0x15)    shows whether a write was taken
Bits not listed in CONTROL or          ignored, and they read 0
OVERRIDE
=====================================  =================================================================

The range test of DIVIDE looks at all eight bits, so 0x15 or 0x85 is refused although its low four
bits are a valid M. The sequence bench checks the first and third rows on a locked loop (the
frequency-change sequence notes), and the logic bench's ``sticky_loss`` case checks a write to STATUS.

Examples
--------

To change the tile from 1.0 GHz to 600 MHz, write 6 to DIVIDE and poll STATUS until it reads 0x01. The
loop is held in preset for the search, so ``locked`` reads 0 in the meantime, and ``lock_lost`` stays 0
because the write cleared it and the detector does not run in preset.

To start the loop from a known band, as the transistor runs of the loop bench do, write 0x80 plus the
code to OVERRIDE. The sequencer presets the loop, skips the search, sets that band and releases preset.
Drift tracking is off while the override is on. Writing 0 to OVERRIDE returns to the searched band.
