# ---------------------------------------------------------------------------
# c4m_cells.py -- ed_hv cells generated with c4m-flexcell
# ---------------------------------------------------------------------------
"""ed_hv cells that c4m-flexcell generates on the ed_hv canvas.

ed_hv_mux2_1 is c4m-flexcell's mux2 as it stands. ed_hv_dfrbp_1 is its
flip-flop with active-low reset, extended here by an inverter column on
the Q net that drives Q_N, so that the cell gives both outputs as
sg13g2_dfrbp_1 does. Each layout is then put on the frame of the
klayout.db cells. Its pins take the kit's names, and its NWell,
ThickGateOx and NWell tie give way to the template's.
"""

from __future__ import annotations

from functools import lru_cache

import klayout.db as kdb
from c4m.flexcell import factory as c4m_factory
from c4m.flexcell.factory import StdCellFactory
from c4m.pdk.ihpsg13g2.pdkmaster import cktfab, layoutfab, tech
from pdkmaster.design.library import RoutingGaugeLibrary

from edris.cells import CELLS
from edris.flexcell import export, make_canvas
from edris.layout import (
    ACTIV, CONT, DBU, DIGIBND, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PRBOUNDARY, PSD,
    THICKGATEOX, Canvas, um,
)
from edris.template import ED_HV


class GeneratorError(RuntimeError):
    """A c4m-flexcell cell that does not come out as the library expects."""


# c4m-flexcell's net names -> the kit's pin names, per cell
PIN_NAMES = {
    "ed_hv_mux2_1":  {"i0": "A0", "i1": "A1", "cmd": "S", "q": "X",
                      "vdd": "VDD", "vss": "VSS"},
    "ed_hv_dfrbp_1": {"i": "D", "clk": "CLK", "nrst": "RESET_B", "q": "Q", "nq": "Q_N",
                      "vdd": "VDD", "vss": "VSS"},
}


# ---------------------------------------------------------------------------
# Flip-flop with both outputs
# ---------------------------------------------------------------------------

class DffResetBothOutputs(c4m_factory._DFFnR):
    """c4m's reset flip-flop and, right of its Q column, an inverter to nq.

    A Metal1 knot in the middle band of the flip-flop's last source-drain
    column (its q output) feeds a poly pad just right of it. The inverter's
    gate runs from that pad in poly across a break in the active and a
    column of supply contacts, and its drain column, the cell's last,
    carries the nq pin.
    """

    def build_generator(self):
        base = super().build_generator()
        circuit = self.circuit
        q = circuit.nets["q"]
        nq = circuit.new_net(name="nq", external=True)

        q_sds = base.activecolumns[-1]
        q_nsd, q_psd = q_sds._nsd, q_sds._psd
        if q_nsd is None or q_psd is None or q_nsd.net is not q or q_psd.net is not q:
            raise GeneratorError("c4m's flip-flop no longer ends in its q output column")

        knot_m1 = self.m1knot(name="nq_gate_m1knot", net=q)
        q_column = self.m1column(name="nq_gate_m1col", elements=(q_nsd, knot_m1, q_psd))
        gate_pad = self.polypad(name="nq_gate_pad", net=q, left=q_sds)
        gate_m1row = self.m1row(name="nq_gate_m1row", elements=(knot_m1, gate_pad))
        gap = self.activecolumn(name="nq_gap", connect=False, elements=())
        supplies = self.activecolumn(name="nq_supply_sd", connect=False, elements=(
            self.vss_sd(name="nq_vss_sd"), self.vdd_sd(name="nq_vdd_sd")))
        nmos = self.nmos(name="nq_nmos", net=q, w_size="max")
        knot = self.polyknot(name="nq_polyknot", net=q)
        pmos = self.pmos(name="nq_pmos", net=q, w_size="max")
        inverter = self.activecolumn(name="nq_inv", connect=True, elements=(nmos, knot, pmos))
        nq_nsd = self.signal_nsd(name="nq_nsd", net=nq, with_contact=True)
        nq_psd = self.signal_psd(name="nq_psd", net=nq, with_contact=True)
        output = self.activecolumn(name="nq_sds", connect=False, elements=(nq_nsd, nq_psd))
        nq_pin = self.m1pin(name="nq_pin", elements=(nq_nsd, nq_psd))

        # the gate's poly row joins the second multi-row of the base cell,
        # whose other rows all lie left of the q column
        rows = list(base.polyrows)
        row = self.polyrow(name="nq_polyrow", elements=(gate_pad, knot))
        rows[1] = self.multipolyrow(name="polyrow1_nq", rows=(*rows[1]._rows, row))

        return self.constraints(
            activecolumns=(*base.activecolumns, gap, supplies, inverter, output),
            polyrows=tuple(rows),
            m1rows=(*base.m1rows, gate_m1row.multim1row),
            m1columns=(*base.m1columns, q_column.multim1column, nq_pin.multim1column),
        )


