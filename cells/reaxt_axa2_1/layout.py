"""reaxt_axa2_1 layout."""

from reaxt.row import METAL, Stack, require, template
from reaxt.trace import largest

PARAMETERS = {"sites": 7, "wn": 640, "wp": 1000, "l": 130}

GATES = ["X", "Y", "Sum"]

# Keep the XNOR and carry NMOS on islands of their own. Sharing their X source would put the Sum drain
# between the X column and that source, where neither Metal1 nor poly can lead Sum out.
NMOS = [["VSS", "X", "XB"], ["X", "Y", "Sum"], ["X", "Sum", "Cout"]]
PMOS = [["VDD", "X", "XB", "Y", "Sum"], ["Cin", "Sum", "Cout"]]


def draw(name, source):
    rule, const, param, half, define = source.rule, source.const, source.param, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    height, rail = const("ROW_H"), names["rail_half"]
    contact, endcap, pin = half(rule("Cnt.a")), rule("M1.c1"), half(names["pin_w"])

    # rows and tracks
    nmos_top = define("nmos_top", names["nmos_bottom"] + param("wn"))
    top_track = define("top_track", height - rail - rule("M1.b") - rule("Cnt.a"))
    pmos_top = define("pmos_top", top_track - rule("Cnt.e"))
    pmos_bottom = define("pmos_bottom", pmos_top - param("wp"))
    require(pmos_bottom >= const("KIT_NWELL_BOTTOM") + rule("NW.c"), drawing, "the PMOS leaves the NWell")
    stack = Stack(drawing, GATES, {"n": (NMOS, names["nmos_bottom"], nmos_top),
                                   "p": (PMOS, pmos_bottom, pmos_top)}, param("l"))
    stack.draw()
    n_strap_top = stack.span("n", "XB", 1)[1]
    p_strap_bottom, p_strap_top = stack.span("p", "XB", 1)
    lower = define("lower_track", n_strap_top + rule("M1.b"))

    # Lift the X track over the endcaps of the lower gate contacts, which it passes.
    upper = define("upper_track", lower + rule("Cnt.a") + endcap + rule("M1.b"))
    require(upper + rule("Cnt.a") + rule("M1.b") <= p_strap_bottom, drawing, "the X track meets the PMOS straps")
    require(p_strap_top + rule("M1.b") <= top_track, drawing, "the top track meets the PMOS straps")
    x = stack.x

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

    # Sum from the NMOS to its column on the lower track
    stack.strap("n", "Sum", 2, up_to=lower + rule("Cnt.a"))
    sum_low = define("sum_low_contact", x("n", "Sum", 2) + rule("Cnt.a"))
    stack.gate_contact(2, sum_low, lower, "Sum", caps="ends")
    require(sum_low - contact - rule("Cnt.d") - rule("Gat.b") >= stack.right[1], drawing,
            "the lower Sum gate pad meets the Y column")
    require(sum_low + contact + rule("M1.b") <= x("n", "X", 2) - contact, drawing,
            "the lower Sum gate contact meets the X strap")

    # Sum from the PMOS to its column over the top track
    pin_sum = stack.strap("p", "Sum", 2, width=names["pin_w"], up_to=top_track + rule("Cnt.a"))
    sum_high = define("sum_high_contact", largest(
        x("p", "Sum", 2), stack.right[1] + rule("Gat.b") + rule("Cnt.d") + contact))
    stack.gate_contact(2, sum_high, top_track, "Sum")
    drawing.label("Sum", pin_sum)

    # Y from the top track down the free PMOS column
    y_gate = define("y_gate_contact", x("p", "Sum", 2) - pin - rule("M1.b") - endcap - contact)
    stack.gate_contact(1, y_gate, top_track, "Y")
    require(y_gate - contact - endcap >= x("p", "XB", 1) + contact + rule("M1.b"), drawing,
            "the Y pin meets the XB strap")
    require(y_gate - contact - rule("Cnt.d") >= stack.right[0] + rule("Gat.b"), drawing,
            "the Y gate pad meets the X column")
    pin_y = drawing.rect(METAL, y_gate - contact - endcap, upper + rule("Cnt.a") + rule("M1.b"),
                         y_gate + contact + endcap, top_track + rule("Cnt.a"), "Y")
    drawing.label("Y", pin_y)

    # Cin and Cout
    drawing.label("Cin", stack.strap("p", "Cin", 2, width=names["pin_w"]))
    cout = stack.strap("n", "Cout", 3, width=names["pin_w"], up_to=p_strap_top)
    drawing.label("Cout", cout)
    require(x("p", "Cin", 2) + pin + rule("M1.b") <= x("p", "Cout", 3) - pin, drawing, "the Cin and Cout pins meet")

    # pins
    drawing.pin("X", "INPUT")
    drawing.pin("Y", "INPUT")
    drawing.pin("Cin", "INPUT")
    drawing.pin("Sum", "OUTPUT")
    drawing.pin("Cout", "OUTPUT")

    right = x("n", "Cout", 3) + stack.edge + names["activ_side"]
    require(right <= drawing.width, drawing, f"the devices need {right.nm} nm of {drawing.width.nm}")
    return drawing
