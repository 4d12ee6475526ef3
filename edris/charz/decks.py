# ---------------------------------------------------------------------------
# decks.py -- ngspice decks for timing, capacitance and leakage
# ---------------------------------------------------------------------------
"""Plain ngspice decks that print 'EDRIS name value' lines.

Every figure is printed from a .meas result; the crossing times are printed
as absolute times so that the assembly can hold each one to its window.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from edris.charz import setup


class DeckError(ValueError):
    """A netlist or a cell description that no deck can be written for."""


PREFIX = "EDRIS"


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subckt_ports(netlist_text: str, cell: str) -> list[str]:
    """Port order of the cell's .subckt line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise DeckError(f"the netlist has no .subckt {cell}")


# ---------------------------------------------------------------------------
# Points and windows
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    start: float            # s
    end:   float            # s


@dataclass(frozen=True)
class Point:
    """One transient: an input rise then an input fall.

    settles holds the settling time after each edge's ramp in ns, in the
    order of the edges; an edge without one settles for SETTLE_NS.
    """
    index:   int
    slew:    float          # s, lower to upper threshold
    load:    float          # F
    settles: tuple = ()

    @property
    def ramp(self) -> float:
        return self.slew / (setup.SLEW_UPPER - setup.SLEW_LOWER)

    def settle(self, edge: int) -> float:
        """Settling time after the ramp of an edge, s."""
        given = self.settles[edge] if edge < len(self.settles) else setup.SETTLE_NS
        return given * 1e-9

    @property
    def rise(self) -> Window:
        start = setup.START_NS * 1e-9
        return Window(start, start + self.ramp + self.settle(0))

    @property
    def fall(self) -> Window:
        start = self.rise.end
        return Window(start, start + self.ramp + self.settle(1))

    @property
    def stop(self) -> float:
        return self.fall.end + 0.05e-9


def grid(slews_ns=setup.SLEWS_NS, loads_pf=setup.LOADS_PF) -> list[Point]:
    points = []
    for slew in slews_ns:
        for load in loads_pf:
            points.append(Point(len(points), slew * 1e-9, load * 1e-12))
    return points


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

@dataclass
class Deck:
    """A deck's text, the names it must print, and what it simulates."""
    key:        str
    cell:       str
    corner:     str
    kind:       str             # timing, capacitance, leakage or search
    text:       str = ""
    expected:   list = field(default_factory=list)
    optional:   list = field(default_factory=list)     # printed, value may be absent
    transients: int = 0
    dc_points:  int = 0


def _number(value: float) -> str:
    return f"{value:.6e}"


def _header(title: str, corner: setup.Corner, netlist: Path, netlist_text: str) -> list[str]:
    models = setup.kit_root() / "libs.tech" / "ngspice" / "models"
    section = setup.MODEL_SECTIONS[corner.process]
    lines = [f"* {title}"]
    for library in setup.model_libraries(netlist_text):
        lines.append(f".lib {models / library} {section}")
    lines += [f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}",
              f".include {Path(netlist).resolve()}"]
    return lines


def _instance(cell: str, ports: list[str]) -> str:
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def _supplies(ports: list[str], rails: dict, vdd: float) -> list[str]:
    lines = []
    for port in ports:
        if port not in rails:
            continue
        level = vdd if rails[port] == "POWER" else 0.0
        lines.append(f"v{port.lower()} {port.lower()} 0 {level:g}")
    return lines


def preamble(title: str, cell: str, corner: setup.Corner, netlist: Path, rails: dict,
             params: str = "") -> list[str]:
    """Models, netlist, parameters, the cell's instance and its supplies."""
    netlist_text = Path(netlist).read_text()
    ports = subckt_ports(netlist_text, cell)
    lines = _header(title, corner, netlist, netlist_text)
    if params:
        lines.append(f".param {params}")
    lines.append(_instance(cell, ports))
    return lines + _supplies(ports, rails, corner.vdd)


def _power_source(rails: dict) -> str:
    powers = [name for name, use in rails.items() if use == "POWER"]
    if len(powers) != 1:
        raise DeckError(f"a deck needs exactly one power rail, the cell has {powers}")
    return f"v{powers[0].lower()}"