# ---------------------------------------------------------------------------
# Generation
# ---------------------------------------------------------------------------

# c4m-flexcell draws each rail wholly inside the cell, at the template's
# rail width, with a tie under it. Its layouts are clean only so.
RAIL_INSIDE_UM = ED_HV.rail_width_um

# The inner half of each c4m rail stops this far short of the cell sides,
# so that it keeps M1.e from a neighbour's drain strap next to the edge
RAIL_SIDE_CUT_UM = 0.20


@lru_cache(maxsize=1)
def _factory() -> StdCellFactory:
    canvas = make_canvas(ED_HV, RAIL_INSIDE_UM)
    library = RoutingGaugeLibrary(name="EdrisC4m", tech=tech, routinggauge=canvas.routinggauge)
    return StdCellFactory(lib=library, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)


def c4m_cell(name: str):
    """The c4m-flexcell cell behind one ed_hv cell."""
    factory = _factory()
    if name == "ed_hv_mux2_1":
        return factory.mux(drive=1, inputs=2)
    if name == "ed_hv_dfrbp_1":
        return factory.getcreate_cell(name="dfrbp_x1", cell_class=DffResetBothOutputs, drive=1)
    raise GeneratorError(f"no c4m-flexcell generator for {name}")


def generate(name: str) -> Canvas:
    """The c4m-flexcell cell's devices and wiring on the ed_hv frame."""
    cell = CELLS[name]
    template = ED_HV
    drawing = export(c4m_cell(name), name)
    if abs(drawing.width_um - template.width_um(cell.sites)) > 1e-9 \
            or abs(drawing.height_um - template.height_um) > 1e-9:
        raise GeneratorError(
            f"{name}: c4m-flexcell gave {drawing.width_um} x {drawing.height_um} um, "
            f"cells.py gives {template.width_um(cell.sites)} x {template.height_um} um")
    if abs(drawing.layout.dbu - DBU) > 1e-12:
        raise GeneratorError(f"{name}: c4m-flexcell layout has dbu {drawing.layout.dbu}, not {DBU}")

    canvas = Canvas(name, cell.sites, template)
    _copy_devices(drawing.layout, drawing.layout.cell(name), canvas, name)
    canvas.frame()
    for pin in drawing.pins:
        if pin.name in RAIL_LABELS:
            continue
        if not pin.tracks:
            _reach_track(canvas.layout, canvas.cell, PIN_NAMES[name][pin.name],
                         pin.x0, pin.x1, canvas.width, name)
    return canvas


# c4m-flexcell's frame, which the ed_hv frame replaces
FRAME_LAYERS = (NWELL, THICKGATEOX, DIGIBND, PRBOUNDARY)
RAIL_LABELS  = ("vdd", "vss")


