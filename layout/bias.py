import klayout.db as db

from drawing import (BAR, RING_GAP, TAP, WELL_OVERLAP, Gate, Group, Strip, diode, draw_cell, extent_of, ring, to_ring,
                     units)

PITCH = 3000  # unit rows 1 um apart
VBN_LINE = 9300  # beside the drain column


# NMOS SIDE
def nmos_side():
    """Mirror units stacked over the switches and clamps. vbn, vbp and pd_b leave at the top for the PMOS side."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    nets = {"dummy": ("vss", "vss", "vss"), "vbn_diode": ("vss", "vbn", "vbn"), "reference": ("vss", "ref", "ref"),
            "copy": ("vss", "ref", "vbp"), "boost": ("boost_tail", "ref", "vbp")}
    roles = ["dummy", "vbn_diode", "reference", "copy"] + ["boost"] * 9 + ["dummy"]
    column = units(drawing, 0, 0, 2, 8, roles, nets, "n", PITCH)
    bottom, vbn_diode, reference, copy, *boosted, top = column
    boost_switch = Strip(drawing, 0, -3000, 2, ["boost_tail", Gate(0.5, "boost", "bottom"), "vss"], "n")
    series_switch = Strip(drawing, 2000, -3000, 2, ["iref", Gate(0.5, "pd_b", "bottom"), "ref"], "n")
    clamps = Strip(drawing, 4000, -1420, 0.42, ["ref", Gate(0.5, "pd"), "vss", Gate(0.5, "pd"), "vbn"], "n")
    inner = extent_of([*column, boost_switch, series_switch, clamps]).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "p")

    # Dummies and sources on vss
    for dummy in (bottom, top):
        dummy.tie(drawing)
    for unit in (bottom, vbn_diode, reference, copy, top):
        to_ring(drawing, unit.straps[0], inner, "left")
    to_ring(drawing, boost_switch.straps[1], inner, "bottom")
    to_ring(drawing, clamps.straps[1], inner, "bottom")

    # Gates, diodes and drains
    low, high = reference.heads[0], boosted[-1].heads[0]
    drawing.rect("met1", low.center().x - BAR // 2, low.bottom, low.center().x + BAR // 2, high.top)
    diode(drawing, reference.straps[1], reference.heads[0])
    diode(drawing, vbn_diode.straps[1], vbn_diode.heads[0])
    low, high = copy.straps[1], boosted[-1].straps[1]
    drawing.rect("met1", low.left, low.bottom, low.right, high.top)

    # Boost tail
    low, high = boosted[0].straps[0], boosted[-1].straps[0]
    drawing.rect("met1", low.left, low.bottom, low.right, high.top)
    start = boost_switch.straps[0].center()
    drawing.via(1, start.x, start.y)
    drawing.via(1, low.center().x, low.center().y)
    drawing.wire("met2", [(start.x, start.y), (low.center().x, low.center().y)])

    # Reference node
    link = clamps.straps[0]
    drawing.rect("met1", series_switch.straps[1].left, link.bottom, link.right, link.top)
    head = reference.heads[0].center()
    drawing.via(1, link.center().x, link.center().y)
    drawing.via(1, link.center().x, head.y)
    drawing.wire("met2", [(link.center().x, link.center().y), (link.center().x, head.y)])

    # vbn and vbp up to the PMOS side
    start = clamps.straps[2].center()
    drawing.via(1, start.x, start.y)
    drawing.wire("met2", [(start.x, start.y), (VBN_LINE, start.y), (VBN_LINE, outer.top)])
    drain = vbn_diode.straps[1].center()
    drawing.via(1, drain.x, drain.y)
    drawing.wire("met2", [(drain.x, drain.y), (VBN_LINE, drain.y)])
    terminals["vbn"] = db.Point(VBN_LINE, outer.top)
    drain = boosted[-1].straps[1].center()
    drawing.via(1, drain.x, drain.y)
    drawing.wire("met2", [(drain.x, drain.y), (drain.x, outer.top)])
    terminals["vbp"] = db.Point(drain.x, outer.top)

    # Control inputs down to the bottom
    def down(name, x, y):
        drawing.via(1, x, y)
        drawing.wire("met2", [(x, y), (x, outer.bottom)])
        terminals[name] = db.Point(x, outer.bottom)

    down("boost", boost_switch.heads[0].center().x, boost_switch.heads[0].center().y)
    down("iref", series_switch.centre(0), series_switch.straps[0].center().y)
    down("pd", clamps.heads[0].center().x, clamps.heads[0].center().y)
    gate = series_switch.heads[0].center()
    down("pd_b", gate.x, gate.y)
    drawing.wire("met2", [(gate.x, gate.y), (gate.x, outer.top)])
    terminals["pd_b_up"] = db.Point(gate.x, outer.top)

    # boost_b is not used inside, so its port is a bare pin.
    spare = db.Point(clamps.centre(2), outer.bottom)
    drawing.wire("met2", [(spare.x, spare.y), (spare.x, spare.y + 1000)])
    terminals["boost_b"] = spare
    terminals["vss"] = db.Point(outer.left + TAP // 2, outer.center().y)
    terminals["outer"] = outer
    return group


# PMOS SIDE
def pmos_side():
    """The vbp diode and its copy over the vbp clamp, whose drain lies on the vbp line from the NMOS side."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    clamp = Strip(drawing, 7500, 0, 0.42, ["vbat", Gate(0.5, "pd_b", "bottom"), "vbp"], "p")
    nets = {"dummy": ("vbat", "vbat", "vbat"), "diode": ("vbat", "vbp", "vbp"), "copy": ("vbat", "vbp", "vbn")}
    column = units(drawing, 0, 1420, 2, 8, ["dummy", "diode", "copy", "dummy"], nets, "p", PITCH)
    bottom, vbp_diode, copy, top = column
    inner = extent_of([clamp, *column]).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "n")

    # Dummies and sources on vbat
    for dummy in (bottom, top):
        dummy.tie(drawing)
    for strip in (clamp, *column):
        to_ring(drawing, strip.straps[0], inner, "left")

    # Gates and the diode
    low, high = vbp_diode.heads[0], copy.heads[0]
    drawing.rect("met1", low.center().x - BAR // 2, low.bottom, low.center().x + BAR // 2, high.top)
    diode(drawing, vbp_diode.straps[1], vbp_diode.heads[0])

    # vbp line
    line = clamp.centre(1)
    for y in (clamp.straps[1].center().y, vbp_diode.straps[1].center().y):
        drawing.via(1, line, y)
    drawing.wire("met2", [(line, outer.bottom), (line, vbp_diode.straps[1].center().y)])
    terminals["vbp_down"] = db.Point(line, outer.bottom)
    head = copy.heads[0].center()
    drawing.via(1, head.x, head.y)
    drawing.wire("met2", [(head.x, head.y), (head.x, outer.top)])
    terminals["vbp"] = db.Point(head.x, outer.top)

    # vbn line
    drain = copy.straps[1].center()
    drawing.via(1, drain.x, drain.y)
    drawing.wire("met2", [(drain.x, drain.y), (VBN_LINE, drain.y)])
    drawing.wire("met2", [(VBN_LINE, outer.bottom), (VBN_LINE, outer.top)])
    terminals["vbn_down"] = db.Point(VBN_LINE, outer.bottom)
    terminals["vbn"] = db.Point(VBN_LINE, outer.top)

    # Clamp gate
    gate = clamp.heads[0].center()
    drawing.via(1, gate.x, gate.y)
    terminals["pd_b_gate"] = gate
    terminals["vbat"] = db.Point(outer.center().x, outer.top - TAP // 2)
    terminals["outer"] = outer
    return group


# TOP LEVEL
def build(drawing):
    nmos = nmos_side().place(drawing, 0, 0)
    # The p-tap ring keeps 1.5 um from the n-well, as in the OTA.
    upper = pmos_side()
    well_bottom = upper.terminals["outer"].bottom - WELL_OVERLAP
    pmos = upper.place(drawing, 0, nmos["outer"].top + 1500 - well_bottom)

    # Lines between the sides
    for name in ("vbp", "vbn"):
        drawing.wire("met2", [(nmos[name].x, nmos[name].y), (pmos[name + "_down"].x, pmos[name + "_down"].y)])
    gate = pmos["pd_b_gate"]
    drawing.wire("met2", [(nmos["pd_b_up"].x, nmos["pd_b_up"].y), (nmos["pd_b_up"].x, gate.y), (gate.x, gate.y)])

    # PORTS
    for layer, name, place in [("met1", "vbat", pmos["vbat"]), ("met1", "vss", nmos["vss"]), ("met2", "iref", nmos["iref"]),
                               ("met2", "pd", nmos["pd"]), ("met2", "pd_b", nmos["pd_b"]), ("met2", "boost", nmos["boost"]),
                               ("met2", "boost_b", nmos["boost_b"]), ("met2", "vbp", pmos["vbp"]), ("met2", "vbn", pmos["vbn"])]:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "bias")
