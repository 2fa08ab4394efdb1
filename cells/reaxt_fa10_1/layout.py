"""reaxt_fa10_1 layout."""

from reaxt import front
from reaxt.row import METAL, finish, require, stacked, template

PARAMETERS = {"sites": 10, "wn": 640, "wp": 1000, "l": 130}

METAL2 = "Metal2.drawing"

# The carry multiplexer follows the XNOR, so that X reaches its PMOS along the upper track, and the sum XNOR and
# the inverter of I come last, sharing their PMOS IB. I joins its four places on one Metal2 jumper: the XNOR's
# two drains, the sum XNOR's NMOS source and the inverter's column.
GATES = ["X", "Y", "IB", "Cin", "I"]
NMOS = [["Y", "X", "I", "Y", "X"], ["Cout", "IB", "Cin"], ["Sum", "Cin", "I"], ["IB", "I", "VSS"]]
PMOS = [["VDD", "X", "IP", "Y", "I"], ["X", "IB", "Cout"], ["Sum", "Cin", "IB", "I", "VDD"]]


def draw(name, source):
    rule, half, define = source.rule, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    height, rail = source.const("ROW_H"), names["rail_half"]
    contact, pin = half(rule("Cnt.a")), half(names["pin_w"])
    cap_half = contact + rule("M1.c1")
    via_half = half(rule("V1.a"))
    to_contact = rule("Cnt.f") + contact

    # Hold the gap before the Cin column open for the Cin rise between the Cout drop and the Sum strap.
    cin_gap = define("cin_gap", to_contact + contact + rule("M1.b") + contact + contact + rule("M1.b") + pin
                     + to_contact)
    stack, top_track = stacked(drawing, GATES, NMOS, PMOS, {3: cin_gap})
    x = stack.x

    # XNOR and its tracks
    tracks = front.lifted(stack, "I", "IP")
    lower, upper, p_strap_top = tracks["lower"], tracks["upper"], tracks["p_strap_top"]

    # X on to the carry PMOS
    stack.strap("p", "X", 2, down_to=upper)
    drawing.rect(METAL, x("n", "X", 2), upper, x("p", "X", 2) + contact, upper + rule("Cnt.a"), "X")

    # Cout over the lower track
    pin_cout = stack.strap("n", "Cout", 2, width=names["pin_w"], up_to=lower + rule("Cnt.a"))
    stack.strap("p", "Cout", 3, down_to=lower)
    drawing.rect(METAL, x("n", "Cout", 2), lower, x("p", "Cout", 3) + contact, lower + rule("Cnt.a"), "Cout")
    drawing.label("Cout", pin_cout)
    require(x("n", "X", 2) + pin + rule("M1.b") <= x("n", "Cout", 2) - pin, drawing, "the X and Cout pins meet")

    # supplies at the right
    stack.strap("n", "VSS", 5, down_to=-rail)
    stack.strap("p", "VDD", 5, up_to=height + rail)

    # Sum straight across
    drawing.label("Sum", stack.strap("n", "Sum", 3, width=names["pin_w"], up_to=p_strap_top))

    # Cin to a pad under the Sum strap
    cin_gate = define("cin_gate_contact", x("p", "Cout", 3) + contact + rule("M1.b") + contact)
    stack.gate_contact(3, cin_gate, lower, "Cin", caps="ends")
    require(cin_gate + contact + rule("M1.b") <= x("n", "Sum", 3) - pin, drawing, "the Cin contact meets the Sum strap")
    pin_cin = stack.strap("n", "Cin", 3, width=names["pin_w"])
    n_top = stack.span("n", "Cin", 3)[1]
    drawing.rect(METAL, x("n", "Cin", 3), n_top - rule("Cnt.a"), cin_gate + contact, n_top, "Cin")
    drawing.rect(METAL, cin_gate - contact, n_top - rule("Cnt.a"), cin_gate + contact, lower, "Cin")
    drawing.label("Cin", pin_cin)

    # IB down to the inverter
    stack.strap("p", "IB", 4, down_to=upper)
    stack.strap("n", "IB", 4, up_to=upper + rule("Cnt.a"))
    drawing.rect(METAL, x("p", "IB", 4) - contact, upper, x("n", "IB", 4) + contact, upper + rule("Cnt.a"), "IB")

    # Reach the IB column over the top track from a pad that runs past the Cout strap, which keeps the run along the
    # VDD rail under the 1 um of M1.e.
    ib_gate = define("ib_gate_contact", stack.left[3] - rule("Gat.b") - rule("Cnt.d") - contact)
    stack.gate_contact(2, ib_gate, top_track, "IB")
    stack.strap("p", "IB", 4, up_to=top_track + rule("Cnt.a"))
    drawing.rect(METAL, ib_gate - cap_half, top_track, x("p", "IB", 4) + contact, top_track + rule("Cnt.a"), "IB")
    require(p_strap_top + rule("M1.b") <= top_track, drawing, "the top track meets the PMOS straps")

    # I at the sum XNOR
    stack.strap("n", "I", 4, width=names["pin_w"])
    front.via(drawing, x("n", "I", 4), tracks["n_via"])

    # Land I on the inverter's column right of the IB strap, long enough for M1.d, as only Metal2 joins it.
    i_gate = define("i_gate_contact", x("n", "IB", 4) + contact + rule("M1.b") + pin)
    stack.gate_contact(4, i_gate, lower, "I", caps="ends")
    landing_bottom = lower - rule("M1.c1")
    landing_top = define("i_landing_top", landing_bottom + source.length_for_area("M1.d", names["pin_w"]))
    drawing.rect(METAL, i_gate - pin, landing_bottom, i_gate + pin, landing_top, "I")
    front.via(drawing, i_gate, landing_bottom + rule("V1.c1"))
    require(landing_top + rule("M1.b") <= stack.span("p", "VDD", 5)[0], drawing, "the I landing meets the VDD strap")

    # Join the four vias on Metal2 level with the inverter's via, which leaves the X, Cin and Cout pins free below it.
    wire = via_half + rule("Mn.c")
    bar_bottom = define("i_bar_bottom", landing_bottom + rule("V1.c1") - rule("Mn.c"))
    bar_top = define("i_bar_top", bar_bottom + rule("V1.a") + rule("Mn.c") + rule("Mn.c"))
    drawing.rect(METAL2, x("n", "I", 1) - wire, bar_bottom, i_gate + via_half + rule("Mn.c1"), bar_top, "I")
    for low in (x("n", "I", 1), x("n", "I", 4)):
        drawing.rect(METAL2, low - wire, tracks["n_via"] - rule("Mn.c1"), low + wire, bar_top, "I")
    drawing.rect(METAL2, x("p", "I", 2) - wire, bar_bottom, x("p", "I", 2) + wire,
                 tracks["p_via"] + rule("V1.a") + rule("Mn.c1"), "I")

    # pins
    return finish(drawing, x("n", "VSS", 5) + stack.edge + names["activ_side"], ["X", "Y", "Cin"], ["Sum", "Cout"])
