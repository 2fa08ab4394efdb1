"""Front end of the XNOR adders"""

from reaxt.row import METAL, require
from reaxt.trace import largest


def draw(stack, top_track, net):
    """Input inverter and XNOR in the columns X, Y and the first column of the XNOR output net.

    X runs over the upper track, the XNOR output reaches its column from both rows, and Y comes down the free PMOS
    column. Returns the lower and upper tracks and the XNOR output's PMOS strap, a pin-wide shape."""
    drawing, source = stack.drawing, stack.source
    rule, half, define, names = source.rule, source.half, source.define, drawing.names
    height, rail = source.const("ROW_H"), names["rail_half"]
    contact, endcap, pin = half(rule("Cnt.a")), rule("M1.c1"), half(names["pin_w"])
    x = stack.x

    # tracks
    n_strap_top = stack.span("n", "XB", 1)[1]
    p_strap_bottom, p_strap_top = stack.span("p", "XB", 1)
    lower = define("lower_track", n_strap_top + rule("M1.b"))

    # Lift the X track over the endcaps of the lower gate contacts, which it passes.
    upper = define("upper_track", lower + rule("Cnt.a") + endcap + rule("M1.b"))
    require(upper + rule("Cnt.a") + rule("M1.b") <= p_strap_bottom, drawing, "the X track meets the PMOS straps")
    require(p_strap_top + rule("M1.b") <= top_track, drawing, "the top track meets the PMOS straps")

    # supplies
    stack.strap("n", "VSS", 0, down_to=-rail)
    stack.strap("p", "VDD", 0, up_to=height + rail)

    # XB straight across
    stack.strap("n", "XB", 1, up_to=p_strap_top)

    # X over the upper track
    pin_x = stack.strap("n", "X", 1, width=names["pin_w"], up_to=upper + rule("Cnt.a"))
    stack.strap("n", "X", 2, up_to=upper + rule("Cnt.a"))
    drawing.rect(METAL, x("n", "X", 1) - contact, upper, x("n", "X", 2) + contact, upper + rule("Cnt.a"), "X")
    drawing.label("X", pin_x)

    # Reach the X column under the XB strap, with the contact's Metal1 against the X strap.
    x_gate = define("x_gate_contact", x("n", "X", 1) - rule("Cnt.a"))
    stack.gate_contact(0, x_gate, lower, "X", caps="ends")
    require(x_gate + contact + rule("Cnt.d") + rule("Gat.b") <= stack.left[1], drawing,
            "the X gate pad meets the Y column")
    require(x_gate - contact >= x("n", "XB", 1) + contact + rule("M1.b"), drawing,
            "the X gate contact meets the XB strap")

    # XNOR output from the NMOS to its column on the lower track
    stack.strap("n", net, 2, up_to=lower + rule("Cnt.a"))
    low = define("xnor_low_contact", x("n", net, 2) + rule("Cnt.a"))
    stack.gate_contact(2, low, lower, net, caps="ends")
    require(low - contact - rule("Cnt.d") - rule("Gat.b") >= stack.right[1], drawing,
            f"the lower {net} gate pad meets the Y column")
    require(low + contact + rule("M1.b") <= x("n", "X", 2) - contact, drawing,
            f"the lower {net} gate contact meets the X strap")

    # XNOR output from the PMOS to its column over the top track
    strap = stack.strap("p", net, 2, width=names["pin_w"], up_to=top_track + rule("Cnt.a"))
    high = define("xnor_high_contact", largest(
        x("p", net, 2), stack.right[1] + rule("Gat.b") + rule("Cnt.d") + contact))
    stack.gate_contact(2, high, top_track, net)

    # Y from the top track down the free PMOS column
    y_gate = define("y_gate_contact", x("p", net, 2) - pin - rule("M1.b") - endcap - contact)
    stack.gate_contact(1, y_gate, top_track, "Y")
    require(y_gate - contact - endcap >= x("p", "XB", 1) + contact + rule("M1.b"), drawing,
            "the Y pin meets the XB strap")
    require(y_gate - contact - rule("Cnt.d") >= stack.right[0] + rule("Gat.b"), drawing,
            "the Y gate pad meets the X column")
    pin_y = drawing.rect(METAL, y_gate - contact - endcap, upper + rule("Cnt.a") + rule("M1.b"),
                         y_gate + contact + endcap, top_track + rule("Cnt.a"), "Y")
    drawing.label("Y", pin_y)
    return {"lower": lower, "upper": upper, "p_strap_top": p_strap_top, "p_strap_bottom": p_strap_bottom,
            "strap": strap, "high": high}
