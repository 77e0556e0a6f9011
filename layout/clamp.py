import klayout.db as db

from drawing import RING_GAP, TAP, WELL_OVERLAP, Gate, Group, Strip, diode, draw_cell, extent_of, ring, to_ring, xhigh_resistor

SEGMENTS = 8  # degeneration segments in series
SEGMENT_LENGTH = 170  # um, 1.25 MOhm each at tt
SEGMENT_PITCH = 1000  # bodies 0.65 um apart
GAP = 600  # between strips of the clamp row


# CLAMP ROW
def clamp_row():
    """Two clamp fingers each side of the replica, tops aligned so that every gate head lies on one bar."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    fingers = ["source", Gate(4, "gate"), "in2", Gate(4, "gate"), "source"]
    left = Strip(drawing, 0, 0, 8, fingers, "n")
    top = left.y1
    stack = ["gate"]
    for number in range(4):
        stack += [Gate(4, "gate"), None if number < 3 else "vss"]
    replica = Strip(drawing, left.x1 + GAP, top - 500, 0.5, stack, "n")
    right = Strip(drawing, replica.x1 + GAP, 0, 8, fingers, "n")
    switch = Strip(drawing, right.x1 + GAP, top - 420, 0.42, ["gate", Gate(2, "pd", "bottom"), "vss"], "n")
    inner = extent_of([left, replica, right, switch]).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "p")

    # Gate bar
    first, last = left.heads[0], right.heads[-1]
    drawing.rect("met1", first.left, first.bottom, last.right, first.top)
    diode(drawing, replica.straps[0], replica.heads[0])
    diode(drawing, switch.straps[0], last)

    # Sources on vss
    to_ring(drawing, replica.straps[-1], inner, "bottom")
    to_ring(drawing, switch.straps[-1], inner, "top")

    # Finger sources and drains
    source_y, drain_y = 1000, 7000
    for strip in (left, right):
        drawing.via(1, strip.centre(0), source_y)
        drawing.via(1, strip.centre(1), drain_y)
        drawing.via(1, strip.centre(2), source_y)
    drawing.wire("met2", [(left.centre(0), source_y), (right.centre(2), source_y)])
    drawing.wire("met2", [(left.centre(0), source_y), (left.centre(0), outer.bottom)])
    terminals["source"] = db.Point(left.centre(0), outer.bottom)
    drawing.wire("met2", [(outer.left, drain_y), (right.centre(1), drain_y)])
    terminals["in2"] = db.Point(outer.left, drain_y)

    # Power-down input
    head = switch.heads[0].center()
    drawing.via(1, head.x, head.y)
    drawing.wire("met2", [(head.x, head.y), (outer.right, head.y)])
    terminals["pd"] = db.Point(outer.right, head.y)

    terminals["gate"] = replica.heads[1].center()
    terminals["vss"] = db.Point(outer.left + TAP // 2, outer.center().y)
    terminals["outer"] = outer
    return group


# CURRENT SOURCE
def current_source():
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    stack = Strip(drawing, 0, 0, 2, ["vbat", Gate(8, "vbp"), None, Gate(8, "vbp"), "gate"], "p")
    inner = stack.box.enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "n")
    to_ring(drawing, stack.straps[0], inner, "bottom")

    bar = sum(stack.heads[1:], stack.heads[0]).center()
    drawing.via(1, bar.x, bar.y)
    drawing.wire("met2", [(bar.x, bar.y), (bar.x, outer.top)])
    terminals["vbp"] = db.Point(bar.x, outer.top)

    # vbn is not used inside, so its port is a bare stub beside vbp.
    spare = db.Point(bar.x + 2000, outer.top)
    drawing.wire("met2", [(spare.x, spare.y), (spare.x, spare.y - 1000)])
    terminals["vbn"] = spare

    drain = stack.straps[2].center()
    drawing.via(1, drain.x, drain.y)
    drawing.wire("met2", [(drain.x, drain.y), (drain.x, outer.bottom)])
    terminals["gate"] = db.Point(drain.x, outer.bottom)
    terminals["vbat"] = db.Point(outer.center().x, outer.top - TAP // 2)
    terminals["outer"] = outer
    return group


# DEGENERATION
def degeneration():
    """Segments stacked downwards from the first, joined at alternate ends."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    ends = [xhigh_resistor(SEGMENT_LENGTH).place(drawing, 0, -number * SEGMENT_PITCH) for number in range(SEGMENTS)]
    for number in range(SEGMENTS - 1):
        side = "right" if number % 2 == 0 else "left"
        upper, lower = ends[number][side], ends[number + 1][side]
        drawing.wire("met1", [(upper.x, upper.y), (lower.x, lower.y)])
    terminals["source"] = ends[0]["left"]
    terminals["out2"] = ends[-1]["right" if SEGMENTS % 2 else "left"]
    return group


# TOP LEVEL
def build(drawing):
    row_group = clamp_row()
    row = row_group.place(drawing, 0, 0)

    # The n-well keeps 1.5 um from the p-tap ring, as in the bias block.
    upper = current_source()
    well_bottom = upper.terminals["outer"].bottom - WELL_OVERLAP
    source_x = upper.terminals["gate"].x
    supply = upper.place(drawing, row["gate"].x - source_x, row["outer"].top + 1500 - well_bottom)

    # The chain starts under the first finger source, 3 um below the ring.
    chain_group = degeneration()
    start = chain_group.terminals["source"]
    chain = chain_group.place(drawing, row["source"].x - start.x, row["outer"].bottom - 3000 - start.y)

    # Gate line
    drawing.wire("met2", [(supply["gate"].x, supply["gate"].y), (row["gate"].x, row["gate"].y)])
    drawing.via(1, row["gate"].x, row["gate"].y)

    # Clamp source to the chain
    end = chain["source"]
    drawing.wire("met2", [(row["source"].x, row["source"].y), (end.x, end.y)])
    drawing.via(1, end.x, end.y)

    # out2
    end = chain["out2"]
    drawing.via(1, end.x, end.y)
    edge = drawing.extent()
    side = edge.right if SEGMENTS % 2 else edge.left
    drawing.wire("met2", [(end.x, end.y), (side, end.y)])
    out2 = db.Point(side, end.y)

    # PORTS
    for layer, name, place in [("met1", "vbat", supply["vbat"]), ("met1", "vss", row["vss"]), ("met2", "in2", row["in2"]),
                               ("met2", "out2", out2), ("met2", "vbp", supply["vbp"]), ("met2", "vbn", supply["vbn"]),
                               ("met2", "pd", row["pd"])]:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "clamp")
