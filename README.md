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

RESULTS_TABLE

Each figure names the run that made it. "Schematic" means the xschem netlists with junction areas and
estimated wire loads; nothing here is extracted from a layout yet.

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
