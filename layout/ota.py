import sys
from pathlib import Path

import klayout.db as db

# device sizes in um, grouped as in cells/ota.spice (w and l are those of one finger)
SIZES = {
    "inverter": {"wn": 0.5, "wp": 1, "l": 0.15},
    "switch_in": {"wn": 2, "ln": 0.15, "wp": 2, "lp": 0.35},
    "switch_mid": {"wn": 1, "ln": 0.15},
    "filter": {"w": 0.35, "l": 250, "count": 8, "cap": 22.21, "caps": 2},
    "fast": {"w": 0.42, "l": 0.15},
    "mirror": {"w": 4, "l": 2, "tail": 8, "load": 10, "cmtail": 8},  # and the reference diode
    "clamp": {"w": 4, "l": 2},
    "pair": {"w": 5, "l": 2, "fingers": 40},
    "load": {"w": 2, "l": 16},
    "second": {"w": 5, "l": 3, "fingers": 12},
    "miller": {"w": 0.69, "l": 20, "cap": 27.24, "count": 21},
    "sense": {"w": 0.35, "l": 250, "count": 16, "cap": 22.21, "bypass": 8},
    "cmfb_pair": {"w": 5, "l": 2, "fingers": 2},
    "cmfb_load": {"w": 2, "l": 16, "fingers": 2},
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met1_label": (68, 5),
}

SPINES = ["VDD", "VSS", "IB", "ibf", "VCM", "CH", "CHB", "RSTI", "resetb", "reset", "SP", "SN", "OP", "ON", "straight", "crossed",
          "inp", "inn", "tail", "stage1p", "stage1n", "drive1p", "drive1n", "cmtail", "cmfb", "cmref", "cmsense",
          "zerop", "zeron"]
PORTS = ["VDD", "VSS", "VCM", "IB", "SP", "SN", "OP", "ON", "CH", "CHB", "RSTI"]
SPINE_PITCH = 0.7
RING = 0.45
TRACK_PITCH = 0.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
tracks = []


