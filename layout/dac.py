import klayout.db as db

from drawing import CONTACTED, RING_GAP, TAP, Gate, Group, Strip, draw_cell, extent_of, mim, ring, to_ring

# ARRAY GRID
UNIT = 22200
# Magic wants 1.34 um between a capm and any met3 that is not its own plate. The 0.2 um rim of the plate sets
# the column pitch, and the via2 tab below each unit sets the row pitch.
PITCH_X = 23740
PITCH_Y = 23950
COLUMNS, ROWS = 16, 10
BASE = 25000  # capm bottom of the lowest dummy row
CAPM_SPACE = 840  # between units whose plates are joined
FIRST = {"vrest1": 1, "vrest2": 6, "vth": 11}  # first column of each array; columns 0, 5, 10 and 15 are dummies

# Unit maps, top row first. In the threshold map Z is the always-on unit and 0 to 4 are the groups of t0 to t4.
# In the rest maps V is on vss, X on set and S the split unit.
THRESHOLD = ["4344", "4234", "3413", "4204", "4Z24", "3143", "4324", "4434"]
REST = ["XSXX", "XXVX", "VXXX", "XVXX", "XXVX", "XXXV", "XVXX", "XXXX"]
NETS = {
    "vth": {"Z": "vss", "0": "t0", "1": "t1", "2": "t2", "3": "t3", "4": "t4"},
    "vrest1": {"V": "vss", "X": "set1"},
    "vrest2": {"V": "vss", "X": "set2"},
}
LANES = {"vss": 2000, "t0": 5000, "t1": 8000, "t2": 11000, "t3": 14000, "t4": 17000, "set1": 11000, "set2": 11000}
# Held and switched parts of the split unit, 22.2 um wide, stacked in one site
SPLIT = {"vrest1": (16600, 5510), "vrest2": (11090, 11090)}

