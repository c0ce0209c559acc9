# Tile clock generator

A per-tile clock generator for a radiation-tolerant many-core processor on SKY130. It is an integer-N
charge-pump PLL that multiplies a 50 MHz reference by N = 10, 12, ... 20, so each tile runs at 500 MHz to
1.0 GHz in 100 MHz steps, from 1.71 V to 1.89 V and from -40 to 125 C. Its charge pump is voltage-based
(V-CP): the detector's UP and DN pulses switch each pump leg's drain to a rail, and a res_high_po resistor
carries the charge to the filter. A single-event strike on the pump therefore gives a bounded voltage
excursion on one leg, and only the charge that leaks through that leg's resistor reaches the filter.

```
            +-----+  up   +---------------+ vctrl +----------------+  ring  +-------+
 ref_clk -->| pfd |------>|  pump_filter  |------>|    ring_vco    |---+--->| clock |--> clk_out (0.5 pF)
            |     |  dn   |  4 V-CP legs, |       | 3 starved      |   |    |buffer |
       +--->|     |------>| R2 C1 C2,     |       | stages, 4-bit  |   |    +-------+
       |    +-----+       | preset switch |       | MIM band bank  |   |
       |                  +---------------+       +----------------+   |
       |        fb_clk   +-------------+   +------------+               |
       +-----------------| counter_div |<--| div2_tspc  |<--------------+
                         |  /5 ... /10 |   |     /2     |
                         +-------------+   +------------+
  bias_beta: beta multiplier with start-up, feeds ring_vco and the preset ladder
```

This release holds the whole loop at transistor level. The controller (band search, lock detection,
drift tracking, registers), the comparator window, the loop model, the layout and the datasheet follow.

## Results

All figures below are from the transistor schematics with estimated wire loads (nothing is extracted
yet), from one `signoff run signoff/tile_pll.toml` of this design on 2026-12-20 unless the row says
otherwise. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high), ff (1.89 V, -40 C, passives
low).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Slowest band at VDD/3 | at most 500 MHz | 250 | 210 | 319 (415 at 125 C, 1.71 V) | vco bench, band runs |
| Fastest band at 2VDD/3 | at least 1000 MHz | 1787 | 1364 (1200 at -40 C) | 2521 | vco bench, band runs |
| Least overlap of adjacent bands | at least 10 % | 90 | 86 | 94 | vco bench, band runs |
| Each half of the window, f ratio (own row) | at least 1.22 | 1.44 | 1.33 | 1.55 (1.27 at 125 C, 1.71 V) | vco bench, band runs |
| Dividers count at the ring's top (own row) | 1 | 1 | 1 (1 at -40 C) | 1 (1 at 125 C, 1.71 V) | vco bench, divider runs |
| Reference spur | at most -32 dBc | -56.2 | -68.1 | -52.2 | pump bench, ripple run |
| Reference spur, 8 mismatch samples | at most -32 dBc | worst -51.0 | | | pump bench, ripple run |
| Static offset (stretch, untrimmed) | none | +310 ps | +64 ps | +321 ps | pump bench, offset runs |
| Lock at N = 20 | 1 | 1 | 1 | 1 | loop bench, settling and ten-cycle runs |
| Lock time (stretch) | none | 2.3 us | 2.9 us | 2.4 us | loop bench, settling run (behavioural oscillator and dividers) |
| Power at 1 GHz into 0.5 pF | at most 14 mW | 5.44 | (4.75) | (6.36) | loop bench, ten-cycle run on transistors |
| Strike on a pump drain, error pulses | 0 | 0 | 0 | 0 | strike bench |
| Strike on a pump drain, peak output phase | at most 1 rad | 0.48 | 0.30 | 0.52 | strike bench |

The dividers also count exactly at ss and -40 C (own row, same run). The whole loop on transistors at
tt, from preset, locked 2.11 us after release in 5.3 us of simulation (`make lock-tt`,
`doc/full_lock.rst`). The sign-off's benches took 136 and 166 CPU minutes in two clean-clone
runs of the same design (strike 54 and 71 of them), and 27 to 33 minutes on 8 cores. Rows of the loop model
(bandwidth, phase margin, settling, temperature ramp, model agreement), jitter, the controller and the
flow are not built yet and stand in `signoff/pending`, together with the plan's budgets that the
blocks miss (temperature drift, Kvco, detector pulse at ss, bias power).

![Band curves at tt](doc/plots/bands_tt.png)

![Whole transistor lock at tt](doc/plots/lock_transient_tt.png)

## Commands

Both commands do all the set-up on a fresh machine (Debian and PyPI packages, from `make setup`).

| Purpose | Command |
|---|---|
| Main job: the whole loop on transistors at tt, from preset until lock, with its plot | `make setup lock-tt` |
| Tests, exactly as CI runs them | `make setup check` |

`make check` builds the netlists from the schematics, runs the pytest suite, prints `signoff/pending`,
and runs `signoff run` on each configuration in `signoff/`, then prints the benches' CPU time.
`make` alone builds the netlists. `python3 -m tilepll.sim benches/DECK.sp --corner ss` runs one block
bench at a corner.

## Tools

The project needs ngspice, xschem, make and Python 3 with numpy, scipy, matplotlib and pytest, the
SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command. signoff runs every bench at the
corners of `signoff/tile_pll.limits.toml` and holds each figure to the specification. Only a run whose
last line is SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN, and every unmet row,
unbuilt cell and unbuilt fault stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells (one schematic each) and the project's `xschemrc` |
| `spice/` | Hand-written levels above the leaf cells: `tile_pll.spice` (the loop), bench drivers |
| `benches/` | Block benches (plain ngspice decks) and the sign-off benches' command scripts |
| `tilepll/` | Measurement code, the ngspice runner and the bench logic |
| `tests/` | pytest suite; `tests/cases/` holds inputs written here |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Block notes, design review, failure notes, the recorded whole lock run and plots |
