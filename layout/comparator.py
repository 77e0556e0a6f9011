import klayout.db as db

from drawing import (BAR, CONTACTED, RING_GAP, TAP, WELL_OVERLAP, WIDE, Gate, Group, Strip, diode, draw_cell,
                     extent_of, nm, ring, to_ring, units)

FINGER = 5  # pair fingers, um
STRIP_GAP = 600
DRAIN_OFFSET = 1200  # drain lines above and below the source line
SWAP = {"a": "b", "b": "a"}
PAD = 500  # lines as wide as the via2 and via3 pads
LANE = 4400  # beside the pair rows, for the verticals of each side
TRACK = 1000  # lane and channel pitch
THIN = 300  # met4 minimum, for o1


# INPUT PAIR ROW
def pair_row(kind, sides, source, body):
    """Four fingers a side in two strips. The left strip is drawn from one list of sides and the right strip is its
    image through the row's centre, with a and b exchanged. Heads and drain lines of a lie above, those of b below."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    order = ["a", "b", "b", "a"]
    heads = {"a": "top", "b": "bottom"}

    def items(order):
        gates = [Gate(FINGER, sides[side][0], heads[side]) for side in order]
        drains = [sides[side][1] for side in order]
        return [drains[0], gates[0], source, gates[1], drains[1], gates[2], source, gates[3], drains[3]]

    left_dummy = Strip(drawing, 0, 0, FINGER, [body, Gate(FINGER, body, "top"), body], kind)
    left = Strip(drawing, left_dummy.x1 + STRIP_GAP, 0, FINGER, items(order), kind)
    right = Strip(drawing, left.x1 + STRIP_GAP, 0, FINGER, items([SWAP[side] for side in reversed(order)]), kind)
    right_dummy = Strip(drawing, right.x1 + STRIP_GAP, 0, FINGER, [body, Gate(FINGER, body, "bottom"), body], kind)
    inner = extent_of([left_dummy, left, right, right_dummy]).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "n" if kind == "p" else "p")

    # Dummies on the body
    left_dummy.tie(drawing)
    right_dummy.tie(drawing)
    to_ring(drawing, left_dummy.straps[0], inner, "left")
    strap = right_dummy.straps[-1]
    drawing.rect("met1", strap.left, strap.bottom, inner.right + 100, strap.top)

    # Source and drain lines over both strips
    middle = nm(FINGER) // 2
    levels = {sides["a"][1]: middle + DRAIN_OFFSET, source: middle, sides["b"][1]: middle - DRAIN_OFFSET}
    for strip in (left, right):
        for (x0, x1, net), strap in zip(strip.regions, strip.straps):
            drawing.via(1, strap.center().x, levels[net])
    for y in levels.values():
        drawing.wire("met2", [(outer.left, y), (outer.right, y)])
    if source == body:
        for x in (inner.left - TAP // 2, inner.right + TAP // 2):
            drawing.via(1, x, middle)

    # Gate buses
    found = {"a": [], "b": []}
    for strip in (left, right):
        for (x0, x1, gate), head in zip(strip.gates, strip.heads):
            side = "a" if gate.net == sides["a"][0] else "b"
            drawing.via(1, head.center().x, head.center().y)
            found[side].append(head.center())
    top, bottom = found["a"][0].y, found["b"][0].y
    drawing.wire("met2", [(outer.left, top), (found["a"][-1].x, top)])
    drawing.wire("met2", [(found["b"][0].x, bottom), (outer.right, bottom)])
    # Left ends of the lines, whose right ends lie on outer.right
    terminals.update(outer=outer, a_gate=db.Point(outer.left, top), b_gate=db.Point(outer.left, bottom),
                     a_drain=db.Point(outer.left, levels[sides["a"][1]]), b_drain=db.Point(outer.left, levels[sides["b"][1]]),
                     source=db.Point(outer.left, middle))
    return group


# UNIT COLUMNS
def unit_column(kind, lower, mirror, nets, lines, raised=()):
    """Units of one size stacked from the bottom as lower, then lower reversed with each role exchanged for its
    mirror, between two dummies. Gate lines run over the whole column, and each other net joins its straps with one
    line, which the top level leaves sideways. The lines of the raised nets are on met4."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    supply = "vss" if kind == "n" else "vbat"
    roles = ["dummy", *lower, *[mirror[role] for role in reversed(lower)], "dummy"]
    nets = dict(nets, dummy=(supply, supply, supply))
    width, length, pitch = (2, 8, 3000) if kind == "n" else (4, 16, 5000)
    column = units(drawing, 0, 0, width, length, roles, nets, kind, pitch)
    inner = extent_of(column).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "p" if kind == "n" else "n")
    for dummy in (column[0], column[-1]):
        dummy.tie(drawing)

    # Supply, diodes and gates
    gate_x = {net: CONTACTED + nm(length) * (number + 1) // 4 for number, net in enumerate(lines)}
    straps = {}
    for unit, role in zip(column, roles):
        source, gate, drain = nets[role]
        head = unit.heads[0].center()
        if role != "dummy":
            drawing.via(1, gate_x[gate], head.y)
        if drain == gate:
            diode(drawing, unit.straps[1], unit.heads[0])
        for side, net in ((0, source), (1, drain)):
            strap = unit.straps[side]
            if net == supply:
                if side == 0:
                    to_ring(drawing, strap, inner, "left")
                else:
                    drawing.rect("met1", strap.left, strap.bottom, inner.right + 100, strap.top)
            elif net != gate or side == 0:
                drawing.via(1, strap.center().x, strap.center().y)
                straps.setdefault(net, []).append(strap.center())
    for net, x in gate_x.items():
        drawing.wire("met2", [(x, column[0].y0), (x, outer.top)])
        terminals[net] = db.Point(x, outer.top)

    # Strap lines
    for net, points in straps.items():
        low, high = points[0], points[-1]
        if net in raised:
            for point in points:
                drawing.stack(point.x, point.y, "met2", "met4")
            drawing.wire("met4", [(low.x, low.y), (high.x, high.y)], THIN)
        else:
            drawing.wire("met2", [(low.x, low.y), (high.x, high.y)])
        terminals[net], terminals[net + "_top"] = low, high
    terminals["outer"] = outer
    return group


def nmos_column():
    nets = {"a": ("vss", "dp1", "dp1"), "b": ("vss", "dp2", "dp2"), "c": ("vss", "cn", "cn"),
            "d": ("vss", "dp1", "o1"), "x": ("vss", "dp2", "cx"), "e": ("vss", "cn", "o1")}
    mirror = {"a": "b", "d": "x", "c": "e"}
    mirror.update({value: key for key, value in mirror.items()})
    return unit_column("n", ["a", "d", "a", "a", "d", "a", "c", "e", "e"], mirror, nets, ["dp1", "dp2", "cn"], ["o1"])


def pmos_column():
    # The upper unit of each series copy is turned round, so that the node it shares with the lower one is on the right.
    nets = {"ou1": ("vbat", "dn1", "ou"), "pd1": ("vbat", "dn1", "dn1"), "ou2": ("o1", "dn1", "ou"), "cpd": ("vbat", "cx", "cx"),
            "ou3": ("o1", "cx", "vbat"), "cp2": ("cn", "dn2", "cp"), "pd2": ("vbat", "dn2", "dn2"), "cp1": ("vbat", "dn2", "cp")}
    mirror = {"ou1": "cp1", "pd1": "pd2", "ou2": "cp2", "cpd": "ou3"}
    mirror.update({value: key for key, value in mirror.items()})
    return unit_column("p", ["ou1", "pd1", "ou2", "cpd"], mirror, nets, ["cx", "dn1", "dn2"], ["o1"])


# TAILS, CLAMPS AND INVERTERS
def small_devices():
    """The NMOS tail, pair clamps and pull-downs in a p ring, with the PMOS tail, pull-up chain and power-down
    switches in an n well to its right. tn and tp reach both sides on met3, tp above the devices and tn below them,
    so that the two never cross."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals

    # NMOS side
    low = Strip(drawing, 0, 0, 2, ["vss", Gate(8, "vbn"), "tn1"], "n")
    high = Strip(drawing, 0, 3000, 2, ["tn", Gate(8, "vbn"), "tn1"], "n")
    clamps = Strip(drawing, 0, 6500, 0.42, ["tp", Gate(2, "pd", "bottom"), "vss", Gate(0.5, "pd", "bottom"), "o1"], "n")
    inverter = Strip(drawing, clamps.x1 + 600, 6500, 0.42, ["o2", Gate(2, "o1"), "vss", Gate(0.5, "o2", "bottom"), "out"], "n")
    inner = extent_of([low, high, clamps, inverter]).enlarged(RING_GAP, RING_GAP)
    nmos_outer = ring(drawing, inner, "p")
    to_ring(drawing, low.straps[0], inner, "left")
    for strap in (clamps.straps[1], inverter.straps[1]):
        to_ring(drawing, strap, inner, "top")
    drawing.rect("met1", low.straps[1].left, low.straps[1].bottom, high.straps[1].right, high.straps[1].top)
    diode(drawing, inverter.straps[0], inverter.heads[1])

    # PMOS side
    x = nmos_outer.right + 1500 + WELL_OVERLAP + TAP + RING_GAP
    tail_low = Strip(drawing, x, 0, 2, ["vbat", Gate(8, "vbp"), "tp1"], "p")
    tail_high = Strip(drawing, x, 3000, 2, ["tp", Gate(8, "vbp"), "tp1"], "p")
    source = Strip(drawing, x, 6000, 2, ["vbat", Gate(8, "vbp"), "o2p"], "p")
    driver = Strip(drawing, x, 9500, 1, ["vbat", Gate(0.5, "o2"), "out"], "p")
    # The switch strip ends flush with the pull-up unit, which links their o2p straps straight up.
    items = ["tn", Gate(2, "pd_b", "bottom"), "vbat", Gate(0.5, "pd_b", "bottom"), "o2", Gate(2, "o1"), "o2p"]
    switches = Strip(drawing, source.x1 - 4 * CONTACTED - nm(4.5), 9500, 0.42, items, "p")
    inner = extent_of([tail_low, tail_high, source, driver, switches]).enlarged(RING_GAP, RING_GAP)
    pmos_outer = ring(drawing, inner, "n")
    for strip in (tail_low, source, driver):
        to_ring(drawing, strip.straps[0], inner, "left")
    to_ring(drawing, switches.straps[1], inner, "top")
    drawing.rect("met1", tail_low.straps[1].left, tail_low.straps[1].bottom, tail_high.straps[1].right, tail_high.straps[1].top)
    drawing.rect("met1", source.straps[1].left, source.straps[1].bottom, switches.straps[3].right, switches.straps[3].top)

    # Tail gates and ports
    def down(name, x, y, outer):
        drawing.via(1, x, y)
        drawing.wire("met2", [(x, y), (x, outer.bottom)])
        terminals[name] = db.Point(x, outer.bottom)

    for first, last in ((low, high), (tail_low, source)):
        head, top = first.heads[0], last.heads[0]
        drawing.rect("met1", head.center().x - BAR // 2, head.bottom, head.center().x + BAR // 2, top.top)
    down("vbn", low.heads[0].center().x, low.heads[0].center().y, nmos_outer)
    down("pd", clamps.heads[0].center().x, clamps.heads[0].center().y, nmos_outer)
    down("vbp", tail_low.heads[0].center().x + 2000, tail_low.heads[0].center().y, pmos_outer)
    down("pd_b", switches.heads[0].center().x, switches.heads[0].center().y, pmos_outer)

    # o2 and out between the sides
    o2_level = switches.heads[2].top + 1500
    for x, y in ((inverter.heads[1].center().x, inverter.heads[1].center().y), (driver.heads[0].center().x, driver.heads[0].center().y),
                 (switches.centre(2), switches.straps[2].center().y)):
        drawing.via(1, x, y)
        drawing.wire("met2", [(x, y), (x, o2_level)])
    drawing.wire("met2", [(inverter.heads[1].center().x, o2_level), (switches.centre(2), o2_level)])
    start, end = inverter.straps[2].center(), driver.straps[1].center()
    drawing.via(1, start.x, start.y)
    drawing.via(1, end.x, end.y)
    drawing.wire("met2", [(start.x, nmos_outer.bottom), (start.x, end.y), (end.x, end.y)])
    terminals["out"] = db.Point(start.x, nmos_outer.bottom)

    # o1 taps, up to met4
    taps = {"o1_clamp": clamps.straps[2].center(), "o1_inverter": inverter.heads[0].center(), "o1_switch": switches.heads[2].center()}
    for name, tap in taps.items():
        drawing.stack(tap.x, tap.y, "met1", "met4")
        terminals[name] = tap

    # tp above the devices
    tp_level = o2_level + 1200
    tp_taps = [clamps.straps[0].center(), tail_high.straps[0].center()]
    for tap in tp_taps:
        drawing.stack(tap.x, tap.y, "met1", "met3")
        drawing.wire("met3", [(tap.x, tap.y), (tap.x, tp_level)], PAD)
    drawing.wire("met3", [(tp_taps[0].x, tp_level), (tp_taps[1].x, tp_level)], PAD)
    terminals["tp"] = db.Point(tp_taps[1].x, tp_level)

    # tn below them
    tn_taps = [high.straps[0].center(), switches.straps[0].center()]
    line, bottom = low.x0 - 700, nmos_outer.bottom + TAP + 400
    for tap in tn_taps:
        drawing.stack(tap.x, tap.y, "met1", "met3")
    first, second = tn_taps
    drawing.wire("met3", [(first.x, first.y), (line, first.y), (line, bottom), (second.x, bottom), (second.x, second.y)], PAD)
    terminals["tn"] = db.Point(line, bottom)
    terminals["nmos_outer"], terminals["pmos_outer"] = nmos_outer, pmos_outer
    return group


# TOP LEVEL
def build(drawing):
    nmos_pair = pair_row("n", {"a": ("inp", "dn1"), "b": ("inm", "dn2")}, "tn", "vss")
    pmos_pair = pair_row("p", {"a": ("inp", "dp1"), "b": ("inm", "dp2")}, "tp", "tp")
    nmos_units, pmos_units, small = nmos_column(), pmos_column(), small_devices()

    # Placement
    row = pmos_pair.terminals["outer"].enlarged(WELL_OVERLAP, WELL_OVERLAP)
    width = row.width() + 2 * LANE
    outer = nmos_units.terminals["outer"]
    nmos = nmos_units.place(drawing, -outer.left, -outer.bottom)
    top = nmos["outer"].top
    well = pmos_units.terminals["outer"].enlarged(WELL_OVERLAP, WELL_OVERLAP)
    pmos = pmos_units.place(drawing, width - well.right, top - well.top)
    well = small.terminals["pmos_outer"].enlarged(WELL_OVERLAP, WELL_OVERLAP)
    left = small.terminals["nmos_outer"].left
    middle = (nmos["outer"].right + pmos["outer"].left - WELL_OVERLAP) // 2
    # The small devices sit up in the middle, so that the o1 link passes straight over their taps. The inverter's
    # tap is level with the foot of the PMOS o1 line.
    devices = small.place(drawing, middle - (left + well.right) // 2, pmos["o1"].y - small.terminals["o1_inverter"].y)
    levels = [top + TRACK * (number + 1) for number in range(2)]
    outer = nmos_pair.terminals["outer"]
    lower = nmos_pair.place(drawing, LANE + WELL_OVERLAP - outer.left, levels[-1] + TRACK - outer.bottom)
    outer = pmos_pair.terminals["outer"]
    upper = pmos_pair.place(drawing, LANE + WELL_OVERLAP - outer.left, lower["outer"].top + 1500 + WELL_OVERLAP - outer.bottom)
    left_lane = [LANE - 700 - TRACK * number for number in range(4)]
    right_lane = [width - x for x in left_lane]

    # inp and inm, each on its own side
    def trunk(x, low, high):
        drawing.via(2, x, low)
        drawing.via(2, x, high)
        drawing.wire("met3", [(x, low), (x, high)], WIDE)

    start, end = lower["a_gate"], upper["a_gate"]
    drawing.wire("met2", [(start.x, start.y), (left_lane[0], start.y)])
    drawing.wire("met2", [(end.x, end.y), (0, end.y)])
    trunk(left_lane[0], start.y, end.y)
    start, end = upper["b_gate"], lower["b_gate"]
    drawing.wire("met2", [(upper["outer"].right, start.y), (right_lane[0], start.y)])
    drawing.wire("met2", [(lower["outer"].right, end.y), (width, end.y)])
    trunk(right_lane[0], start.y, end.y)

    # Lanes down to the channel
    def lane(x, start, level):
        drawing.wire("met2", [(start.x, start.y), (x, start.y)])
        drawing.via(2, x, start.y)
        drawing.via(2, x, level)
        drawing.wire("met3", [(x, start.y), (x, level)], WIDE)

    def right(name, group):
        return db.Point(group["outer"].right, group[name].y)

    lane(left_lane[2], upper["a_drain"], levels[0])
    lane(left_lane[1], upper["b_drain"], levels[1])
    lane(right_lane[2], right("a_drain", lower), levels[1])
    lane(right_lane[1], right("b_drain", lower), levels[0])

    # Channel tracks
    def track(level, start, end):
        drawing.wire("met2", [(start.x, start.y), (start.x, level), (end.x, level), (end.x, end.y)])

    track(levels[0], db.Point(left_lane[2], levels[0]), nmos["dp1"])
    track(levels[1], db.Point(left_lane[1], levels[1]), nmos["dp2"])
    track(levels[1], pmos["dn1"], db.Point(right_lane[2], levels[1]))
    track(levels[0], pmos["dn2"], db.Point(right_lane[1], levels[0]))

    # cn and cx across the middle. Each leaves its column where the column's outer strap line has a gap.
    level = pmos["cn"].y
    assert nmos["o1_top"].y + TRACK < level < nmos["cx"].y - TRACK
    drawing.wire("met2", [(nmos["cn"].x, level), (pmos["cn"].x, level)])
    level = (nmos["cx"].y + nmos["cx_top"].y) // 2
    assert level > pmos["cn"].y + TRACK
    drawing.wire("met2", [(nmos["cx"].x, level), (pmos["cx"].x, level)])

    # Tails down the outer edges of the unit columns
    for name, start, x in (("tn", lower["source"], left_lane[3]), ("tp", right("source", upper), right_lane[3])):
        end = devices[name]
        drawing.wire("met2", [(start.x, start.y), (x, start.y)])
        drawing.via(2, x, start.y)
        drawing.wire("met3", [(x, start.y), (x, end.y), (end.x, end.y)], PAD)

    # o1 on met4
    # o1 is the high-impedance output of the first stage, where every femtofarad adds to the delay, so its link is
    # the shortest one between the two column lines.
    level = devices["o1_inverter"].y
    assert nmos["o1"].y < level < nmos["o1_top"].y and level == pmos["o1"].y
    drawing.wire("met4", [(nmos["o1"].x, level), (pmos["o1"].x, level)], THIN)
    for name in ("o1_clamp", "o1_switch"):
        tap = devices[name]
        drawing.wire("met4", [(tap.x, level), (tap.x, tap.y)], PAD)

    # Ports down to the lower edge
    edge = nmos["outer"].bottom + BAR // 2
    for name in ("out", "vbp", "vbn", "pd", "pd_b"):
        start = devices[name]
        drawing.wire("met2", [(start.x, start.y), (start.x, edge)])
        devices[name] = db.Point(start.x, edge)

    # Supply rings
    column, pair, side = nmos["outer"], lower["outer"], devices["nmos_outer"]
    drawing.rect("met1", column.right - 2000, column.top - TAP, column.right - 1500, pair.bottom + TAP)
    drawing.rect("met1", column.right - TAP, side.top - 1500, side.left + TAP, side.top - 1000)
    column, side = pmos["outer"], devices["pmos_outer"]
    drawing.rect("met1", side.right - TAP, side.top - 1500, column.left + TAP, side.top - 1000)

    # PORTS
    vbat = pmos["outer"]
    for layer, name, place in [("met1", "vbat", db.Point(vbat.center().x, vbat.top - TAP // 2)),
                               ("met1", "vss", db.Point(TAP // 2, nmos["outer"].center().y)),
                               ("met2", "inp", db.Point(0, upper["a_gate"].y)), ("met2", "inm", db.Point(width, lower["b_gate"].y)),
                               ("met2", "out", devices["out"]), ("met2", "vbp", devices["vbp"]), ("met2", "vbn", devices["vbn"]),
                               ("met2", "pd", devices["pd"]), ("met2", "pd_b", devices["pd_b"])]:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "comparator")