# Held plates leave through the bottom dummy row, in the gap right of these columns
EXIT_GAP = {"vrest1": 4, "vrest2": 9, "vth": 10}
EXIT = {net: column * PITCH_X + UNIT + (PITCH_X - UNIT) // 2 for net, column in EXIT_GAP.items()}

# CHANNEL AND DRIVER ROW
BALANCE = {"vrest2": (2400, 2650), "vth": (1500, 3250)}  # p+ pads on the tie PMOS, width and height
TRACKS = {"set1": 0, "set2": 1, "t4": 0, "t3": 1, "t2": 2, "t1": 3, "t0": 4}
N_Y, P_Y = 3450, 8645  # diffusion bottoms of the NMOS and PMOS rows
HOLD_LOW, HOLD_HIGH = P_Y + 7100, P_Y + 7900  # vrest2 and vth lines above the PMOS row
RESET_LINE = 1000
VSS_DROP = 4 * PITCH_X + 18740


def track(net):
    return BASE - 1700 - 1000 * TRACKS[net]


def site(column, row):
    return column * PITCH_X, BASE + row * PITCH_Y


# UNITS
def tab(drawing, x, y):
    """A via2 below the capm edge at y, 0.14 um clear of it, on a met3 tab of the plate."""
    drawing.rect("via2", x - 100, y - 340, x + 100, y - 140)
    drawing.rect("met3", x - 170, y - 410, x + 170, y)
    return y - 240


# ARRAYS
def arrays():
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    lanes = {}
    for name, first in FIRST.items():
        pattern = THRESHOLD if name == "vth" else REST
        tops = {}
        for column in range(4):
            vias = {}
            for row in range(8):
                symbol = pattern[7 - row][column]
                x, y = site(first + column, row + 1)
                if symbol == "S":
                    held, switched = SPLIT[name]
                    ceiling, floor = y + PITCH_Y - CAPM_SPACE - 100, y - (PITCH_Y - UNIT) + CAPM_SPACE + 100
                    upper = mim(UNIT / 1000, held / 1000).place(drawing, x, ceiling - held)
                    lower = mim(UNIT / 1000, switched / 1000).place(drawing, x, floor)
                    # The held part's plate joins the dummy row above (vss), the switched part's the set unit below.
                    drawing.rect("met3", x - 200, ceiling - 200, x + UNIT + 200, y + PITCH_Y)
                    drawing.rect("met3", x - 200, y - (PITCH_Y - UNIT), x + UNIT + 200, floor)
                    tops[column, row] = lower["top"]
                    tops[column, row, "upper"] = upper["top"]
                    continue
                unit = mim(UNIT / 1000).place(drawing, x, y)
                tops[column, row] = unit["top"]
                net = NETS[name][symbol]
                vias.setdefault(net, []).append(tab(drawing, x + LANES[net], y))

            # Lanes under the column
            x = site(first + column, 0)[0]
            for net, levels in vias.items():
                lane = x + LANES[net]
                if net == "vss":
                    bottom = tab(drawing, lane, BASE)
                else:
                    bottom = track(net)
                    drawing.via(2, lane, bottom)
                    lanes.setdefault(net, []).append(lane)
                drawing.wire("met2", [(lane, max(levels) + 200), (lane, bottom)], 370)

        # Top plates on met4, joined up each column and along the lowest row
        for column in range(4):
            stack = [tops[column, row] for row in range(8)]
            if (column, 7, "upper") in tops:
                stack.append(tops[column, 7, "upper"])
            for low, high in zip(stack, stack[1:]):
                middle = low.center().x
                drawing.rect("met4", middle - 250, low.top, middle + 250, high.bottom)
        for column in range(3):
            left, right = tops[column, 0], tops[column + 1, 0]
            middle = left.center().y
            drawing.rect("met4", left.right, middle - 250, right.left, middle + 250)
        terminals[name] = tops[3, 0] if name != "vth" else tops[0, 0]

    # Dummy ring
    dummies = {(column, row) for column in range(COLUMNS) for row in range(ROWS)
               if row in (0, ROWS - 1) or column % 5 == 0}
    for column, row in dummies:
        x, y = site(column, row)
        mim(UNIT / 1000).place(drawing, x, y)
    ties = {}
    for column, row in sorted(dummies):
        x, y = site(column, row)
        if (column + 1, row) in dummies and not (row == 0 and column in EXIT_GAP.values()):
            drawing.rect("met3", x + UNIT, y - 200, x + PITCH_X, y + UNIT + 200)
            gap = db.Point(x + UNIT + (PITCH_X - UNIT) // 2, y + UNIT // 2)
            for owner in ((column, row), (column + 1, row)):
                ties.setdefault(owner, gap)
        if (column, row + 1) in dummies:
            drawing.rect("met3", x - 200, y + UNIT, x + UNIT + 200, y + PITCH_Y)
            gap = db.Point(x + UNIT // 2, y + UNIT + (PITCH_Y - UNIT) // 2)
            for owner in ((column, row), (column, row + 1)):
                ties.setdefault(owner, gap)

    # Each dummy's top plate to its ring through a via3 in a filler
    for (column, row), gap in ties.items():
        x, y = site(column, row)
        drawing.rect("via3", gap.x - 100, gap.y - 100, gap.x + 100, gap.y + 100)
        top = db.Box(x + 195, y + 195, x + UNIT - 195, y + UNIT - 195)
        pad = db.Box(gap.x - 250, gap.y - 250, gap.x + 250, gap.y + 250)
        if top.left < gap.x < top.right:
            drawing.rect("met4", pad.left, min(pad.bottom, top.top), pad.right, max(pad.top, top.bottom))
        else:
            drawing.rect("met4", min(pad.left, top.right), pad.bottom, max(pad.right, top.left), pad.top)
    terminals["vss"] = db.Point(VSS_DROP, tab(drawing, VSS_DROP, BASE))
    group.lanes = lanes
    return group


# DRIVER ROW
def drivers():
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    pmos, nmos = [], []

    # vrest1 reset, a stack of two under its exit
    reset1 = Strip(drawing, EXIT["vrest1"] - CONTACTED // 2, P_Y, 0.42,
                   ["vrest1", Gate(4, "rst_b", "bottom"), None, Gate(4, "rst_b", "bottom"), "vbat"], "p")
    pmos.append(reset1)

    # Set drivers
    x = 5 * PITCH_X + 12000
    set_up = Strip(drawing, x, P_Y, 0.84, ["set1", Gate(0.5, "set_b", "bottom"), "vbat", Gate(0.5, "set_b", "bottom"), "set2"], "p")
    set_down = Strip(drawing, x, N_Y, 0.42, ["set1", Gate(0.5, "set_b"), "vss", Gate(0.5, "set_b"), "set2"], "n")
    pmos.append(set_up)
    nmos.append(set_down)
    pairs = [(set_up, set_down, "set_b", {"set1": 0, "set2": 2})]

    # Tie, vth reset and leakage balance between the vrest2 and vth exits
    # The balance is a p+ pad on the tie PMOS's own drain and source regions, where the plan had a PMOS with every
    # terminal on its plate. Magic gives such a device its net's whole p+ area once more as its source, and a
    # separate p+ region joined only by metal gets no area at all.
    x = EXIT["vrest2"]
    tie_n = Strip(drawing, x - 3000, N_Y, 0.42, ["vth", Gate(0.5, "tie", "bottom"), "vrest2"], "n")
    tie_p = Strip(drawing, x + 3000, P_Y, 0.42, ["vrest2", Gate(0.5, "tie_b", "bottom"), "vth"], "p")
    (width, height), (width_th, height_th) = BALANCE["vrest2"], BALANCE["vth"]
    pads = [drawing.rect("diff", tie_p.x0 - width, P_Y, tie_p.x0, P_Y + height),
            drawing.rect("diff", tie_p.x1, P_Y, tie_p.x1 + width_th, P_Y + height_th)]
    for pad in pads:
        drawing.box("pdiff", pad)
    reset = Strip(drawing, tie_p.x1 + width_th + 1000, P_Y, 0.42, ["vth", Gate(2, "rst_b", "bottom"), "vbat"], "p")
    pmos += [tie_p, reset]
    nmos.append(tie_n)

    # Threshold drivers
    for bit in range(5):
        x = 15 * PITCH_X + 2000 + 4000 * bit
        up = Strip(drawing, x, P_Y, 0.84, [f"t{bit}", Gate(0.5, f"t{bit}_b", "bottom"), "vbat"], "p")
        down = Strip(drawing, x, N_Y, 0.42, [f"t{bit}", Gate(0.5, f"t{bit}_b"), "vss"], "n")
        pmos.append(up)
        nmos.append(down)
        pairs.append((up, down, f"t{bit}_b", {f"t{bit}": 0}))

    # Rings, wide enough on the left for the vss drop from the dummy ring
    devices = extent_of(pmos) + pads[0] + pads[1]
    left, right = VSS_DROP - 1500, devices.right + RING_GAP
    inner_p = db.Box(left, devices.bottom - RING_GAP, right, HOLD_HIGH + 160 + RING_GAP)
    outer_p = ring(drawing, inner_p, "n")
    devices = extent_of(nmos)
    inner_n = db.Box(left, devices.bottom - RING_GAP, right, devices.top + RING_GAP)
    outer_n = ring(drawing, inner_n, "p")

    # Supplies
    for strap in (reset1.straps[2], set_up.straps[1], reset.straps[1]):
        to_ring(drawing, strap, inner_p, "top")
    to_ring(drawing, set_down.straps[1], inner_n, "bottom")
    for up, down, *_ in pairs[1:]:
        to_ring(drawing, up.straps[1], inner_p, "top")
        to_ring(drawing, down.straps[1], inner_n, "bottom")

    # Gates down to the inputs, drains up to the channel
    for up, down, gate, outputs in pairs:
        low, high = down.heads[0].center(), up.heads[0].center()
        drawing.via(1, low.x, low.y)
        drawing.via(1, high.x, high.y)
        drawing.wire("met2", [(high.x, high.y), (high.x, 0)])
        terminals[gate] = db.Point(high.x, 0)
        for net, index in outputs.items():
            x = down.centre(index)
            drawing.via(1, x, down.straps[index].center().y)
            drawing.via(1, x, up.straps[index].center().y)
            drawing.wire("met2", [(x, down.straps[index].center().y), (x, track(net))])
            drawing.via(2, x, track(net))
            terminals[net] = db.Point(x, track(net))

    # vrest1
    strap = reset1.straps[0]
    drawing.rect("met1", strap.left, strap.bottom, strap.right, HOLD_LOW)
    drawing.stack(EXIT["vrest1"], HOLD_LOW, "met1", "met4")
    head = reset1.heads[0].center()
    drawing.via(1, head.x, head.y)
    drawing.wire("met2", [(head.x, head.y), (head.x, RESET_LINE)])
    drawing.via(1, head.x, RESET_LINE)
    reset_start = head.x

    # vrest2 and vth
    for strap, level in ((tie_p.straps[0], HOLD_LOW), (tie_p.straps[1], HOLD_HIGH), (reset.straps[0], HOLD_HIGH)):
        drawing.rect("met1", strap.left, strap.bottom, strap.right, level + 160)
        drawing.via(1, strap.center().x, level)
    for index, level in ((0, HOLD_HIGH), (1, HOLD_LOW)):
        x, y = tie_n.centre(index), tie_n.straps[index].center().y
        drawing.via(1, x, y)
        drawing.wire("met2", [(x, y), (x, level)])
    drawing.wire("met2", [(tie_n.centre(1), HOLD_LOW), (tie_p.centre(0), HOLD_LOW)])
    drawing.wire("met2", [(tie_n.centre(0), HOLD_HIGH), (EXIT["vth"], HOLD_HIGH)])
    drawing.stack(EXIT["vrest2"], HOLD_LOW, "met2", "met4")
    drawing.stack(EXIT["vth"], HOLD_HIGH, "met2", "met4")

    # Tie and reset gates
    head = tie_n.heads[0].center()
    drawing.via(1, head.x, head.y)
    drawing.wire("met2", [(head.x, head.y), (head.x, 0)])
    terminals["tie"] = db.Point(head.x, 0)
    head = tie_p.heads[0].center()
    drawing.via(1, head.x, head.y)
    drawing.wire("met2", [(head.x, head.y), (head.x, 0)])
    terminals["tie_b"] = db.Point(head.x, 0)
    head = reset.heads[0].center()
    drawing.via(1, head.x, head.y)
    drawing.wire("met2", [(head.x, head.y), (head.x, RESET_LINE)])
    drawing.via(1, head.x, RESET_LINE)
    drawing.wire("met1", [(reset_start, RESET_LINE), (head.x, RESET_LINE)])
    terminals["rst_b"] = db.Point(reset_start, RESET_LINE)

    terminals["vbat"] = db.Point(outer_p.center().x, outer_p.top - TAP // 2)
    terminals["vss"] = db.Point(VSS_DROP, outer_n.top - TAP // 2)
    return group


# TOP LEVEL
def build(drawing):
    block = arrays()
    units = block.place(drawing, 0, 0)
    row = drivers().place(drawing, 0, 0)

    # Channel buses
    for net, lanes in block.lanes.items():
        xs = lanes + [row[net].x]
        drawing.wire("met3", [(min(xs), track(net)), (max(xs), track(net))], 500)

    # Held plates down to the driver row
    for net, low in (("vrest1", HOLD_LOW), ("vrest2", HOLD_LOW), ("vth", HOLD_HIGH)):
        top = units[net]
        level = top.bottom + 1000
        start = top.right if net != "vth" else top.left
        drawing.wire("met4", [(start, level), (EXIT[net], level), (EXIT[net], low)], 500)

    # vss from the dummy ring
    drop = units["vss"]
    drawing.wire("met2", [(drop.x, drop.y), (drop.x, row["vss"].y)], 370)
    drawing.via(1, drop.x, row["vss"].y)

    # PORTS
    ports = [("met1", "vbat", row["vbat"]), ("met1", "vss", row["vss"])]
    ports += [("met4", net, db.Point(EXIT[net], units[net].bottom + 1000)) for net in ("vrest1", "vrest2", "vth")]
    ports += [("met2", name, row[name]) for name in ("tie", "tie_b", "set_b", "t4_b", "t3_b", "t2_b", "t1_b", "t0_b")]
    ports.append(("met1", "rst_b", row["rst_b"]))
    for layer, name, place in ports:
        drawing.label(layer, name, place)


if __name__ == "__main__":
    draw_cell(build, "dac")
