"""The drawn pump and filter alone: strike charge and small-signal gain, both from the filter's node voltages."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import decks, measure, pump, sim, waveform

# Detector-shaped pulse pairs: both end together, the shorter lasts about one reset overlap
RESET_WIDTH = 200e-12
EDGE = 20e-12
FIRST_END = 5e-9
PAIR_SPACING = 15e-9
WINDOW_LEAD = 3e-9
# At ss the first pair after the start leaves about 1.5 fC less than the same pair later in the run, so
# each run leads with one pair at its first offset and drops it
WARM_UP_PAIRS = 1
SWEEP_OFFSETS = (-600e-12, -300e-12, 0.0, 300e-12, 600e-12)
CLOSE_STEP = 30e-12
CLOSE_ROUNDS = 3
GAIN_STEP = pump.GAIN_STEP
GAIN_OPTIONS = "method=gear reltol=1e-4 trtol=1"

# The strike: 500 fC, double exponential with 10 ps rise and 200 ps fall, on leg 3's drain
STRIKE_CHARGE = 500e-15
STRIKE_RISE = 10e-12
STRIKE_FALL = 200e-12
STRIKE_AT = 5e-9
STRIKE_LEAD = 1e-9
STRIKE_SPAN = 50e-9
STRUCK_LEG = 3
STRIKE_OPTIONS = "method=gear reltol=1e-4 trtol=1"

# Drawn MIM at the kit's nominal 2 fF/µm², summed from the netlist's units on each filter node
MIM_FARADS_PER_UM2 = 2.0e-15
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

DUT = "x1"
RING_GATE = "cring_gate vctrl 0 10f"
LADDER = "vladder ladder 0 {vdd/2}\nrladder ladder vpreset 3k"


@dataclass
class Nodes:
    """How a deck reaches the block's inner nets: flat names in an extracted netlist, dotted in the schematic."""

    c1: str
    pd: str  # format with the leg's index

    def drain(self, leg):
        return self.pd.format(leg)


def nodes(netlist_text):
    """The probes of the C1 node and of each leg's drain, for the netlist that the bench runs on."""
    body = _subckt(netlist_text, "pump_filter")
    if re.search(r"(?m)^\s*x\S*\s.*\bloop_filter\s*$", body, re.I):
        return Nodes(f"{DUT}.xlf.c1", DUT + ".xvcp.xleg{}.pd")
    if re.search(r"\bxlf_c1\b", body) and re.search(r"\bxvcp_xleg\d+_pd\b", body):
        return Nodes(f"{DUT}.xlf_c1", DUT + ".xvcp_xleg{}_pd")
    raise measure.MeasurementError("pump_filter names neither the schematic's nor the extracted inner nets")


def _subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not match:
        raise measure.MeasurementError(f"the netlist has no subcircuit {name}")
    return match[1]


def wiring(netlist_text, node):
    """Farads of extracted wiring on one net of the block, from its Cw lines; 0 for a schematic."""
    total = 0.0
    for line in _subckt(netlist_text, "pump_filter").split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            raise measure.MeasurementError(f"a wiring capacitor that is not 'Cw a b farads': {line.strip()!r}")
        try:
            farads = float(words[3])
        except ValueError:
            raise measure.MeasurementError(f"a wiring capacitor without a value: {line.strip()!r}") from None
        if node in words[1:3] and words[1] != words[2]:
            total += farads
    return total


@dataclass
class Filter:
    """Capacitance that holds the charge on each filter node: the drawn MIM and its extracted wiring."""

    c2: float
    c1: float
    wiring_vctrl: float = 0.0
    wiring_c1: float = 0.0

    @property
    def vctrl_share(self):
        return self.wiring_vctrl / self.c2

    @property
    def c1_share(self):
        return self.wiring_c1 / self.c1

    def charge(self, vctrl, c1):
        return self.c2 * numpy.asarray(vctrl, dtype=float) + self.c1 * numpy.asarray(c1, dtype=float)


def drawn_mim(netlist_text, cell, node):
    """Farads of MIM whose top plate is on one net of a subcircuit: each unit's w × l times its m."""
    total = 0.0
    for line in _subckt(netlist_text, cell).split("\n"):
        words = line.split()
        if MIM_MODEL not in (word.lower() for word in words) or words[1] != node:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            area = float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
        except (KeyError, ValueError):
            raise measure.MeasurementError(f"a MIM unit without its size: {line.strip()!r}") from None
        total += area * MIM_FARADS_PER_UM2
    if total <= 0:
        raise measure.MeasurementError(f"no MIM on {node} in {cell}")
    return total


