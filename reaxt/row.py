"""Row template and device stacks."""

import dataclasses

from reaxt.layout import Drawing
from reaxt.trace import TraceError, Value, largest, least

METAL = "Metal1.drawing"


def common(source):
    """Named values that every row cell shares."""
    rule, const, half = source.rule, source.const, source.half
    names = {}
    names["tie_half"] = source.define("tie_half", half(rule("Cnt.a")) + rule("Cnt.c"))
    names["rail_half"] = source.define("rail_half", half(const("RAIL_W")))
    tie_psd = source.define("tie_psd", names["tie_half"] + rule("pSD.c1"))
    names["tie_psd"] = tie_psd
    names["nmos_bottom"] = source.define("nmos_bottom", largest(
        names["tie_half"] + rule("Act.b"), names["tie_half"] + rule("Gat.d") + rule("Gat.c"), tie_psd + rule("pSD.j")))
    names["activ_side"] = source.define("activ_side", side_margins(source)["Activ.drawing"])
    names["cnt_pitch"] = source.define("cnt_pitch", rule("Cnt.a") + rule("Cnt.b"))
    names["pin_w"] = source.define("pin_w", rule("V1.a") + rule("V1.c") + rule("V1.c"))
    return names


def template(name, source, kind="CORE"):
    """Rails, wells, implant and boundary of a cell of the parameter 'sites' sites."""
    const, rule = source.const, source.rule
    width = source.define("cell_w", source.param("sites") * const("SITE_W"))
    height = const("ROW_H")
    names = common(source)
    zero = width - width
    drawing = Drawing(name, source, width, height, kind)
    drawing.names = names

    # rails
    rail = names["rail_half"]
    vss = drawing.rect(METAL, zero, -rail, width, rail, "VSS")
    vdd = drawing.rect(METAL, zero, height - rail, width, height + rail, "VDD")
    drawing.pin("VDD", "INOUT", "POWER")
    drawing.pin("VSS", "INOUT", "GROUND")
    drawing.label("VDD", vdd)
    drawing.label("VSS", vss)

    # wells and implant
    drawing.rect("NWell.drawing", -const("KIT_NWELL_SIDE"), const("KIT_NWELL_BOTTOM"),
                 width + const("KIT_NWELL_SIDE"), const("KIT_NWELL_TOP"))
    tie_bottom = height - names["tie_half"]
    drawing.rect("pSD.drawing", -const("KIT_PSD_SIDE"), const("KIT_PSD_BOTTOM"),
                 width + const("KIT_PSD_SIDE"), tie_bottom - rule("pSD.d1"))

    # Draw the substrate tie's implant in every cell, because a kit cell's own strip alone is under pSD.k.
    drawing.rect("pSD.drawing", -const("KIT_PSD_SIDE"), -names["tie_psd"], width + const("KIT_PSD_SIDE"), names["tie_psd"])

    # boundary
    drawing.rect("prBoundary.boundary", zero, zero, width, height)
    return drawing


@dataclasses.dataclass
class Terminal:
    row: str
    net: str
    gap: int
    x: Value


