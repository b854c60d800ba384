#!/usr/bin/env python3
"""Draws the core (spice/core.sp: both TIAs, the dummy capacitor array, the sink, its replica
and the replica's gate diode and filter, the power-down inverter and pull-downs) as one leaf
cell `core` with klayout.db, and writes it as GDS.

    $PYTHON_EXE layout/core.py build/gds/core.gds

Floor plan: a routing channel runs across the middle, one met3 track a net (and vssa
shields beside the two inputs' tracks). The nfets and the
resistors stand below it, the pfets (one n-well) and the MIM capacitors above it, each with
its channel-facing side towards it. Every device terminal reaches its net's track by one
vertical met2 stub (via1 from a device's met1, via2 onto the track); no two stubs of other
nets share a column. Devices are drawn from the kit's layers directly (no PCells):
rectangles in um on the 5 nm grid.
"""

import sys

import klayout.db as db

# ---- Layers (GDS layer, datatype) of sky130A
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "m3label": (70, 5),
}

SD = 0.43        # source/drain column: one 0.17 licon, 0.13 to each gate
STUB = 0.28      # met2 stub width (via2 0.2 with 0.04 each side)
TRACK = 0.34     # met3 track width (via2 0.2 with 0.07 each side)
PITCH = 0.7      # track pitch
GAP = 1.2        # between a band and the channel


def snap(value):
    return round(value * 200) / 200


class Dev:
    """A device drawn in its own coordinates (channel side towards +y), with its pins."""

    def __init__(self, name):
        self.name, self.shapes, self.pins = name, [], {}

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, term, x, y, level="m1"):
        self.pins[term] = (x, y, level)

    def bbox(self):
        xs = [v for s in self.shapes for v in (s[1], s[3])]
        ys = [v for s in self.shapes for v in (s[2], s[4])]
        return min(xs), min(ys), max(xs), max(ys)


