"""reaxt_fa10_1 layout."""

from reaxt import front
from reaxt.row import METAL, finish, require, stacked, template

PARAMETERS = {"sites": 11, "wn": 640, "wp": 1000, "l": 130}

METAL2 = "Metal2.drawing"
VIA1 = "Via1.drawing"

# The first three columns are AXA2's front end, whose XNOR output is I here. The inverter of I and the
# sum XNOR follow, and I reaches them on Metal2 over the Cout and Sum straps and the Cin column.
GATES = ["X", "Y", "I", "Cin", "I"]
NMOS = [["VSS", "X", "XB"], ["X", "Y", "I"], ["X", "I", "Cout"], ["Sum", "Cin", "I"], ["IB", "I", "VSS"]]
PMOS = [["VDD", "X", "XB", "Y", "I"], ["Cin", "I", "Cout"], ["Sum", "Cin", "IB", "I", "VDD"]]


def draw(name, source):
    rule, param, half, define = source.rule, source.param, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    height, rail = source.const("ROW_H"), names["rail_half"]
    contact, endcap, pin = half(rule("Cnt.a")), rule("M1.c1"), half(names["pin_w"])
    via = half(rule("V1.a"))

    # Hold the gap after Y open, so that the upper I contact clears the Cin strap beside it.
    to_contact = rule("Cnt.f") + contact
    i_gap = define("i_gap", rule("Gat.b") + rule("Cnt.d") + contact + contact + endcap + rule("M1.b") + pin + to_contact)
    stack, top_track = stacked(drawing, GATES, NMOS, PMOS, {2: i_gap})
    x = stack.x

    # input inverter, first XNOR and their tracks
    tracks = front.draw(stack, top_track, "I")
    lower, p_strap_bottom, p_strap_top = tracks["lower"], tracks["p_strap_bottom"], tracks["p_strap_top"]

    # supplies at the right
    stack.strap("n", "VSS", 5, down_to=-rail)
    stack.strap("p", "VDD", 5, up_to=height + rail)

    # Cin up to the top track and along it to its column
    pin_cin = stack.strap("p", "Cin", 2, width=names["pin_w"], up_to=top_track + rule("Cnt.a"))
    drawing.label("Cin", pin_cin)
    require(tracks["high"] + contact + endcap + rule("M1.b") <= x("p", "Cin", 2) - pin, drawing,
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
    return finish(drawing, x("n", "VSS", 5) + stack.edge + names["activ_side"], ["X", "Y", "Cin"], ["Sum", "Cout"])
