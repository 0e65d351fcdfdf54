import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "capm": (89, 44), "met3.label": (70, 5),
}

SD = 0.29
CC_SIZE = 27.4
RZ_LENGTH = 13.6
BRIDGE_SIZE = 14.1
STRIP = 0.35
RAIL = 0.32

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
rails, trunks, reach = [], {}, {}


def snap(value):
    return round(value / 0.005) * 0.005


# net names as the extracted netlist gives them
FLAT = {net: "xstage1_" + net for net in ("tail", "dp", "dn", "sp", "sn", "rt", "shift", "vbnc")}
FLAT.update(ct="xcmfb_tail", dref="xcmfb_dref", mid="xcmfb_mid", czp="xstage2_czp", czn="xstage2_czn")


def box(name, x1, y1, x2, y2, mark=None, nets=None):
    """a rectangle; mark (property 1) names a matched group's side, nets (property 2) a gate's device and terminals"""
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    drawn = top.shapes(layer[name]).insert(shape)
    if mark:
        drawn.set_property(1, mark)
    if nets:
        drawn.set_property(2, nets)
    return shape


def terminals(kind, lvt, left, gate, right):
    """model, left diffusion, gate, right diffusion and body of one finger, under the extracted names"""
    model = f"sky130_fd_pr__{kind}fet_01v8" + ("_lvt" if lvt else "")
    body = "vss" if kind == "n" else "vdd"
    return " ".join([model] + [FLAT.get(net, net) for net in (left, gate, right, body)])


def side_of(group, halves, left, gate, right):
    """A or B from the diffusion nets on either side of a finger, dummy where it has no gate net"""
    if gate is None:
        return f"{group} dummy"
    touched = [half in (left, right) for half in halves]
    if touched.count(True) != 1:
        raise ValueError(f"{group} finger between {left} and {right} touches {touched.count(True)} of {halves}")
    return f"{group} " + "AB"[touched.index(True)]


def cuts(name, x1, y1, x2, y2, size, space):
    across = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    up = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = snap((x1 + x2 - across * size - (across - 1) * space) / 2)
    y0 = snap((y1 + y2 - up * size - (up - 1) * space) / 2)
    for i in range(across):
        for j in range(up):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(name, x, y, x + size, y + size)
    return db.DBox(x0, y0, x0 + across * size + (across - 1) * space, y0 + up * size + (up - 1) * space)


def rail(net, y, x1, x2, across=False):
    """a met2 rail, run out later to the net's trunk on its own side, or to all of them"""
    rails.append((net, y, x1, x2, across))