class Stack:
    """NMOS and PMOS islands that share one poly column per gate.

    An island named in narrow, as (row, index): width, is drawn that wide from its row's bottom up. Its contacts are
    packed from that bottom as the row's are, so they and their straps are the row's lowest ones. Held against the
    PMOS row's top instead, a narrow island's contacts would sit off the row's, and its straps would end within M1.b
    of the top track.

    An island named in lift, as (row, index): count, leaves out its count lowest contacts in every column, so that
    its straps start higher and a track can pass under them."""

    def __init__(self, drawing, gates, rows, length, least_gaps=None, narrow=None, lift=None):
        self.drawing, self.source = drawing, drawing.source
        self.gates, self.rows, self.length = gates, rows, length
        self.least_gaps = dict(least_gaps or {})
        self.narrow = dict(narrow or {})
        self.lift = dict(lift or {})
        self.terminals = []
        for row, (islands, _, _) in rows.items():
            found = [island[1::2] for island in islands]
            if [net for island in found for net in island] != gates:
                raise TraceError(f"{drawing.name}: the {row} gates {found} are not in the column order {gates}")
        self._bound()
        self._place()

    def _bound(self):
        """Bottom and top of each island's Activ: its row's, or its own top where it is narrowed."""
        rule = self.source.rule
        self.bounds = {}
        for row, (islands, bottom, top) in self.rows.items():
            for index in range(len(islands)):
                self.bounds[(row, index)] = (bottom, top)
        for (row, index), width in self.narrow.items():
            if (row, index) not in self.bounds:
                raise TraceError(f"{self.drawing.name}: the {row} row has no island {index} to narrow")
            bottom, top = self.bounds[(row, index)]
            require(width >= rule("Act.a"), self.drawing, f"the {row} island {index} is narrower than Act.a")
            require(width <= top - bottom, self.drawing, f"the {row} island {index} is wider than its row")
            self.bounds[(row, index)] = (bottom, self.source.define(f"{row}{index}_top", bottom + width))
        for row, index in self.lift:
            if (row, index) not in self.bounds:
                raise TraceError(f"{self.drawing.name}: the {row} row has no island {index} to lift")

    def _breaks(self, row):
        """Gap indices at which the row's diffusion is broken."""
        islands, at, found = self.rows[row][0], 0, set()
        for island in islands[:-1]:
            at += len(island) // 2
            found.add(at)
        return found

    def _place(self):
        rule, half, names = self.source.rule, self.source.half, self.drawing.names
        shared = self.source.define("gap_shared", rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.f"))
        broken = self.source.define("gap_break", rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c") + rule("Act.b")
                                    + rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f"))
        self.to_contact = self.source.define("gate_to_contact", rule("Cnt.f") + half(rule("Cnt.a")))
        edge = self.source.define("contact_edge", half(rule("Cnt.a")) + rule("Cnt.c"))
        breaks = {row: self._breaks(row) for row in self.rows}
        left = names["activ_side"] + rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
        self.left, self.right = [], []
        for k, gate in enumerate(self.gates):
            if k:
                gap = broken if any(k in found for found in breaks.values()) else shared
                if k in self.least_gaps:
                    gap = largest(gap, self.least_gaps[k])
                left = self.right[-1] + gap
            self.left.append(self.source.define(f"g{k}_{gate}_left", left))
            self.right.append(self.left[-1] + self.length)
        self.edge = edge

        # terminals
        for row, (islands, _, _) in self.rows.items():
            at = 0
            for island in islands:
                count = len(island) // 2
                for j, net in enumerate(island[0::2]):
                    gap = at + j
                    if j == 0:
                        x = self.left[gap] - self.to_contact
                    else:
                        x = self.right[gap - 1] + self.to_contact
                    self.terminals.append(Terminal(row, net, gap, x))
                at += count

    def terminal(self, row, net, gap):
        found = [t for t in self.terminals if (t.row, t.net, t.gap) == (row, net, gap)]
        if len(found) != 1:
            held = sorted(t.net for t in self.terminals if (t.row, t.gap) == (row, gap))
            there = f"it holds {' and '.join(held)} there" if held else "no island reaches that gap"
            raise TraceError(f"{self.drawing.name}: the {row} row has no terminal {net} at gap {gap}; {there}")
        return found[0]

    def x(self, row, net, gap):
        """Centre of a terminal's contact column."""
        return self.terminal(row, net, gap).x

    def span(self, row, net, gap):
        """Bottom and top of the Metal1 strap over a terminal's contacts."""
        self.terminal(row, net, gap)
        return self.straps[(row, net, gap)]

    def contacts_y(self, row, index=None):
        """Bottom edges of the contacts of a row's or a narrowed island's columns, packed from the Activ's bottom."""
        if index is None or (row, index) not in self.narrow:
            (_, bottom, top), name, what = self.rows[row], row, f"{row} row"
        else:
            (bottom, top), name, what = self.bounds[(row, index)], f"{row}{index}", f"{row} island {index}"
        lows = contact_lows(self.source, bottom, top, self.drawing.names["cnt_pitch"])
        found = [self.source.define(f"{name}_cont{k}", low) for k, low in enumerate(lows)]
        if not found:
            raise TraceError(f"{self.drawing.name}: the {what} holds no contact")
        return found

    def draw(self):
        rule, drawing = self.source.rule, self.drawing
        half_contact = self.source.half(rule("Cnt.a"))
        self.straps = {}
        for row, (islands, _, _) in self.rows.items():
            shared = self.contacts_y(row)
            at = 0
            for index, island in enumerate(islands):
                bottom, top = self.bounds[(row, index)]
                lows = self.contacts_y(row, index) if (row, index) in self.narrow else shared
                lows = lows[self.lift.get((row, index), 0):]
                if not lows:
                    raise TraceError(f"{drawing.name}: the {row} island {index} holds no contact once lifted")
                terminals = [self.terminal(row, net, at + j) for j, net in enumerate(island[0::2])]
                drawing.rect("Activ.drawing", terminals[0].x - self.edge, bottom, terminals[-1].x + self.edge, top)
                for t in terminals:
                    for low in lows:
                        drawing.rect("Cont.drawing", t.x - half_contact, low, t.x + half_contact, low + rule("Cnt.a"))
                    strap_bottom = lows[0] - rule("M1.c1")
                    strap_top = lows[-1] + rule("Cnt.a") + rule("M1.c1")
                    self.straps[(row, t.net, t.gap)] = (strap_bottom, strap_top)
                at += len(island) // 2

        # poly columns
        nmos_bottom = min(bottom for _, bottom, _ in self.rows.values())
        pmos_top = max(top for _, _, top in self.rows.values())
        self.poly_bottom = nmos_bottom - rule("Gat.c")
        self.poly_top = pmos_top + rule("Gat.c")
        for k, gate in enumerate(self.gates):
            drawing.rect("GatPoly.drawing", self.left[k], self.poly_bottom, self.right[k], self.poly_top, gate)

    def strap(self, row, net, gap, width=None, down_to=None, up_to=None):
        """Metal1 over a contact column, optionally stretched to a rail or a track."""
        t = self.terminal(row, net, gap)
        bottom, top = self.straps[(row, net, gap)]
        bottom = down_to if down_to is not None else bottom
        top = up_to if up_to is not None else top
        half = self.source.half(width) if width is not None else self.source.half(self.source.rule("Cnt.a"))
        return self.drawing.rect(METAL, t.x - half, bottom, t.x + half, top, net)

    def gate_contact(self, k, x, low, net, caps="sides"):
        """A poly pad and contact centred on x with its bottom at low, joined to gate column k, and Metal1 over it.

        The Metal1 end caps lie at the sides, or above and below with caps="ends" where a strap runs close beside."""
        rule, half = self.source.rule, self.source.half
        drawing, half_contact = self.drawing, half(rule("Cnt.a"))
        drawing.rect("Cont.drawing", x - half_contact, low, x + half_contact, low + rule("Cnt.a"))
        pad_left, pad_right = x - half_contact - rule("Cnt.d"), x + half_contact + rule("Cnt.d")
        pad_bottom, pad_top = low - rule("Cnt.d"), low + rule("Cnt.a") + rule("Cnt.d")
        drawing.rect("GatPoly.drawing", least(pad_left, self.left[k]), pad_bottom, largest(pad_right, self.right[k]), pad_top, net)
        return contact_metal(drawing, x, low, net, caps)


def device_rows(drawing):
    """NMOS from the template's bottom, and PMOS under a track above it: the track and each row's bottom and top."""
    source = drawing.source
    rule, const, param, define, names = source.rule, source.const, source.param, source.define, drawing.names
    nmos_top = define("nmos_top", names["nmos_bottom"] + param("wn"))
    top_track = define("top_track", const("ROW_H") - names["rail_half"] - rule("M1.b") - rule("Cnt.a"))
    pmos_top = define("pmos_top", top_track - rule("Cnt.e"))
    pmos_bottom = define("pmos_bottom", pmos_top - param("wp"))
    require(pmos_bottom >= const("KIT_NWELL_BOTTOM") + rule("NW.c"), drawing, "the PMOS leaves the NWell")
    require(nmos_top + rule("NW.d") <= const("KIT_NWELL_BOTTOM")
            and nmos_top + rule("pSD.j") <= const("KIT_PSD_BOTTOM"),
            drawing, "the NMOS reach within NW.d of the NWell or pSD.j of the PMOS implant")
    return top_track, {"n": (names["nmos_bottom"], nmos_top), "p": (pmos_bottom, pmos_top)}


def stacked(drawing, gates, nmos, pmos, least_gaps=None, narrow=None, lift=None):
    """The drawn stack of a description's gate columns and islands in the device rows, and the top track."""
    top_track, rows = device_rows(drawing)
    stack = Stack(drawing, gates, {"n": (nmos, *rows["n"]), "p": (pmos, *rows["p"])}, drawing.source.param("l"),
                  least_gaps, narrow, lift)
    stack.draw()
    return stack, top_track


def finish(drawing, right, inputs, outputs, what="devices"):
    """Declare the signal pins, and stop a drawing whose rightmost shape needs more than its sites."""
    for name in inputs:
        drawing.pin(name, "INPUT")
    for name in outputs:
        drawing.pin(name, "OUTPUT")
    require(right <= drawing.width, drawing, f"the {what} need {right.nm} nm of {drawing.width.nm}")
    return drawing


def contact_lows(source, bottom, top, pitch):
    """Bottom edges of the contacts that fit between an Activ's bottom and top, packed from the bottom."""
    rule = source.rule
    found, y = [], bottom + rule("Cnt.c")
    while (y + rule("Cnt.a") + rule("Cnt.c")).nm <= top.nm:
        found.append(y)
        y = y + pitch
    return found


def contact_metal(drawing, x, low, net, caps="sides"):
    """Metal1 over a contact centred on x with its bottom at low, its end caps at the sides or the ends."""
    rule, half = drawing.source.rule, drawing.source.half
    contact = half(rule("Cnt.a"))
    if caps == "sides":
        return drawing.rect(METAL, x - contact - rule("M1.c1"), low, x + contact + rule("M1.c1"), low + rule("Cnt.a"), net)
    if caps == "ends":
        return drawing.rect(METAL, x - contact, low - rule("M1.c1"), x + contact, low + rule("Cnt.a") + rule("M1.c1"), net)
    raise TraceError(f"{drawing.name}: unknown end caps {caps!r}")


def poly_contact(drawing, x, low, net, caps="sides"):
    """A contact on its own poly pad centred on x with its bottom at low, and Metal1 over it."""
    rule, half = drawing.source.rule, drawing.source.half
    contact = half(rule("Cnt.a"))
    drawing.rect("Cont.drawing", x - contact, low, x + contact, low + rule("Cnt.a"))
    drawing.rect("GatPoly.drawing", x - contact - rule("Cnt.d"), low - rule("Cnt.d"), x + contact + rule("Cnt.d"),
                 low + rule("Cnt.a") + rule("Cnt.d"), net)
    return contact_metal(drawing, x, low, net, caps)


def side_margins(source):
    """Least distance from a side for core shapes, so that they clear the closest kit shapes and their own mirror."""
    rule, const, half = source.rule, source.const, source.half
    return {
        "Activ.drawing": largest(half(rule("Act.b")), rule("pSD.c") - const("KIT_PSD_SIDE"), rule("Act.b") - const("KIT_ACTIV_SIDE")),
        "GatPoly.drawing": largest(half(rule("Gat.b")), rule("Gat.b") - const("KIT_POLY_SIDE")),
        "Metal1.drawing": largest(half(rule("M1.b")), rule("M1.b") - const("KIT_METAL1_SIDE")),
    }


def check_sides(drawing):
    """Fail a core shape that comes closer to a side than its margin; rails and ties span the cell and are shared."""
    margins = side_margins(drawing.source)
    width = drawing.width.nm
    for rect in drawing.rects:
        margin = margins.get(rect.layer)
        if margin is None or (rect.left.nm <= 0 and rect.right.nm >= width):
            continue
        distance = min(rect.left.nm, width - rect.right.nm)
        if distance < margin.nm:
            raise TraceError(f"{drawing.name}: {rect.layer} at {rect.left.nm} to {rect.right.nm} nm is {distance} nm "
                             f"from a side, under {margin.expr} = {margin.nm} nm")


def require(condition, drawing, text):
    """Stop a drawing whose derived positions break a rule that no single expression holds."""
    if not condition:
        raise TraceError(f"{drawing.name}: {text}")


def tap(name, source):
    """NWell tie under VDD and substrate tie under VSS."""
    rule, half = source.rule, source.half
    drawing = template(name, source, "TAP")
    names, width, height = drawing.names, drawing.width, drawing.height
    zero, tie, contact = width - width, names["tie_half"], half(rule("Cnt.a"))

    # Put the tie contacts on the site centres, where the kit's cells in the next row have theirs.
    middle = source.define("tie_x", half(source.const("SITE_W")))

    # NWell tie
    drawing.rect("Activ.drawing", zero, height - tie, width, height + tie, "VDD")
    drawing.rect("Cont.drawing", middle - contact, height - contact, middle + contact, height + contact)

    # substrate tie
    drawing.rect("Activ.drawing", zero, -tie, width, tie, "VSS")
    drawing.rect("Cont.drawing", middle - contact, -contact, middle + contact, contact)
    require(source.parameters["sites"] == 1, drawing, "the tap holds one contact per tie, so it is one site wide")
    return drawing


def fill(name, source):
    """Rails, wells and implant only."""
    return template(name, source, "FILL")
