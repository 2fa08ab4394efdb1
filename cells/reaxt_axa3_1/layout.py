"""reaxt_axa3_1 layout."""

from reaxt.row import METAL, Stack, contact_lows, finish, poly_contact, require, side_margins, template

PARAMETERS = {"sites": 10, "wn": 640, "wp": 1000, "l": 130}

GATES = ["X", "Y", "I", "I"]
NMOS = [["XB", "X", "VSS"], ["I", "Y", "X", "I", "Cout"], ["Cin", "I", "Sum"]]
PMOS = [["VDD", "X", "XB", "Y", "I"], ["Cout", "I", "Cin"], ["Sum", "I", "VSS"]]

POLY = "GatPoly.drawing"


def draw(name, source):
    rule, const, param, half, define = source.rule, source.const, source.param, source.half, source.define
    drawing = template(name, source)
    names = drawing.names
    height, rail = const("ROW_H"), names["rail_half"]
    contact, pin_half = half(rule("Cnt.a")), half(names["pin_w"])
    cap_half = define("cap_half", contact + rule("M1.c1"))

    # rows and tracks
    nmos_bottom = names["nmos_bottom"]
    nmos_top = define("nmos_top", nmos_bottom + param("wn"))
    n_strap_top = define("n_strap_top", contact_lows(source, nmos_bottom, nmos_top, names["cnt_pitch"])[-1]
                         + rule("Cnt.a") + rule("M1.c1"))
    lower = define("lower_track", n_strap_top + rule("M1.b"))
    middle = define("middle_track", lower + rule("Cnt.a") + rule("M1.b"))
    upper = define("upper_track", middle + rule("Cnt.a") + rule("M1.b"))
    pmos_bottom = define("pmos_bottom", upper + rule("Cnt.a") + rule("M1.b") + rule("M1.c1") - rule("Cnt.c"))
    pmos_top = define("pmos_top", pmos_bottom + param("wp"))
    psd_top = height - names["tie_half"] - rule("pSD.d1")
    require(pmos_bottom >= const("KIT_NWELL_BOTTOM") + rule("NW.c"), drawing, "the PMOS leaves the NWell")
    require(pmos_top + rule("pSD.i") <= psd_top, drawing, "the PMOS gates reach past pSD.i below the implant's top")
    require(lower >= nmos_top + rule("Cnt.e") and lower - rule("Cnt.d") >= nmos_top + rule("Gat.d"),
            drawing, "the lower track's poly contacts come too close to the NMOS")
    require(upper + rule("Cnt.a") + rule("Cnt.d") + rule("Gat.d") <= pmos_bottom
            and upper + rule("Cnt.a") + rule("Cnt.e") <= pmos_bottom,
            drawing, "the upper track's poly contacts come too close to the PMOS")

    # Hold the first gap wide enough for a jumper beside the XB run, and the second for the Y pin.
    jumper_gap = define("jumper_gap", rule("Cnt.f") + contact + contact + rule("M1.b") + cap_half
                        + contact + rule("Cnt.d") + rule("Gat.b"))
    pin_gap = define("pin_gap", rule("Cnt.f") + contact + pin_half + rule("M1.b") + cap_half + cap_half
                     + rule("M1.b") + contact + contact + rule("Cnt.f"))
    stack = Stack(drawing, GATES, {"n": (NMOS, nmos_bottom, nmos_top), "p": (PMOS, pmos_bottom, pmos_top)},
                  param("l"), {1: jumper_gap, 2: pin_gap})
    stack.draw()
    x = stack.x

    # supplies
    stack.strap("n", "VSS", 1, down_to=-rail)
    stack.strap("p", "VDD", 0, up_to=height + rail)

    # XB over the upper track
    stack.strap("n", "XB", 0, up_to=upper + rule("Cnt.a"))
    stack.strap("p", "XB", 1, down_to=upper)
    drawing.rect(METAL, x("n", "XB", 0) - contact, upper, x("p", "XB", 1) + contact, upper + rule("Cnt.a"), "XB")

    # X to its gate over the middle track
    pin_x = stack.strap("n", "X", 2, width=names["pin_w"], up_to=middle + rule("Cnt.a"))
    x_gate = define("x_gate_contact", x("n", "XB", 0) + contact + rule("M1.b") + cap_half)
    stack.gate_contact(0, x_gate, middle, "X")
    drawing.rect(METAL, x_gate - cap_half, middle, x("n", "X", 2) + pin_half, middle + rule("Cnt.a"), "X")
    drawing.label("X", pin_x)

    # Carry I from the NMOS under the X run on a poly jumper, then over the upper track to the PMOS and gate.
    jumper = define("jumper_contact", x("p", "XB", 1) + contact + rule("M1.b") + cap_half)
    pad = contact + rule("Cnt.d")
    require(x_gate + pad + rule("Gat.b") <= jumper - pad, drawing, "the I jumper meets the X gate pad")
    require(jumper + pad + rule("Gat.b") <= stack.left[1], drawing, "the I jumper meets the Y gate")
    stack.strap("n", "I", 1, up_to=lower + rule("Cnt.a"))
    poly_contact(drawing, jumper, lower, "I")
    poly_contact(drawing, jumper, upper, "I")
    drawing.rect(POLY, jumper - pad, lower - rule("Cnt.d"), jumper + pad, upper + rule("Cnt.a") + rule("Cnt.d"), "I")
    drawing.rect(METAL, jumper - cap_half, lower, x("n", "I", 1) + contact, lower + rule("Cnt.a"), "I")
    stack.strap("p", "I", 2, down_to=upper)
    i_gate = define("i_gate_contact", stack.right[1] + rule("Gat.b") + pad)
    stack.gate_contact(2, i_gate, upper, "I")
    drawing.rect(METAL, jumper - cap_half, upper, i_gate + cap_half, upper + rule("Cnt.a"), "I")

    # Join the two I columns below the NMOS.
    bar_top = define("i_bar_top", nmos_bottom - rule("Gat.d"))
    bar_bottom = define("i_bar_bottom", bar_top - rule("Gat.a"))
    require(bar_bottom >= names["tie_half"] + rule("Gat.d"), drawing, "the I bar comes too close to a tie")
    drawing.rect(POLY, stack.left[2], bar_bottom, stack.right[3], bar_top, "I")

    # Y on a lower-track pad beside the X pin, its pin run down the free NMOS column
    y_gate = define("y_gate_contact", x("n", "X", 2) + pin_half + rule("M1.b") + cap_half)
    require(y_gate + pad + rule("Gat.b") <= stack.left[2], drawing, "the Y pad meets the I gate")
    stack.gate_contact(1, y_gate, lower, "Y")
    pin_y = drawing.rect(METAL, y_gate - cap_half, rail + rule("M1.b"), y_gate + cap_half, lower + rule("Cnt.a"), "Y")
    drawing.label("Y", pin_y)

    # Cout over the lower track
    require(y_gate + cap_half + rule("M1.b") <= x("p", "Cout", 2) - contact, drawing, "the Y pin meets the Cout drop")
    stack.strap("p", "Cout", 2, down_to=lower)
    pin_cout = stack.strap("n", "Cout", 3, width=names["pin_w"], up_to=lower + rule("Cnt.a"))
    drawing.rect(METAL, x("p", "Cout", 2) - contact, lower, x("n", "Cout", 3) + pin_half, lower + rule("Cnt.a"), "Cout")
    drawing.label("Cout", pin_cout)

    # Cin over the middle track
    stack.strap("p", "Cin", 3, down_to=middle)
    pin_cin = stack.strap("n", "Cin", 3, width=names["pin_w"], up_to=middle + rule("Cnt.a"))
    drawing.rect(METAL, x("p", "Cin", 3) - contact, middle, x("n", "Cin", 3) + pin_half, middle + rule("Cnt.a"), "Cin")
    drawing.label("Cin", pin_cin)

    # Sum over the upper track
    stack.strap("p", "Sum", 3, down_to=upper)
    pin_sum = stack.strap("n", "Sum", 4, width=names["pin_w"], up_to=upper + rule("Cnt.a"))
    drawing.rect(METAL, x("p", "Sum", 3) - contact, upper, x("n", "Sum", 4) + pin_half, upper + rule("Cnt.a"), "Sum")
    drawing.label("Sum", pin_sum)

    # Take the PMOS VSS down past the right end of the rows, since no NMOS column is free for it.
    stack.strap("p", "VSS", 4)
    vss_low = stack.span("p", "VSS", 4)[0]
    channel = define("vss_channel", x("n", "Sum", 4) + pin_half + rule("M1.b") + contact)
    drawing.rect(METAL, x("p", "VSS", 4) - contact, vss_low, channel + contact, vss_low + rule("Cnt.a"), "VSS")
    drawing.rect(METAL, channel - contact, -rail, channel + contact, vss_low + rule("Cnt.a"), "VSS")

    # pins
    right = channel + contact + side_margins(source)["Metal1.drawing"]
    return finish(drawing, right, ["X", "Y", "Cin"], ["Sum", "Cout"], "routing")