def via(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def columns_up(x, y1, y2):
    """diffusion contacts of one source or drain, up to met1"""
    cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.17)
    box("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)
    cuts("mcon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.19)


def implant(kind, x1, y1, x2, y2):
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


def row(x, y, w, l, sds, gates, kind, order, up=(), lvt=False, reps=1, group=None, halves=()):
    """one diffusion, gates on the bottom strip unless named in up, None a dummy tied to the source or drain outside it

    Each net of order gets its own rail height over the diffusion. Islands side by side must share the order,
    else two nets would meet on one rail. A matched group marks each gate with the side whose net of halves
    its diffusions touch.
    """
    pitch = l + SD
    x2 = x + len(gates) * pitch + SD
    box("diff", x, y, x2, y + w)
    implant(kind, x, y, x2, y + w)
    if lvt:
        box("lvtn", x - 0.18, y - 0.48, x2 + 0.18, y + w + 0.48)

    # sources and drains
    centres = [x + i * pitch + SD / 2 for i in range(len(sds))]
    for cx in centres:
        columns_up(cx, y, y + w)
        box("met1", cx - 0.13, y, cx + 0.13, y + w)
    levels = list(order) * reps
    step = w / len(levels)
    for k, net in enumerate(levels):
        ry = y + (k + 0.5) * step
        hits = [cx for cx, n in zip(centres, sds) if n == net]
        for cx in hits:
            via(cx, ry)
        if hits:
            rail(net, ry, min(hits), max(hits))

    # gates
    active = [i for i, net in enumerate(gates) if net is not None]
    sides = {}
    for i, net in enumerate(gates):
        gx = x + SD + i * pitch
        tie = sds[i] if i < active[0] else sds[i + 1]
        mark = group and side_of(group, halves, sds[i], net, sds[i + 1])
        box("poly", gx, y - 0.13, gx + l, y + w + 0.13, mark, terminals(kind, lvt, sds[i], net or tie, sds[i + 1]))
        if net is None:
            continue
        side = "up" if net in up else "down"
        sides.setdefault(side, []).append(gx)
        if side == "up":
            box("poly", gx, y + w, gx + l, y + w + STRIP)
        else:
            box("poly", gx, y - STRIP, gx + l, y)
    for side, xs in sides.items():
        net = next(n for n in gates if n is not None and (n in up) == (side == "up"))
        sy = y + w + STRIP if side == "up" else y - STRIP - 0.37
        overhang = max(0, 0.135 - l / 2)
        box("poly", xs[0] - overhang, sy, xs[-1] + l + overhang, sy + 0.37)
        centres_gate = [gx + l / 2 for gx in xs]
        for gx in centres_gate:
            cuts("licon", gx - 0.085, sy + 0.1, gx + 0.085, sy + 0.27, 0.17, 0.17)
            cuts("mcon", gx - 0.085, sy + 0.1, gx + 0.085, sy + 0.27, 0.17, 0.19)
            via(gx, sy + 0.185)
        a, b = centres_gate[0] - 0.085, centres_gate[-1] + 0.085
        box("npc", a - 0.1, sy, b + 0.1, sy + 0.37)
        box("li", a - 0.08, sy + 0.1, b + 0.08, sy + 0.27)
        box("met1", a - 0.06, sy + 0.025, b + 0.06, sy + 0.345)
        rail(net, sy + 0.185, a, b)

    # dummies, gate and both sides on the net outside them, so that LVS drops them as shorted
    pad_y, pad = y + w + STRIP, max(l, 0.27) / 2
    for run in ([i for i in range(active[0])], [i for i in range(active[-1] + 1, len(gates))]):
        if not run:
            continue
        ties = [centres[i + (i > active[-1])] for i in run]
        mids = [x + SD + i * pitch + l / 2 for i in run]
        for mid, tie in zip(mids, ties):
            box("poly", mid - l / 2, y + w, mid + l / 2, pad_y)
            box("poly", mid - pad, pad_y, mid + pad, pad_y + 0.37)
            cuts("licon", mid - 0.085, pad_y + 0.1, mid + 0.085, pad_y + 0.27, 0.17, 0.17)
            box("npc", mid - 0.185, pad_y, mid + 0.185, pad_y + 0.37)
            box("li", tie - 0.085, y + w, tie + 0.085, pad_y + 0.27)
        box("li", min(ties + mids) - 0.165, pad_y + 0.1, max(ties + mids) + 0.165, pad_y + 0.27)


def small(x, y, w, l, sds, gates, kind, top_rails, bottom_rails, lvt=False):
    """a few small devices: sources and drains go up to the rails above, gates down to the rails below"""
    sd = 0.35
    pitch = l + sd
    x2 = x + len(gates) * pitch + sd
    box("diff", x, y, x2, y + w)
    implant(kind, x, y, x2, y + w)
    if lvt:
        box("lvtn", x - 0.18, y - 0.48, x2 + 0.18, y + w + 0.48)
    for i, net in enumerate(sds):
        cx = x + i * pitch + sd / 2
        columns_up(cx, y, y + w)
        ry = top_rails[net]
        box("met1", cx - 0.13, y, cx + 0.13, ry + RAIL / 2)
        via(cx, ry)
        rail(net, ry, cx, cx)
    box("npc", x + sd + l / 2 - 0.185, y - STRIP - 0.37, x2 - sd - l / 2 + 0.185, y - STRIP)
    for i, net in enumerate(gates):
        gx = x + sd + i * pitch + l / 2
        pad = max(l, 0.27)
        box("poly", gx - l / 2, y - 0.13, gx + l / 2, y + w + 0.13, None, terminals(kind, lvt, sds[i], net, sds[i + 1]))
        box("poly", gx - l / 2, y - STRIP, gx + l / 2, y - 0.13)
        box("poly", gx - pad / 2, y - STRIP - 0.37, gx + pad / 2, y - STRIP)
        cuts("licon", gx - 0.085, y - STRIP - 0.27, gx + 0.085, y - STRIP - 0.1, 0.17, 0.17)
        box("li", gx - 0.085, y - STRIP - 0.35, gx + 0.085, y - STRIP - 0.02)
        cuts("mcon", gx - 0.085, y - STRIP - 0.27, gx + 0.085, y - STRIP - 0.1, 0.17, 0.19)
        ry = bottom_rails[net]
        box("met1", gx - 0.13, ry - RAIL / 2, gx + 0.13, y - STRIP - 0.04)
        via(gx, ry)
        rail(net, ry, gx, gx)


def tap(x1, x2, y, kind):
    """substrate or well tap strip centred on y, on the vss or vdd rail"""
    box("tap", x1, y - 0.205, x2, y + 0.205)
    implant("p" if kind == "n" else "n", x1, y - 0.205, x2, y + 0.205)
    cuts("licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.17)
    box("li", x1 + 0.02, y - 0.085, x2 - 0.02, y + 0.085)
    cuts("mcon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.19)
    box("met1", x1 + 0.02, y - 0.16, x2 - 0.02, y + 0.16)
    cuts("via", x1 + 0.2, y - 0.075, x2 - 0.2, y + 0.075, 0.15, 0.25)
    rail("vss" if kind == "n" else "vdd", y, x1 + 0.1, x2 - 0.1)


def span(gates, l, sd=SD):
    return len(gates) * (l + sd) + sd


def next_row(y, w, kind):
    """tap strip above a row; returns the bottom of the next row's diffusion"""
    ty = y + w + 0.72 + 0.3 + 0.205
    tap(-WIDE, WIDE, ty, kind)
    return ty + 0.205 + 0.3 + 0.72


def island_row(ty, kind, islands, up_nets, down_nets):
    """small devices side by side between the tap at ty and the next one, lvt where an island ends in True;
    returns the next tap's y"""
    down = {net: ty + 0.765 + k * 0.6 for k, net in enumerate(down_nets)}
    yd = max(down.values()) + 1.0
    tallest = max(island[1] for island in islands)
    up = {net: yd + tallest + 0.5 + k * 0.6 for k, net in enumerate(up_nets)}
    for x, w, l, sds, gates, *lvt in islands:
        small(x, yd, w, l, sds, gates, kind, up, down, lvt=bool(lvt))
    ty = max(up.values()) + 0.6
    tap(-WIDE, WIDE, ty, kind)
    return ty


# two-finger units for both sides of a matched group, so that each side sees mirror-image distances to the ends
# and both share one centroid
UNITS = "ABBABAAB"


def units(a, b, source, order=UNITS):
    """gates and diffusions of the units, drain in the middle and the source shared, two dummies at each end;
    a and b are each side's gate and drain"""
    gates, sds = [None] * 2, [source] * 3
    for side in order:
        gate, drain = a if side == "A" else b
        gates += [gate] * 2
        sds += [drain, source]
    return gates + [None] * 2, sds + [source] * 2


# res_high_po: the body is the poly under the marker, heads are slotted contacts to met1
HEAD = 2.08


def res_head(x, y, width, direction):
    slots = int((width - 0.35) / 0.71 + 1e-6) + 1
    x0 = snap(x + (width - (slots - 1) * 0.71 - 0.19) / 2)
    for k in range(slots):
        box("licon", x0 + k * 0.71, y, x0 + k * 0.71 + 0.19, y + direction * 2.0)
    box("li", x, y - direction * 0.08, x + width, y + direction * HEAD)
    low, high = sorted((y, y + direction * 2.0))
    array = cuts("mcon", x + 0.08, low + 0.1, x + width - 0.08, high - 0.1, 0.17, 0.19)
    return box("met1", array.left - 0.06, array.bottom - 0.06, array.right + 0.06, array.top + 0.06)


def resistors(x, y, width, segments, tie, marks=None):
    """series segments (chain, length) side by side between dummies tied down to the tap at tie; returns each chain's
    end pads. Segments of a chain that are not neighbours are joined on met2 over the heads between them."""
    pitch = width + 0.48
    order = [None] + segments + [None]
    tallest = max(length for _, length in segments)
    pads = []
    for i, item in enumerate(order):
        left, length = x + i * pitch, item[1] if item else tallest
        box("poly", left, y - HEAD, left + width, y + length + HEAD)
        box("polyres", left, y, left + width, y + length, item and marks and marks.get(item[0]))
        pads.append((item and item[0], i, res_head(left, y, width, -1), res_head(left, y + length, width, 1)))
    ends = []
    for chain in sorted({chain for chain, _ in segments}):
        members = [pad for pad in pads if pad[0] == chain]
        for step in range(len(members) - 1):
            first, second = members[step][3 - step % 2], members[step + 1][3 - step % 2]
            if members[step + 1][1] - members[step][1] == 1:
                box("met1", first.left, first.bottom, second.right, first.top)
            else:
                cy = first.center().y
                via(first.center().x, cy)
                via(second.center().x, cy)
                box("met2", first.center().x - 0.2, cy - RAIL / 2, second.center().x + 0.2, cy + RAIL / 2)
        ends.append((members[0][2], members[-1][3] if len(members) % 2 else members[-1][2]))
    for owner, _, lower, upper in pads:
        if owner is None:
            box("met1", lower.center().x - 0.15, tie, lower.center().x + 0.15, upper.top)
    right = x + len(order) * pitch - 0.48
    box("rpm", x - 0.29, y - HEAD - 0.2, right + 0.29, y + tallest + HEAD + 0.2)
    box("psdm", x - 0.11, y - HEAD - 0.11, right + 0.11, y + tallest + HEAD + 0.11)
    box("npc", x - 0.095, y - HEAD - 0.095, right + 0.095, y + tallest + HEAD + 0.095)
    return ends


def pad_rail(pad, net, dy, across=False):
    cy = pad.center().y + dy
    via(pad.center().x, cy)
    rail(net, cy, pad.center().x, pad.center().x, across)


def mim(x, y, size, mark=None):
    """capm with its met3 bottom plate and met4 top plate"""
    box("capm", x, y, x + size, y + size, mark)
    box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    box("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    cuts("via3", x + 0.4, y + 0.4, x + size - 0.4, y + size - 0.4, 0.2, 0.6)


def miller(x, y, top_net, bottom_net, top_x, bottom_x):
    """one Cc unit, the bottom plate tabbed out low to its trunk, the top plate high"""
    size = CC_SIZE
    mim(x, y, size, "miller " + "AB"[top_net == "czn"])
    edge = x if top_x < x else x + size
    box("met3", edge, y + 1.0, bottom_x, y + 2.0)
    box("met3", bottom_x - 0.2, y + 1.0, bottom_x + 0.2, y + 2.0)
    reach[bottom_net, round(bottom_x, 3)] = y + 1.5
    box("met4", edge + (1.0 if top_x < x else -1.0), y + size - 2.0, top_x, y + size - 1.0)
    box("met4", top_x - 0.3, y + size - 2.0, top_x + 0.3, y + size - 1.0)
    box("via3", top_x - 0.1, y + size - 1.6, top_x + 0.1, y + size - 1.4)
    reach[top_net, round(top_x, 3)] = y + size - 1.5


HALF = 0.8
WIDE = 20.6

# nmos, bottom up
tap(-WIDE, WIDE, 0.0, "n")
y = 1.225

# tails, dummies at the ends
tails = [None] + ["vbn"] * 27 + [None]
tails_sd = ["vss", "vss"] + ["ct", "vss"] * 2 + ["tail", "vss"] * 6 + ["ct", "vss"] * 2 + ["rt", "vss"] * 3 + ["rt", "rt"]
row(-span(tails, 1) / 2, y, 4, 1, tails_sd, tails, "n", ["vss", "tail", "ct", "rt"])
y = next_row(y, 4, "n")

# cmfb pair, 8 x 5/0.5 a side
sense, sense_sd = units(("mid", "cmfb_out"), ("vcm", "dref"), "ct")
row(-span(sense, 0.5) / 2, y, 5, 0.5, sense_sd, sense, "n", ["ct", "cmfb_out", "dref"], up=["mid"],
    group="cmfb_pair", halves=("cmfb_out", "dref"))
y = next_row(y, 5, "n")

# input pair, 8 x 4/0.5 a side, the replica followers beside it
order = ["tail", "dp", "dn", "vdd", "rt"]
pair, pair_sd = units(("inp", "dp"), ("inn", "dn"), "tail")
row(-span(pair, 0.5) / 2, y, 4, 0.5, pair_sd, pair, "n", order, up=["inp"], group="input_pair", halves=("dp", "dn"))
offset = span(pair, 0.5) / 2 + 1.0
followers = ["vdd", "rt", "vdd", "rt", "vdd"]
row(-offset - span(["inp"] * 4, 0.5), y, 4, 0.5, followers, ["inp", "inn", "inn", "inp"], "n", order, up=["inp"])
row(offset, y, 4, 0.5, followers, ["inn", "inp", "inp", "inn"], "n", order, up=["inp"])
y = next_row(y, 4, "n")

# nmos cascodes, ABBA islands
unit = span(["vbnc"] * 2, 0.5)
order = ["dp", "o1p", "o1n", "dn"]
for x, side in ((-2 * unit - 1.05, "p"), (-unit - 0.35, "n"), (0.35, "n"), (unit + 1.05, "p")):
    row(x, y, 4, 0.5, ["d" + side, "o1" + side, "d" + side], ["vbnc"] * 2, "n", order,
        group="ncascode", halves=("o1p", "o1n"))
ty = y + 4 + 0.72 + 0.3 + 0.205
tap(-WIDE, WIDE, ty, "n")

# small nmos, the lvt short in five fingers, so that o1p and o1n carry three diffusions each
ty = island_row(ty, "n", [
    (-12.0, 2.67, 0.5, ["vbnc", "shift"], ["vbnc"]),
    (-8.5, 0.42, 0.15, ["enb", "vss"], ["en"]),
    (-6.5, 1, 0.15, ["vss", "trkb"], ["trk"]),
    (-3.0 - span(["enb"], 0.15, 0.35), 1, 0.15, ["outp", "vcm"], ["enb"]),
    (-span(["trk"] * 5, 0.15, 0.35) / 2, 2, 0.15, ["o1p", "o1n"] * 3, ["trk"] * 5, True),
    (3.0, 1, 0.15, ["vcm", "outn"], ["enb"]),
], ["outp", "vcm", "outn", "o1p", "o1n", "enb", "vss", "trkb", "vbnc", "shift"], ["enb", "trk", "en", "vbnc"])

# nulling resistors, each in two halves ABBA
y = ty + 0.205 + 1.0 + HEAD
halves = [(0, RZ_LENGTH / 2), (1, RZ_LENGTH / 2), (1, RZ_LENGTH / 2), (0, RZ_LENGTH / 2)]
(o1p, czp), (o1n, czn) = resistors(-9.75, y, 2.85, halves, ty, {0: "rz A", 1: "rz B"})
pad_rail(o1p, "o1p", -0.69)
pad_rail(o1n, "o1n", -0.23)
pad_rail(czn, "czn", 0.23, True)
pad_rail(czp, "czp", 0.69, True)
ty = y + RZ_LENGTH / 2 + HEAD + 1.0 + 0.205
tap(-WIDE, WIDE, ty, "n")
nwell_bottom = ty + 0.6

# pmos, bottom up
ty += 1.6
tap(-WIDE, WIDE, ty, "p")

# small pmos, the lvt short in five fingers as the nmos one
ty = island_row(ty, "p", [
    (-16.0, 2, 2, ["vbnc", "vdd", "vbnc"], ["vbpc", "vbpc"]),
    (-10.0, 0.84, 0.25, ["enb", "vdd"], ["en"]),
    (-8.4, 1.5, 0.25, ["trkb", "vdd", "trkb"], ["trk"] * 2),
    (-6.2, 1, 0.25, ["cmfb_out", "vdd"], ["en"]),
    (-3.65 - span(["en"], 0.25, 0.35), 2, 0.25, ["outp", "vcm"], ["en"]),
    (-span(["trkb"] * 5, 0.35, 0.35) / 2, 4, 0.35, ["o1p", "o1n"] * 3, ["trkb"] * 5, True),
    (3.65, 2, 0.25, ["vcm", "outn"], ["en"]),
    (5.4, 1, 0.25, ["o1p", "vdd", "o1n"], ["en"] * 2),
], ["outp", "vcm", "outn", "o1p", "o1n", "vdd", "cmfb_out", "enb", "trkb", "vbnc"], ["en", "trkb", "trk", "vbpc"])
y = ty + 0.205 + 0.3 + 0.72

# pmos cascodes, ABBAABBA islands
unit = span(["vbpc"] * 2, 0.5)
order = ["sp", "o1p", "o1n", "sn"]
for k, side in enumerate("pnnppnnp"):
    row(-4 * unit - 2.45 + k * (unit + 0.7), y, 10, 0.5, ["s" + side, "o1" + side, "s" + side], ["vbpc"] * 2, "p", order,
        group="pcascode", halves=("o1p", "o1n"))
y = next_row(y, 10, "p")

# second-stage sources, lvt, one side each
stage = [None] + ["o1p"] * 10 + [None]
stage_sd = ["vdd", "vdd"] + ["outp", "vdd"] * 5 + ["vdd"]
row(-HALF - span(stage, 1), y, 20, 1, stage_sd, stage, "p", ["vdd", "outp", "outn"], lvt=True, reps=2)
row(HALF, y, 20, 1, [n.replace("outp", "outn") for n in stage_sd], [n and "o1n" for n in stage], "p",
    ["vdd", "outp", "outn"], lvt=True, reps=2)
y = next_row(y, 20, "p")

# cmfb-driven sources, 12 x 8/0.5 a side
# Both these and the cmfb loads that they mirror stay at 7 um or more, in one width bin of the kit's pfet models,
# because 6.25 um loads against 9.375 um sources moved the output common mode by about 10 mV.
source, source_sd = units(("cmfb_in", "sp"), ("cmfb_in", "sn"), "vdd", "ABABBBAAABAB")
row(-span(source, 0.5) / 2, y, 8, 0.5, source_sd, source, "p", ["vdd", "sp", "sn"], reps=2,
    group="source", halves=("sp", "sn"))
y = next_row(y, 8, "p")

# cmfb diode loads, 8 x 7.5/0.5 a side
load, load_sd = units(("cmfb_out", "cmfb_out"), ("dref", "dref"), "vdd")
row(-span(load, 0.5) / 2, y, 7.5, 0.5, load_sd, load, "p", ["vdd", "cmfb_out", "dref"], up=["cmfb_out"], reps=2,
    group="load", halves=("cmfb_out", "dref"))
ty = y + 7.5 + 0.72 + 0.3 + 0.205
tap(-WIDE, WIDE, ty, "p")
box("nwell", -WIDE - 0.5, nwell_bottom, WIDE + 0.5, ty + 0.6)

# second-stage sinks, one side each
ty += 2.5
tap(-WIDE, WIDE, ty, "n")
y = ty + 0.205 + 0.3 + 0.72
sink = [None] + ["vbn"] * 12 + [None]
sink_sd = ["vss", "vss"] + ["outp", "vss"] * 6 + ["vss"]
row(-HALF - span(sink, 1), y, 8, 1, sink_sd, sink, "n", ["vss", "outp", "outn"])
row(HALF, y, 8, 1, [n.replace("outp", "outn") for n in sink_sd], sink, "n", ["vss", "outp", "outn"])
ty = y + 8 + 0.72 + 0.3 + 0.205
tap(-WIDE, WIDE, ty, "n")

# averager with the level shift and the cmfb bridges beside it
y = ty + 0.205 + 1.0 + HEAD
(outp, mid_p), (mid_n, outn) = resistors(-7.255, y, 0.69, [(0, 33.335)] * 6 + [(1, 33.335)] * 6, ty)
box("met1", mid_p.left, mid_p.bottom, mid_n.right, mid_p.top)
pad_rail(outp, "outp", 0.69, True)
pad_rail(mid_p, "mid", 0.23)
pad_rail(outn, "outn", -0.23, True)
((rt, shift),) = resistors(15.5, y + 2.5, 0.35, [(0, 17.5)] * 2, ty)
pad_rail(rt, "rt", -0.69)
pad_rail(shift, "shift", 0.23)

# bridges, top plates joined on met4 and dropped to mid between them
yb = y + 22.0
for x, net, low in ((-19.0, "outp", 1.0), (19.0 - BRIDGE_SIZE, "outn", 0.0)):
    mim(x, yb + 2.0, BRIDGE_SIZE)
    box("met3", x - 0.2, yb + low, x + BRIDGE_SIZE + 0.2, yb + 1.8)
    cuts("via2", x, yb + low + 0.2, x + BRIDGE_SIZE, yb + low + 0.6, 0.2, 0.2)
    rail(net, yb + low + 0.4, x, x + BRIDGE_SIZE)
box("met4", -9.2, yb + 6.0, 9.2, yb + 8.0)
box("met3", -0.6, yb + 6.4, 0.6, yb + 7.6)
box("via3", 0.2, yb + 6.9, 0.4, yb + 7.1)
box("via2", -0.4, yb + 6.9, -0.2, yb + 7.1)
rail("mid", yb + 7.0, -0.3, -0.3)
ty = max(y + 33.335 + HEAD, yb + BRIDGE_SIZE + 2.2) + 1.0 + 0.205
tap(-WIDE, WIDE, ty, "n")

# trunks, inside out; the Cc square's own trunks are outermost
left = ["", "dp", "sp", "inp", "ct", "mid", "vcm", "en", "enb", "cmfb_in", "tail", "cmfb_out", "vbpc", "vbn",
        "vdd", "vss", "outn", "czn", "outp", "czp"]
right = ["", "dn", "sn", "inn", "rt", "dref", "vbnc", "trk", "trkb", "shift", "tail", "cmfb_out", "vbpc", "vbn",
         "vdd", "vss", "outp", "czp", "outn", "czn"]
for k, (a, b) in enumerate(zip(left, right)):
    trunks.setdefault(a, []).append(-WIDE - 1.0 - 0.8 * k)
    trunks.setdefault(b, []).append(WIDE + 1.0 + 0.8 * k)

# the first and second stage outputs also run up the axis, where their rows are
CENTRE = {"o1p": -1.0, "o1n": 1.0, "outp": -3.0, "outn": 3.0}
for net, x in CENTRE.items():
    trunks.setdefault(net, []).append(x)

# miller capacitor, 2 by 2 cross-coupled
edge = WIDE + 1.0 + 0.8 * 16 - 1.6
y = ty + 2.0
miller(-edge, y, "czn", "outn", -edge - 2.4, -edge - 1.6)
miller(edge - CC_SIZE, y, "czp", "outp", edge + 2.4, edge + 1.6)
miller(-edge, y + CC_SIZE + 1.9, "czp", "outp", -edge - 4.0, -edge - 3.2)
miller(edge - CC_SIZE, y + CC_SIZE + 1.9, "czn", "outn", edge + 4.0, edge + 3.2)

# rails run out to the nearest trunk for nets on the axis, else to the trunks on their own side
spans = {}
for net, ry, x1, x2, across in rails:
    xs = trunks.get(net, [])
    if not across and net in CENTRE:
        xs = [min(xs, key=lambda x: max(x1 - x, x - x2, 0))]
    if not across and x2 < 0 and min(xs) < 0:
        xs = [x for x in xs if x < 0]
    if not across and x1 > 0 and max(xs) > 0:
        xs = [x for x in xs if x > 0]
    a, b = min([x1] + xs) - 0.2, max([x2] + xs) + 0.2
    key = (net, round(ry, 3))
    spans[key] = (min(a, spans.get(key, (a, b))[0]), max(b, spans.get(key, (a, b))[1]))
for (net, ry), (a, b) in spans.items():
    box("met2", a, ry - RAIL / 2, b, ry + RAIL / 2)
    for x in [x for x in trunks.get(net, []) if a < x < b]:
        box("via2", x - 0.1, ry - 0.1, x + 0.1, ry + 0.1)
ends = {}
for net, xs in trunks.items():
    for x in xs:
        ys = [ry for (n, ry), (a, b) in spans.items() if n == net and a < x < b]
        if ys:
            ends[net] = (x, max(ys + [reach.get((net, round(x, 3)), -1.0)]))
            box("met3", x - 0.2, min(ys) - 0.35, x + 0.2, ends[net][1] + 0.35)

# ports
for net in "vdd vss en trk inp inn outp outn vcm vbn vbpc cmfb_out cmfb_in".split():
    top.shapes(layer["met3.label"]).insert(db.DText(net, db.DTrans(db.DVector(*ends[net]))))

layout.write(sys.argv[1])

if "--png" in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.clear_layers()
    for name, colour in (("nwell", 0xd8d8d8), ("diff", 0x2e9e3e), ("poly", 0xd03030), ("polyres", 0x802020),
                         ("met1", 0x3050d0), ("met2", 0xb040c0), ("met3", 0x20a0b0), ("met4", 0xe0a000)):
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % LAYERS[name]
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0 if name == "nwell" else 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(sys.argv[sys.argv.index("--png") + 1], 400, 1100, 0, 0, 0, db.DBox(), False)
