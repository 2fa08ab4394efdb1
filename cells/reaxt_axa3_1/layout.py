"""reaxt_axa3_1 layout."""

from reaxt import front
from reaxt.row import METAL, finish, require, template

PARAMETERS = {"sites": 11, "wn": 640, "wp": 1000, "l": 500}

# The carry NMOS shares the X source of the XNOR, and the sum PMOS stands over it, so that its VSS source drops
# to the rail across the NMOS diffusion that no contact occupies. Sum and Cout then cross between the last two
# columns, and Sum takes that crossing on a Metal2 jumper.
GATES = ["X", "Y", "I", "I"]
NMOS = [["Y", "X", "I", "Y", "X", "I", "Cout"], ["Sum", "I", "Cin"]]
PMOS = [["VDD", "X", "IP", "Y", "I"], ["VSS", "I", "Sum"], ["Cout", "I", "Cin"]]

POLY = "GatPoly.drawing"
METAL2 = "Metal2.drawing"


def draw(name, source):
    rule, half, define = source.rule, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    rail = names["rail_half"]
    contact, pin = half(rule("Cnt.a")), half(names["pin_w"])

    # XNOR and its tracks
    stack, tracks = front.raised(drawing, GATES, NMOS, PMOS)
    x = stack.x
    front.jogged(stack, tracks, "I", "IP")
    middle, upper = tracks["middle"], tracks["upper"]

    # VSS straight down
    stack.strap("p", "VSS", 2, down_to=-rail)
    require(x("n", "X", 2) + pin + rule("M1.b") <= x("p", "VSS", 2) - contact, drawing,
            "the VSS drop meets the X strap")

    # Reach the first I column on a pad that passes under the VSS drop.
    i_gate = define("i_gate_contact", stack.right[1] + rule("Gat.b") + rule("Cnt.d") + contact)
    stack.gate_contact(2, i_gate, upper, "I", caps="ends")
    drawing.rect(METAL, x("p", "I", 2), upper, i_gate, upper + rule("Cnt.a"), "I")
    require(i_gate + contact + rule("M1.b") <= x("p", "VSS", 2) - contact, drawing,
            "the I gate contact meets the VSS drop")

    # Join the two I columns below the NMOS.
    bar_top = define("i_bar_top", names["nmos_bottom"] - rule("Gat.d"))
    bar_bottom = define("i_bar_bottom", bar_top - rule("Gat.a"))
    require(bar_bottom >= names["tie_half"] + rule("Gat.d"), drawing, "the I bar comes too close to a tie")
    drawing.rect(POLY, stack.left[2], bar_bottom, stack.right[3], bar_top, "I")

    # Cout over the middle track
    pin_cout = stack.strap("n", "Cout", 3, width=names["pin_w"], up_to=middle + rule("Cnt.a"))
    stack.strap("p", "Cout", 3, down_to=middle)
    drawing.rect(METAL, x("n", "Cout", 3), middle, x("p", "Cout", 3), middle + rule("Cnt.a"), "Cout")
    drawing.label("Cout", pin_cout)

    # Via1 on each Sum drain
    n_via = define("sum_n_via_bottom", stack.span("n", "Sum", 3)[1] - rule("V1.c1") - rule("V1.a"))
    p_via = define("sum_p_via_bottom", stack.span("p", "Sum", 3)[0] + rule("V1.c1"))
    pin_sum = stack.strap("p", "Sum", 3, width=names["pin_w"])
    stack.strap("n", "Sum", 3, width=names["pin_w"])
    front.via(drawing, x("p", "Sum", 3), p_via)
    front.via(drawing, x("n", "Sum", 3), n_via)
    drawing.label("Sum", pin_sum)
    require(x("n", "Cout", 3) + pin + rule("M1.b") <= x("n", "Sum", 3) - pin, drawing, "the Cout and Sum straps meet")

    # Run the Metal2 along the PMOS via and down to the NMOS via, which leaves the Cout pin and the top of the Sum pin
    # free for the router.
    via_half = half(rule("V1.a"))
    wire = via_half + rule("Mn.c")
    drawing.rect(METAL2, x("p", "Sum", 3) - via_half - rule("Mn.c1"), p_via - rule("Mn.c"), x("n", "Sum", 3) + wire,
                 p_via + rule("V1.a") + rule("Mn.c"), "Sum")
    drawing.rect(METAL2, x("n", "Sum", 3) - wire, n_via - rule("Mn.c1"), x("n", "Sum", 3) + wire,
                 p_via + rule("V1.a") + rule("Mn.c"), "Sum")

    # Cin straight across
    drawing.label("Cin", stack.strap("n", "Cin", 4, width=names["pin_w"], up_to=tracks["p_strap_top"]))

    # pins
    return finish(drawing, x("n", "Cin", 4) + stack.edge + names["activ_side"], ["X", "Y", "Cin"], ["Sum", "Cout"])