def _echo(name: str) -> str:
    return f'echo "{PREFIX} {name} $&{name}"'


ABSTOL  = 1e-15              # A, the current that an operating point resolves
OPTIONS = f".option method=gear reltol=1e-4 abstol={ABSTOL:g} chgtol=1e-17"

EDGE_NAMES = ("in", "out", "lo", "hi", "q", "iend", "vend", "qtail", "itail")

# Pilot transients read the supply charge and the output at a ladder of cuts
# after the ramp, each 2^-1/2 of the one before, down to the settling / 64.
LADDER_STEPS = 12


def edge_names(mark: str, tag) -> dict:
    return {name: f"{name}_{mark}_{tag}" for name in EDGE_NAMES}


def ladder_names(mark: str, tag, step: int) -> dict:
    return {name: f"{name}_{mark}_{tag}_{step}" for name in ("qcut", "icut", "vcut")}


def tail_start(window: Window, ramp: float) -> float:
    """Start of the window's last part, where the energy must stand still."""
    return window.end - setup.TAIL_SHARE * (window.end - window.start - ramp)


def ladder(window: Window, ramp: float) -> list[tuple[int, float]]:
    """(step, time) of every ladder cut of the window's settling."""
    settling = window.end - window.start - ramp
    if not settling > 0:
        raise DeckError(f"a window of {settling:.4g} s settling holds no ladder")
    return [(step, window.start + ramp + settling * 2 ** (-step / 2))
            for step in range(1, LADDER_STEPS + 1)]


def edge_measures(names: dict, related: str, in_direction: str, output: str, direction: str,
                  vdd: float, source: str, window: Window, ramp: float,
                  cuts: list | None = None) -> tuple[list[str], list[str]]:
    """Crossings, supply charge and end values of one output edge in its window,
    with the supply charge and current where its last part starts, and at the
    ladder's cuts for a pilot; the lines and the names they print."""
    mid, low, high = (vdd * share for share in
                      (setup.DELAY_SHARE, setup.SLEW_LOWER, setup.SLEW_UPPER))
    related, output = f"v({related.lower()})", f"v({output.lower()})"
    start, end = _number(window.start), _number(window.end)
    tail = _number(tail_start(window, ramp))
    lines = [
        f"meas tran {names['in']} when {related}={mid:g} {in_direction}=1 td={start}",
        f"meas tran {names['out']} when {output}={mid:g} {direction}=1 td={start}",
        f"meas tran {names['lo']} when {output}={low:g} {direction}=1 td={start}",
        f"meas tran {names['hi']} when {output}={high:g} {direction}=1 td={start}",
        f"meas tran {names['q']} integ i({source}) from={start} to={end}",
        f"meas tran {names['iend']} find i({source}) at={end}",
        f"meas tran {names['vend']} find {output} at={end}",
        f"meas tran {names['qtail']} integ i({source}) from={start} to={tail}",
        f"meas tran {names['itail']} find i({source}) at={tail}",
    ]
    printed = list(names.values())
    for step, time, cut in cuts or []:
        at = _number(time)
        lines += [f"meas tran {cut['qcut']} integ i({source}) from={start} to={at}",
                  f"meas tran {cut['icut']} find i({source}) at={at}",
                  f"meas tran {cut['vcut']} find {output} at={at}"]
        printed += list(cut.values())
    return lines + [_echo(name) for name in printed], printed


def pwl(points: list[tuple[float, float]]) -> str:
    """The numbers of a PWL source, time then level."""
    return " ".join(f"{_number(time)} {level:g}" for time, level in points)


def alter_pwl(net: str, points: list[tuple[float, float]]) -> str:
    """A new waveform for a PWL source, without a reset of the circuit.

    alterparam needs a reset, which parses the whole deck and the models
    again (about 0.1 s a transient); an altered source vector does not.
    """
    return f"alter @v{net}[pwl] = [ {pwl(points)} ]"


