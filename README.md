# Tile clock generator

A per-tile clock generator for a radiation-tolerant many-core processor on SKY130. It is an integer-N
charge-pump PLL that multiplies a 50 MHz reference by N = 10, 12, ... 20, so each tile runs at 500 MHz to
1.0 GHz in 100 MHz steps, from 1.71 V to 1.89 V and from -40 to 125 C. Its charge pump is voltage-based
(V-CP): the detector's UP and DN pulses switch each pump leg's drain to a rail, and a res_high_po resistor
carries the charge to the filter. A single-event strike on the pump therefore gives a bounded voltage
excursion on one leg, and only the charge that leaks through that leg's resistor reaches the filter.

```
            +-----+  up   +---------------+ vctrl +----------------+  ring  +-------+
 ref_clk -->| pfd |------>|  pump_filter  |---+-->|    ring_vco    |---+--->| clock |--> clk_out (0.5 pF)
            |     |  dn   | 12 V-CP legs, |   |   | 3 starved      |   |    |buffer |
       +--->|     |------>| R2 C1 C2,     |   |   | stages, 4-bit  |   |    +-------+
       |    +-----+       | preset switch |   |   | MIM band bank  |   |
       |                  +---------------+   |   +----------------+   |
       |                         +------------+                        |
       |                         |  vc_window: vc_low, vc_high         |
       |        fb_clk   +-------------+   +------------+              |
       +-----------------| counter_div |<--| div2_tspc  |<-------------+
                         |  /5 ... /10 |   |     /2     |
                         +-------------+   +------------+
  bias_beta: threshold-referenced current with start-up, feeds ring_vco and the preset ladder
  pll_ctrl (rtl/): sequencer, band search, lock detector, drift tracking and registers, on ref_clk
```