def rect(name, x0, y0, x1, y1):
    box = db.Box(*(int(round(value * 200)) * 5 for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def count(length, size, pitch):
    return max(1, int((length - size) / pitch + 1e-6) + 1)


def cuts(name, x0, y0, x1, y1, size, pitch):
    """An array of square cuts centred in a box."""
    nx, ny = count(x1 - x0, size, pitch), count(y1 - y0, size, pitch)
    sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
    sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(name, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def wire(x, track, low, high):
    """A first-metal strap from a pin to a second-metal track, with its via."""
    rect("met1", x - 0.13, min(low, track - 0.16), x + 0.13, max(high, track + 0.16))
    via1(x, track)


# transistor

def island(x, y, kind, w, l, columns, gates, side, lvt=False):
    """One diffusion with fingers between the columns. Returns its right edge and its pins."""
    sd = 0.29 if l >= 1 else 0.7
    pins = []
    xs = [x + i * (sd + l) for i in range(len(columns))]
    right = xs[-1] + sd
    rect("diff", x, y, right, y + w)
    rect("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if lvt:
        rect("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

    # source and drain columns
    n = count(w - 0.12, 0.17, 0.34)
    first = y + (w - (n - 1) * 0.34 - 0.17) / 2
    m = count((n - 1) * 0.34 + 0.17, 0.17, 0.36)
    low = y + (w - (m - 1) * 0.36 - 0.17) / 2
    for net, left in zip(columns, xs):
        cx = left + sd / 2
        for i in range(n):
            rect("licon", cx - 0.085, first + i * 0.34, cx + 0.085, first + i * 0.34 + 0.17)
        rect("li", cx - 0.085, min(first - 0.08, y + w / 2 - 0.2), cx + 0.085,
             max(first + (n - 1) * 0.34 + 0.25, y + w / 2 + 0.2))
        for i in range(m):
            rect("mcon", cx - 0.085, low + i * 0.36, cx + 0.085, low + i * 0.36 + 0.17)
        pins.append((net, cx, low - 0.06, low + (m - 1) * 0.36 + 0.23))

    # gates, each contacted on the side of its track
    for net, left in zip(gates, xs):
        gx0, gx1, gx = left + sd, left + sd + l, left + sd + l / 2
        up = side(net) == "above"
        edge = y + w if up else y
        sign = 1 if up else -1
        far = edge + sign * 0.485
        rect("poly", gx0, y - (0.15 if up else 0.485), gx1, y + w + (0.485 if up else 0.15))
        if l < 0.33:
            rect("poly", gx - 0.165, edge + sign * 0.155, gx + 0.165, far)
        k = min(3, count(l - 0.1, 0.17, 0.34))
        span = (k - 1) * 0.34 + 0.17
        ly = edge + sign * 0.32
        for i in range(k):
            lx = gx - span / 2 + i * 0.34
            rect("licon", lx, ly - 0.085, lx + 0.17, ly + 0.085)
        rect("npc", gx - span / 2 - 0.1, ly - 0.185, gx + span / 2 + 0.1, ly + 0.185)
        rect("li", gx - span / 2 - 0.08, ly - 0.115, gx + span / 2 + 0.08, ly + 0.115)
        rect("mcon", gx - 0.085, ly - 0.085, gx + 0.085, ly + 0.085)
        pins.append((net, gx, ly - 0.145, ly + 0.145))
    return right, pins


def tap_strip(kind, x0, y0, x1, y1):
    rect("tap", x0, y0, x1, y1)
    rect("li", x0, y0, x1, y1)
    rect("nsdm" if kind == "p" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", x0 + 0.14, y0 + 0.14, x1 - 0.14, y1 - 0.14, 0.17, 0.5)


def ring(x0, y0, x1, y1, kind, body_tracks, straps=()):
    """Tap ring, tied on its left side to the body net's tracks."""
    width = RING
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    sides += [(x0 + width, y, x1 - width, y + width) for y in straps]
    for a, b, c, d in sides:
        tap_strip(kind, a, b, c, d)
    cx = x0 + width / 2
    cuts("mcon", cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1, 0.17, 0.5)
    rect("met1", cx - 0.13, y0 + 0.04, cx + 0.13, y1 - 0.04)
    for y in body_tracks:
        via1(cx, y)
    if kind == "p":
        rect("nwell", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)


def group(x, y, kind, body, rows):
    """Rows of islands inside one tap ring. Each row has its own tracks below and above it."""
    inner = x + 1.2
    yc = y + 1.0
    right = inner
    body_tracks, straps = [], []
    for index, (islands, below, above) in enumerate(rows):
        if index:
            straps.append(yc + 0.4)
            yc += 1.6
        place = {}
        for i, net in enumerate(below):
            place[net] = yc + 0.15 + i * TRACK_PITCH
        yd = yc + len(below) * TRACK_PITCH + 1.0
        wmax = max(item["w"] for item in islands)
        yc = yd + wmax + 1.0
        for i, net in enumerate(above):
            place[net] = yc + 0.15 + i * TRACK_PITCH
        yc += len(above) * TRACK_PITCH + 0.2

        def side(net):
            return "below" if net in below else "above"

        xi, ends = inner, {}
        for item in islands:
            xi, pins = island(xi, yd, kind, item["w"], item["l"], item["columns"], item["gates"], side,
                              item.get("lvt", False))
            xi += 1.5
            for net, px, low, high in pins:
                wire(px, place[net], low, high)
                ends[net] = max(ends.get(net, 0), px + 0.2)
        right = max(right, xi)
        for net, ty in place.items():
            tracks.append((net, ty, ends.get(net, inner), 0.3))
        if body in place:
            body_tracks.append(place[body])
    ring(x, y, right + 0.5, yc + 0.8, kind, body_tracks, straps)
    return yc + 0.8


# capacitor

def capacitor_row(x, y, units):
    """MIM units left to right. Units of one bottom net share a plate, and one top net is strapped above."""
    placed, cx, previous = [], x, None
    for top_net, bottom, size in units:
        if previous is not None:
            cx += 1.2 if bottom == previous else 3.0
        placed.append((cx, top_net, bottom, size))
        cx += size
        previous = bottom
    bottoms = list(dict.fromkeys(unit[2] for unit in placed))
    band = 0.4 + 0.8 * len(bottoms)
    height = max(unit[3] for unit in placed)

    for k, net in enumerate(bottoms):
        members = [unit for unit in placed if unit[2] == net]
        x0, x1 = members[0][0] - 0.3, members[-1][0] + members[-1][3] + 0.3
        rect("met3", x0, y - band, x1, y + max(unit[3] for unit in members) + 0.3)
        yb = y - 0.6 - 0.8 * k
        cuts("via2", x0 + 0.3, yb - 0.1, x1 - 0.3, yb + 0.1, 0.2, 0.8)
        tracks.append((net, yb, x1 - 0.3, 0.4))

    ys = y + height + 1.2
    for ux, top_net, bottom, size in placed:
        rect("capm", ux, y, ux + size, y + size)
        rect("met4", ux + 0.3, y + 0.3, ux + size - 0.3, y + size - 0.3)
        cuts("via3", ux + 0.6, y + 0.6, ux + size - 0.6, y + size - 0.6, 0.2, 2.0)
        middle = ux + size / 2
        rect("met4", middle - 1.0, y + size - 0.5, middle + 1.0, ys)
    top_net = placed[0][1]
    assert all(unit[1] == top_net for unit in placed), "one top-plate net a row"
    pad = x - 3.5
    rect("met4", pad - 0.7, ys - 0.4, placed[-1][0] + placed[-1][3] / 2 + 1.0, ys + 0.4)
    rect("met3", pad - 0.7, ys - 0.7, pad + 0.7, ys + 0.7)
    rect("met4", pad - 0.7, ys - 0.7, pad + 0.7, ys + 0.7)
    cuts("via3", pad + 0.05, ys - 0.5, pad + 0.55, ys + 0.5, 0.2, 0.4)
    cuts("via2", pad - 0.55, ys - 0.5, pad - 0.05, ys + 0.5, 0.2, 0.4)
    rect("met2", pad - 0.7, ys - 0.7, pad + 0.7, ys + 0.7)
    tracks.append((top_net, ys, pad, 0.4))
    return ys + 1.0


# resistor

def resistor_bank(x, y, resistors, chains):
    """Horizontal res_high_po bodies stacked upward, joined in chains by li at alternate ends.
    resistors: (w, l, offset); chains: (rows, first net, last net), entered from the left."""
    centres, yc = [], y
    for i, (w, l, offset) in enumerate(resistors):
        yc += (resistors[i - 1][0] / 2 + 0.48 if i else 0) + w / 2
        centres.append(yc)
    left = x - 2.08
    right = max(x + offset + l for w, l, offset in resistors) + 2.08
    top_edge = centres[-1] + resistors[-1][0] / 2
    rect("psdm", left - 0.11, y - 0.11, right + 0.11, top_edge + 0.11)
    rect("npc", left - 0.095, y - 0.095, right + 0.095, top_edge + 0.095)
    rect("rpm", left - 0.2, y - 0.2, right + 0.2, top_edge + 0.2)

    def head(i, end):
        w, l, offset = resistors[i]
        return (x + offset - 2.08, x + offset + 0.08) if end == "left" else (x + offset + l - 0.08, x + offset + l + 2.08)

    for i, (w, l, offset) in enumerate(resistors):
        yc, x0, x1 = centres[i], x + offset, x + offset + l
        rect("poly", x0 - 2.08, yc - w / 2, x1 + 2.08, yc + w / 2)
        rect("polyres", x0, yc - w / 2, x1, yc + w / 2)
        rect("licon", x0 - 2.0, yc - 0.095, x0, yc + 0.095)
        rect("licon", x1, yc - 0.095, x1 + 2.0, yc + 0.095)
        for end in ("left", "right"):
            a, b = head(i, end)
            rect("li", a, yc - w / 2, b, yc + w / 2)

    riser = top_edge + 1.9
    for rows, first, last in chains:
        end = "left"
        for a, b in zip(rows, rows[1:]):
            end = "right" if end == "left" else "left"
            h0, h1 = head(a, end)
            rect("li", h0, centres[a] - resistors[a][0] / 2, h1, centres[b] + resistors[b][0] / 2)
        last_end = "right" if (len(rows) % 2) else "left"
        for row, net, side in ((rows[0], first, "left"), (rows[-1], last, last_end)):
            yc = centres[row]
            a, b = head(row, side)
            cuts("mcon", a + 0.1, yc - 0.085, b - 0.1, yc + 0.085, 0.17, 0.36)
            rect("met1", a + 0.03, yc - 0.175, b - 0.03, yc + 0.175)
            px = (a + b) / 2
            if side == "left":
                via1(px, yc)
                tracks.append((net, yc, px + 0.2, 0.3))
            else:
                wire(px, riser, yc - 0.175, yc + 0.175)
                tracks.append((net, riser, px + 0.2, 0.3))
                riser += TRACK_PITCH
    return left - 0.2, y - 0.2, right + 0.2, top_edge + 0.2, riser


def tap_ring_around(x0, y0, x1, y1):
    """A VSS tap ring about 1 um outside a box, with its own track."""
    rx0, ry0 = x0 - 1.4, y0 - 1.4
    ring(rx0, ry0, x1 + 1.4, y1 + 1.4, "n", [ry0 + 0.2])
    tracks.append(("VSS", ry0 + 0.2, rx0 + 0.5, 0.3))


# floorplan

def pairs(order, drains, gate, source):
    """Fingers in pairs around their drain, with a dummy at each end."""
    columns, gates = [source, source], [source]
    for key in order:
        columns += [drains[key], source]
        gates += [gate[key], gate[key]]
    columns.append(source)
    gates.append(source)
    return columns, gates


def chunks(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]


def draw():
    x = len(SPINES) * SPINE_PITCH + 1.5
    y = 0.0

    # resistor bank: sense chains, gate filter, then the nulling resistors
    sense, gate_filter, miller = SIZES["sense"], SIZES["filter"], SIZES["miller"]
    resistors = [(sense["w"], sense["l"], 0)] * (2 * sense["count"])
    resistors += [(gate_filter["w"], gate_filter["l"], 0)] * gate_filter["count"]
    resistors += [(miller["w"], miller["l"], 0), (miller["w"], miller["l"], miller["l"] // 2)]
    n, m = sense["count"], gate_filter["count"]
    chains = [(list(range(n)), "OP", "cmsense"), (list(range(n, 2 * n)), "ON", "cmsense"),
              (list(range(2 * n, 2 * n + m)), "IB", "ibf"),
              ([len(resistors) - 2], "drive1p", "zerop"), ([len(resistors) - 1], "drive1n", "zeron")]
    bank = resistor_bank(x + 3.5, y + 1.6, resistors, chains)
    tap_ring_around(*bank[:4])
    y = bank[4] + 2.5

    # capacitors, seven Miller units or eight bypass units a row, the two sides' rows alternating
    plus = chunks([("zerop", "OP", miller["cap"])] * miller["count"], 7)
    minus = chunks([("zeron", "ON", miller["cap"])] * miller["count"], 7)
    rows = [row for both in zip(plus, minus) for row in both]
    rows += chunks([("cmsense", "OP", sense["cap"])] * sense["bypass"], 8)
    rows += chunks([("cmsense", "ON", sense["cap"])] * sense["bypass"], 8)
    rows += chunks([("ibf", "VDD", gate_filter["cap"])] * gate_filter["caps"], 8)
    for units in rows:
        y = capacitor_row(x + 5, y + 2.4, units)
    y += 2.0

    # second stage, interleaved ABBA
    second = SIZES["second"]
    assert second["fingers"] % 4 == 0, "the second stage is drawn in groups of four fingers a side"
    order = ("P", "N", "N", "P") * (second["fingers"] // 4)
    columns, gates = pairs(order, {"P": "OP", "N": "ON"}, {"P": "drive1p", "N": "drive1n"}, "VSS")
    y = group(x, y, "n", "VSS", [([{"w": second["w"], "l": second["l"], "columns": columns, "gates": gates}],
                                  ["VSS", "drive1p", "drive1n"], ["OP", "ON"])]) + 2.0

    # first-stage loads and the common-mode diodes, common centroid
    load, diode = SIZES["load"], SIZES["cmfb_load"]
    unit = {"w": load["w"], "l": load["l"]}
    sequence = ("cmfb", "cmref", "cmref", "cmfb") * (diode["fingers"] // 2)
    diodes = [sequence[0]] + ["VSS" if k % 2 == 0 else net for k, net in enumerate(sequence)]
    loads = [dict(unit, columns=["VSS", "VSS"], gates=["VSS"]),
             dict(unit, columns=["stage1p", "VSS", "stage1n"], gates=["cmfb", "cmfb"]),
             dict(w=diode["w"], l=diode["l"], columns=diodes, gates=list(sequence)),
             dict(unit, columns=["stage1n", "VSS", "stage1p"], gates=["cmfb", "cmfb"]),
             dict(unit, columns=["VSS", "VSS"], gates=["VSS"])]
    y = group(x, y, "n", "VSS", [(loads, ["VSS", "cmfb", "cmref"], ["stage1p", "stage1n"])]) + 2.0

    # current mirrors, interleaved and mirrored about the centre, reference diode at the end
    mirror = SIZES["mirror"]
    assert all(mirror[key] % 2 == 0 for key in ("tail", "load", "cmtail")), "mirror units come in pairs"
    pairs_of = {"T": mirror["tail"] // 2, "P": mirror["load"] // 2, "N": mirror["load"] // 2, "C": mirror["cmtail"] // 2}
    left = []
    for turn in range(max(pairs_of.values()) // 2):
        left += [key for key in "TPNC" if pairs_of[key] // 2 > turn]
    centre = [key for key in "PNTC" if pairs_of[key] % 2]
    order = left + centre + [{"P": "N", "N": "P"}.get(key, key) for key in reversed(left)]
    drains = {"T": "tail", "P": "OP", "N": "ON", "C": "cmtail"}
    columns, gates = pairs(order, drains, dict.fromkeys(drains, "ibf"), "VDD")
    columns[-1], gates[-1] = "IB", "IB"
    clamp = SIZES["clamp"]
    mirrors = [{"w": mirror["w"], "l": mirror["l"], "columns": columns, "gates": gates},
               {"w": clamp["w"], "l": clamp["l"], "columns": ["stage1p", "tail", "stage1n"], "gates": ["ibf", "ibf"]}]
    y = group(x, y, "p", "VDD", [(mirrors, ["VDD", "ibf", "IB"], ["tail", "OP", "ON", "cmtail", "stage1p", "stage1n"])]) + 2.0

    # common-mode amplifier pair, ABBA
    cmfb = SIZES["cmfb_pair"]
    assert cmfb["fingers"] == 2, "each CMFB device is drawn as one pair of fingers"
    columns, gates = pairs(("A", "B", "B", "A"), {"A": "cmfb", "B": "cmref"}, {"A": "cmsense", "B": "VCM"}, "cmtail")
    y = group(x, y, "p", "cmtail", [([{"w": cmfb["w"], "l": cmfb["l"], "columns": columns, "gates": gates, "lvt": True}],
                                     ["cmtail", "cmsense", "VCM"], ["cmfb", "cmref"])]) + 2.0

    # input pair, common centroid in four rows with a dummy at each end
    pair = SIZES["pair"]
    assert pair["fingers"] % 8 == 0, "the pair is drawn as four rows of two-finger units"
    rows = []
    per_row = pair["fingers"] // 4
    for r in range(4):
        order = [("A", "B")[(i + r) % 2] for i in range(per_row)]
        columns, gates = pairs(order, {"A": "stage1p", "B": "stage1n"}, {"A": "inp", "B": "inn"}, "tail")
        rows.append(([{"w": pair["w"], "l": pair["l"], "columns": columns, "gates": gates, "lvt": True}],
                     ["tail", "inp", "inn"], ["stage1p", "stage1n"]))
    y = group(x, y, "p", "tail", rows) + 2.0

    # choppers, their drivers and the filter bypass, beside the pair
    inverter, switch_in, switch_mid, fast = SIZES["inverter"], SIZES["switch_in"], SIZES["switch_mid"], SIZES["fast"]
    gate_nets = ["straight", "crossed", "CH", "CHB", "RSTI", "resetb", "reset"]
    signal_nets = ["inp", "inn", "SP", "SN", "stage1p", "stage1n", "drive1p", "drive1n", "IB", "ibf"]
    pmos = [{"w": switch_in["wp"], "l": switch_in["lp"], "lvt": True, "columns": ["inp", "SP", "inn"], "gates": ["crossed", "straight"]},
            {"w": switch_in["wp"], "l": switch_in["lp"], "lvt": True, "columns": ["inp", "SN", "inn"], "gates": ["straight", "crossed"]},
            {"w": inverter["wp"], "l": inverter["l"], "columns": ["straight", "VDD", "crossed"], "gates": ["CH", "CHB"]},
            {"w": inverter["wp"], "l": inverter["l"], "columns": ["resetb", "VDD", "reset"], "gates": ["RSTI", "resetb"]}]
    y = group(x, y, "p", "VDD", [(pmos, ["VDD"] + gate_nets, signal_nets[:4])]) + 2.0
    nmos = [{"w": switch_in["wn"], "l": switch_in["ln"], "lvt": True, "columns": ["inp", "SP", "inn"], "gates": ["straight", "crossed"]},
            {"w": switch_in["wn"], "l": switch_in["ln"], "lvt": True, "columns": ["inp", "SN", "inn"], "gates": ["crossed", "straight"]},
            {"w": switch_mid["wn"], "l": switch_mid["ln"], "lvt": True, "columns": ["stage1p", "drive1p", "stage1n"], "gates": ["straight", "crossed"]},
            {"w": switch_mid["wn"], "l": switch_mid["ln"], "lvt": True, "columns": ["stage1p", "drive1n", "stage1n"], "gates": ["crossed", "straight"]},
            {"w": inverter["wn"], "l": inverter["l"], "columns": ["straight", "VSS", "crossed"], "gates": ["CH", "CHB"]},
            {"w": inverter["wn"], "l": inverter["l"], "columns": ["resetb", "VSS", "reset"], "gates": ["RSTI", "resetb"]},
            {"w": fast["w"], "l": fast["l"], "columns": ["IB", "ibf"], "gates": ["reset"]}]
    group(x, y, "n", "VSS", [(nmos, ["VSS"] + gate_nets, signal_nets)])

    # spines joining the tracks of each net
    for net in SPINES:
        sx = 0.5 + SPINES.index(net) * SPINE_PITCH
        mine = [track for track in tracks if track[0] == net]
        if not mine:
            continue
        low, high = min(track[1] for track in mine), max(track[1] for track in mine)
        rect("met1", sx - 0.15, low - 0.25, sx + 0.15, high + 0.25)
        for _, ty, end, width in mine:
            rect("met2", sx - 0.16, ty - width / 2, max(end, sx + 0.16), ty + width / 2)
            via1(sx, ty)
        if net in PORTS:
            top.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.Text(net, db.Trans(int(round(sx * 1000)), int(round((high + 0.1) * 1000)))))


draw()
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds")
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