def ramp_points(point: Point, vdd: float) -> list[tuple[float, float]]:
    """Input rise then fall, each a straight ramp, with the point's settling."""
    rise, fall = point.rise, point.fall
    return [(0.0, 0.0), (rise.start, 0.0), (rise.start + point.ramp, vdd),
            (fall.start, vdd), (fall.start + point.ramp, 0.0)]


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def one_pair(key: str, entries: list) -> tuple[str, str]:
    """The related pin and output that every transient of a deck shares."""
    related, output = entries[0][0].related, entries[0][0].output
    if any((subject.related, subject.output) != (related, output)
           for subject, _, _, _ in entries):
        raise DeckError(f"{key}: transients of more than one related pin or output")
    return related, output


def timing_deck(key: str, title: str, cell: str, inputs: list[str], outputs: list[str],
                rails: dict, corner: setup.Corner, netlist: Path, entries: list) -> Deck:
    """One transient for each (arc, point, tag, pilot) of entries.

    Every arc of a deck has the same related pin and output; the side
    inputs are set for each transient. The measures of a transient carry
    its tag, and a pilot's also the ladder of cuts.
    """
    vdd = corner.vdd
    deck = Deck(key, cell, corner.name, "timing")
    related, output = one_pair(key, entries)

    lines = preamble(title, cell, corner, netlist, rails)
    first = entries[0][1]
    lines.append(f"v{related.lower()} {related.lower()} 0 pwl({pwl(ramp_points(first, vdd))})")
    for pin in inputs:
        if pin != related:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    for pin in outputs:
        lines.append(f"c{pin.lower()} {pin.lower()} 0 {_number(setup.LOADS_PF[0] * 1e-12)}")
    lines.append(OPTIONS)

    source = _power_source(rails)
    step = _number(setup.MAX_STEP_NS * 1e-9)
    lines.append(".control")
    for arc, point, tag, pilot in entries:
        side = dict(arc.side)
        lines.append(alter_pwl(related.lower(), ramp_points(point, vdd)))
        lines += [f"alter v{pin.lower()} dc = {vdd if side[pin] else 0:g}"
                  for pin in inputs if pin != related]
        lines += [f"alter c{output.lower()} = {_number(point.load)}",
                  f"tran {step} {_number(point.stop)} 0 {step}"]
        out_on_rise = "rise" if arc.sense == "positive_unate" else "fall"
        out_on_fall = "fall" if out_on_rise == "rise" else "rise"
        for edge, window, direction in (("r", point.rise, out_on_rise),
                                        ("f", point.fall, out_on_fall)):
            in_direction = "rise" if edge == "r" else "fall"
            cuts = [(number, time, ladder_names(edge, tag, number))
                    for number, time in ladder(window, point.ramp)] if pilot else None
            measures, printed = edge_measures(edge_names(edge, tag), related, in_direction,
                                              output, direction, vdd, source, window,
                                              point.ramp, cuts)
            lines += measures
            deck.expected += printed
        lines.append(f'echo "{PREFIX} point_{tag} {point.index}"')
        deck.expected.append(f"point_{tag}")
        deck.transients += 1
    lines += ["quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    return deck


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def capacitance_name(edge: str, state: int) -> str:
    return f"q_{edge}_{state}"


def capacitance_deck(cell: str, pin: str, sides: list[dict], inputs: list[str],
                     outputs: list[str], rails: dict, corner: setup.Corner, netlist: Path,
                     point: Point) -> Deck:
    """Charge into one input over its rise and its fall, one transient for
    each state of the other inputs in sides.

    Every state after the first starts from a fresh circuit, so that a
    flip-flop settles from its own operating point and not from the last
    state's stored level.
    """
    vdd    = corner.vdd
    deck   = Deck(f"{cell}.{corner.name}.capacitance.{pin}", cell, corner.name, "capacitance")
    others = [other for other in inputs if other != pin]
    if not sides:
        raise DeckError(f"{deck.key}: no side state")
    for side in sides:
        if sorted(side) != sorted(others):
            raise DeckError(f"{deck.key}: side state sets {sorted(side)}, not {sorted(others)}")

    lines = preamble(f"{cell} {pin} capacitance at {corner.name}", cell, corner, netlist, rails)
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl(ramp_points(point, vdd))})")
    for other in others:
        lines.append(f"v{other.lower()} {other.lower()} 0 0")
    for output in outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {_number(point.load)}")
    lines.append(OPTIONS)

    step = _number(setup.MAX_STEP_NS * 1e-9)
    lines.append(".control")
    for k, side in enumerate(sides):
        if k:
            lines.append("reset")
        lines += [f"alter v{other.lower()} dc = {vdd if side[other] else 0:g}"
                  for other in others]
        lines.append(f"tran {step} {_number(point.stop)} 0 {step}")
        for edge, window in (("r", point.rise), ("f", point.fall)):
            name = capacitance_name(edge, k)
            lines.append(f"meas tran {name} integ i(v{pin.lower()}) "
                         f"from={_number(window.start)} to={_number(window.end)}")
            lines.append(_echo(name))
            deck.expected.append(name)
        deck.transients += 1
    lines += ["quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    return deck


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def level_name(state: int, output: str) -> str:
    return f"v_{state}_{output.lower()}"


def balance_name(state: int) -> str:
    return f"b_{state}"


def leakage_deck(cell: str, states: list[dict], inputs: list[str], outputs: list[str],
                 rails: dict, corner: setup.Corner, netlist: Path) -> Deck:
    """Supply power and output levels at a DC operating point in every input state.

    Each state also prints the sum of the currents of every source, which is
    zero at a converged operating point (see measure.balance).
    """
    vdd   = corner.vdd
    deck  = Deck(f"{cell}.{corner.name}.leakage", cell, corner.name, "leakage")
    ports = subckt_ports(Path(netlist).read_text(), cell)

    lines = preamble(f"{cell} leakage at {corner.name}", cell, corner, netlist, rails)
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    for output in outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 1e-15")
    lines.append(OPTIONS)

    source  = _power_source(rails)
    sources = [f"v{port.lower()}" for port in ports if port in rails] + \
              [f"v{pin.lower()}" for pin in inputs]
    total   = " + ".join(f"i({name})" for name in sources)
    lines.append(".control")
    for k, state in enumerate(states):
        # Every state starts from a fresh circuit. An operating point that
        # starts from the last state's can stop with a floating stack node
        # far from its own, and a supply current that KCL does not close.
        lines.append("reset")
        for pin, level in state.items():
            lines.append(f"alter v{pin.lower()} dc = {vdd if level else 0:g}")
        name = f"p_{k}"
        lines += ["op", f"let {name} = -{vdd:g}*i({source})", _echo(name)]
        deck.expected.append(name)
        lines += [f"let {balance_name(k)} = {total}", _echo(balance_name(k))]
        deck.expected.append(balance_name(k))
        for output in outputs:
            level = level_name(k, output)
            lines += [f"let {level} = v({output.lower()})", _echo(level)]
            deck.expected.append(level)
        deck.dc_points += 1
    lines += ["quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    return deck


# ---------------------------------------------------------------------------
# Leakage of a switch
# ---------------------------------------------------------------------------

def power_name(state: int, port: str) -> str:
    return f"p_{state}_{port.lower()}"


def switch_leakage_deck(cell: str, states: list[dict], pins: list[str], rails: dict,
                        corner: setup.Corner, netlist: Path) -> Deck:
    """Power that every source delivers at a DC operating point in each state.

    A switch's leakage flows from its signal pins, not from its power rail,
    so every port has its own source and each one's power is printed.
    """
    deck  = Deck(f"{cell}.{corner.name}.leakage", cell, corner.name, "leakage")
    ports = subckt_ports(Path(netlist).read_text(), cell)
    loose = [port for port in ports if port not in rails and port not in pins]
    if loose:
        raise DeckError(f"{cell}: port {', '.join(loose)} has no source in the leakage deck")

    lines = preamble(f"{cell} leakage at {corner.name}", cell, corner, netlist, rails)
    for pin in pins:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines.append(OPTIONS)

    lines.append(".control")
    for k, state in enumerate(states):
        if sorted(state) != sorted(pins):
            raise DeckError(f"{cell}: leakage state {k} sets {sorted(state)}, not {sorted(pins)}")
        for pin in pins:
            lines.append(f"alter v{pin.lower()} dc = {state[pin]:g}")
        lines.append("op")
        for port in ports:
            name = power_name(k, port)
            lines += [f"let {name} = -v({port.lower()})*i(v{port.lower()})", _echo(name)]
            deck.expected.append(name)
        deck.dc_points += 1
    lines += ["quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    return deck
