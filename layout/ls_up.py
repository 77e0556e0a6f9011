import klayout.db as db

from drawing import CONTACTED, RING_GAP, TAP, WELL_OVERLAP, Gate, Group, Strip, draw_cell, extent_of, nm, ring, to_ring

# Five columns, each an NMOS under a PMOS with their drains on one line: the input inverter (its PMOS in a well on
# VDDL), the two latch halves, and the two output inverters (q_b to out, q to out_b).
COLUMN_GAP = 1500  # between strips of one row
WELL_GAP = 2500  # between the VDDL and VBAT wells
TRACKS = ["in", "in_b", "q_b", "q"]  # met3 lines between the rows, upwards; each latch column's NMOS gate line
# rises to a lower track than its PMOS gate line falls to, so the two never meet.
TRACK_PITCH = 900
TRACK_MARGIN = 1500  # ring edge or n-well edge to the nearest track

# name: (NMOS width, length, gate), (PMOS width, length, gate), drain
COLUMNS = {
    "input": ((0.42, 1, "in"), (1, 0.5, "in"), "in_b"),     # xin, xip
    "latch_a": ((1, 1, "in"), (0.42, 4, "q"), "q_b"),       # xna, xpa
    "latch_b": ((1, 1, "in_b"), (0.42, 4, "q_b"), "q"),     # xnb, xpb
    "out": ((0.42, 1, "q_b"), (1, 1, "q_b"), "out"),        # xon, xop
    "out_b": ((0.42, 1, "q"), (1, 1, "q"), "out_b"),        # xobn, xobp
}


def strip(drawing, drain_x, y, device, source, drain, kind, head):
    """A single device whose drain contact is centred on drain_x; y is the edge at its gate head."""
    width, length, gate = device
    x = drain_x - CONTACTED // 2 - nm(length) - CONTACTED
    bottom = y - nm(width) if head == "top" else y
    return Strip(drawing, x, bottom, width, [source, Gate(length, gate, head), drain], kind)


def place_columns():
    """Drain lines from left to right: each column as wide as its widest strip, the VBAT well apart from VDDL's."""
    lines, x = {}, 0
    for name, (lower, upper, _) in COLUMNS.items():
        span = max(2 * CONTACTED + nm(device[1]) for device in (lower, upper))
        x += span
        lines[name] = x - CONTACTED // 2
        x += COLUMN_GAP + (WELL_GAP + 2 * (RING_GAP + TAP + WELL_OVERLAP) if name == "input" else 0)
    return lines


# ROWS
def device_row(lines, names, side, supply):
    """One device of each named column in a tap ring: side 0 the NMOS, gate heads up, side 1 the PMOS, gate heads
    down, so that both face the tracks between the rows. Each source is tied to the ring's far edge."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    kind, head, tie, tap = (("n", "top", "bottom", "p"), ("p", "bottom", "top", "n"))[side]
    strips = {name: strip(drawing, lines[name], 0, COLUMNS[name][side], supply, COLUMNS[name][2], kind, head)
              for name in names}
    inner = extent_of(list(strips.values())).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, tap)
    for device in strips.values():
        to_ring(drawing, device.straps[0], inner, tie)
    for name, device in strips.items():
        terminals[name + "_gate"] = device.heads[0].center()
        terminals[name + "_drain"] = device.straps[1].center()
    terminals[supply] = db.Point(outer.left + TAP // 2, outer.center().y)
    terminals["outer"] = outer
    return group


# TOP LEVEL
def build(drawing):
    lines = place_columns()
    lower = device_row(lines, list(COLUMNS), 0, "vss").place(drawing, 0, 0)
    first_track = lower["outer"].top + TRACK_MARGIN
    tracks = {net: first_track + number * TRACK_PITCH for number, net in enumerate(TRACKS)}
    well_bottom = tracks[TRACKS[-1]] + TRACK_MARGIN
    upper = {}
    for names, supply in ((["input"], "vddl"), (["latch_a", "latch_b", "out", "out_b"], "vbat")):
        group = device_row(lines, names, 1, supply)
        dy = well_bottom - (group.terminals["outer"].bottom - WELL_OVERLAP)
        upper.update(group.place(drawing, 0, dy))
        upper[supply + "_outer"] = upper.pop("outer")
    top = max(upper["vddl_outer"].top, upper["vbat_outer"].top)
    left = lower["outer"].left

    reach = {net: [] for net in TRACKS}  # where each track is joined

    def join(x, net):
        drawing.via(2, x, tracks[net])
        reach[net].append(x)

    # Drain lines, each from the NMOS drain to the PMOS drain, joined to the drain's track
    for name, (_, _, net) in COLUMNS.items():
        low, high = lower[name + "_drain"], upper[name + "_drain"]
        for point in (low, high):
            drawing.via(1, point.x, point.y)
        drawing.wire("met2", [(low.x, low.y), (high.x, high.y)])
        if net in tracks:
            join(low.x, net)

    # Gate lines: one from head to head where both gates share a net, else each to its own track
    for name, (lower_device, upper_device, _) in COLUMNS.items():
        low, high = lower[name + "_gate"], upper[name + "_gate"]
        for point in (low, high):
            drawing.via(1, point.x, point.y)
        if lower_device[2] == upper_device[2]:
            drawing.wire("met2", [(low.x, low.y), (low.x, high.y), (high.x, high.y)])
            join(low.x, lower_device[2])
            continue
        for point, net in ((low, lower_device[2]), (high, upper_device[2])):
            drawing.wire("met2", [(point.x, point.y), (point.x, tracks[net])])
            join(point.x, net)

    # Tracks from the leftmost join to the rightmost; in runs on to the left edge.
    for net, y in tracks.items():
        start = left if net == "in" else min(reach[net])
        drawing.wire("met3", [(start, y), (max(reach[net]), y)])

    # Outputs leave at the top on their drain lines.
    for name in ("out", "out_b"):
        high = upper[name + "_drain"]
        drawing.wire("met2", [(high.x, high.y), (high.x, top)])

    # PORTS
    for layer, name, place in [("met1", "vddl", upper["vddl"]), ("met1", "vbat", upper["vbat"]),
                               ("met1", "vss", lower["vss"]), ("met3", "in", db.Point(left, tracks["in"])),
                               ("met2", "out", db.Point(upper["out_drain"].x, top)),
                               ("met2", "out_b", db.Point(upper["out_b_drain"].x, top))]:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "ls_up")
