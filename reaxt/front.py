"""Front end of the XNOR adders"""

from reaxt.row import METAL, Stack, contact_lows, require

VIA1 = "Via1.drawing"

# The XNOR takes the first two columns, X then Y. Its NMOS island is Y X I Y X and its PMOS island VDD X P Y I,
# with P the inner node of the PMOS pair, so the link from the X source to the X column and the link from the NMOS
# drain of I to its PMOS drain cross. The jogged front crosses them in Metal1 on three tracks between raised rows,
# which needs a long X column; the lifted front keeps the standard rows and leaves the I link to the caller's Metal2.


def _sizes(source):
    rule, half = source.rule, source.half
    contact = half(rule("Cnt.a"))
    return contact, contact + rule("M1.c1")


def raised(drawing, gates, nmos, pmos):
    """The drawn stack of a jogged front and the columns after it, and its tracks.

    The NMOS sits on the template's bottom and the PMOS is raised over three tracks, with no top track left."""
    source = drawing.source
    rule, const, param, define, names = source.rule, source.const, source.param, source.define, drawing.names
    contact, cap_half = _sizes(source)
    pin = source.half(names["pin_w"])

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
    psd_top = const("ROW_H") - names["tie_half"] - rule("pSD.d1")
    require(pmos_bottom >= const("KIT_NWELL_BOTTOM") + rule("NW.c"), drawing, "the PMOS leaves the NWell")
    require(pmos_top + rule("pSD.i") <= psd_top, drawing, "the PMOS gates reach past pSD.i below the implant's top")
    require(lower >= nmos_top + rule("Cnt.e") and lower - rule("Cnt.d") >= nmos_top + rule("Gat.d"),
            drawing, "the lower track's poly contacts come too close to the NMOS")
    require(upper + rule("Cnt.a") + rule("Cnt.d") + rule("Gat.d") <= pmos_bottom
            and upper + rule("Cnt.a") + rule("Cnt.e") <= pmos_bottom,
            drawing, "the upper track's poly contacts come too close to the PMOS")

    # Hold the first gap open for the Y pin, the jog and the X contact between the first terminal and the Y column.
    jog_gap = define("jog_gap", pin + rule("M1.b") + contact + contact + rule("M1.b") + cap_half + contact
                     + rule("Cnt.d") + rule("Gat.b") - rule("Cnt.f") - contact - param("l"))
    stack = Stack(drawing, gates, {"n": (nmos, nmos_bottom, nmos_top), "p": (pmos, pmos_bottom, pmos_top)},
                  param("l"), {1: jog_gap})
    stack.draw()
    tracks = {"lower": lower, "middle": middle, "upper": upper, "p_strap_top": stack.span("p", "VDD", 0)[1]}
    return stack, tracks


def jogged(stack, tracks, net, inner, pin=False):
    """The XNOR with its output net jogging round the X gate contact, all in Metal1.

    The net leaves its NMOS drain to the left along the top of the row, rises beside the Y strap, passes over the
    X contact on the middle track and climbs to its PMOS drain. X runs on the lower track and Y on the upper one.
    Returns the net's PMOS strap, pin-wide when pin is set."""
    drawing, source = stack.drawing, stack.source
    rule, define, names = source.rule, source.define, drawing.names
    contact, cap_half = _sizes(source)
    pin_half = source.half(names["pin_w"])
    lower, middle, upper = tracks["lower"], tracks["middle"], tracks["upper"]
    x = stack.x

    # supplies and the Y pin
    _supplies(stack, inner)
    y_strap = _y_strap(stack, upper)

    # Run the net from its NMOS drain to a rise just clear of the Y strap.
    rise = define("jog_rise", x("n", "Y", 0) + pin_half + rule("M1.b") + contact)
    n_top = stack.span("n", net, 1)[1]
    stack.strap("n", net, 1)
    drawing.rect(METAL, rise - contact, n_top - rule("Cnt.a"), x("n", net, 1) + contact, n_top, net)
    drawing.rect(METAL, rise - contact, n_top - rule("Cnt.a"), rise + contact, middle + rule("Cnt.a"), net)

    # X to a contact past the rise
    x_gate = define("x_gate_contact", rise + contact + rule("M1.b") + cap_half)
    stack.gate_contact(0, x_gate, lower, "X")
    require(x_gate + contact + rule("Cnt.d") + rule("Gat.b") <= stack.left[1], drawing,
            "the X gate pad meets the Y column")
    pin_x = stack.strap("n", "X", 2, width=names["pin_w"], up_to=lower + rule("Cnt.a"))
    drawing.rect(METAL, x_gate - cap_half, lower, x("n", "X", 2), lower + rule("Cnt.a"), "X")
    drawing.label("X", pin_x)

    # net over the X contact
    width = names["pin_w"] if pin else rule("Cnt.a")
    strap_half = pin_half if pin else contact
    drawing.rect(METAL, rise - contact, middle, x("p", net, 2), middle + rule("Cnt.a"), net)
    strap = stack.strap("p", net, 2, width=width, down_to=middle)

    # Y to a contact beside the rise
    y_gate = define("y_gate_contact", x("p", net, 2) - strap_half - rule("M1.b") - cap_half)
    stack.gate_contact(1, y_gate, upper, "Y")
    require(y_gate - contact - rule("Cnt.d") >= stack.right[0] + rule("Gat.b"), drawing,
            "the Y gate pad meets the X column")
    drawing.rect(METAL, y_strap.left, upper, y_gate + cap_half, upper + rule("Cnt.a"), "Y")
    return strap


