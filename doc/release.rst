Release attempt
===============

``signoff run --release`` applies the release bars, under which no item may be open. It was run on
2026-12-21 on clean clones of this design, after ``make setup all`` and the pytest suite (872 passed).

pump_filter
-----------

``signoff run --release signoff/pump_filter.toml``: **SIGNOFF PASS** (6 passed; lef, rebuilt and goals not
applicable). DRC in the kit's KLayout deck is clean, LVS matches, pex passes, the strike row holds on the
extracted block at every corner, and the planted fault ``leg_strip_open`` is caught. The run's own notes:
wire resistance is extracted only where a cell asks for it, density rules run only on cells with
density = true, antenna rules are not run, and mismatch was not simulated.

tile_pll
--------

``signoff run --release signoff/tile_pll.toml``: **SIGNOFF FAIL** (not signed off), after 48.7 minutes of
wall time. lock and faults passed (3 of 3 planted faults caught); logic, liberty, arcs, reference,
rebuilt and goals were not applicable, since the IP is an analog loop with no Liberty view. spec passed 44
of its 48 items. Every stretch row was printed, and the two stretch strike rows are missed
(``strike_control_pulses`` 4, ``strike_ring_pulses`` 2), which gates nothing.

The four items that failed:

=====================  ==========================================  ============================================
Row                    Figure                                      Why it fails at a release
=====================  ==========================================  ============================================
bandwidth_n20          0.894 MHz at ss (1.2 to 3.6)                open in ``signoff/pending``; a locked row
jitter                 27.29 ps at tt (at most 12)                 open in ``signoff/pending``; a locked row
kvco_per_f_high        1.746 /V at ss (at most 1.15)               its ``out_of_reach`` list was not read
pump_gain_ratio_min    0.197 at ss (at least 0.667)                its ``out_of_reach`` list was not read
=====================  ==========================================  ============================================

All four stand in ``signoff/pending`` with three or more recorded attempts (Design failures: model,
Jitter bench, ring_vco, pump_filter). A row shown out of reach may stand at a release when it carries
``out_of_reach``, a list of its attempts' records. The two locked rows cannot carry it, since the project
copies their file unchanged, so the release fails on them whatever the project's own rows do.

For the two project rows the run used lists that named each attempt by the title and section of the
design failures. signoff takes each entry as the path of a file that holds the record, and reported
"there is no file" for each, so both rows ended as errors rather than as open items. The lists were
taken out again, so that both rows are open pending items as before, and the records stay as sections
of the design failures. The plain ``signoff run`` that CI makes has no release bars: there an open row
in ``signoff/pending`` leaves the verdict at SIGNOFF OPEN, as the clean-clone CI runs before this one
ended with these four rows open.

The run's CPU time is in the benches' notes (CPU per bench and corner): 270.8 CPU minutes in tile_pll's
benches, over the aim of about 200, on a busy machine. The clean-clone ``.ci/run`` after it gave the same
figures in every row and ended in SIGNOFF PASS for pump_filter and SIGNOFF OPEN for tile_pll, with the
four rows above open, in 175.6 CPU minutes of tile_pll's benches.