def filter_of(netlist_text):
    extracted = nodes(netlist_text).c1.endswith("xlf_c1")
    if extracted:
        vctrl, c1 = wiring(netlist_text, "vctrl"), wiring(netlist_text, "xlf_c1")
        drawn_c2, drawn_c1 = (drawn_mim(netlist_text, "pump_filter", net) for net in ("vctrl", "xlf_c1"))
    else:
        vctrl = c1 = 0.0
        drawn_c2, drawn_c1 = (drawn_mim(netlist_text, "loop_filter", net) for net in ("vctrl", "c1"))
    return Filter(drawn_c2 + vctrl, drawn_c1 + c1, vctrl, c1)


def pair_lines(offsets, first_end=FIRST_END, spacing=PAIR_SPACING, width=RESET_WIDTH, edge=EDGE):
    """PWL sources for upb and dn, one detector-shaped pair each spacing. A positive offset is a later
    feedback edge, which lengthens UP (upb low); a negative one lengthens DN. Returns the lines and the
    time at which each pair ends."""
    ends = [first_end + index * spacing for index in range(len(offsets))]
    up = [(0.0, 1)]
    dn = [(0.0, 0)]
    for end, offset in zip(ends, offsets):
        up_start = end - width - max(offset, 0.0)
        dn_start = end - width - max(-offset, 0.0)
        if up_start - edge <= up[-1][0] or dn_start - edge <= dn[-1][0]:
            raise measure.MeasurementError("the pulse pairs overlap: the offsets are too large for their spacing")
        up += [(up_start, 1), (up_start + edge, 0), (end, 0), (end + edge, 1)]
        dn += [(dn_start, 0), (dn_start + edge, 1), (end, 1), (end + edge, 0)]

    def source(name, points):
        if len(points) == 1:
            return f"v{name} {name}_src 0 {{{points[0][1]}*vdd}}"
        return f"v{name} {name}_src 0 pwl(" + " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points) + ")"

    return [source("upb", up), source("dn", dn)], ends


def warmed(offsets):
    """The offsets of a run: the warm-up pairs at the first offset, then the offsets asked for."""
    offsets = list(offsets)
    if not offsets:
        raise measure.MeasurementError("a pulse-pair run needs at least one offset")
    return [offsets[0]] * WARM_UP_PAIRS + offsets


def window_charges(time, charge, ends, spacing=PAIR_SPACING, lead=WINDOW_LEAD):
    """Net charge that each pair leaves on the filter: the filter's charge from lead before the pair's end
    to spacing - lead after it, so that consecutive windows tile the run."""
    time, charge = measure._waveform(time, charge)
    ends = measure._edges("pair ends", ends, 1)
    bounds = numpy.append(ends - lead, ends[-1] - lead + spacing)
    if bounds[0] < time[0] or bounds[-1] > time[-1] * (1 + 1e-9):
        raise measure.MeasurementError("the charge windows are not inside the run")
    return numpy.diff(numpy.interp(bounds, time, charge))


def strike_source(kind, node, charge=STRIKE_CHARGE, rise=STRIKE_RISE, fall=STRIKE_FALL, at=STRIKE_AT):
    """The double exponential across the drain junction: out of the drain for an NMOS hit, into it for PMOS."""
    peak = charge / (fall - rise)
    wave = f"exp(0 {peak:.6e} {at:.6e} {rise:.3e} {at:.6e} {fall:.3e})"
    if kind == "nmos":
        return f"istrike {node} 0 {wave}"
    if kind == "pmos":
        return f"istrike vdd {node} {wave}"
    raise measure.MeasurementError(f"a strike is on an nmos or a pmos drain, not {kind!r}")


def struck_charge(quiet, struck, lead=STRIKE_LEAD, span=STRIKE_SPAN, at=STRIKE_AT):
    """Charge into the filter over span after the strike, beyond the same run without it. Each run is
    (time, filter charge)."""
    changes = []
    for time, charge in (quiet, struck):
        time, charge = measure._waveform(time, charge)
        if at - lead < time[0] or at + span > time[-1] * (1 + 1e-9):
            raise measure.MeasurementError("the strike run does not cover the strike's window")
        before, after = numpy.interp([at - lead, at + span], time, charge)
        changes.append(after - before)
    return float(changes[1] - changes[0])


def strike_equivalent(nmos_charge, pmos_charge, gain):
    """The phase error in seconds that the worse strike looks like to the loop: the larger charge over
    the pump's gain (A, charge per cycle per second of phase error). An NMOS-drain hit must draw charge
    out of the filter and a PMOS-drain hit push it in, so a sign the wrong way fails."""
    nmos_charge = measure._number("NMOS-drain strike charge", nmos_charge)
    pmos_charge = measure._number("PMOS-drain strike charge", pmos_charge)
    gain = measure._number("pump gain", gain, positive=True)
    if nmos_charge >= 0:
        raise measure.MeasurementError("the NMOS-drain strike did not draw charge out of the filter")
    if pmos_charge <= 0:
        raise measure.MeasurementError("the PMOS-drain strike did not push charge into the filter")
    return max(-nmos_charge, pmos_charge) / gain


# Runs