This release holds the whole loop at transistor level with the repaired pump (time-shifted V-CP legs,
two of the twelve held off in the slow bands 8 to 15, where the ring's Kvco/f is highest) and ring
(degenerated V-to-I, bias current that falls when hot, off bank plates held to their stage nodes, and a
bias chain designed for flicker noise: a low-pass on nbias and lvt diodes that carry half the stage
current), the window comparators vc_window, the controller pll_ctrl in SystemVerilog (it waits 122.88 µs
at power-up for the ring's filtered bias to settle, and its preset waits for vctrl to enter the window),
the loop model with its benches, and the jitter bench, which
estimates the integrated jitter from the ring's impulse sensitivity and its devices' noise. The pump and
filter are drawn in Magic by `layout/pump_filter.tcl` and signed off on their own in
`signoff/pump_filter.toml` (zero DRC errors, an LVS match, the strike row on the extracted block). The
register-driven frequency-change sequence runs pll_ctrl's RTL against the model through all 30 changes
of M (doc/sequence.rst), and pll_ctrl goes through the stock OpenROAD flow on sky130hd (`doc/flow.rst`).
CI's strike bench strikes a pump drain at every corner, and `make strike-sweep` strikes vctrl, the
ring's three stage nodes (the stretch rows), the low-pass input on nbias and the pump drains at every
corner (`doc/strike_sweep.rst`). A
`signoff run --release` of both configurations was tried: pump_filter passes, and tile_pll fails on the
rows that stand in `signoff/pending` (`doc/release.rst`).

## Results

The datasheet (`doc/datasheet.rst`) holds the ports, registers, operating conditions, the untrimmed
static offsets and the results below with the view behind each.

All figures come from one `.ci/run` of this design on a clean clone (2026-12-22, commit 9d831e8),
except the window rows, which come from a run of the vc_window bench alone (`doc/blocks/vc_window.rst`),
and the stretch strike rows, which come from `make strike-sweep` (doc/strike_sweep.rst, 2026-12-22, on
commit 385d907, before the preset ladder was halved; the sweep was not rerun).
The benches that hold pump_filter (pump, model, loop, strike, jitter and the block's own vcp bench)
simulate it from its extracted layout (capacitance only) and every other block from its transistor
schematic with estimated wire loads; the model rows come from the loop model fitted to those runs. The
vco and window rows are schematic alone.
Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high), ff (1.89 V, -40 C, passives low).
Rows marked "own" are the project's own; the rest are the specification's.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Slowest band at VDD/3 | at most 500 MHz | 197 | 148 | 270 | vco bench, band runs |
| Fastest band at 2VDD/3 | at least 1000 MHz | 1889 | 1382 | 2793 | vco bench, band runs |
| Least overlap of adjacent bands | at least 10 % | 72 | 65 | 76 | vco bench, band runs |
| Each half of the window (own) | at least 1.25 | 1.32 | 1.28 | 1.32 | vco bench, band runs at five temperatures |
| Drift at a fixed band and vctrl, -40 to 125 C (own) | within 10 % | +5.1 | +7.6 | -9.2 | vco bench, band runs at five temperatures |
| Least Kvco/f over the window (own) | at least 0.75 /V | 0.90 | 0.78 | 0.79 | vco bench, band runs at five temperatures |
| Greatest Kvco/f over the window (own) | at most 1.15 /V | **1.64** | **1.72** | **1.49** | vco bench, band runs at five temperatures |
| Bias chain's pole from vctrl to the starving gates (own) | at least 20 MHz | 186 | 135 | 226 | vco bench, AC run at the 1 GHz lock point |
| Dividers count at the ring's top (own) | 1 | 1 | 1 | 1 | vco bench, divider runs |
| Pump gain at the window edges over VDD/2 (own) | at least 0.667 | **0.51** | **0.20** | **0.52** | pump bench, charge runs, extracted pump |
| Pump gain in bands 8 to 15 over bands 0 to 7 (own) | 0.75 to 0.85 | 0.82 | 0.84 | 0.83 | pump bench, charge runs, extracted pump |
| Pump dead-zone check, 5 ps either side (own) | 1 | 1 | 1 | 1 | pump bench, charge runs, extracted pump |
| Reference spur, worst of three lock points | at most -32 dBc | -46.6 | -49.9 | -47.6 | pump bench, ripple runs with vc_window, extracted pump |
| Reference spur, 8 mismatch samples | at most -32 dBc | worst -46.0 | | | pump bench, ripple runs with vc_window, extracted pump |
| Window trip points against VDD/3 and 2VDD/3 (own) | within 30 mV | +0.1, -0.1 | +0.1, -0.1 | +0.1, -0.1 | vc_window bench |
| Lock at N = 20, `locked` from pll_ctrl | 1 | 1 | 1 | 1 | loop bench, co-simulated settling run and transistor run, extracted pump |
| Lock time (stretch) | none | 1.32 us | 2.26 us | 1.12 us | loop bench, co-simulated settling run, extracted pump |
| Power at 1 GHz into 0.5 pF | at most 14 mW | 9.74 | (7.48) | (11.47) | loop bench, transistor run, extracted pump |
| Integrated jitter, 10 kHz to 25 MHz at 1 GHz | at most 12 ps | 6.51 | 7.47 | 5.64 | jitter bench, estimate shaped by the model's loop, extracted pump |
| Model against transistors, 2 ns step | at most 20 % | 4.1 | 12.1 | 4.0 | loop bench, transistor run and the model bench's fit at the corner's temperature, extracted pump |
| Bandwidth, N = 10, every lock point | 1.2 to 3.6 MHz | 2.27 to 3.04 | 1.78 to 3.23 | 1.75 to 2.73 | model bench, sampled loop, extracted pump |
| Bandwidth, N = 20, every lock point | 1.2 to 3.6 MHz | 1.71 to 3.03 | **0.90 to 2.79** | 1.83 to 3.18 | model bench, sampled loop, extracted pump |
| Phase margin, N = 10, least | at least 55 deg | 64.0 | 63.1 | 58.2 | model bench, sampled loop, extracted pump |
| Phase margin, N = 20, least | at least 55 deg | 62.1 | 57.5 | 58.9 | model bench, sampled loop, extracted pump |
| Settling, worst change of N | at most 10 us | 7.24 | 8.28 | 7.12 | model bench, pll_ctrl around the model, extracted pump |
| Slips and lock losses in the 1 ms ramp | 0 | 0, 0 | 0, 0 | 0, 0 | model bench, pll_ctrl around the model, extracted pump |
| Strike on a pump drain, error pulses | 0 | 0 | 0 | 0 | strike bench, extracted pump |
| Strike on a pump drain, peak output phase | at most 1 rad | 0.31 | 0.26 | 0.39 | strike bench, extracted pump |
| Strike on a pump drain as phase error (`strike_equivalent`) | at most 350 ps | 318 | 288 | 310 | vcp bench, extracted pump |
| Strike on vctrl, error pulses (stretch) | 0 | 2 | 2 | 2 | strike sweep, extracted pump |
| Strike on a ring node, error pulses (stretch) | 0 | 2 | 2 | 2 | strike sweep, extracted pump |
| Controller checks failed | 0 | 0 | | | logic bench (cocotb around the model) |
| Outputs X or Z from reset | 0 | 0 | | | logic bench (Icarus reset test) |
| Sequence checks failed | 0 | 0 | | | sequence bench (cocotb around the model) |
| Worst setup slack of the routed pll_ctrl | at least 0 ns | 0.366 | | | flow bench, OpenSTA at the slow, cold and fast views with a 5 % derate |
| Worst hold slack of the routed pll_ctrl | at least 0 ns | 0.089 | | | flow bench, as above |
| Derate applied by the timer | at least 5 % | 5 | | | flow bench, constraints written back by OpenSTA |
| Detailed-route and antenna violations | 0 | 0 | | | flow bench, detailed router and check_antennas |

Figures in bold miss their row and stand in `signoff/pending` with their cause. The pump's gain falls
at the window edges, where its static offset is largest, to about half of its gain at VDD/2, and the
ring's Kvco/f is highest in the slow bands when cold. The pump's gain step in bands 8 to 15 brings the
bandwidth at N = 10 within its row, but at ss band 0's own loop gain spans nearly 3:1 over the
temperatures it holds, so the bandwidth at N = 20 stays below 1.2 MHz there after three recorded
attempts (doc/failures.rst, model). The pump's 0.20 at ss is its bench's reading of the first pulse
pair of a run, which misses the spill of a pair before it; runs led by a warm-up pair read 0.48 to 0.50
there (Design failures, pump_filter).
Power is stated at tt only; the other corners are in parentheses. The jitter row holds tt, and two
rows of the project's own hold ss and ff to the same 12 ps. The flow rows stand at tt, where signoff
keeps them, and the flow times its own Liberty corners. The flow's `make lvs` is not run,
because it fails as installed on sky130hd.
The jitter estimate meets its row at every corner with the bias chain designed for flicker noise:
ring_vco's V-to-I, mirrors and diodes still give 78 % of the variance at tt, the nbias low-pass resistor
2 % and bias_beta under 1 % (doc/jitter.rst); the first chain gave 27.3 ps (Design failures, Jitter
bench). The lvt chain with its V-to-I at four times the current raised the loop's power from 7.0 to
9.4 mW at tt, and the preset ladder at half its resistance to 9.74 mW.
The stretch strikes (printed, gating nothing) are missed at every corner: a strike on vctrl puts its
whole charge on the filter, moves the output by 4.9 to 6.7 rad and costs 2 pulses, and a PMOS-drain hit
on ring node s2 loses almost a whole output period and gives it back (doc/strike_sweep.rst, 2026-12-22).
CI does not run them, so signoff prints both rows as not measured. A hit on nbias, the bias low-pass's
input, keeps every pulse at every corner, with a peak of 0.48 to 0.54 rad at ff and none above the
loop's own drift at tt and ss.
The drawn pump meets its strike row with twelve legs, where the strike charge of one leg (21 to 32 fC)
meets 73 to 104 µA of gain at VDD/2, and the filter is scaled so that the loop keeps its gain.

The band curves and the whole transistor lock are schematic runs at tt of commit 385d907, with the
preset ladder at 5.6 kohm a half (`make lock-tt` stops with a time-step error on the present design,
doc/full_lock.rst) (`make bands-tt`,
`make lock-tt`, 2026-12-22; `doc/full_lock.rst`); the phase noise by source is the jitter bench's
estimate at tt on the same design, every block schematic (`make jitter-tt`, `doc/jitter.rst`); the
layout is pump_filter as `layout/pump_filter.tcl` draws it.

![Band curves at tt](doc/plots/bands_tt.png)

![Whole transistor lock at tt](doc/plots/lock_transient_tt.png)

![Phase noise by source at tt, an estimate](doc/plots/phase_noise_tt.png)

![pump_filter as drawn in Magic](doc/plots/pump_filter_layout.png)

## Commands

Each command does all the set-up on a fresh machine (Debian and PyPI packages, from `make setup`).

| Purpose | Command |
|---|---|
| Main job: the whole loop on transistors at tt, from preset until lock, with its plot | `make setup lock-tt` |
| Tests, exactly as CI runs them | `make setup check` |
| Jitter estimate at tt with its phase-noise plot | `make setup jitter-tt` |
| Strikes on every struck node at every corner, with their table in doc/strike_sweep.rst | `make setup strike-sweep` |
| pll_ctrl through the stock OpenROAD flow and its timing | `make setup flow` |

`make check` builds the netlists from the schematics, runs the pytest suite, prints `signoff/pending`,
and runs `signoff run` on each configuration in `signoff/`, then prints the benches' CPU time.
`make` alone builds the netlists and the pump_filter GDS. `python3 -m tilepll.sim benches/DECK.sp --corner ss`
runs one block bench at a corner.

## Tools

The project needs ngspice, xschem, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with its flow scripts
under `FLOW_HOME`, make and Python 3 with numpy, scipy,
matplotlib, pytest and cocotb (and KLayout's Python module for the layout picture), the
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
| `layout/` | The Magic script that draws pump_filter, and the picture's script |
| `rtl/` | pll_ctrl in synthesisable SystemVerilog, one module a file |
| `flow/` | pll_ctrl's configuration and constraints for the stock OpenROAD flow, and its timing session |
| `tb/` | Icarus reset test, cocotb cases and the frequency-change sequence around the loop model, and the d_cosim wrapper |
| `tests/` | pytest suite; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Block notes, design review, failure notes, the recorded whole lock run and plots |
