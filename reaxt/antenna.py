"""Antenna areas of the pins."""

import dataclasses

import gdstk

from reaxt.trace import TraceError

ACTIV, POLY, CONTACT, METAL = "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"


@dataclasses.dataclass
class Areas:
    """Gate and diffusion area that one net reaches, in square nanometres."""

    gate: int = 0
    diffusion: int = 0


def pin_areas(drawing):
    """Areas of every signal pin; a pin that reaches neither kind fails."""
    activ = gdstk.boolean([_polygon(rect) for rect in _layer(drawing, ACTIV)], [], "or")
    gates = gate_areas(drawing, activ)
    diffusions = diffusion_areas(drawing, activ)
    metal_nets = {rect.net for rect in _layer(drawing, METAL)}
    found = {}
    for name, pin in drawing.pins.items():
        if pin.use != "SIGNAL":
            continue
        if name not in metal_nets:
            raise TraceError(f"{drawing.name}: pin {name} has no Metal1")
        areas = Areas(gates.get(name, 0), diffusions.get(name, 0))
        if not areas.gate and not areas.diffusion:
            raise TraceError(f"{drawing.name}: the Metal1 of pin {name} reaches no gate and no diffusion")
        found[name] = areas
    return found


def gate_areas(drawing, activ):
    """GatPoly over Activ, summed for each net of the poly."""
    by_net = {}
    for rect in _layer(drawing, POLY):
        by_net.setdefault(rect.net, []).append(_polygon(rect))
    found = {}
    for net, shapes in by_net.items():
        area = _area(gdstk.boolean(shapes, activ, "and"))
        if area and not net:
            raise TraceError(f"{drawing.name}: GatPoly of no net crosses Activ")
        if area:
            found[net] = area

    # Fail poly of two nets over one gate, which would count its area twice.
    every = [shape for shapes in by_net.values() for shape in shapes]
    union = _area(gdstk.boolean(every, activ, "and"))
    if sum(found.values()) != union:
        raise TraceError(f"{drawing.name}: GatPoly of two nets overlaps over Activ "
                         f"({sum(found.values())} nm2 counted by net, {union} nm2 drawn)")
    return found


def diffusion_areas(drawing, activ):
    """Activ outside GatPoly, split into pieces, summed for the net of each piece's contacts."""
    poly = [_polygon(rect) for rect in _layer(drawing, POLY)]
    contacts = _layer(drawing, CONTACT)
    metal = _layer(drawing, METAL)
    found = {}
    for piece in gdstk.boolean(activ, poly, "not"):
        nets = {_contact_net(drawing, contact, metal) for contact in contacts
                if _area(gdstk.boolean(piece, _polygon(contact), "and"))}
        (x0, y0), (x1, y1) = piece.bounding_box()
        where = f"the diffusion piece at {round(x0)},{round(y0)} to {round(x1)},{round(y1)} nm"
        if not nets:
            raise TraceError(f"{drawing.name}: {where} has no contact")
        if len(nets) > 1:
            raise TraceError(f"{drawing.name}: {where} has contacts of {' and '.join(sorted(nets))}")
        net = nets.pop()
        found[net] = found.get(net, 0) + round(piece.area())
    return found


def um2(area):
    """Square nanometres written as square micrometres, exactly."""
    whole, part = divmod(area, 1_000_000)
    return f"{whole}.{part:06d}".rstrip("0").rstrip(".")


# helpers

def _layer(drawing, layer):
    return [rect for rect in drawing.rects if rect.layer == layer]


def _polygon(rect):
    return gdstk.rectangle((rect.left.nm, rect.bottom.nm), (rect.right.nm, rect.top.nm))


def _area(polygons):
    return round(sum(polygon.area() for polygon in polygons))


def _contact_net(drawing, contact, metal):
    """The net of the Metal1 over a contact; none, an unnamed one or two nets fail."""
    nets = {rect.net for rect in metal
            if rect.left.nm < contact.right.nm and contact.left.nm < rect.right.nm
            and rect.bottom.nm < contact.top.nm and contact.bottom.nm < rect.top.nm}
    where = f"the contact at {contact.left.nm},{contact.bottom.nm} nm"
    if not nets:
        raise TraceError(f"{drawing.name}: {where} has no Metal1 over it")
    if "" in nets:
        raise TraceError(f"{drawing.name}: {where} has Metal1 of no net over it")
    if len(nets) > 1:
        raise TraceError(f"{drawing.name}: {where} has Metal1 of {' and '.join(sorted(nets))} over it")
    return nets.pop()
