import klayout.db as db

from drawing import RING_GAP, TAP, WELL_OVERLAP, Gate, Group, Strip, draw_cell, ring, to_ring

WELL_SPACE = 1500  # p-tap ring to n-well, as in the bias block


# DEVICES
def device(kind, width, length, supply):
    """The NMOS (gate head up) or the PMOS (gate head down) in a tap ring of its own, its source tied to the ring's
    far edge."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    head, tie, tap = ("top", "bottom", "p") if kind == "n" else ("bottom", "top", "n")
    strip = Strip(drawing, 0, 0, width, [supply, Gate(length, "in", head), "out"], kind)
    inner = strip.box.enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, tap)
    to_ring(drawing, strip.straps[0], inner, tie)
    terminals["in"] = strip.heads[0].center()
    terminals["out"] = strip.straps[1].center()
    terminals[supply] = db.Point(outer.left + TAP // 2, outer.center().y)
    terminals["outer"] = outer
    return group


# TOP LEVEL
def build(drawing):
    lower = device("n", 0.42, 1, "vss").place(drawing, 0, 0)
    upper = device("p", 1, 0.5, "vddl")
    well_bottom = upper.terminals["outer"].bottom - WELL_OVERLAP
    # Gates in one column, so that in runs straight up across both rings.
    dx = lower["in"].x - upper.terminals["in"].x
    upper = upper.place(drawing, dx, lower["outer"].top + WELL_SPACE - well_bottom)

    # in and out on met2 across the rings; in leaves at the bottom, out at the right.
    for name in ("in", "out"):
        drawing.via(1, lower[name].x, lower[name].y)
        drawing.via(1, upper[name].x, upper[name].y)
    drawing.wire("met2", [(lower["in"].x, lower["outer"].bottom), (upper["in"].x, upper["in"].y)])
    right = max(lower["outer"].right, upper["outer"].right)
    middle = (lower["outer"].top + upper["outer"].bottom) // 2
    drawing.wire("met2", [(lower["out"].x, lower["out"].y), (lower["out"].x, middle), (upper["out"].x, middle),
                          (upper["out"].x, upper["out"].y)])
    drawing.wire("met2", [(lower["out"].x, middle), (right, middle)])

    # PORTS
    for layer, name, place in [("met1", "vddl", upper["vddl"]), ("met1", "vss", lower["vss"]),
                               ("met2", "in", db.Point(lower["in"].x, lower["outer"].bottom)),
                               ("met2", "out", db.Point(right, middle))]:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "ls_down")
