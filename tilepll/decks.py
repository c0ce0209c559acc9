"""Deck pieces shared by the benches: supplies, control drivers, and the oscillator's tuning runs."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import measure, sim, waveform

REFERENCE_HZ = 50e6
# a ring_vco stage node, pulled low at the operating point to start the ring
RING_KICK = "s1"

# A 1e10 ohm path from every node to ground lets the operating point converge at ff and -40 C,
# where the dividers' dynamic nodes otherwise leave it to a transient start that never ends.
# It leaks 0.1 nA a volt, far below the junctions' own leakage when hot.
CONVERGENCE = "rshunt=1e10"
PERIOD = 1 / REFERENCE_HZ


def bits(value, width=4):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def static_line(name, node, level):
    """A control input held at a logic level behind a kit-transistor driver (the driver inverts twice)."""
    return f"v{name} {name}_src 0 {{{level}*vdd}}\nxdrive_{name} {name}_src {node} vdd_bench 0 bench_logic"


def stepped_line(name, node, start, stop, at):
    """A control input that steps from one level to the other at a given time, with a 50 ps edge."""
    return (f"v{name} {name}_src 0 pwl(0 {{{start}*vdd}} {at:.6g} {{{start}*vdd}} {at + 50e-12:.6g} {{{stop}*vdd}})\n"
            f"xdrive_{name} {name}_src {node} vdd_bench 0 bench_logic")


def code_lines(prefix, value):
    """Four bits of a code, each through its own driver; the sources are v<prefix>3 ... v<prefix>0."""
    return "\n".join(static_line(f"{prefix}{bit}", f"{prefix}[{bit}]", level)
                     for bit, level in zip(range(3, -1, -1), bits(value)))


def vdd():
    return sim.corner_from_environment().vdd


def supply():
    """The IP's supply, and a separate one for the bench's drivers so that they stay out of its power."""
    return "vsupply vdd 0 {vdd}\nvbench vdd_bench 0 {vdd}"


@dataclass
class Tuning:
    """Oscillator frequencies by band code and control voltage, from one corner's transistor runs."""

    frequencies: dict = field(default_factory=dict)  # (band, vctrl) -> Hz
    analysis_seconds: float = 0.0
    simulated_ns: float = 0.0

    def band_table(self, low, middle, high):
        return [(band, self.frequencies[band, low], self.frequencies[band, middle], self.frequencies[band, high])
                for band in sorted({band for band, _ in self.frequencies})]

    def curve(self, band):
        points = sorted((vctrl, hertz) for (code, vctrl), hertz in self.frequencies.items() if code == band)
        return numpy.array([p[0] for p in points]), numpy.array([p[1] for p in points])


def run_length_ns(band):
    """Slow bands need longer runs for the same count of cycles."""
    return 9.0 + 1.4 * band


