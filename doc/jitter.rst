Jitter estimate
===============

The jitter row asks for at most 12 ps rms from 10 kHz to 25 MHz at 1 GHz and tt. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the ``jitter`` bench estimates the figure.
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
-2 fC. 2 fC is about 1 % of a stage node's charge swing (by hand, about 150 fF over 1.6 V). The pairs' phases are spread evenly over the
cycle. The rising and falling crossings of ``ring_out`` from 7 ns on are fitted by least squares with one
period, a slow quadratic drift, an offset for each edge and cycle parity, and one offset for every
stretch between kicks. Crossings within two cycles after a kick are left out. A kick's time shift is the
step from the stretch before it to the stretch after it, so it is read long after the kick against the
phase the ring carried before. The parity offsets are needed because div2_tspc loads alternate cycles
differently, and the periods alternate between 981 and 987 ps at tt. Each kick's phase is taken from the
last rising crossing of ``s1`` before it.

Half the difference of a pair's shifts, over the charge, is the sensitivity h (s/C) at that phase. The
pairing cancels whatever does not follow the charge's sign. Kicks of zero charge in a trial run moved the
output by up to 0.17 ps, about 8 % of a 2 fC kick's shift, because the pulse's corners force short time
steps. The spline through the 24 points is periodic.

At tt the fit leaves 0.02 ps rms. The sensitivity runs from +1.07 ps/fC at phase 0.4 (charge into a
falling node delays it) to -1.40 ps/fC at phase 0.9 (charge into a rising node advances it), with an
rms of 0.83 ps/fC and a mean of -0.036 ps/fC.

Ring: device noise at held instants
-----------------------------------

The three stage nodes are held by DC sources at their voltages at 48 instants spread over the free run's
cycle, and ``.noise`` gives the current into ``s1`` through a zero-volt sense source, from 1 kHz to
100 MHz. Every other node takes its DC value at that instant, so the bias points are quasi-static.
ngspice lists each device's generators. A device's flicker part is its 1/f generator and its white part
the rest, read at 1 MHz.

For the devices that drive or load node 1 (inverters, starving devices, the enable device, band bank,
plate holds, taps and the loads on ``ring_out``) the output's timing rate has the power density

   S\ :sub:`white` = mean( h(φ)\ :sup:`2` S\ :sub:`w`\ (φ) )

   S\ :sub:`flicker`\ (f) = ( mean( h(φ) √S\ :sub:`1/f`\ (φ, f) ) )\ :sup:`2`

over the 48 instants, which is Hajimiri and Lee's Γ\ :sub:`rms` and Γ\ :sub:`dc` with the noise
modulation inside. We take the three stages as alike, so the stages give three times node 1's sum, and
the timing error's density is the rate's over (2πf)\ :sup:`2`. An AC point at each instant gives the node
current's slope against vctrl, and mean(h dI/dv) over the cycle predicts Kvco. At tt it comes out 1.11
times the fitted Kvco, which checks the sensitivity's scale and sign.

Bias chain
----------

The starving devices' gates, ``nstarve`` and ``vi_d``, are shared by the three stages, so noise on them
moves every stage's current at once and adds coherently, with a sign that a held node's ``.noise`` does
not give. The bench therefore measures the ring's frequency against each node. Three 14 ns runs at 50
steps a cycle, with no current, 3 µA into ``nstarve`` and 3 µA into ``vi_d``, give the frequency and the
mean of both nodes, and the two slopes follow from the 2 × 2 system: +1.54 GHz/V for ``nstarve`` and
-1.02 GHz/V for ``vi_d`` at tt. A ``.noise`` run of f = 1.54 GHz/V v(nstarve) - 1.02 GHz/V v(vi_d),
built from two controlled sources, gives each bias device's frequency noise S\ :sub:`f` (Hz\ :sup:`2`/Hz)
from 100 Hz to 1 GHz, and the timing error's density is S\ :sub:`f` / (f\ :sub:`0`\ :sup:`2` (2πf)\ :sup:`2`).
Driven from vctrl, the same combination gives 0.97 of the fitted Kvco. The devices are ring_vco's V-to-I,
mirrors and diodes (counted with the ring) and bias_beta (counted as bias).

Pump, filter and window
-----------------------

bias_beta, pump_filter and vc_window are joined as in ``tile_pll``, with UP and DN from logic drivers and
vctrl held at the lock point through a sense source. ``.noise`` of the current into vctrl runs in three
states: the detector idle (every switch off), every leg's PMOS switch on, and every NMOS switch on. The
hold currents in the two driven states (+39.5 and -45.3 µA at tt) confirm that all ten legs conduct. Each
device's density is averaged over a reference period with the switches on for the UP and DN widths, the
reset width plus the static offset on its side (1.86 % and 1.07 % of the period at tt). A current i
into vctrl looks like a detector error of i T\ :sub:`ref` / I\ :sub:`P`, since the pump's mean current is
I\ :sub:`P` e / T\ :sub:`ref`. R2's share is its Norton current through C1, kept apart from the rest of
the block.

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

The figures come from ``make jitter-tt`` (the bench outside signoff at tt, with pump_filter's
schematic of ten legs and the other blocks from their schematics with estimated wire loads), which
also made the plot.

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
  takes its DC value, and the sensitivity's Kvco check reads 11 % high.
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

The bench took 173 CPU seconds under ``signoff sim`` at tt, with other simulations on the machine. The
two-row pump table took 66 s of it and the kicked ring (about 260 ns at 200 steps a cycle) 64 s. The band
search, the curve and the secant took 18 s, the 48 held instants 7 s, and the free run, the chain's runs,
the filter fit and the pump's noise 14 s together. The bench prints each run's CPU in a note.