def _copy_devices(source: kdb.Layout, top: kdb.Cell, canvas: Canvas, cell: str) -> None:
    """Copy devices, the substrate tie and wiring; leave out the frame.

    The NWell tie under VDD goes, with its contacts: it would need a pSD
    gap at the top edge, which meets a neighbour's pSD corner to corner
    when rows are stacked. The cell then relies on ed_hv_tap, as the
    klayout.db cells do. c4m-flexcell's pSD is kept, because under VSS it
    shapes the substrate tie, but it is cut at the cell sides, past which
    it would reach a neighbour's n-type active. The inner halves of the
    rails are cut back from the sides, where a neighbour's Metal1 may come
    close.
    """
    width, height = um(canvas.width), um(canvas.height)
    sides = kdb.Region(kdb.Box(0, -height, width, 2 * height))
    half, cut = um(ED_HV.rail_width_um / 2), um(RAIL_SIDE_CUT_UM)
    activ = kdb.Region(top.begin_shapes_rec(source.layer(*ACTIV))).merged()
    nwell_ties = kdb.Region([polygon for polygon in activ.each()
                             if polygon.bbox().bottom >= height - um(RAIL_INSIDE_UM)])
    if nwell_ties.is_empty():
        raise GeneratorError(f"{cell}: c4m-flexcell drew no NWell tie under VDD")
    inner_rails = kdb.Region()
    for y0, y1 in ((half, 2 * half), (height - 2 * half, height - half)):
        inner_rails.insert(kdb.Box(0, y0, cut, y1))
        inner_rails.insert(kdb.Box(width - cut, y0, width, y1))
    texts = [shape.text for shape in top.shapes(source.layer(*METAL1_TEXT)).each()
             if shape.is_text()]
    pin_shapes = kdb.Region(top.begin_shapes_rec(source.layer(*METAL1_PIN)))
    rail_pins = kdb.Region()
    for text in texts:
        if text.string in RAIL_LABELS:
            rail_pins += pin_shapes.interacting(
                kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))

    names = PIN_NAMES[cell]
    for index in source.layer_indexes():
        info = source.get_info(index)
        spec = (info.layer, info.datatype)
        if spec in FRAME_LAYERS:
            continue
        target = canvas.cell.shapes(canvas.layer(spec))
        if spec == METAL1_TEXT:
            for text in texts:
                if text.string in RAIL_LABELS:
                    continue
                if text.string not in names:
                    raise GeneratorError(f"{cell}: c4m-flexcell label '{text.string}' "
                                         f"has no kit pin name")
                target.insert(kdb.Text(names[text.string], kdb.Trans(text.x, text.y)))
            continue
        region = kdb.Region(top.begin_shapes_rec(index))
        if spec == ACTIV:
            region -= nwell_ties
        elif spec == CONT:
            region = region.not_inside(nwell_ties)
        elif spec == PSD:
            region &= sides
        elif spec == METAL1:
            region -= inner_rails
        elif spec == METAL1_PIN:
            region -= rail_pins
        target.insert(region)

    missing = sorted(set(names) - {text.string for text in texts})
    if missing:
        raise GeneratorError(f"{cell}: c4m-flexcell gave no label for {', '.join(missing)}")


# A tab that carries a Via1 on a Metal2 track: Via1 (V1.a) with its Metal1
# enclosure on the sides, and Metal1 end caps above and below (M1.c1)
TAB_HALF_WIDTH = 0.105
TAB_HEIGHT     = 0.29
M1_SPACE       = 0.18   # M1.b


def _reach_track(layout: kdb.Layout, top: kdb.Cell, pin: str, x0: float, x1: float,
                 width: float, cell: str) -> None:
    """Widen a pin that covers no Metal2 track by a Metal1 tab to the nearest one.

    The tab is placed at the lowest height along the pin where it keeps
    M1.b from all other Metal1; if no side and height fits, the cell fails.
    """
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*METAL1))).merged()
    pins = kdb.Region(top.begin_shapes_rec(layout.layer(*METAL1_PIN)))
    texts = [shape.text for shape in top.shapes(layout.layer(*METAL1_TEXT)).each()
             if shape.is_text() and shape.text_string == pin]
    if len(texts) != 1:
        raise GeneratorError(f"{cell}: pin {pin} has {len(texts)} labels, not one")
    point = kdb.Point(texts[0].x, texts[0].y)
    own_pin = [polygon for polygon in pins.each() if polygon.inside(point)]
    if len(own_pin) != 1:
        raise GeneratorError(f"{cell}: the label of {pin} lies on {len(own_pin)} pin shapes")
    pin_box = own_pin[0].bbox()
    own = metal.interacting(kdb.Region(pin_box))
    keep_out = (metal - own).sized(um(M1_SPACE) - 1)

    tracks = ED_HV.m2_tracks(width)
    candidates = sorted(tracks, key=lambda x: min(abs(x - x0), abs(x - x1)))[:2]
    step = um(0.005)
    for track in candidates:
        left = min(um(x0), um(track - TAB_HALF_WIDTH))
        right = max(um(x1), um(track + TAB_HALF_WIDTH))
        y = pin_box.bottom
        while y + um(TAB_HEIGHT) <= pin_box.top:
            tab = kdb.Box(left, y, right, y + um(TAB_HEIGHT))
            if (kdb.Region(tab) & keep_out).is_empty():
                top.shapes(layout.layer(*METAL1)).insert(tab)
                top.shapes(layout.layer(*METAL1_PIN)).insert(tab)
                return
            y += step
    raise GeneratorError(f"{cell}: pin {pin} ({x0} to {x1} um) covers no Metal2 track and "
                         f"no Metal1 tab to one keeps M1.b")


GENERATORS = {name: (lambda name=name: generate(name)) for name in PIN_NAMES}