def ring_lines(band, vctrl, counter=None):
    """bias_beta feeding ring_vco, which drives div2_tspc (into counter_div with divide setting counter,
    or the counter's load) and clock_buffer into the 0.5 pF tile load; vctrl is a DC source."""
    divider = [
        "cw_div div_clk 0 2f",
        "xcount div_clk m[3] m[2] m[1] m[0] fb_clk vdd 0 counter_div",
        "cw_fb fb_clk 0 5f",
        "cfb_load fb_clk 0 10f",
    ] if counter is not None else ["cdiv_load div_clk 0 12f"]
    return [
        supply(),
        static_line("enable_bias", "enable_bias", 1),
        static_line("enable", "enable", 1),
        code_lines("band", band),
        *([code_lines("m", counter)] if counter is not None else []),
        f"vvctrl vctrl 0 {vctrl:.5f}",
        "xbias enable_bias nbias vpreset vdd 0 bias_beta",
        "cw_nbias nbias 0 5f",
        "xring vctrl band[3] band[2] band[1] band[0] nbias enable ring_out vdd 0 ring_vco",
        "cw_ring ring_out 0 4f",
        "xdiv2 ring_out div_clk div_clkb vdd 0 div2_tspc",
        *divider,
        "xbuffer ring_out clk_out vdd 0 clock_buffer",
        "cload clk_out 0 0.5p",
        f".options method=trap {CONVERGENCE}",
        # the operating point must find the bias running, not its zero-current state; the ring
        # starts from its operating point with one stage node pulled low, so that its bias is settled
        ".nodeset v(nbias)=0.6",
        f".ic v(xring.{RING_KICK})=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def alter_code(prefix, value):
    """alter changes a source without parsing the models again, as alterparam and reset would."""
    return [f"alter v{prefix}{bit} dc = {level * vdd():.4f}" for bit, level in zip(range(3, -1, -1), bits(value))]


def oscillator_deck(points, stretch=1.0):
    """The ring and its loads, one run a (band, vctrl) point."""
    lines = ring_lines(*points[0])
    for index, (band, vctrl) in enumerate(points):
        stop = run_length_ns(band) * stretch
        # about 60 steps a cycle at the fastest frequency a band of this run length can have
        lines += alter_code("band", band) + [f"alter vvctrl dc = {vctrl:.5f}", f"tran 2p {stop:.3f}n 0 {stop / 1.5:.2f}p",
                                             f"wrdata point{index}.txt v(ring_out)", "destroy all"]
    lines += ["rusage", ".endc"]
    return "\n".join(lines)


def run_tuning(folder, points, name="tuning"):
    """Oscillator frequency at each (band, vctrl) point, measured from ring_out after the first 2 ns.
    Points with too few cycles run again, three times as long."""
    folder = Path(folder)
    tuning = Tuning()
    todo, stretch = list(points), 1.0
    while todo:
        log, _ = sim.run(oscillator_deck(todo, stretch), folder, name)
        tuning.analysis_seconds += sim.cpu_seconds(log)
        tuning.simulated_ns += sum(run_length_ns(band) * stretch for band, _ in todo)
        again = []
        for index, (band, vctrl) in enumerate(todo):
            data = waveform.read_wrdata(folder / f"point{index}.txt")
            time, value = data["time"], data[_column(data, "ring_out")]
            edges = measure.crossings(time[time > 2e-9], value[time > 2e-9], vdd() / 2, "rise")
            if len(edges) >= 4:
                # a running ring has its last rising edge within a period of the run's end
                if time[-1] - edges[-1] > 1.5 * measure.period(edges):
                    raise measure.MeasurementError(f"band {band} at {vctrl:.3f} V stops at {edges[-1] * 1e9:.1f} ns "
                                                   f"of a {time[-1] * 1e9:.1f} ns run")
                tuning.frequencies[band, vctrl] = measure.frequency(edges)
            elif stretch < 3:
                again.append((band, vctrl))
            else:
                raise measure.MeasurementError(f"band {band} at {vctrl:.3f} V gives {len(edges)} edges in {run_length_ns(band) * stretch:.0f} ns")
        todo, stretch = again, 3.0
    return tuning


def _column(data, node):
    names = [name for name in data if node in name.lower()]
    if len(names) != 1:
        raise measure.MeasurementError(f"no single column for {node} in {sorted(data)}")
    return names[0]


def divider_deck(band, vctrl, settings, stop_ns):
    """The ring at a fixed band and vctrl driving div2_tspc and counter_div, one run a divide setting."""
    lines = ring_lines(band, vctrl, counter=settings[0])
    for index, setting in enumerate(settings):
        lines += alter_code("m", setting)
        lines += [f"tran 1p {stop_ns}n 0 5p", f"wrdata divide{index}.txt v(ring_out) v(fb_clk)", "destroy all"]
    lines += ["rusage", ".endc"]
    return "\n".join(lines)


def run_divider_check(folder, band, vctrl, settings=(5, 10), stop_ns=60.0):
    """Ring edges between feedback edges for each divide setting M; each must be exactly 2 M.
    60 ns holds at least three feedback edges at M = 10 down to a 1.2 GHz ring."""
    folder = Path(folder)
    log, _ = sim.run(divider_deck(band, vctrl, list(settings), stop_ns), folder, "divider")
    found = {}
    ring_hertz = None
    for index, setting in enumerate(settings):
        data = waveform.read_wrdata(folder / f"divide{index}.txt")
        time = data["time"]
        ring = measure.crossings(time, data[_column(data, "ring_out")], vdd() / 2, "rise")
        feedback = measure.crossings(time, data[_column(data, "fb_clk")], vdd() / 2, "rise")
        feedback = feedback[feedback > 5e-9]
        if len(feedback) < 3:
            raise measure.MeasurementError(f"only {len(feedback)} feedback edges for M = {setting}")
        found[setting] = measure.count_in_windows(ring, feedback)
        ring_hertz = measure.frequency(ring[ring > 2e-9])
    return found, ring_hertz, sim.cpu_seconds(log), stop_ns * len(settings)
