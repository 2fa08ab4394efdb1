"""reaxt_fa10_1 layout."""

from reaxt.row import METAL, Stack, require, template
from reaxt.trace import largest

PARAMETERS = {"sites": 11, "wn": 640, "wp": 1000, "l": 130}

METAL2 = "Metal2.drawing"
VIA1 = "Via1.drawing"

# The first three columns are AXA2's front end, whose XNOR output is I here. The inverter of I and the
# sum XNOR follow, and I reaches them on Metal2 over the Cout and Sum straps and the Cin column.
GATES = ["X", "Y", "I", "Cin", "I"]
NMOS = [["VSS", "X", "XB"], ["X", "Y", "I"], ["X", "I", "Cout"], ["Sum", "Cin", "I"], ["IB", "I", "VSS"]]
PMOS = [["VDD", "X", "XB", "Y", "I"], ["Cin", "I", "Cout"], ["Sum", "Cin", "IB", "I", "VDD"]]


def draw(name, source):
    rule, const, param, half, define = source.rule, source.const, source.param, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    height, rail = const("ROW_H"), names["rail_half"]
    contact, endcap, pin = half(rule("Cnt.a")), rule("M1.c1"), half(names["pin_w"])
    via = half(rule("V1.a"))

    # rows and tracks
    nmos_top = define("nmos_top", names["nmos_bottom"] + param("wn"))
    top_track = define("top_track", height - rail - rule("M1.b") - rule("Cnt.a"))
    pmos_top = define("pmos_top", top_track - rule("Cnt.e"))
    pmos_bottom = define("pmos_bottom", pmos_top - param("wp"))
    require(pmos_bottom >= const("KIT_NWELL_BOTTOM") + rule("NW.c"), drawing, "the PMOS leaves the NWell")

    # Hold the gap after Y open, so that the upper I contact clears the Cin strap beside it.
    to_contact = rule("Cnt.f") + contact
    i_gap = define("i_gap", rule("Gat.b") + rule("Cnt.d") + contact + contact + endcap + rule("M1.b") + pin + to_contact)
    stack = Stack(drawing, GATES, {"n": (NMOS, names["nmos_bottom"], nmos_top),
                                   "p": (PMOS, pmos_bottom, pmos_top)}, param("l"), {2: i_gap})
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
    stack.strap("n", "VSS", 5, down_to=-rail)
    stack.strap("p", "VDD", 0, up_to=height + rail)
    stack.strap("p", "VDD", 5, up_to=height + rail)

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

    # I from the NMOS to its first column on the lower track
    stack.strap("n", "I", 2, up_to=lower + rule("Cnt.a"))
    i_low = define("i_low_contact", x("n", "I", 2) + rule("Cnt.a"))
    stack.gate_contact(2, i_low, lower, "I", caps="ends")
    require(i_low - contact - rule("Cnt.d") - rule("Gat.b") >= stack.right[1], drawing,
            "the lower I gate pad meets the Y column")
    require(i_low + contact + rule("M1.b") <= x("n", "X", 2) - contact, drawing,
            "the lower I gate contact meets the X strap")

    # I from the PMOS to its first column over the top track
    stack.strap("p", "I", 2, width=names["pin_w"], up_to=top_track + rule("Cnt.a"))
    i_high = define("i_high_contact", largest(
        x("p", "I", 2), stack.right[1] + rule("Gat.b") + rule("Cnt.d") + contact))
    stack.gate_contact(2, i_high, top_track, "I")

    # Y from the top track down the free PMOS column
    y_gate = define("y_gate_contact", x("p", "I", 2) - pin - rule("M1.b") - endcap - contact)
    stack.gate_contact(1, y_gate, top_track, "Y")
    require(y_gate - contact - endcap >= x("p", "XB", 1) + contact + rule("M1.b"), drawing,
            "the Y pin meets the XB strap")
    require(y_gate - contact - rule("Cnt.d") >= stack.right[0] + rule("Gat.b"), drawing,
            "the Y gate pad meets the X column")
    pin_y = drawing.rect(METAL, y_gate - contact - endcap, upper + rule("Cnt.a") + rule("M1.b"),
                         y_gate + contact + endcap, top_track + rule("Cnt.a"), "Y")
    drawing.label("Y", pin_y)

    # Cin up to the top track and along it to its column
    pin_cin = stack.strap("p", "Cin", 2, width=names["pin_w"], up_to=top_track + rule("Cnt.a"))
    drawing.label("Cin", pin_cin)
    require(i_high + contact + endcap + rule("M1.b") <= x("p", "Cin", 2) - pin, drawing,
            "the upper I contact meets the Cin strap")
    # Keep the Cin run along the VDD rail under 1 um (M1.e) by joining its column with a poly pad from just past the I column.
    cin_gate = define("cin_gate_contact", stack.right[2] + rule("Gat.b") + rule("Cnt.d") + contact)
    stack.gate_contact(3, cin_gate, top_track, "Cin")
    drawing.rect(METAL, x("p", "Cin", 2) - pin, top_track, cin_gate + contact + endcap, top_track + rule("Cnt.a"), "Cin")

    # Cout and Sum straight across
    drawing.label("Cout", stack.strap("n", "Cout", 3, width=names["pin_w"], up_to=p_strap_top))
    drawing.label("Sum", stack.strap("n", "Sum", 3, width=names["pin_w"], up_to=p_strap_top))
    require(x("n", "Cout", 3) + pin + rule("M1.b") <= x("n", "Sum", 3) - pin, drawing, "the Cout and Sum pins meet")

    # I to the inverter's column on the lower track, its pad under the IB strap
    i_right = define("i_right_contact", stack.right[3] + rule("Gat.b") + rule("Cnt.d") + contact)
    stack.gate_contact(4, i_right, lower, "I", caps="ends")
    require(i_right + contact + rule("M1.b") <= x("n", "IB", 4) - contact, drawing,
            "the second I contact meets the IB strap")

    # I on a Via1 over the sum XNOR's NMOS source
    via_bottom = define("via_low_bottom", lower)
    i_strap_top = define("i_strap_top", via_bottom + rule("V1.a") + rule("V1.c1"))
    stack.strap("n", "I", 4, width=names["pin_w"], up_to=i_strap_top)
    drawing.rect(VIA1, x("n", "I", 4) - via, via_bottom, x("n", "I", 4) + via, via_bottom + rule("V1.a"))

    # IB from the NMOS up and over to the shared PMOS drain
    ib_track = define("ib_track", i_strap_top + rule("M1.b"))
    require(ib_track + rule("Cnt.a") + rule("M1.b") <= p_strap_bottom, drawing, "the IB track meets the PMOS straps")
    stack.strap("n", "IB", 4, up_to=ib_track + rule("Cnt.a"))
    stack.strap("p", "IB", 4, down_to=ib_track)
    drawing.rect(METAL, x("p", "IB", 4) - contact, ib_track, x("n", "IB", 4) + contact, ib_track + rule("Cnt.a"), "IB")

    # I on a Via1 over the XNOR's PMOS drain, and Metal2 between the two vias
    via_high = define("via_high_bottom", p_strap_bottom + rule("V1.c1"))
    drawing.rect(VIA1, x("p", "I", 2) - via, via_high, x("p", "I", 2) + via, via_high + rule("V1.a"))
    wire = via + rule("Mn.c")
    drawing.rect(METAL2, x("p", "I", 2) - via - rule("Mn.c1"), via_high - rule("Mn.c"), x("n", "I", 4) + wire,
                 via_high + rule("V1.a") + rule("Mn.c"), "I")
    drawing.rect(METAL2, x("n", "I", 4) - wire, via_bottom - rule("Mn.c1"), x("n", "I", 4) + wire,
                 via_high + rule("V1.a") + rule("Mn.c"), "I")

    # pins
    drawing.pin("X", "INPUT")
    drawing.pin("Y", "INPUT")
    drawing.pin("Cin", "INPUT")
    drawing.pin("Sum", "OUTPUT")
    drawing.pin("Cout", "OUTPUT")

    right = x("n", "VSS", 5) + stack.edge + names["activ_side"]
    require(right <= drawing.width, drawing, f"the devices need {right.nm} nm of {drawing.width.nm}")
    return drawing
