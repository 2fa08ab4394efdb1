"""reaxt_axa1_1 layout."""

from reaxt.row import METAL, finish, require, stacked, template
from reaxt.trace import largest, least

PARAMETERS = {"sites": 9, "wn": 960, "wp": 1000, "wp_out": 400, "l": 130}

GATES = ["X", "Y", "I", "N"]
NMOS = [["VSS", "X", "XB", "Y", "I"], ["Cin", "I", "N"], ["VSS", "N", "Cout"]]
PMOS = [["VDD", "X", "XB"], ["X", "Y", "I"], ["XB", "I", "N"], ["VDD", "N", "Cout"]]


def draw(name, source):
    rule, const, half, define = source.rule, source.const, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    height, rail = const("ROW_H"), names["rail_half"]
    contact, endcap = half(rule("Cnt.a")), rule("M1.c1")

    # rows
    # Leave out the lowest contact row of the X-Y-I PMOS island, so that XB on the upper track passes under its straps.
    stack, top_track = stacked(drawing, GATES, NMOS, PMOS, narrow={("p", 3): source.param("wp_out")},
                               lift={("p", 1): 1})
    nmos_top, pmos_bottom = stack.rows["n"][2], stack.rows["p"][1]
    n_strap_top = stack.span("n", "XB", 1)[1]
    p_strap_bottom, p_strap_top = stack.span("p", "XB", 1)

    # tracks between the rows
    lower = define("lower_track", largest(n_strap_top + rule("M1.b"), nmos_top + rule("Cnt.e")))
    upper = define("upper_track", lower + rule("Cnt.a") + rule("M1.b"))
    require(lower - rule("Cnt.d") >= nmos_top + rule("Gat.d"), drawing,
            "the lower track's poly contacts come too close to the NMOS")
    require(lower + rule("Cnt.a") + rule("Cnt.e") <= pmos_bottom
            and lower + rule("Cnt.a") + rule("Cnt.d") + rule("Gat.d") <= pmos_bottom,
            drawing, "the lower track's poly contacts come too close to the PMOS")
    require(lower + rule("Cnt.a") + rule("M1.b") <= p_strap_bottom, drawing, "the lower track meets the PMOS straps")
    for net, gap in ((PMOS[1][0], 1), (PMOS[1][-1], 2)):
        require(upper + rule("Cnt.a") + rule("M1.b") <= stack.span("p", net, gap)[0], drawing,
                f"the upper track meets the lifted {net} strap")
    require(p_strap_top + rule("M1.b") <= top_track, drawing, "the top track meets the PMOS straps")
    x = stack.x

    # supplies
    for gap in (0, 3):
        stack.strap("n", "VSS", gap, down_to=-rail)
        stack.strap("p", "VDD", gap, up_to=height + rail)

    # Cout
    cout = stack.strap("n", "Cout", 4, width=names["pin_w"], up_to=p_strap_top)
    drawing.label("Cout", cout)

    # XB over the upper track
    stack.strap("n", "XB", 1, up_to=p_strap_top)
    stack.strap("p", "XB", 2, down_to=upper)
    drawing.rect(METAL, x("n", "XB", 1) - contact, upper, x("p", "XB", 2) + contact, upper + rule("Cnt.a"), "XB")

    # X to its gate over the top track
    pin_x = stack.strap("p", "X", 1, width=names["pin_w"], up_to=top_track + rule("Cnt.a"))
    x_gate = define("x_gate_contact", least(
        x("p", "X", 1), stack.left[1] - rule("Gat.b") - rule("Cnt.d") - contact))
    stack.gate_contact(0, x_gate, top_track, "X")
    drawing.label("X", pin_x)

    # Y on a lower-track pad beside XB
    y_gate = define("y_gate_contact", x("n", "XB", 1) + contact + rule("M1.b") + endcap + contact)
    stack.gate_contact(1, y_gate, lower, "Y")
    pin_y = drawing.rect(METAL, y_gate - contact - endcap, rail + rule("M1.b"), y_gate + contact + endcap,
                         lower + rule("Cnt.a"), "Y")
    drawing.label("Y", pin_y)

    # I from both rows to its gate
    stack.strap("n", "I", 2, up_to=lower + rule("Cnt.a"))
    i_low = define("i_low_contact", x("n", "Cin", 2))
    stack.gate_contact(2, i_low, lower, "I")
    drawing.rect(METAL, x("n", "I", 2) - contact, lower, i_low, lower + rule("Cnt.a"), "I")
    stack.strap("p", "I", 2, up_to=top_track + rule("Cnt.a"))
    i_high = define("i_high_contact", largest(
        x("p", "I", 2), stack.right[1] + rule("Gat.b") + rule("Cnt.d") + contact))
    stack.gate_contact(2, i_high, top_track, "I")

    # Cin
    drawing.label("Cin", stack.strap("n", "Cin", 2, width=names["pin_w"]))

    # N to the output inverter over the lower track
    stack.strap("n", "N", 3, up_to=p_strap_top)
    n_gate = define("n_gate_contact", x("n", "VSS", 3))
    stack.gate_contact(3, n_gate, lower, "N")
    drawing.rect(METAL, x("n", "N", 3) - contact, lower, n_gate, lower + rule("Cnt.a"), "N")

    # pins
    return finish(drawing, x("n", "Cout", 4) + stack.edge + names["activ_side"], ["X", "Y", "Cin"], ["Cout"])
