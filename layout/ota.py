import klayout.db as db

from drawing import (BAR, CONTACTED, RING_GAP, TAP, WELL_OVERLAP, WIDE, Gate, Group, Strip, diode, draw_cell,
                     extent_of, mim, nm, ring, to_ring, units, xhigh_resistor)


# SUPPLY ROW
def supply_row():
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    bias = Strip(drawing, 0, 0, 2, ["tail", Gate(8, "vbp"), "vbat", Gate(8, "vbp"), None, Gate(8, "vbp"), "drive"], "p")
    items = ["vbat"]
    for number in range(5):
        items += [Gate(1, "vbp"), "vbat" if number % 2 else "head"]
    switches = Strip(drawing, bias.x1 + 1500, 0, 6, items, "p")
    nets = {"dummy": ("vbat", "vbat", "vbat"), "up": ("head", "pgate", "out"), "diode": ("vbat", "pgate", "pgate")}
    mirror, x = [], switches.x1 + 1500
    for role in ["dummy", "up", "up", "diode", "up", "up", "up", "dummy"]:
        source, gate, drain = nets[role]
        mirror.append(Strip(drawing, x, 0, 2, [source, Gate(4, gate), drain], "p"))
        x = mirror[-1].x1 + 600
    inner = extent_of([bias, switches, *mirror]).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "n")

    # Sources on vbat
    for strap in [bias.straps[1], *switches.straps[0::2], mirror[3].straps[0]]:
        to_ring(drawing, strap, inner, "bottom")
    for dummy in (mirror[0], mirror[-1]):
        dummy.tie(drawing)
        for strap in dummy.straps:
            to_ring(drawing, strap, inner, "bottom")

    # Mirror gates and diode
    first, last = mirror[1].heads[0], mirror[6].heads[0]
    drawing.rect("met1", first.left, first.bottom, last.right, first.top)
    drain = mirror[3].straps[1]
    drawing.rect("met1", drain.left, drain.top - 100, drain.right, first.top)

    # Heads and outputs
    for strap in switches.straps[1::2]:
        drawing.via(1, strap.center().x, 500)
    for unit in mirror[1:7]:
        if unit is not mirror[3]:
            drawing.via(1, unit.centre(0), 500)
            drawing.via(1, unit.centre(1), 1500)
    drawing.wire("met2", [(switches.centre(1), 500), (mirror[6].centre(0), 500)])
    drawing.wire("met2", [(mirror[1].centre(1), 1500), (outer.right, 1500)])
    terminals["out"] = db.Point(outer.right, 1500)
    level = first.center().y
    drawing.via(1, last.center().x, level)
    drawing.wire("met2", [(last.center().x, level), (outer.right, level)])
    terminals["pgate"] = db.Point(outer.right, level)

    # Bias line
    bias_bar = sum(bias.heads[1:], bias.heads[0]).center()
    switch_bar = sum(switches.heads[1:], switches.heads[0]).center()
    drawing.via(1, bias_bar.x, bias_bar.y)
    drawing.via(1, switch_bar.x, switch_bar.y)
    drawing.wire("met2", [(bias_bar.x, bias_bar.y), (bias_bar.x, switch_bar.y), (switch_bar.x, switch_bar.y), (switch_bar.x, outer.top)])
    terminals["vbp"] = db.Point(switch_bar.x, outer.top)

    # Tail and drive currents
    for name, index in (("tail", 0), ("drive", -1)):
        drawing.via(1, bias.centre(index), 400)
        drawing.wire("met2", [(bias.centre(index), 400), (bias.centre(index), outer.bottom)])
        terminals[name] = db.Point(bias.centre(index), outer.bottom)
    terminals["vbat"] = db.Point(outer.center().x, outer.top - TAP // 2)
    return group


# INPUT PAIR
def input_pair():
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    dummy_items = ["tail", Gate(10, "tail"), "tail"]
    dummy_width = 2 * CONTACTED + nm(10)
    left = Strip(drawing, -600 - dummy_width, 0, 20, dummy_items, "p")
    main = Strip(drawing, 0, 0, 20, ["mirror", Gate(10, "inm", "bottom"), "tail", Gate(10, "inp"), "vi", Gate(10, "inp"), "tail",
                                     Gate(10, "inm", "bottom"), "mirror"], "p")
    right = Strip(drawing, main.x1 + 600, 0, 20, dummy_items, "p")
    inner = extent_of([left, main, right]).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "n")
    ring_left, ring_right = inner.left - TAP // 2, inner.right + TAP // 2

    # Dummies on the well
    for dummy in (left, right):
        dummy.tie(drawing)
    to_ring(drawing, left.straps[0], inner, "left")
    drawing.rect("met1", right.straps[-1].left, right.straps[-1].bottom, inner.right + 100, right.straps[-1].top)

    # Gates
    inm, inp = main.heads[0], main.heads[1]
    drawing.rect("met1", inm.left, inm.bottom, main.heads[3].right, inm.top)
    for name, head in (("inm", inm.center()), ("inp", inp.center())):
        drawing.via(1, head.x, head.y)
        drawing.wire("met2", [(head.x, head.y), (outer.left, head.y)])
        terminals[name] = db.Point(outer.left, head.y)

    # Sources and drains
    for index in (1, 3):
        drawing.via(1, main.centre(index), 16000)
    drawing.via(1, ring_left, 16000)
    drawing.via(1, ring_right, 16000)
    drawing.wire("met2", [(ring_left, 16000), (ring_right, 16000)])
    drawing.via(1, main.centre(2), 10000)
    drawing.wire("met2", [(main.centre(2), 10000), (outer.right, 10000)])
    terminals["vi"] = db.Point(outer.right, 10000)
    for index in (0, 4):
        drawing.via(1, main.centre(index), 4000)
    drawing.wire("met2", [(main.centre(0), 4000), (main.centre(4), 4000)])
    exit_x = main.gates[3][0] + 1000
    drawing.wire("met2", [(exit_x, 4000), (exit_x, outer.bottom)])
    terminals["mirror"] = db.Point(exit_x, outer.bottom)

    # Well ties
    for name, x, y in (("tail_top", main.centre(1), outer.top - TAP // 2), ("tail_bottom", exit_x + 2200, outer.bottom + TAP // 2)):
        drawing.via(1, x, y)
        terminals[name] = db.Point(x, y)
    return group


# FIRST-STAGE LOAD
def load():
    """Each row holds two devices of one stack in series; the diode rows lie outside the load rows."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    dummy = ["vss", Gate(20, "vss"), "vss", Gate(20, "vss"), "vss"]
    rows_items = [
        dummy,
        ["vss", Gate(20, "mirror"), None, Gate(20, "mirror"), "diode2"],  # xdiode4, xdiode3
        ["vss", Gate(20, "mirror"), None, Gate(20, "mirror"), "load2"],  # xload4, xload3
        ["load2", Gate(20, "mirror"), None, Gate(20, "mirror"), "vi"],  # xload2, xload1
        ["diode2", Gate(20, "mirror"), None, Gate(20, "mirror"), "mirror"],  # xdiode2, xdiode1
        dummy,
    ]
    # The dummy rows are 2 um wide, so that the middle of the array lies within 15 um of the ring (latch-up).
    rows, y = [], 0
    for width, items in zip([2, 4, 4, 4, 4, 2], rows_items):
        rows.append(Strip(drawing, 0, y, width, items, "n"))
        y = rows[-1].y1 + 1000
    bottom, row4, row3, row2, row1, top = rows
    inner = extent_of(rows).enlarged(RING_GAP, RING_GAP)
    inner = db.Box(inner.left - 1000, inner.bottom, inner.right, inner.top)
    outer = ring(drawing, inner, "p")

    # Dummy rows and sources
    for row in (bottom, top):
        row.tie(drawing)
    for row in (bottom, row4, row3, top):
        to_ring(drawing, row.straps[0], inner, "left")

    # Gates and the diode
    for index in (0, 1):
        low, high = row4.heads[index], row1.heads[index]
        drawing.rect("met1", low.center().x - BAR // 2, low.bottom, low.center().x + BAR // 2, high.top)
    diode(drawing, row1.straps[2], row1.heads[1])

    # Series links
    gap = (row3.y1 + row2.y0) // 2
    drawing.via(1, row2.centre(0), row2.y0 + 500)
    drawing.via(1, row3.centre(2), row3.y1 - 500)
    drawing.wire("met2", [(row2.centre(0), row2.y0 + 500), (row2.centre(0), gap), (row3.centre(2), gap), (row3.centre(2), row3.y1 - 500)])
    side = row1.centre(0) - 1000
    gap = (row4.y1 + row3.y0) // 2
    drawing.via(1, row1.centre(0), row1.y0 + 2000)
    drawing.via(1, row4.centre(2), row4.y1 - 500)
    drawing.wire("met2", [(row1.centre(0), row1.y0 + 2000), (side, row1.y0 + 2000), (side, gap), (row4.centre(2), gap),
                          (row4.centre(2), row4.y1 - 500)])

    # Outputs
    drawing.via(1, row2.centre(2), row2.y0 + 3000)
    drawing.wire("met2", [(row2.centre(2), row2.y0 + 3000), (outer.right, row2.y0 + 3000)])
    terminals["vi"] = db.Point(outer.right, row2.y0 + 3000)
    level = row1.heads[1].center().y
    drawing.via(1, row1.centre(2), level)
    drawing.wire("met2", [(row1.centre(2), level), (row1.centre(2), outer.top)])
    terminals["mirror"] = db.Point(row1.centre(2), outer.top)
    terminals["vss"] = db.Point(outer.left + TAP // 2, outer.center().y)
    terminals["outer"] = outer
    return group


# CLASS AB DRIVER
def driver():
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    # The catch's own n-well on vi sits inside this ring, so that its gate joins the foot switch's on one vbn bus.
    catch = Strip(drawing, 0, 0, 5, ["vss", Gate(1, "vbn", "bottom"), "vi", Gate(1, "vbn", "bottom"), "vss"], "p")
    well_inner = catch.box.enlarged(RING_GAP, RING_GAP)
    well = ring(drawing, well_inner, "n").enlarged(WELL_OVERLAP, WELL_OVERLAP)
    nets = {"dummy": ("vss", "vss", "vss"), "down": ("foot", "vi", "out"), "sense": ("foot", "vi", "drive")}
    roles = ["dummy", "down", "down", "down", "sense", "down", "down", "down", "dummy"]
    sink = units(drawing, well.right + 1500, 0, 0.42, 12, roles, nets, "n", 1420)
    nets = {"dummy": ("vss", "vss", "vss"), "copy": ("foot", "drive", "pgate"), "split": ("foot", "drive", "drive")}
    split = units(drawing, sink[0].x1 + 3000, 0, 1, 4, ["dummy", "copy", "split", "copy", "dummy"], nets, "n", 2000)
    foot = Strip(drawing, split[0].x1 + 2500, 0, 5, ["vss", Gate(2, "vbn", "bottom"), "foot", Gate(2, "vbn", "bottom"), "vss"], "n")
    foot_bus, gate_bus = -1200, -2000
    devices = extent_of(sink + split + [foot]) + well.enlarged(900, 900)
    inner = db.Box(devices.left, gate_bus - BAR // 2, devices.right, devices.top).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "p")

    # Dummies
    for dummy in (sink[0], sink[-1], split[0], split[-1]):
        dummy.tie(drawing)
    to_ring(drawing, sink[0].straps[1], inner, "bottom")
    to_ring(drawing, sink[-1].straps[1], inner, "top")
    to_ring(drawing, split[0].straps[0], inner, "bottom")
    to_ring(drawing, split[-1].straps[0], inner, "top")

    # Gates, sources and the foot bus
    for stack in (sink, split):
        low, high = stack[1].heads[0], stack[-2].heads[0]
        drawing.rect("met1", low.center().x - BAR // 2, low.bottom, low.center().x + BAR // 2, high.top)
        low, high = stack[1].straps[0], stack[-2].straps[0]
        drawing.rect("met1", low.left, low.bottom, low.right, high.top)
        drawing.via(1, low.center().x, low.center().y)
        drawing.wire("met2", [(low.center().x, low.center().y), (low.center().x, foot_bus)])
    drawing.via(1, foot.centre(1), foot.y0 + 400)
    drawing.wire("met2", [(foot.centre(1), foot.y0 + 400), (foot.centre(1), foot_bus), (sink[1].centre(0), foot_bus)])
    for strap in (foot.straps[0], foot.straps[2]):
        to_ring(drawing, strap, inner, "top")
    diode(drawing, split[2].straps[1], split[2].heads[0])

    # Catch
    gate_line = sink[1].heads[0].center().x
    drawing.via(1, catch.centre(1), 2500)
    drawing.via(1, well_inner.right + TAP // 2, 2500)
    drawing.via(1, gate_line, 2500)
    drawing.wire("met2", [(catch.centre(1), 2500), (gate_line, 2500)])
    for index in (0, 2):
        drawing.via(1, catch.centre(index), 4500)
    drawing.via(1, catch.centre(0), inner.top + TAP // 2)
    drawing.wire("met2", [(catch.centre(2), 4500), (catch.centre(0), 4500), (catch.centre(0), inner.top + TAP // 2)])

    # vbn bus
    for head in (catch.heads[1].center(), foot.heads[1].center()):
        drawing.via(1, head.x, head.y)
        drawing.wire("met2", [(head.x, head.y), (head.x, gate_bus)])
    drawing.wire("met2", [(catch.heads[1].center().x, gate_bus), (outer.right, gate_bus)])
    terminals["vbn"] = db.Point(outer.right, gate_bus)

    # Sense drain to the split gates
    strap = sink[4].straps[1].center()
    drawing.rect("met1", sink[4].straps[1].left, sink[4].straps[1].bottom, sink[4].straps[1].right + 1000, sink[4].straps[1].top)
    drawing.via(1, strap.x + 1000, strap.y)
    drawing.via(1, split[1].heads[0].center().x, strap.y)
    drawing.wire("met2", [(strap.x + 1000, strap.y), (split[1].heads[0].center().x, strap.y)])

    # Outputs up to the top
    def up(name, x, y):
        drawing.via(1, x, y)
        drawing.wire("met2", [(x, y), (x, outer.top)])
        terminals[name] = db.Point(x, outer.top)

    for unit in sink[2:-1]:
        if unit is not sink[4]:
            drawing.via(1, unit.centre(1), unit.straps[1].center().y)
    drawing.via(1, split[3].centre(1), split[3].straps[1].center().y)
    up("out", sink[1].centre(1), sink[1].straps[1].center().y)
    up("vi", gate_line, sink[-2].heads[0].center().y)
    up("pgate", split[1].centre(1), split[1].straps[1].center().y)
    up("drive", split[-2].heads[0].center().x, split[-2].heads[0].center().y)
    terminals["outer"] = outer
    return group


# POWER-DOWN CLAMPS
def clamps(drains):
    """Stacked from the bottom in the order of drains; each drain leaves at the top, the lowest furthest right."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    strips = units(drawing, 0, 0, 0.42, 2, drains, {net: ("vss", "pd", net) for net in drains}, "n", 1420)
    reach = [1000 + 700 * (len(strips) - 1 - number) for number in range(len(strips))]
    devices = extent_of(strips)
    inner = db.Box(devices.left, devices.bottom, strips[0].centre(1) + reach[0] + BAR // 2, devices.top).enlarged(RING_GAP, RING_GAP)
    outer = ring(drawing, inner, "p")
    for strip in strips:
        to_ring(drawing, strip.straps[0], inner, "left")
    low, high = strips[0].heads[0].center(), strips[-1].heads[0]
    drawing.rect("met1", low.x - BAR // 2, strips[0].heads[0].bottom, low.x + BAR // 2, high.top)
    drawing.via(1, low.x, low.y)
    drawing.wire("met2", [(low.x, low.y), (low.x, outer.bottom)])
    terminals["pd"] = db.Point(low.x, outer.bottom)
    for strip, length in zip(strips, reach):
        x, y = strip.centre(1), strip.straps[1].center().y
        drawing.via(1, x, y)
        drawing.wire("met2", [(x, y), (x + length, y), (x + length, outer.top)])
        terminals[strip.regions[1][2]] = db.Point(x + length, outer.top)
    terminals["outer"] = outer
    return group


# TOP LEVEL
def build(drawing):
    resistor = xhigh_resistor(80).place(drawing, 2355, 1000)
    first_load = load().place(drawing, 2010, 5660)
    second = driver().place(drawing, 49750, 7670)
    clamp = clamps(["vi", "tail", "mirror"]).place(drawing, 47510, 27400)
    pair = input_pair().place(drawing, 12840, 37235)
    supply = supply_row().place(drawing, 1340, 63250)
    miller = mim(17).place(drawing, 69500, 38000)

    # vi
    trunk, track = 66000, first_load["vi"].y
    drawing.wire("met2", [(first_load["vi"].x, track), (trunk, track)])
    drawing.wire("met2", [(second["vi"].x, second["vi"].y), (second["vi"].x, track)])
    drawing.wire("met2", [(clamp["vi"].x, clamp["vi"].y), (clamp["vi"].x, 33000), (trunk, 33000)])
    for y in (track, 33000, pair["vi"].y):
        drawing.via(2, trunk, y)
    drawing.wire("met3", [(trunk, track), (trunk, pair["vi"].y)], WIDE)
    drawing.via(2, 45300, track)
    end = resistor["left"]
    drawing.wire("met3", [(45300, track), (45300, 3000), (end.x, 3000), (end.x, end.y)], WIDE)
    drawing.stack(end.x, end.y, "met1", "met3")

    # mirror and tail
    drawing.wire("met2", [(first_load["mirror"].x, first_load["mirror"].y), (first_load["mirror"].x, 32900),
                          (clamp["mirror"].x, 32900), (clamp["mirror"].x, clamp["mirror"].y)])
    drawing.wire("met2", [(pair["mirror"].x, pair["mirror"].y), (pair["mirror"].x, 32900)])
    drawing.wire("met2", [(pair["tail_bottom"].x, pair["tail_bottom"].y), (pair["tail_bottom"].x, 33800),
                          (clamp["tail"].x, 33800), (clamp["tail"].x, clamp["tail"].y)])
    channel = 60400
    drawing.wire("met2", [(pair["tail_top"].x, pair["tail_top"].y), (pair["tail_top"].x, channel),
                          (supply["tail"].x, channel), (supply["tail"].x, supply["tail"].y)])

    # Right-side trunks
    # The trunks keep 1.5 um from the capm, as Magic asks 1.34 um of any met3 that is not the bottom plate.
    trunks = {"out": 88200, "drive": 89200, "pgate": 90200}
    tracks = {"out": 23300, "drive": 22500, "pgate": 21700}
    for name, x in trunks.items():
        start, end = second[name], supply[name].y if name != "drive" else channel
        drawing.wire("met2", [(start.x, start.y), (start.x, tracks[name]), (x, tracks[name])])
        drawing.via(2, x, tracks[name])
        drawing.via(2, x, end)
        drawing.wire("met3", [(x, tracks[name]), (x, end)], WIDE)
    for name in ("out", "pgate"):
        drawing.wire("met2", [(supply[name].x, supply[name].y), (trunks[name], supply[name].y)])
    drawing.wire("met2", [(trunks["drive"], channel), (supply["drive"].x, channel), (supply["drive"].x, supply["drive"].y)])
    plate = miller["bottom"]
    drawing.wire("met3", [(plate.right, plate.center().y), (trunks["out"], plate.center().y)], WIDE)

    # zero
    end = resistor["right"]
    drawing.stack(end.x, end.y, "met1", "met4")
    drawing.wire("met4", [(end.x, end.y), (end.x, miller["top"].center().y)], 400)

    # vss rings
    load_ring, clamp_ring, second_ring = first_load["outer"], clamp["outer"], second["outer"]
    drawing.rect("met1", load_ring.right - TAP, 28000, clamp_ring.left + TAP, 28500)
    drawing.rect("met1", load_ring.right - TAP, 12000, second_ring.left + TAP, 12500)

    # PORTS
    for layer, name, place in [("met1", "vbat", supply["vbat"]), ("met1", "vss", first_load["vss"]), ("met2", "inp", pair["inp"]),
                               ("met2", "inm", pair["inm"]), ("met3", "out", db.Point(trunks["out"], plate.center().y)),
                               ("met2", "vbp", supply["vbp"]), ("met2", "vbn", second["vbn"]), ("met2", "pd", clamp["pd"])]:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "ota")
