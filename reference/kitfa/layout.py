"""kitfa layout."""

from reaxt.reference import Assembly, require
from reaxt.trace import largest

PARAMETERS = {}

XOR = "sg13g2_xor2_1"
MUX = "sg13g2_mux2_1"
KIT_CELLS = (XOR, MUX)


def draw(name, source):
    rule, const, half = source.rule, source.const, source.half
    define = source.define

    # row of the three kit cells
    xor_w, mux_w, height = const(f"{XOR}.width"), const(f"{MUX}.width"), const("ROW_H")
    drawing = Assembly(name, source, xor_w + xor_w + mux_w, height)
    for cell in KIT_CELLS:
        require(const(f"{cell}.height").nm == height.nm, drawing, f"{cell} is not one row high")
        require(const(f"{cell}.width").nm % const("SITE_W").nm == 0, drawing, f"{cell} is no whole number of sites wide")
    carry = drawing.place(XOR)
    total = drawing.place(XOR, define("sum_x", xor_w))
    select = drawing.place(MUX, define("mux_x", xor_w + xor_w))
    pin = drawing.kit_pin

    # wire sizes
    via_half = define("via_half", half(rule("V1.a")))
    wire = define("m2_w", largest(rule("Mn.a"), rule("V1.a") + rule("Mn.c") + rule("Mn.c")))
    wire_half = define("m2_half", half(wire))
    landing = define("m2_landing", via_half + rule("Mn.c1"))
    step = define("track_step", landing + rule("Mn.b") + wire_half)
    pin_half = define("pin_half", half(rule("V1.a") + rule("V1.c") + rule("V1.c")))

    # Put every Via1 on one line through the input pins, so that the tracks above and below clear all landings alike.
    first_a = pin(carry, "A", 0)
    via_y = define("via_y", half(first_a.bottom + first_a.top))
    below = define("cin_track", via_y - step)
    above = define("p_track", via_y + step)
    top = define("x_track", above + wire + rule("Mn.b"))

    def centre(box):
        return half(box.left + box.right)

    def via(net, box):
        """A Via1 on a kit pin at via_y, checked against the Metal1 enclosures V1.c and V1.c1."""
        x = centre(box)
        left, bottom, right, high = x - via_half, via_y - via_half, x + via_half, via_y + via_half
        sides = [left - box.left, bottom - box.bottom, box.right - right, box.top - high]
        require(min(side.nm for side in sides) >= rule("V1.c").nm, drawing, f"Metal1 of {net} encloses its Via1 by less than V1.c")
        require(min(sides[0].nm, sides[2].nm) >= rule("V1.c1").nm or min(sides[1].nm, sides[3].nm) >= rule("V1.c1").nm,
                drawing, f"Metal1 of {net} gives its Via1 no endcap of V1.c1")
        drawing.rect("Via1.drawing", left, bottom, right, high, net)
        return x

    def route(net, start, end, track):
        """Metal2 up or down from one via to a track, along it, and back to the other via."""
        if track > via_y:
            low, high = via_y - landing, track + wire_half
        else:
            low, high = track - wire_half, via_y + landing
        for x in (start, end):
            drawing.rect("Metal2.drawing", x - wire_half, low, x + wire_half, high, net)
        drawing.rect("Metal2.drawing", start - wire_half, track - wire_half, end + wire_half, track + wire_half, net)

    # P: Metal1 from the first XOR's output to the second's A, Metal2 over it to the select
    bar, second_a = pin(carry, "X", 1), pin(total, "A", 0)
    require(bar.bottom <= second_a.bottom and bar.top >= second_a.top, drawing, "the first XOR's output bar does not face the second's A")
    drawing.rect("Metal1.drawing", bar.left, second_a.bottom, second_a.right, second_a.top, "P")
    route("P", via("P", second_a), via("P", pin(select, "S", 0)), above)

    # X: the first XOR's A and the multiplexer's A0, over the other tracks
    route("X", via("X", first_a), via("X", pin(select, "A0", 0)), top)

    # Cin: the second XOR's B and the multiplexer's A1, under them
    route("Cin", via("Cin", pin(total, "B", 0)), via("Cin", pin(select, "A1", 0)), below)

    # pin labels
    def label(net, shape, y):
        """A pin shape of pin_w square on the kit pin, where a Via1 could land."""
        x = centre(shape)
        left, bottom, right, high = x - pin_half, y - pin_half, x + pin_half, y + pin_half
        require(left >= shape.left and right <= shape.right and bottom >= shape.bottom and high <= shape.top,
                drawing, f"the {net} pin shape does not fit on its kit pin")
        drawing.pin_label(net, left, bottom, right, high)

    label("X", first_a, via_y)
    label("Y", pin(carry, "B", 0), via_y)
    label("Cin", pin(total, "B", 0), via_y)
    for net, placed in (("Sum", total), ("Cout", select)):
        shape = pin(placed, "X", 0)
        label(net, shape, half(shape.bottom + shape.top))

    # rails from the first XOR's left side to the multiplexer's right side
    for net in ("VSS", "VDD"):
        first, last = pin(carry, net, 0), pin(select, net, 0)
        drawing.pin_label(net, first.left, first.bottom, last.right, first.top)
    return drawing
