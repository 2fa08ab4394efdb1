"""reaxt_rinv_1 layout."""

from reaxt.row import METAL, finish, require, side_margins, stacked, template
from reaxt.trace import largest

PARAMETERS = {"sites": 7, "wn": 300, "wp": 350, "l": 1000}

GATES = ["A", "A"]
NMOS = [["VSS", "A", "NS", "A", "Y"]]
PMOS = [["VDD", "A", "Y", "A", "VDD"]]


def draw(name, source):
    rule, const, half, define = source.rule, source.const, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    height, rail = const("ROW_H"), names["rail_half"]
    contact, endcap = half(rule("Cnt.a")), rule("M1.c1")

    # rows
    stack, top_track = stacked(drawing, GATES, NMOS, PMOS)
    x = stack.x

    # supplies
    stack.strap("n", "VSS", 0, down_to=-rail)
    stack.strap("p", "VDD", 0, up_to=height + rail)
    stack.strap("p", "VDD", 2, up_to=height + rail)

    # inner node of the NMOS stack, long enough for the least Metal1 area
    ns_bottom = stack.span("n", "NS", 1)[0]
    ns_top = define("ns_top", largest(stack.span("n", "NS", 1)[1],
                                      ns_bottom + source.length_for_area("M1.d", rule("Cnt.a"))))
    stack.strap("n", "NS", 1, up_to=ns_top)

    # A on a pad between the rows, both columns joined in poly
    a_track = define("a_track", largest(ns_top + rule("M1.b"),
                                        stack.rows["n"][2] + rule("Gat.d") + rule("Cnt.d")))
    stack.gate_contact(0, x("n", "NS", 1), a_track, "A")
    drawing.rect("GatPoly.drawing", stack.right[0], a_track - rule("Cnt.d"), stack.left[1],
                 a_track + rule("Cnt.a") + rule("Cnt.d"), "A")
    metal_side = define("metal_side", side_margins(source)["Metal1.drawing"])
    pin_a = drawing.rect(METAL, metal_side, a_track, x("n", "NS", 1) + contact + endcap,
                         a_track + names["pin_w"], "A")
    drawing.label("A", pin_a)

    # Y from the PMOS drain down to the NMOS drain
    y_track = define("y_track", a_track + names["pin_w"] + rule("M1.b"))
    stack.strap("p", "Y", 1, down_to=y_track)
    pin_y = stack.strap("n", "Y", 2, width=names["pin_w"], up_to=y_track + rule("Cnt.a"))
    drawing.rect(METAL, x("p", "Y", 1) - contact, y_track, x("n", "Y", 2), y_track + rule("Cnt.a"), "Y")
    drawing.label("Y", pin_y)
    require(y_track + rule("Cnt.a") + rule("M1.b") <= stack.span("p", "Y", 1)[0], drawing,
            "the Y track meets the PMOS straps")

    # pins
    return finish(drawing, x("n", "Y", 2) + stack.edge + names["activ_side"], ["A"], ["Y"])
