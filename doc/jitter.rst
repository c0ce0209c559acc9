Jitter estimate
===============

The jitter row asks for at most 12 ps rms from 10 kHz to 25 MHz at 1 GHz and tt, and two rows of the
project's own, ``jitter_slow`` and ``jitter_fast``, hold ss and ff to the same limit. ngspice has no
periodic noise analysis and its devices are silent in a transient, so the ``jitter`` bench estimates the
figure at each corner.
It measures the ring's impulse sensitivity with charge kicks in one transient, takes each device's noise
from ``.noise`` runs at held bias points, and shapes every source by the loop model's closed-loop transfer
at the lock point. The combination follows Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators", IEEE JSSC, 1998, kept in seconds of output timing error throughout.

At tt the estimate is 7.0 ps, so the row is met. Most of it is flicker noise in ring_vco's V-to-I and
mirrors, which set every ring stage's current at once. bias_beta reaches the stages only through the
nbias low-pass and adds under 1 %. The earlier chain gave 27.3 ps, and its attempts are recorded
(Design failures, Jitter bench). The figure moves by about 0.6 ps with the chain's frequency slopes,
which come from short runs (6.4 ps before the chain's diodes had nodesets, Design failures, ring_vco).

Lock point
----------

The bench runs where the loop holds 1 GHz at N = 20. The calibration's search at VDD/2 picks the band
(``loop.search_band``). The band then runs at VDD/3 and 2VDD/3, the parabola through ln f gives a first
lock voltage, and two runs 20 mV either side of it give the secant. These five points are the band's
curve in a ``model.Ring``. The filter comes from the model's AC fit, and the pump table from
``fit.measure_pump`` with two rows, 60 mV either side of the first lock voltage, and the fit's 15
errors. ``model.small_signal`` then gives the lock vctrl, Kvco, static offset, pump gain, bandwidth and
phase margin, as the model bench computes them for its own lock points.

Ring: impulse sensitivity
-------------------------

The ring runs as in the oscillator runs (bias_beta, div2_tspc with the counter's load, clock_buffer into
0.5 pF), with vctrl from a DC source at the lock point, the trapezoidal method and a step limit of 5 ps
(200 steps a cycle). A free run of 14 ns gives the period and one rising crossing of stage node ``s1``,
which is phase 0 of the cycle from here on.

The kicked run is the same deck with a current source into ``xring.s1``. It holds 24 pairs of kicks, a
trapezoid of 10 ps with 2 ps edges carrying +2 fC and, five cycles later at the same phase, one carrying
-2 fC. 2 fC is about 1 % of a stage node's charge swing (by hand, about 150 fF over 1.6 V). The pairs'
phases are spread evenly over the cycle. The rising and falling crossings of ``ring_out`` from 7 ns on
are fitted by least squares with one period, a slow quadratic drift, an offset for each edge and cycle
parity, and one offset for every stretch between kicks. Crossings within two cycles after a kick are
left out. A kick's time shift is the step from the stretch before it to the stretch after it, so it is
read long after the kick against the phase the ring carried before. The parity offsets are needed
because div2_tspc loads alternate cycles differently, and the periods alternate between 997.6 and 1003.3
ps at tt (run ``tt``). Each kick's phase is taken from the last rising crossing of ``s1`` before it.

Half the difference of a pair's shifts, over the charge, is the sensitivity h (s/C) at that phase. The
pairing cancels whatever does not follow the charge's sign. Kicks of zero charge moved the output in a
trial run (Design failures, Jitter bench), because the pulse's corners force short time steps. The
spline through the 24 points is periodic.

In run ``tt`` the fit leaves 0.02 ps rms. The sensitivity runs from +1.07 ps/fC at phase 0.4 (charge
into a falling node delays it) to -1.40 ps/fC at phase 0.9 (charge into a rising node advances it), with
an rms of 0.83 ps/fC and a mean of -0.036 ps/fC.

Ring: device noise at held instants
-----------------------------------

The three stage nodes are held by DC sources at their voltages at 48 instants spread over the free run's
cycle, and ``.noise`` gives the current into ``s1`` through a zero-volt sense source, from 1 kHz to
100 MHz. Every other node takes its DC value at that instant, so the bias points are quasi-static.
ngspice lists each device's generators. A device's flicker part is its 1/f generator and its white part
the rest, read at 1 MHz. A generator of a device that carries no current can be written as nan (its
power a rounding error below zero) while the device's total stays finite. Such a generator is not read,
and a nan in a total or a 1/f generator stops the bench.

For the stage devices (Ring devices by their nets) and the loads on ``ring_out`` the output's timing
rate has the power density

   S\ :sub:`white` = mean( h(φ)\ :sup:`2` S\ :sub:`w`\ (φ) )

   S\ :sub:`flicker`\ (f) = ( mean( h(φ) √S\ :sub:`1/f`\ (φ, f) ) )\ :sup:`2`

over the 48 instants, which is Hajimiri and Lee's Γ\ :sub:`rms` and Γ\ :sub:`dc` with the noise
modulation inside. We take the three stages as alike, so the stages give three times node 1's sum, and
the timing error's density is the rate's over (2πf)\ :sup:`2`. An AC point at each instant gives the
node current's slope against vctrl, and mean(h dI/dv) over the cycle predicts Kvco. In run ``tt`` it
comes out 1.11 times the fitted Kvco, which checks the sensitivity's scale and sign.

Ring devices by their nets
--------------------------

The bench sorts ring_vco's devices from its netlist, so that no device name inside the cell matters. It
reads the cell from the netlist that it simulates, opens every subcircuit of the project inside it, and
takes the supplies and the ``nbias`` input from the cell's ports in the order that the decks connect
them. The stages' nets grow from the stage nodes ``s1``, ``s2`` and ``s3``: through the channel of every
MOS and through every resistor, capacitor and diode that touches one of them, and through the channel of
every MOS that one of them gates (the taps and their loads), never across a supply. A device with a
terminal or a gate on those nets is a stage device. Every other device in the cell belongs to the ring's
chain. The chain's resistors that reach ``nbias`` through resistors alone are the nbias low-pass and
form a class of their own, with their thermal and 1/f noise. Capacitors, the low-pass capacitor among
them, are sorted and counted in the same way, although they add no noise. The bench prints the count of
each group by kind, and a device under the ring's instance that the netlist does not hold stops the
bench.

The stage nodes' names and the order of the cell's ports are the only names that the bench takes from
ring_vco. On the built ring the nets give 89 stage devices (56 MOS, 33 capacitors) and 29 chain devices
(17 MOS, 7 resistors, 5 capacitors), the same split as the device names. A copy of the cells with
renamed devices and bias nets and a 1 MΩ res_high_po low-pass on ``nbias`` ran through the bench
unchanged (Design failures, Jitter bench).

Bias chain
----------

The inner nets outside the stages that gate a stage device (the starving devices' bias, ``nstarve`` and
``vi_d`` on the built ring, while the cell's ports such as the band bits and ``enable`` are left out)
are shared by the three stages, so noise on them moves every stage's current at once and adds
coherently, with a sign that a held node's ``.noise`` does not give. The bench therefore measures the
ring's frequency against each such net. One 14 ns run at 50 steps a cycle as the ring is, and one with 3
µA into each net in turn, give the frequency and the mean of every net, and the slopes follow from the K
× K system of the net moves. A net whose mean lies within 5 % of VDD of a rail is a logic level (an
inner band or enable line), and it is dropped with its run. A net that the current moves by more than 50
mV stops the bench, since its slope would not be a small-signal one. In run ``tt`` the slopes are +1.54
GHz/V for ``nstarve`` and -1.02 GHz/V for ``vi_d``.

A ``.noise`` run of f = Σ slope\ :sub:`k` v(net\ :sub:`k`), built from a chain of controlled sources,
gives each chain device's frequency noise S\ :sub:`f` (Hz\ :sup:`2`/Hz) from 100 Hz to 1 GHz, and the
timing error's density is S\ :sub:`f` / (f\ :sub:`0`\ :sup:`2` (2πf)\ :sup:`2`). Driven from vctrl, the
same sum gives 0.97 of the fitted Kvco in run ``tt``. The devices are ring_vco's chain, its nbias low-pass
resistor with its thermal and flicker generators, and bias_beta (counted as bias). Each low-pass resistor
must show a noise source in this run, or the bench stops.

Pump, filter and window
-----------------------

bias_beta, pump_filter and vc_window are joined as in ``tile_pll``, with UP and DN from logic drivers
and vctrl held at the lock point through a sense source. ``.noise`` of the current into vctrl runs in
three states: the detector idle (every switch off), every leg's PMOS switch on, and every NMOS switch
on. The hold currents in the two driven states (+47.4 and -54.4 µA in run ``tt``) confirm that the legs
conduct. Each device's density is averaged over a reference period with the switches on for the UP and
DN widths, the reset width plus the static offset on its side (1.73 % and 1.07 % of the period in run
``tt``). A current i into vctrl looks like a detector error of i T\ :sub:`ref` / I\ :sub:`P`, since the
pump's mean current is I\ :sub:`P` e / T\ :sub:`ref`.

R2 is the kit's res_high_po, and its share is the noise that the kit device's own generators (body and
heads, thermal and 1/f) put into the held vctrl in these runs, through C1. The bench finds R2 in the
schematic by its path in loop_filter and in a flat extraction by its model, and stops unless exactly one
R2 source is listed. As a check it prints R2's current at 1 GHz, where C1 is a short, over 4kT/R2 of the
fitted R2. It read 0.98 in every run here, the extracted pump_filter's R2 included.

Reference
---------

The reference and its path into the detector are a stated floor of -150 dBc/Hz at 50 MHz, flat over the
band. Nothing of them is simulated.

Loop and integration
--------------------

With the model's open loop L(s) = I\ :sub:`P` Z(s) K\ :sub:`VCO` / (N s) at the lock point, the ring's
and the bias chain's timing noise pass through \|1 / (1 + L)\|\ :sup:`2`, and the detector errors of the
reference, pump, filter and window through \|L / (1 + L)\|\ :sup:`2`. The sum is integrated from 10 kHz to
25 MHz as a power law between grid points (361 points from 100 Hz to 100 MHz), which is exact for white
and 1/f\ :sup:`n` densities. Phase noise is L(f) = (2π f\ :sub:`0`)\ :sup:`2` S\ :sub:`t`\ (f) / 2.

Results at tt
-------------

The figures come from ``make jitter-tt`` on commit f89a714 (2026-12-22; the bench outside signoff at
tt, with pump_filter's schematic of twelve legs and the other blocks from their schematics with
estimated wire loads), which also made the plot. An earlier run on the same ring gave the same
figures.

===========================================  ============
Figure                                       tt
===========================================  ============
Band, lock vctrl                             2, 0.932 V
Kvco, static offset, pump gain               1522 MHz/V, +113 ps, 62.8 µA
Bandwidth, phase margin                      2.00 MHz, 64.0°
Ring at the lock point (kicked run)          1000.1 MHz
Free ring L(1 MHz), ``ring_l1mhz_dbc``       -91.3 dBc/Hz
Its flicker corner                           1.16 MHz
Ring stages alone, L(1 MHz)                  -99.4 dBc/Hz
Integrated jitter, ``rms_ps``                7.0 ps
===========================================  ============

Shares of the integrated variance:

=============================================  =========
Source                                         Share (%)
=============================================  =========
ring_vco's V-to-I, mirrors and diodes          80.2
ring stages                                    14.6
R2                                             4.0
bias_beta (through the nbias low-pass)         0.97
reference floor                                0.12
vc_window's inputs                             0.06
pump legs, delay cells and filter switches     0.02
=============================================  =========

The largest single devices are ring_vco's fixed share (NMOS W = 20 µm, L = 2 µm, 24.7 %), the
``nstarve`` diode (lvt NMOS W = 18 µm, L = 0.5 µm, 15.9 %), the ``vi_a`` diode (10.6 %) and stage 1's
inverter NMOS (6.6 %). The fixed share sits behind the low-pass, which removes bias_beta's noise but
not its own. The low-pass resistor's thermal noise stays under 2.6 %. The free ring's flicker corner of
1.2 MHz now lies below the loop bandwidth.

.. image:: plots/phase_noise_tt.png

What is estimated
-----------------

- Every figure is an estimate. No transient of the loop carries noise.
- The held instants are quasi-static. A starving device's drain node, which stores charge between edges,
  takes its DC value, and the sensitivity's Kvco check reads 8 % (ff), 11 % (tt) and 27 % (ss) high.
- The three stages are taken as alike, and the stage nodes' loads as equal.
- The bias chain acts as frequency noise. Its white noise near the harmonics of 1 GHz, which the bias
  nodes' gate capacitance filters, is left out.
- The detector's and counter_div's devices add no noise here, div2_tspc and clock_buffer only what
  reaches stage node 1, and clock_buffer's own jitter at the tile clock is not counted. The reference is a
  stated floor.
- The loop is the model's continuous small-signal loop, without the detector's sampling.
- The devices' flicker noise is the kit's model as it is.

CPU time
--------

The bench runs its ngspice jobs one after another, one thread each. A corner took 145 CPU seconds at tt,
222 s at ss and 226 s at ff outside signoff, and 133, 256 and 249 s under ``signoff sim``, with other
simulations on the machine. The two-row pump table (41 to 60 s) and the kicked ring (about 260 ns at 200
steps a cycle, 52 to 67 s) take most of it. At ss the band search ends in band 0, and its runs of the
slowest bands take about 100 s. At ff the 48 held instants take 59 s instead of 6 to 8 s, because each
operating point needs gmin and source stepping. The bench prints each run's CPU in a note. Its
``minutes`` of 30 leaves about seven times the slowest corner's CPU time for the three corners that
signoff runs side by side on a loaded 2-core machine.
