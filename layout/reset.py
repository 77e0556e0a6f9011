import klayout.db as db

from drawing import CONTACTED, RING_GAP, TAP, Gate, Strip, draw_cell, extent_of, nm, ring, xhigh_resistor

# The switches in one row, each resistor under the lines that it joins: a resistor's terminal centres lie l + 2 um
# apart, so the switches are spaced to put each line over its terminal, and no wire below the row turns except
# path3's run to the long resistor's far end.
RESISTOR_WIDTH = 0.69
LENGTHS = {"xp1": 2, "xpb3": 4, "xp3": 30}  # um, as in the schematic
END = 1000  # resistor terminal centre beyond the body's end
ISLAND_GAP = 9500  # out1 line to out2 line: xp1 and xpb3 side by side in the first resistor row
RESISTOR_DROP = 3000  # ring edge to the first resistor row
ROW_PITCH = 2700  # between resistor rows, room for path3's run
TRACK_MARGIN = 1500  # ring edge to the first gate track
TRACK_PITCH = 900
STEP = 200  # a gate track's via2 beside its gate line
TOP = 5000  # ring edge to the top edge, where the ports leave


def span(length):
    return nm(length) + 2 * END


def build(drawing):
    out1 = 0
    path1 = out1 + span(LENGTHS["xp1"])
    out2 = out1 + ISLAND_GAP
    bypass3 = out2 + span(LENGTHS["xpb3"])

    # SWITCHES
    # Each strip is placed by the drain line that drops to its resistor; tops aligned, every gate head up.
    def switch(drain_x, width, items, index):
        before = sum(item.length if isinstance(item, Gate) else CONTACTED for item in items[:index])
        return Strip(drawing, drain_x - before - CONTACTED // 2, -nm(width), width, items, "n")

    hold1 = switch(out1, 0.42, ["in1", Gate(0.5, "hold"), "out1"], 2)                     # xi1
    recharge1 = switch(path1, 2, ["rc1", Gate(0.5, "recharge"), "path1"], 2)               # xr1
    hold2 = switch(out2, 0.42, ["in2", Gate(0.5, "hold"), "out2"], 2)                      # xi2
    island2 = switch(bypass3, 2, ["bypass3", Gate(0.5, "boost"), "path3", Gate(0.5, "recharge"), "rc3"], 0)  # xb3, xr3
    strips = [hold1, recharge1, hold2, island2]
    inner = extent_of(strips).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "p")
    top = outer.top + TOP

    # RESISTORS
    first = outer.bottom - RESISTOR_DROP
    second = first - ROW_PITCH
    ends = {}
    for name, left_x, y in (("xp1", out1, first), ("xpb3", out2, first), ("xp3", out2, second)):
        ends[name] = xhigh_resistor(LENGTHS[name], RESISTOR_WIDTH).place(drawing, left_x + END, y)

    # Lines down to the resistors
    def down(strap, *terminals):
        start = strap.center()
        drawing.via(1, start.x, start.y)
        for end in terminals:
            drawing.via(1, end.x, end.y)
        lowest = min(terminals, key=lambda end: end.y)
        drawing.wire("met2", [(start.x, start.y), (lowest.x, lowest.y)])

    down(hold1.straps[1], ends["xp1"]["left"])
    down(recharge1.straps[1], ends["xp1"]["right"])
    down(hold2.straps[1], ends["xpb3"]["left"], ends["xp3"]["left"])
    down(island2.straps[0], ends["xpb3"]["right"])
    start, end = island2.straps[1].center(), ends["xp3"]["right"]
    run = (first + second) // 2
    drawing.via(1, start.x, start.y)
    drawing.via(1, end.x, end.y)
    drawing.wire("met2", [(start.x, start.y), (start.x, run), (end.x, run), (end.x, end.y)])

    # Lines up to the top edge: the island and recharge nodes, and boost
    ports = []
    for name, start in (("in1", hold1.straps[0]), ("rc1", recharge1.straps[0]), ("in2", hold2.straps[0]),
                        ("rc3", island2.straps[2]), ("boost", island2.heads[0])):
        point = start.center()
        drawing.via(1, point.x, point.y)
        drawing.wire("met2", [(point.x, point.y), (point.x, top)])
        ports.append(("met2", name, db.Point(point.x, top)))

    # Gate tracks on met3, hold under recharge, out to the left edge. Each via2 steps aside from the line that
    # rises beside its gate, since its met2 pad is wider than a line.
    left = drawing.extent().left
    for number, (net, heads) in enumerate((("hold", [(hold1.heads[0], STEP), (hold2.heads[0], STEP)]),
                                           ("recharge", [(recharge1.heads[0], STEP), (island2.heads[1], -STEP)]))):
        y = outer.top + TRACK_MARGIN + number * TRACK_PITCH
        for head, step in heads:
            point = head.center()
            drawing.via(1, point.x, point.y)
            drawing.via(2, point.x + step, y)
            drawing.wire("met2", [(point.x, point.y), (point.x, y), (point.x + step, y)])
        drawing.wire("met3", [(left, y), (max(head.center().x + step for head, step in heads), y)])
        ports.append(("met3", net, db.Point(left, y)))

    # PORTS
    ports += [("met1", "vss", db.Point(outer.left + TAP // 2, outer.center().y)),
              ("met2", "out1", db.Point(out1, outer.bottom)), ("met2", "out2", db.Point(out2, outer.bottom))]
    for layer, name, place in ports:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "reset")