def contacts(dev, layer, x1, y1, x2, y2, size, space):
    """A row or column of square cuts centred in the box."""
    nx = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
    ny = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
    x0 = snap(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2)
    y0 = snap(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            dev.box(layer, x, y, x + size, y + size)


# ---- Transistors

def mos(name, kind, w, l, nf, tap=None, gate="left"):
    """nf fingers of w/nf, gates vertical; drains joined by a met1 bus on the channel side,
    sources by one on the far side, the gates by a poly strap under the fingers, contacted
    all along (li1) and brought out on met1 at a pad beyond the diffusion. tap: a substrate
    (or n-well) tap strip beyond the source bus, "source": tied to the sources (a device whose
    source is the supply), "own": with its own pin."""
    d, wf = Dev(name), snap(w / nf)
    xd = snap(nf * l + (nf + 1) * SD)
    d.box("diff", 0, 0, xd, wf)
    implant, other = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    d.box(implant, -0.125, -0.125, xd + 0.125, wf + 0.125)
    if kind == "plvt":
        d.box("lvtn", SD - 0.18, -0.18, xd - SD + 0.18, wf + 0.18)
    for i in range(nf):
        x = snap(SD + i * (l + SD))
        d.box("poly", x, -0.545, x + l, wf + 0.13)
    left, right = (-0.6 if gate in ("left", "both") else SD), (xd + 0.6 if gate in ("right", "both") else xd - SD)
    d.box("poly", left, -0.545, right, -0.075)
    d.box("npc", left, -0.545, right, -0.175)
    d.box("li", left + 0.02, -0.445, right - 0.02, -0.275)
    contacts(d, "licon", left + 0.1, -0.445, right - 0.1, -0.275, 0.17, 0.17)
    for side, cx in (("left", -0.4), ("right", xd + 0.4)):
        if gate in (side, "both"):
            d.box("mcon", cx - 0.085, -0.445, cx + 0.085, -0.275)
            d.box("m1", cx - 0.16, -0.5, cx + 0.16, -0.22)
            d.pin("g", cx, -0.36)
    # source/drain columns
    n = max(1, int((wf - 0.12 + 0.17 + 1e-9) // 0.34))
    span = n * 0.34 - 0.17
    y0 = snap((wf - span) / 2)
    lib, lit = y0 - 0.08, y0 + span + 0.08
    mb = snap(lib + (lit - lib - (int((lit - lib + 0.19 + 1e-9) // 0.36) * 0.36 - 0.19)) / 2)
    mt = snap(mb + int((lit - lib + 0.19 + 1e-9) // 0.36) * 0.36 - 0.19)
    columns = [snap(SD / 2 + i * (l + SD)) for i in range(nf + 1)]
    for i, xc in enumerate(columns):
        for k in range(n):
            d.box("licon", xc - 0.085, y0 + k * 0.34, xc + 0.085, y0 + k * 0.34 + 0.17)
        d.box("li", xc - 0.085, lib, xc + 0.085, lit)
        contacts(d, "mcon", xc - 0.085, mb, xc + 0.085, mt, 0.17, 0.19)
        if i % 2:
            d.box("m1", xc - 0.13, min(lib, mb - 0.06), xc + 0.13, wf + 0.6)
        else:
            d.box("m1", xc - 0.13, -1.745 if tap == "source" else -1.0, xc + 0.13, max(lit, mt + 0.06))
    drains, sources = columns[1::2], columns[0::2]
    d.box("m1", drains[0] - 0.13, wf + 0.3, drains[-1] + 0.13, wf + 0.6)
    d.box("m1", sources[0] - 0.13, -1.0, sources[-1] + 0.13, -0.7)
    d.pin("d", drains[len(drains) // 2], wf + 0.45)
    d.pin("s", sources[len(sources) // 2], -0.85)
    if tap:
        d.box("tap", 0, -1.75, xd, -1.45)
        d.box(other, -0.125, -1.875, xd + 0.125, -1.325)
        contacts(d, "licon", 0.12, -1.685, xd - 0.12, -1.515, 0.17, 0.17)
        d.box("li", 0.0, -1.685, xd, -1.515)
        contacts(d, "mcon", 0.1, -1.685, xd - 0.1, -1.515, 0.17, 0.19)
        d.box("m1", 0.0, -1.745, xd, -1.455)
        if tap == "own":
            d.pin("t", columns[-1], -1.6)
    return d


# ---- Resistors: res_high_po strips of width w, l each, joined in series by their heads

def resistors(name, w, seg, groups):
    """groups: a net label for each strip, left to right. Each group's strips are joined in
    series, alternately at the far and the channel-side heads, so that its two ends are both
    channel-side heads (an even number of strips). Group 0 joins on met1, the others on met2,
    so two interleaved resistors cross each other's joins without touching."""
    d = Dev(name)
    pitch = 1.3 if w < 1 else 2.7
    hw, metal = w / 2, (0.16 if w < 1 else 0.655)
    xs = [snap(i * pitch) for i in range(len(groups))]
    for x in xs:
        d.box("poly", x - hw, -2.08, x + hw, seg + 2.08)
        d.box("polyres", x - hw, 0, x + hw, seg)
        for y1, y2 in ((seg, seg + 2.0), (-2.0, 0)):
            if w < 1:
                d.box("licon", x - 0.095, y1, x + 0.095, y2)
            else:
                d.box("licon", x - 0.45, y1, x - 0.26, y2)
                d.box("licon", x + 0.26, y1, x + 0.45, y2)
        d.box("li", x - hw, seg - 0.08, x + hw, seg + 2.08)
        d.box("li", x - hw, -2.08, x + hw, 0.08)
        for y1, y2 in ((seg + 0.01, seg + 2.0), (-2.0, -0.01)):
            contacts(d, "mcon", x - hw + 0.08, y1, x + hw - 0.08, y2, 0.17, 0.19)
        d.box("m1", x - metal, seg - 0.055, x + metal, seg + 2.05)
        d.box("m1", x - metal, -2.05, x + metal, 0.055)
    x1, x2 = xs[0] - hw, xs[-1] + hw
    d.box("psdm", x1 - 0.11, -2.19, x2 + 0.11, seg + 2.19)
    d.box("npc", x1 - 0.095, -2.175, x2 + 0.095, seg + 2.175)
    d.box("rpm", x1 - 0.46, -2.28, x2 + 0.46, seg + 2.28)
    for g in dict.fromkeys(groups):
        members = [x for x, one in zip(xs, groups) if one == g]
        level = list(dict.fromkeys(groups)).index(g)
        assert len(members) % 2 == 0
        for k in range(len(members) - 1):
            a, b = members[k], members[k + 1]
            far = k % 2 == 0
            if level == 0:          # met1: heads stretched out to a bar 0.55 beyond them
                y1, y2 = ((-2.9, -2.6) if far else (seg + 2.6, seg + 2.9))
                for x in (a, b):
                    d.box("m1", x - metal, min(y1, -2.05) if far else seg + 2.0, x + metal, -2.0 if far else y2)
                d.box("m1", a - metal, y1, b + metal, y2)
            else:                   # met2 from a via1 on each head, bar 1.17 beyond them
                hy = -1.8 if far else seg + 1.8
                y1, y2 = ((-3.5, -3.22) if far else (seg + 3.22, seg + 3.5))
                for x in (a, b):
                    via1(d, x, hy)
                    d.box("m2", x - STUB / 2, min(hy, y1), x + STUB / 2, max(hy, y2))
                d.box("m2", a - STUB / 2, y1, b + STUB / 2, y2)
        d.pin(f"{g}a", members[0], seg + 1.0)
        d.pin(f"{g}b", members[-1], seg + 1.0)
    return d


def via1(d, x, y):
    d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("m1", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
    d.box("m2", x - 0.14, y - 0.16, x + 0.14, y + 0.16)


def via2(d, x, y):
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    d.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ---- MIM capacitors (cap_mim_m3_1): capm on a met3 bottom plate, met4 top plate on via3s

def mim_plate(d, x, y, w, l):
    d.box("capm", x, y, x + w, y + l)
    d.box("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    d.box("m4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    contacts(d, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)


def top_tap(d, x, y):
    """The top plate brought down: met4 from the plate (below y) to a met3 island 1.5 um
    beyond the capm edge at y (the bottom plate rules want 1.2 um from it), then a via2."""
    d.box("m4", x - 0.4, y - 0.5, x + 0.4, y + 2.2)
    d.box("m3", x - 0.5, y + 1.5, x + 0.5, y + 2.3)
    d.box("via3", x - 0.1, y + 1.8, x + 0.1, y + 2.0)
    return (x, y + 1.9, "m3")


def mim(name, w, l):
    d = Dev(name)
    mim_plate(d, 0, 0, w, l)
    d.box("m3", w - 0.6, l, w + 0.2, l + 1.0)     # bottom plate tab
    d.pin("bot", w - 0.2, l + 0.7, "m3")
    d.pins["top"] = top_tap(d, 0.6, l)
    return d


def dummy_array(name, plate=14.5):
    """The dummy input's fixed plate (plate x plate um) in the middle, the 30 fF units in a
    column on either side of it. Each bit's units sit point-symmetric about the plate's
    centre (common centroid): bit 2 in the four corners, bit 1 at left-second and
    right-third, bit 0 at left-third (its mirror place stays empty). Top plates (the dummy
    input) are joined on met4; the units' bottom plates leave sideways on met3 to met2 lines
    beside the columns, which run to the channel. The plate is 14.5 um, not the 15 um of a
    0.46 pF plate alone: the dummy input's own wiring to pd_ret (about 21 fF, core_ac) and the
    off units' share through the bit lines' coupling make up the rest, which the photodiode's
    side does not have (spice/dummy_cap.sp gives the trim runs)."""
    d, unit, gap = Dev(name), 3.72, 1.6
    p = plate
    mim_plate(d, 0, 0, p, p)
    rows = [snap(p / 2 - (4 * unit + 3 * gap) / 2 + k * (unit + gap)) for k in range(4)][::-1]  # top first
    left, right = -gap - unit, snap(p + gap)
    places = {("L", 0): "b2", ("L", 1): "b1", ("L", 2): "b0", ("L", 3): "b2",
              ("R", 0): "b2", ("R", 2): "b1", ("R", 3): "b2"}
    lines = {"L": {"b2": -7.0, "b1": -7.6, "b0": -8.2}, "R": {"b2": snap(p + 7.0), "b1": snap(p + 7.6)}}
    lowest = {}
    for (side, k), bit in places.items():
        x, y = (left if side == "L" else right), rows[k]
        mim_plate(d, x, y, unit, unit)
        yc = snap(y + unit / 2)
        lx = lines[side][bit]
        if side == "L":
            d.box("m3", lx - 0.25, yc - 0.4, x, yc + 0.4)
        else:
            d.box("m3", x + unit, yc - 0.4, lx + 0.25, yc + 0.4)
        via2(d, lx, yc)
        lowest[side, bit] = min(lowest.get((side, bit), yc), yc)
        # top plate to the met4 spine between the column and the fixed plate
        if side == "L":
            d.box("m4", x + unit - 0.5, yc - 0.5, -0.4, yc + 0.5)
        else:
            d.box("m4", snap(p + 0.4), yc - 0.5, x + 0.5, yc + 0.5)
    # met4 spines in the gaps, 0.6 um from the plates' met4 (wide metal wants 0.4)
    top = rows[0] + unit
    for sx in (-1.2, snap(p + 0.4)):
        d.box("m4", sx, rows[-1] + 0.3, sx + 0.8, top - 0.3)
    d.box("m4", -1.2, 5.0, 0.5, 6.0)
    d.box("m4", snap(p - 0.5), 5.0, snap(p + 1.2), 6.0)
    for (side, bit), y in lowest.items():
        x = lines[side][bit]
        d.box("m2", x - STUB / 2, y - 0.185, x + STUB / 2, top + 0.3)
        d.pin(f"{bit}{side}", x, top + 0.3, "m2")
    # bottom plate of the fixed part (pd_ret) and the top plate (dummy input)
    d.box("m3", 5.6, p, 6.6, snap(p + 1.0))
    d.pin("bot", 6.1, snap(p + 0.6), "m3")
    d.pins["top"] = top_tap(d, 9.5, p)
    return d


# ---- Assembly

class Core:
    def __init__(self, order):
        self.ys = {net: snap(0.6 + i * PITCH) for i, net in enumerate(order)}
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")
        self.stubs = []      # (x, y of the pin, its metal, net, device)
        self.pfets = []      # placed boxes of pfets: the n-well covers them
        self.placed = []

    def put(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(
            db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))

    def place(self, dev, x, band, nets, y_edge):
        """band 'N': below the channel, the device's top at y_edge; 'P': above, mirrored. The
        device is moved right in 0.1 um steps until none of its stubs comes nearer than met2
        spacing to another stub (those from below and from above share the met2 layer)."""
        bx1, by1, bx2, by2 = dev.bbox()
        for step in range(200):
            dx = x + step * 0.1 - bx1
            if band == "N":
                tf = lambda px, py: (snap(px + dx), snap(py + y_edge - by2))
            else:
                tf = lambda px, py: (snap(px + dx), snap(-py + y_edge + by2))
            mine = [(*tf(*dev.pins[term][:2]), dev.pins[term][2], net, dev.name) for term, net in nets.items()]
            if not self.collisions(mine):
                break
        else:
            raise SystemExit(f"no place for {dev.name}")
        for layer, x1, y1, x2, y2 in dev.shapes:
            (a, b), (c, e) = tf(x1, y1), tf(x2, y2)
            self.put(layer, min(a, c), min(b, e), max(a, c), max(b, e))
        self.stubs += mine
        (a, b), (c, e) = tf(bx1, by1), tf(bx2, by2)
        box = (min(a, c), min(b, e), max(a, c), max(b, e))
        self.placed.append((dev.name, box))
        return box

    def segment(self, stub):
        x, y, level, net, dev = stub
        ty = self.ys[net]
        return x, min(y, ty) - 0.2, max(y, ty) + 0.2, net, dev

    def collisions(self, new):
        found = []
        for one in new:
            x, lo, hi, net, dev = self.segment(one)
            for other in self.stubs + [s for s in new if s is not one]:
                x2, lo2, hi2, net2, dev2 = self.segment(other)
                near = abs(x - x2) < STUB + 0.14 and (net != net2 or abs(x - x2) > 0.001)
                if near and lo < hi2 and lo2 < hi:
                    found.append((net, dev, x, net2, dev2, x2))
        return found

    def route(self):
        """Each stub met2 from its pin to its net's track; the tracks on met3."""
        ys, spans = self.ys, {}
        for x, y, level, net, _ in self.stubs:
            ty = ys[net]
            if level == "m1":
                self.put("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                self.put("m1", x - 0.16, y - 0.14, x + 0.16, y + 0.14)
            elif level == "m3":
                self.put("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.put("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            ext = 0.16 if level == "m1" else 0.185
            lo, hi = (y - ext, ty + 0.185) if y < ty else (ty - 0.185, y + ext)
            self.put("m2", x - STUB / 2, lo, x + STUB / 2, hi)
            self.put("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            mid = (min(xs) + max(xs)) / 2
            spans[net] = (min(min(xs) - 0.3, mid - 0.5), max(max(xs) + 0.3, mid + 0.5))
            self.put("m3", *spans[net][:1], ys[net] - TRACK / 2, spans[net][1], ys[net] + TRACK / 2)
        if clash := self.collisions([]):
            raise SystemExit(f"stubs collide: {clash[0]}")
        return ys, spans

    def label(self, net, x, y, layer="m3label"):
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Text(net, round(x * 1000), round(y * 1000)))


def build(path):
    # Tracks from the bottom: nets of the devices below the channel only, then the nets
    # that both sides reach, then those of the devices above only; so a stub from below and
    # one from above can meet only on a net of both. The two inputs' tracks have a vssa
    # shield on either side and the same length: alike to ground, not to each other or to
    # tp and tn (a pd_in-tp coupling adds to C_F).
    order = ["i0", "s_sk", "s_sr", "s_sd", "vg", "x_s", "x_n", "nd_s", "nd_n", "nm_s", "nm_n",
             "vssa", "ng", "pwrb", "pwr", "trim0", "trim1", "trim2", "g0", "g1", "g2", "nc_s", "nc_n",
             "tp", "shield1", "pd_in", "shield2", "din", "shield3", "tn", "ibp", "b0", "b1", "b2",
             "pd_ret", "vdda"]
    core = Core(order)
    top = snap(0.6 + len(order) * PITCH - 0.1)
    yn, yp = -GAP, top + GAP

    # ---- Below the channel, left to right.
    # The three sinks' source resistors, then the gate diode, the sink and its replica side
    # by side (alike in every surrounding: the replica loads the dummy input as the sink
    # loads pd_in), then the input pair, its pull-downs and R_F, all close to one another so
    # that the two inputs' tracks stay short.
    x = 0.0
    rs = resistors("RS", 1.41, 24, ["sd", "sd", "sk", "sk", "sr", "sr"])
    box = core.place(rs, x, "N", {"sda": "vssa", "sdb": "s_sd", "ska": "vssa", "skb": "s_sk", "sra": "s_sr", "srb": "vssa"}, yn)
    x = box[2] + 2.0
    for name, dnet, gnet, snet in (("XSD", "i0", "i0", "s_sd"), ("XSK", "pd_in", "vg", "s_sk"), ("XSR", "din", "ng", "s_sr")):
        box = core.place(mos(name, "n", 60, 2, 6, tap="own"), x, "N", {"d": dnet, "g": gnet, "s": snet, "t": "vssa"}, yn)
        x = box[2] + 1.5
    # The two input devices, each split in two, ABBA: a gradient across them moves both
    # TIAs alike.
    for name, dnet, gnet in (("XM1S_a", "x_s", "pd_in"), ("XM1N_a", "x_n", "din"),
                             ("XM1N_b", "x_n", "din"), ("XM1S_b", "x_s", "pd_in")):
        box = core.place(mos(name, "n", 24, 0.35, 4, tap="source"), x, "N", {"d": dnet, "g": gnet, "s": "vssa"}, yn)
        x = box[2] + 1.0
    # The inputs' pull-downs, a pair of equal switches side by side.
    for name, dnet in (("XND2", "pd_in"), ("XND3", "din")):
        box = core.place(mos(name, "n", 0.42, 0.15, 1, tap="source"), x, "N", {"d": dnet, "g": "pwrb", "s": "vssa"}, yn)
        x = box[2] + 1.0
    x += 1.0
    # R_F of both TIAs interleaved strip by strip (S N S N ...): four strips of 25.25 um each.
    rf = resistors("RF", 0.35, 25.25, ["s", "n"] * 4)
    box = core.place(rf, x, "N", {"sa": "pd_in", "sb": "tp", "na": "din", "nb": "tn"}, yn)
    x = box[2] + 2.0
    for name, dnet, gnet, snet, tap in (
            ("XM2S", "tp", "nc_s", "x_s", None), ("XM2N", "tn", "nc_n", "x_n", None),
            ("XMSS", "nd_s", "pwr", "nm_s", None), ("XMSN", "nd_n", "pwr", "nm_n", None),
            ("XMCS", "nm_s", "nd_s", "vssa", "source"), ("XMCN", "nm_n", "nd_n", "vssa", "source")):
        size = {"XM2": (16, 0.15, 4), "XMS": (2, 0.15, 1), "XMC": (1.34, 0.15, 1)}[name[:3]]
        box = core.place(mos(name, "n", *size, tap=tap), x, "N", {"d": dnet, "g": gnet, "s": snet}, yn)
        x = box[2] + 1.0
    for name, dnet, gnet in (("XND1", "i0", "pwrb"), ("XNI", "pwrb", "pwr"), ("XN0", "g0", "trim0"),
                             ("XN1", "g1", "trim1"), ("XN2", "g2", "trim2")):
        box = core.place(mos(name, "n", 0.42, 0.15, 1, tap="source"), x, "N", {"d": dnet, "g": gnet, "s": "vssa"}, yn)
        x = box[2] + 1.0
    x += 1.0
    # R_B of both TIAs interleaved the same way; then the replica filter's resistor.
    rb = resistors("RB", 0.35, 16, ["s", "n"] * 2)
    box = core.place(rb, x, "N", {"sa": "nc_s", "sb": "nd_s", "na": "nc_n", "nb": "nd_n"}, yn)
    x = box[2] + 2.0
    rg = resistors("RG", 0.35, snap(137 / 6), ["g"] * 6)
    core.place(rg, x, "N", {"ga": "i0", "gb": "ng"}, yn)

    # ---- Above the channel: the capacitors over the sinks and the input pair (the dummy
    # array and both C_F next to the inputs' devices), then the pfets in one n-well.
    x = 0.0
    box = core.place(mim("XCG", 27, 27), x, "P", {"top": "ng", "bot": "vssa"}, yp)
    x = box[2] + 3.0
    arr = dummy_array("XDC")
    box = core.place(arr, x, "P", {"top": "din", "bot": "pd_ret", "b2L": "b2", "b1L": "b1", "b0L": "b0",
                                   "b2R": "b2", "b1R": "b1"}, yp)
    # pd_in's landing: the same met2 stub, met3 island, via3 and met4 tab as the dummy
    # input's connection to the array's top plates, so that the two inputs' routes match.
    pad = Dev("pd_in_pad")
    pad.box("m3", -0.5, -0.4, 0.5, 0.4)
    pad.box("via3", -0.1, -0.1, 0.1, 0.1)
    pad.box("m4", -0.4, -2.4, 0.4, 0.3)
    pad.pins["top"] = (0.0, 0.0, "m3")
    box = core.place(pad, box[2] + 1.5, "P", {"top": "pd_in"}, yp)
    x = box[2] + 3.0
    # C_F of both TIAs side by side, alike in every surrounding.
    for name, top_net, bot_net in (("XCFS", "tp", "pd_in"), ("XCFN", "tn", "din")):
        box = core.place(mim(name, 5.5, 5.5), x, "P", {"top": top_net, "bot": bot_net}, yp)
        x = box[2] + 2.0
    x += 3.0
    # lvt pfets (the loads side by side, then the half-diodes and cascode-bias sources in
    # pairs), then the standard pfets
    for name, w, l, nf, dnet, gnet in (("XM3S", 36, 1, 6, "tp", "ibp"), ("XM3N", 36, 1, 6, "tn", "ibp"),
                                       ("XMBS", 1.5, 1, 1, "ibp", "ibp"), ("XMBN", 1.5, 1, 1, "ibp", "ibp"),
                                       ("XM4S", 3, 1, 1, "nc_s", "ibp"), ("XM4N", 3, 1, 1, "nc_n", "ibp")):
        box = core.place(mos(name, "plvt", w, l, nf, tap="source"), x, "P", {"d": dnet, "g": gnet, "s": "vdda"}, yp)
        core.pfets.append(box)
        x = box[2] + 1.0
    x += 0.5
    for name, w, dnet, gnet, snet, tap in (
            ("XMP1S", 1, "ibp", "pwr", "vdda", "source"), ("XMP2S", 1, "nc_s", "pwr", "vdda", "source"),
            ("XMP1N", 1, "ibp", "pwr", "vdda", "source"), ("XMP2N", 1, "nc_n", "pwr", "vdda", "source"),
            ("XPI", 0.84, "pwrb", "pwr", "vdda", "source"), ("XP0", 0.84, "g0", "trim0", "vdda", "source"),
            ("XP1", 0.84, "g1", "trim1", "vdda", "source"), ("XP2", 0.84, "g2", "trim2", "vdda", "source"),
            ("XS0", 1, "b0", "g0", "pd_ret", None), ("XS1", 2, "b1", "g1", "pd_ret", None),
            ("XS2", 4, "b2", "g2", "pd_ret", None)):
        box = core.place(mos(name, "p", w, 0.15, 1, tap=tap), x, "P", {"d": dnet, "g": gnet, "s": snet}, yp)
        core.pfets.append(box)
        x = box[2] + 1.0
    core.put("nwell", min(b[0] for b in core.pfets) - 0.4, min(b[1] for b in core.pfets) - 0.4,
             max(b[2] for b in core.pfets) + 0.4, max(b[3] for b in core.pfets) + 0.4)

    ys, spans = core.route()
    # Both inputs' tracks over the same span; the shields over it too, each joined to the
    # vssa track by a met2 stub left of every device.
    lo = min(spans["pd_in"][0], spans["din"][0])
    hi = max(spans["pd_in"][1], spans["din"][1])
    for net in ("pd_in", "din"):
        core.put("m3", lo, ys[net] - TRACK / 2, hi, ys[net] + TRACK / 2)
    sx = snap(min(b[0] for _, b in core.placed) - 1.0)
    core.put("m3", sx - 0.3, ys["vssa"] - TRACK / 2, spans["vssa"][0] + 0.1, ys["vssa"] + TRACK / 2)
    for net in ("shield1", "shield2", "shield3"):
        core.put("m3", sx - 0.3, ys[net] - TRACK / 2, hi + 0.7, ys[net] + TRACK / 2)
        core.put("via2", sx - 0.1, ys[net] - 0.1, sx + 0.1, ys[net] + 0.1)
    core.put("via2", sx - 0.1, ys["vssa"] - 0.1, sx + 0.1, ys["vssa"] + 0.1)
    core.put("m2", sx - STUB / 2, ys["vssa"] - 0.185, sx + STUB / 2, ys["shield3"] + 0.185)
    for net in ("pd_in", "pd_ret", "tp", "tn", "vg", "trim2", "trim1", "trim0", "ibp", "i0", "pwr", "vdda", "vssa"):
        core.label(net, spans[net][0] + 0.2, ys[net])
    core.layout.write(path)
    return core


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