@dataclass
class Cost:
    seconds: float = 0.0
    simulated_ns: float = 0.0

    def add(self, log, nanoseconds):
        self.seconds += sim.cpu_seconds(log)
        self.simulated_ns += nanoseconds


@dataclass
class Bench:
    folder: Path
    netlist_text: str
    band3: int = 0
    cost: Cost = field(default_factory=Cost)

    @property
    def nodes(self):
        return nodes(self.netlist_text)

    @property
    def filter(self):
        return filter_of(self.netlist_text)

    def circuit(self, vctrl, sources, options):
        """The block behind kit-transistor drivers, its vctrl loaded by the ring's gate, started at vctrl."""
        return [
            decks.supply(),
            *sources,
            "xupb upb_src upb vdd_bench 0 bench_driver",
            "xdn dn_src dn vdd_bench 0 bench_driver",
            decks.static_line("preset", "preset", 0),
            decks.static_line("presetb", "presetb", 1),
            decks.static_line("band3", "band3", self.band3),
            LADDER,
            f"{DUT} upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter",
            RING_GATE,
            f".ic v(vctrl)={vctrl:.6f} v({self.nodes.c1})={vctrl:.6f}",
            f".options {options}",
        ]

    def pair_charges(self, vctrl, offsets, name, options=GAIN_OPTIONS):
        """Net charge on the filter of each pulse pair, started at vctrl, after the warm-up pairs."""
        sources, ends = pair_lines(warmed(offsets))
        stop = ends[-1] - WINDOW_LEAD + PAIR_SPACING
        probes = ["v(vctrl)", f"v({self.nodes.c1})"]
        lines = self.circuit(vctrl, sources, options) + [
            ".save " + " ".join(probes),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 2p {stop:.6e} 0 1n",
            f"wrdata {name}.txt " + " ".join(probes),
            "rusage",
            ".endc",
        ]
        log, _ = sim.run("\n".join(lines), self.folder, name, title=f"pump_filter charge per pulse pair, {name}")
        self.cost.add(log, stop * 1e9)
        data = waveform.read_wrdata(Path(self.folder) / f"{name}.txt")
        charge = self.filter.charge(data[probes[0]], data[probes[1]])
        return window_charges(data["time"], charge, ends)[WARM_UP_PAIRS:]

    def offset(self, vctrl, name):
        """The pair offset of zero net charge: bracketed by a sweep, then from three close points on a parabola."""
        swept = self.pair_charges(vctrl, SWEEP_OFFSETS, f"{name}_sweep")
        guess = pump.bracket_zero(SWEEP_OFFSETS, swept)
        for attempt in range(CLOSE_ROUNDS):
            near = (guess - CLOSE_STEP, guess, guess + CLOSE_STEP)
            close = self.pair_charges(vctrl, near, f"{name}_close{attempt}")
            found = pump.quadratic_zero(near, close)
            if abs(found - guess) <= CLOSE_STEP:
                return found
            guess = found
        raise measure.MeasurementError(f"the offset at {vctrl:.3f} V still lies outside its close points")

    def gain(self, vctrl, name="gain"):
        """Static offset at vctrl and the gains for both error signs, 20 ps either side of it."""
        offset = self.offset(vctrl, name)
        steps = (-GAIN_STEP, -pump.DEAD_ZONE_STEP, pump.DEAD_ZONE_STEP, GAIN_STEP)
        found = self.pair_charges(vctrl, [offset + step for step in steps], f"{name}_points")
        lagging, leading, clear = pump.gains_about(found)
        return offset, lagging, leading, clear

    def strike(self, kind, vctrl, name):
        """Filter charge beyond the quiet run over the strike's span, and the struck drain's extreme."""
        node = self.nodes.drain(STRUCK_LEG)
        stop = STRIKE_AT + STRIKE_SPAN
        probes = ["v(vctrl)", f"v({self.nodes.c1})", f"v({node})"]
        runs = []
        for struck in (False, True):
            run = f"{name}_{'struck' if struck else 'quiet'}"
            lines = self.circuit(vctrl, pair_lines([])[0], STRIKE_OPTIONS)
            if struck:
                lines.append(strike_source(kind, node))
            lines += [
                ".save " + " ".join(probes),
                ".control",
                "set wr_singlescale",
                "set wr_vecnames",
                f"tran 1p {stop:.6e} 0 5p",
                f"wrdata {run}.txt " + " ".join(probes),
                "rusage",
                ".endc",
            ]
            log, _ = sim.run("\n".join(lines), self.folder, run, title=f"pump_filter {kind}-drain strike, {run}")
            self.cost.add(log, stop * 1e9)
            runs.append(waveform.read_wrdata(Path(self.folder) / f"{run}.txt"))
        quiet, struck = ((data["time"], self.filter.charge(data[probes[0]], data[probes[1]])) for data in runs)
        drain = runs[1][probes[2]]
        return struck_charge(quiet, struck), float(drain.min() if kind == "nmos" else drain.max())