def lifted(stack, net, inner):
    """The XNOR on the standard rows, Y on the lower track, X on the upper one and a Via1 on each drain of the net.

    The caller joins the two vias in Metal2, and may run X on along the upper track from its NMOS source. Returns
    the tracks and the bottom edges of the NMOS and PMOS vias."""
    drawing, source = stack.drawing, stack.source
    rule, define, names = source.rule, source.define, drawing.names
    contact, cap_half = _sizes(source)
    pin_half = source.half(names["pin_w"])
    x = stack.x

    # Lift the lower track by an end cap, so that the Y contact's cap clears the NMOS straps it overhangs.
    n_strap_top = stack.span("n", net, 1)[1]
    p_strap_bottom, p_strap_top = stack.span("p", net, 2)
    lower = define("lower_track", n_strap_top + rule("M1.b") + rule("M1.c1"))
    upper = define("upper_track", lower + rule("Cnt.a") + rule("M1.c1") + rule("M1.b"))
    require(upper + rule("Cnt.a") + rule("M1.b") <= p_strap_bottom, drawing, "the upper track meets the PMOS straps")
    require(upper + rule("Cnt.a") + rule("Cnt.d") + rule("Gat.d") <= stack.rows["p"][1], drawing,
            "the upper track's poly contacts come too close to the PMOS")

    # supplies and the Y pin
    _supplies(stack, inner)
    y_strap = _y_strap(stack, lower)

    # Y to a contact beside the X strap
    y_gate = define("y_gate_contact", x("n", "X", 2) - pin_half - rule("M1.b") - contact)
    stack.gate_contact(1, y_gate, lower, "Y", caps="ends")
    y_pad_left = define("y_pad_left", y_gate - contact - rule("Cnt.d"))
    require(y_pad_left >= stack.right[0] + rule("Gat.b"), drawing, "the Y gate pad meets the X column")
    drawing.rect(METAL, y_strap.left, lower, y_gate + contact, lower + rule("Cnt.a"), "Y")

    # X to a contact clear of the Y pad
    x_gate = define("x_gate_contact", y_pad_left - rule("Gat.b") - rule("Cnt.d") - contact)
    stack.gate_contact(0, x_gate, upper, "X")
    pin_x = stack.strap("n", "X", 2, width=names["pin_w"], up_to=upper + rule("Cnt.a"))
    drawing.rect(METAL, x_gate - cap_half, upper, x("n", "X", 2), upper + rule("Cnt.a"), "X")
    drawing.label("X", pin_x)

    # Via1 on each drain of the net
    n_via = define("front_n_via_bottom", n_strap_top - rule("V1.c1") - rule("V1.a"))
    p_via = define("front_p_via_bottom", p_strap_bottom + rule("V1.c1"))
    stack.strap("n", net, 1, width=names["pin_w"])
    stack.strap("p", net, 2, width=names["pin_w"])
    via(drawing, x("n", net, 1), n_via)
    via(drawing, x("p", net, 2), p_via)
    return {"lower": lower, "upper": upper, "p_strap_top": p_strap_top, "n_via": n_via, "p_via": p_via}


def via(drawing, x, bottom):
    """A Via1 centred on x with its bottom edge at bottom."""
    half = drawing.source.half(drawing.source.rule("V1.a"))
    return drawing.rect(VIA1, x - half, bottom, x + half, bottom + drawing.source.rule("V1.a"))


def _supplies(stack, inner):
    """VDD up to its rail, and Metal1 over the contacts of the PMOS pair's inner node."""
    height, rail = stack.source.const("ROW_H"), stack.drawing.names["rail_half"]
    stack.strap("p", "VDD", 0, up_to=height + rail)
    stack.strap("p", inner, 1)


def _y_strap(stack, track):
    """The Y pin: a pin-wide strap from the NMOS source of Y up to its track."""
    drawing, rule = stack.drawing, stack.source.rule
    strap = stack.strap("n", "Y", 0, width=drawing.names["pin_w"], up_to=track + rule("Cnt.a"))
    drawing.label("Y", strap)
    return strap
