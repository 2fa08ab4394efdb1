"""reaxt_axa2_1 layout."""

from reaxt import front
from reaxt.row import finish, require, stacked, template

PARAMETERS = {"sites": 7, "wn": 640, "wp": 1000, "l": 130}

GATES = ["X", "Y", "Sum"]

# Keep the XNOR and carry NMOS on islands of their own. Sharing their X source would put the Sum drain
# between the X column and that source, where neither Metal1 nor poly can lead Sum out.
NMOS = [["VSS", "X", "XB"], ["X", "Y", "Sum"], ["X", "Sum", "Cout"]]
PMOS = [["VDD", "X", "XB", "Y", "Sum"], ["Cin", "Sum", "Cout"]]


def draw(name, source):
    drawing = template(name, source)
    names = drawing.names
    pin = source.half(names["pin_w"])
    stack, top_track = stacked(drawing, GATES, NMOS, PMOS)
    x = stack.x

    # input inverter, XNOR and their tracks
    tracks = front.draw(stack, top_track, "Sum")
    drawing.label("Sum", tracks["strap"])

    # Cin and Cout
    drawing.label("Cin", stack.strap("p", "Cin", 2, width=names["pin_w"]))
    cout = stack.strap("n", "Cout", 3, width=names["pin_w"], up_to=tracks["p_strap_top"])
    drawing.label("Cout", cout)
    require(x("p", "Cin", 2) + pin + source.rule("M1.b") <= x("p", "Cout", 3) - pin, drawing,
            "the Cin and Cout pins meet")

    # pins
    return finish(drawing, x("n", "Cout", 3) + stack.edge + names["activ_side"], ["X", "Y", "Cin"], ["Sum", "Cout"])
