"""reaxt_axa2_1 layout."""

from reaxt import front
from reaxt.row import METAL, finish, require, template

PARAMETERS = {"sites": 8, "wn": 640, "wp": 1000, "l": 500}

# The carry NMOS shares the X source of the XNOR; the carry PMOS stands alone, because no PMOS of the XNOR
# reaches Cin or Cout.
GATES = ["X", "Y", "Sum"]
NMOS = [["Y", "X", "Sum", "Y", "X", "Sum", "Cout"]]
PMOS = [["VDD", "X", "SP", "Y", "Sum"], ["Cin", "Sum", "Cout"]]


def draw(name, source):
    rule, half, define = source.rule, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    contact, pin = half(rule("Cnt.a")), half(names["pin_w"])
    cap_half = contact + rule("M1.c1")

    # XNOR and its tracks
    stack, tracks = front.raised(drawing, GATES, NMOS, PMOS)
    x = stack.x
    drawing.label("Sum", front.jogged(stack, tracks, "Sum", "SP", pin=True))

    # Sum to its column
    middle = tracks["middle"]
    sum_gate = define("sum_gate_contact", x("n", "Cout", 3) - pin - rule("M1.b") - cap_half)
    stack.gate_contact(2, sum_gate, middle, "Sum")
    require(sum_gate - contact - rule("Cnt.d") >= stack.right[1] + rule("Gat.b"), drawing,
            "the Sum gate pad meets the Y column")
    drawing.rect(METAL, x("p", "Sum", 2), middle, sum_gate, middle + rule("Cnt.a"), "Sum")

    # Cin pin
    drawing.label("Cin", stack.strap("p", "Cin", 2, width=names["pin_w"]))
    require(x("p", "Sum", 2) + pin + rule("M1.b") <= x("p", "Cin", 2) - pin, drawing, "the Sum and Cin pins meet")

    # Cout straight across
    drawing.label("Cout", stack.strap("n", "Cout", 3, width=names["pin_w"], up_to=tracks["p_strap_top"]))

    # pins
    return finish(drawing, x("n", "Cout", 3) + stack.edge + names["activ_side"], ["X", "Y", "Cin"], ["Sum", "Cout"])
