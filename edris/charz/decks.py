# ---------------------------------------------------------------------------
# decks.py -- ngspice decks for timing, capacitance and leakage
# ---------------------------------------------------------------------------
"""Plain ngspice decks, one per table, that print 'EDRIS name value' lines.

Every figure is printed from a .meas result; the crossing times are printed
as absolute times so that the assembly can hold each one to its window.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from edris.charz import setup
from edris.charz.function import Arc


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
    """One transient: an input rise then an input fall."""
    index: int
    slew:  float            # s, lower to upper threshold
    load:  float            # F

    @property
    def ramp(self) -> float:
        return self.slew / (setup.SLEW_UPPER - setup.SLEW_LOWER)

    @property
    def rise(self) -> Window:
        start = setup.START_NS * 1e-9
        return Window(start, start + self.ramp + setup.SETTLE_NS * 1e-9)

    @property
    def fall(self) -> Window:
        start = self.rise.end
        return Window(start, start + self.ramp + setup.SETTLE_NS * 1e-9)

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


OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17"

EDGE_NAMES = ("in", "out", "lo", "hi", "q", "iend", "vend")


def edge_names(mark: str, index: int) -> dict:
    return {name: f"{name}_{mark}_{index}" for name in EDGE_NAMES}


def edge_measures(names: dict, related: str, in_direction: str, output: str, direction: str,
                  vdd: float, source: str, window: Window) -> list[str]:
    """Crossings, supply charge and end values of one output edge in its window."""
    mid, low, high = (vdd * share for share in
                      (setup.DELAY_SHARE, setup.SLEW_LOWER, setup.SLEW_UPPER))
    related, output = f"v({related.lower()})", f"v({output.lower()})"
    start, end = _number(window.start), _number(window.end)
    lines = [
        f"meas tran {names['in']} when {related}={mid:g} {in_direction}=1 td={start}",
        f"meas tran {names['out']} when {output}={mid:g} {direction}=1 td={start}",
        f"meas tran {names['lo']} when {output}={low:g} {direction}=1 td={start}",
        f"meas tran {names['hi']} when {output}={high:g} {direction}=1 td={start}",
        f"meas tran {names['q']} integ i({source}) from={start} to={end}",
        f"meas tran {names['iend']} find i({source}) at={end}",
        f"meas tran {names['vend']} find {output} at={end}",
    ]
    return lines + [_echo(name) for name in names.values()]


def _ramp_source(pin: str, vdd: float) -> str:
    """Input rise then fall, each a straight ramp of 'ramp' seconds."""
    start  = setup.START_NS * 1e-9
    settle = setup.SETTLE_NS * 1e-9
    net    = pin.lower()
    return (f"v{net} {net} 0 pwl(0 0 {_number(start)} 0 '{_number(start)}+ramp' {vdd:g} "
            f"'{_number(start + settle)}+ramp' {vdd:g} '{_number(start + settle)}+2*ramp' 0)")


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def timing_deck(cell: str, arc: Arc, inputs: list[str], outputs: list[str], rails: dict,
                corner: setup.Corner, netlist: Path, points: list[Point]) -> Deck:
    """One arc over the whole slew and load grid: one transient a point."""
    vdd   = corner.vdd
    key   = f"{cell}.{corner.name}.timing.{arc.related}.{arc.output}." \
            f"{arc.side_text.replace(' ', '_').replace('=', '')}"
    deck  = Deck(key, cell, corner.name, "timing")

    title = f"{cell} {arc.related} to {arc.output}, side {arc.side_text}, at {corner.name}"
    lines = preamble(title, cell, corner, netlist, rails, "ramp=1e-10 load=1e-15")
    lines.append(_ramp_source(arc.related, vdd))

    side = dict(arc.side)
    for pin in inputs:
        if pin != arc.related:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if side[pin] else 0:g}")
    for pin in outputs:
        value = "{load}" if pin == arc.output else _number(points[0].load)
        lines.append(f"c{pin.lower()} {pin.lower()} 0 {value}")
    lines.append(OPTIONS)

    source  = _power_source(rails)
    out_on_rise = "rise" if arc.sense == "positive_unate" else "fall"
    out_on_fall = "fall" if out_on_rise == "rise" else "rise"

    lines.append(".control")
    for point in points:
        k = point.index
        lines += [f"alterparam ramp = {_number(point.ramp)}",
                  f"alterparam load = {_number(point.load)}",
                  "reset",
                  f"tran {_number(setup.MAX_STEP_NS * 1e-9)} {_number(point.stop)} 0 "
                  f"{_number(setup.MAX_STEP_NS * 1e-9)}"]
        for edge, window, direction in (("r", point.rise, out_on_rise),
                                        ("f", point.fall, out_on_fall)):
            in_direction = "rise" if edge == "r" else "fall"
            names = edge_names(edge, k)
            lines += edge_measures(names, arc.related, in_direction, arc.output, direction,
                                   vdd, source, window)
            deck.expected += list(names.values())
        lines.append(f'echo "{PREFIX} point_{k} {k}"')
        deck.expected.append(f"point_{k}")
        deck.transients += 1
    lines += ["quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    return deck


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def capacitance_deck(cell: str, pin: str, side: dict, inputs: list[str], outputs: list[str],
                     rails: dict, corner: setup.Corner, netlist: Path, point: Point) -> Deck:
    """Charge into one input over its rise and its fall."""
    vdd   = corner.vdd
    deck  = Deck(f"{cell}.{corner.name}.capacitance.{pin}", cell, corner.name, "capacitance")

    lines = preamble(f"{cell} {pin} capacitance at {corner.name}", cell, corner, netlist, rails,
                     f"ramp={_number(point.ramp)}")
    lines.append(_ramp_source(pin, vdd))
    for other in inputs:
        if other != pin:
            lines.append(f"v{other.lower()} {other.lower()} 0 {vdd if side[other] else 0:g}")
    for output in outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {_number(point.load)}")
    lines.append(OPTIONS)

    lines += [".control",
              f"tran {_number(setup.MAX_STEP_NS * 1e-9)} {_number(point.stop)} 0 "
              f"{_number(setup.MAX_STEP_NS * 1e-9)}"]
    for edge, window in (("r", point.rise), ("f", point.fall)):
        name = f"q_{edge}"
        lines.append(f"meas tran {name} integ i(v{pin.lower()}) from={_number(window.start)} "
                     f"to={_number(window.end)}")
        lines.append(_echo(name))
        deck.expected.append(name)
    lines += ["quit", ".endc", ".end"]
    deck.text = "\n".join(lines) + "\n"
    deck.transients = 1
    return deck


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage_deck(cell: str, states: list[dict], inputs: list[str], outputs: list[str],
                 rails: dict, corner: setup.Corner, netlist: Path) -> Deck:
    """Supply power at a DC operating point in every input state."""
    vdd   = corner.vdd
    deck  = Deck(f"{cell}.{corner.name}.leakage", cell, corner.name, "leakage")

    lines = preamble(f"{cell} leakage at {corner.name}", cell, corner, netlist, rails)
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    for output in outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 1e-15")
    lines.append(OPTIONS)

    source = _power_source(rails)
    lines.append(".control")
    for k, state in enumerate(states):
        for pin, level in state.items():
            lines.append(f"alter v{pin.lower()} dc = {vdd if level else 0:g}")
        name = f"p_{k}"
        lines += ["op", f"let {name} = -{vdd:g}*i({source})", _echo(name)]
        deck.expected.append(name)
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
