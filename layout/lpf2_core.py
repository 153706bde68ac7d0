"""lpf2_core drawn with klayout.db, written to build/gds/lpf2_core.gds or the path given."""

import os
import sys

import klayout.db as db

# devices: kind, finger width, length, fingers, drain, gate, source (um)
# xdum1 and xdum2 are the four 800 um dummies of each capacitor node; nend, pend and pcend are
# the shorted fingers at the row ends, which LVS drops.
DEVICES = {
    "xm21": ("n", 50, 2, 8, "d21", "in", "x1"),
    "xm31": ("n", 50, 2, 8, "b1", "b1", "x1"),
    "xdum1": ("n", 50, 2, 64, "x1", "cl", "x1"),
    "xm22": ("n", 50, 2, 8, "d22", "b1", "x2"),
    "xm32": ("n", 50, 2, 8, "b2", "b2", "x2"),
    "xdum2": ("n", 50, 2, 64, "x2", "cl", "x2"),
    "xmd1": ("n", 20, 20, 2, "in", "in", "vss"),
    "xmf1": ("n", 20, 20, 2, "df1", "b1", "vss"),
    "xmf2": ("n", 20, 20, 2, "in", "b2", "vss"),
    "xmo": ("n", 20, 20, 2, "dout", "b2", "vss"),
    "xcs1": ("n", 20, 20, 2, "cl", "cl", "vss"),
    "xcs2": ("n", 20, 2, 1, "vcas", "vcas", "cl"),
    "xc21": ("n", 20, 2, 1, "vdd", "vcas", "d21"),
    "xc22": ("n", 20, 2, 1, "vdd", "vcas", "d22"),
    "xcf1": ("n", 20, 2, 1, "fb", "vcas", "df1"),
    "xco": ("n", 20, 2, 1, "out", "vcas", "dout"),
    "nend": ("n", 20, 20, 2, "vss", "vss", "vss"),
    "xmp1": ("p", 25, 20, 2, "p1", "fb", "vdd"),
    "xmp2": ("p", 25, 20, 2, "p2", "fb", "vdd"),
    "pend": ("p", 25, 20, 2, "vdd", "vdd", "vdd"),
    "xpc1": ("p", 25, 0.5, 2, "fb", "pcas", "p1"),
    "xpc2": ("p", 25, 0.5, 2, "in", "pcas", "p2"),
    "pcend": ("p", 25, 0.5, 2, "vdd", "vdd", "vdd"),
}

# trim diodes in the grounded pocket: cathode net, width, height (um)
TRIMS = {"xtrim1": ("x1", 20.0, 20.0), "xtrim2": ("x2", 20.0, 20.0)}

# MIM units: capm side, gap, and which plate each position of the row takes
MIM_SIDE = 110.0
MIM_GAP = 5.0
MIM_ORDER = ["x1", "x2", "x2", "x1", "x2", "x1", "x1", "x2"]

PORTS = ["vdd", "vss", "in", "out", "b1", "b2", "x1", "x2", "vcas", "pcas"]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "diode": (81, 23), "boundary": (235, 4),
}

# rules used below, from the kit's periphery rules
SD = 0.29             # contacted source or drain stripe
DIFF_GAP = 0.51       # between diffusions that do not share a stripe
CUT = 0.17            # licon and mcon
CUT_PITCH = 0.5
TAP_WIDTH = 0.41
TAP_GAP = 0.7
STRAP = 0.32          # met1 over a stripe, wide enough for via1 on it
LI_WIDTH = 0.33
HEAD_Y = -0.5         # gate contact centre below the diffusion
POLY_BOTTOM = -0.7
ENDCAP = 0.2
STRIP_LOW = -1.6      # bottom tap strip, below the gate heads
IMPLANT = 0.125
TRACK = 0.4           # met2 track and met3 riser width
PITCH = 1.0
POCKET_MARGIN = 1.0
DNW_MARGIN = 1.5
NWELL_OUT = 0.5
SUBSTRATE_GAP = 6.0
STRIP_WIDTH = 3.0     # n-well between two pockets

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lpf2_core")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(cell, layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer_index[layer]).insert(box)
    return box


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    return rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut_column(cell, x, y0, y1, layer="licon"):
    count = int((y1 - y0 - CUT) / CUT_PITCH) + 1
    for index in range(count):
        centred(cell, layer, x, y0 + CUT / 2 + index * CUT_PITCH, CUT)
    return y0 + CUT / 2, y0 + CUT / 2 + (count - 1) * CUT_PITCH


def contacted_stripe(cell, x, height):
    """licon, li, mcon and met1 down a stripe centred on x, from y = 0 to height"""
    low, high = cut_column(cell, x, 0.2, height - 0.2)
    rect(cell, "li", x - LI_WIDTH / 2, low - 0.165, x + LI_WIDTH / 2, high + 0.165)
    cut_column(cell, x, 0.2, height - 0.2, "mcon")
    rect(cell, "met1", x - STRAP / 2, low - 0.145, x + STRAP / 2, high + 0.145)


# unit cells
unit_cells = {}


def finger_cell(kind, width, length):
    key = (kind, width, length)
    if key in unit_cells:
        return unit_cells[key]
    cell = layout.create_cell(f"{kind}fet_finger_w{width:g}_l{length:g}".replace(".", "p"))
    rect(cell, "diff", 0, 0, 2 * SD + length, width)
    for x in (SD / 2, SD + length + SD / 2):
        contacted_stripe(cell, x, width)
    gate = SD + length / 2
    rect(cell, "poly", SD, POLY_BOTTOM, SD + length, width + ENDCAP)
    centred(cell, "licon", gate, HEAD_Y, CUT)
    centred(cell, "li", gate, HEAD_Y, LI_WIDTH)
    centred(cell, "mcon", gate, HEAD_Y, CUT)
    unit_cells[key] = cell
    return cell


def tap_cell(kind, height):
    key = ("tap", kind, height)
    if key in unit_cells:
        return unit_cells[key]
    cell = layout.create_cell(f"{kind}tap_h{height:g}")
    rect(cell, "tap", 0, 0, TAP_WIDTH, height)
    contacted_stripe(cell, TAP_WIDTH / 2, height)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, -IMPLANT, -IMPLANT, TAP_WIDTH + IMPLANT, height + IMPLANT)
    unit_cells[key] = cell
    return cell


def diode_cell(width, height):
    cell = layout.create_cell(f"ndiode_w{width:g}_h{height:g}".replace(".", "p"))
    rect(cell, "diff", 0, 0, width, height)
    rect(cell, "diode", 0, 0, width, height)
    rect(cell, "nsdm", -IMPLANT, -IMPLANT, width + IMPLANT, height + IMPLANT)
    columns = int((width - 0.4) / 1.0) + 1
    stripes = [0.3 + index * (width - 0.6) / max(columns - 1, 1) for index in range(columns)]
    for x in stripes:
        contacted_stripe(cell, x, height)
    return cell, stripes


def mim_cell():
    cell = layout.create_cell("mim_unit")
    rect(cell, "capm", 0, 0, MIM_SIDE, MIM_SIDE)
    # Top plate contacted along two edges only: Magic reads met4 over the whole plate as extra
    # capacitance to the bottom plate, about 1 pF a unit.
    count = int((MIM_SIDE - 2.0) / 1.0) + 1
    for y in (1.5, MIM_SIDE - 1.5):
        rect(cell, "met4", 0.5, y - 1.0, MIM_SIDE - 0.5, y + 1.0)
        for i in range(count):
            centred(cell, "via3", 1.0 + i * 1.0, y, 0.2)
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


# rows
drawn = {}    # fingers placed, by device


class Row:
    """One row of fingers (or taps, or a diode) with its tracks above and below."""

    def __init__(self, name, kind, height, x0, strips=False):
        self.name, self.kind, self.height, self.x0 = name, kind, height, x0
        self.strips = strips
        self.tap_x = []
        self.x = x0
        self.last_net = None
        self.stripes = []      # (x, net) of every contacted stripe
        self.gates = []        # (x, net) of every gate head
        self.diff_x = [None, None]
        self.segments = []     # diffusion between taps, one implant each
        self.open = False

    def _extend(self, x0, x1):
        self.diff_x[0] = x0 if self.diff_x[0] is None else min(self.diff_x[0], x0)
        self.diff_x[1] = x1 if self.diff_x[1] is None else max(self.diff_x[1], x1)
        if self.open:
            self.segments[-1][1] = x1
        else:
            self.segments.append([x0, x1])
            self.open = True

    def tap(self, net):
        self.open = False
        if self.stripes:
            self.x += TAP_GAP
        place(tap_cell("p" if self.kind == "n" else "n", self.height), self.x, 0)
        self.stripes.append((snap(self.x + TAP_WIDTH / 2), net))
        self.tap_x.append(self.x)
        self.x += TAP_WIDTH + TAP_GAP
        self.last_net = None

    def fingers(self, sequence):
        """sequence of device names, one entry for each finger, oriented to share stripes"""
        for position, name in enumerate(sequence):
            if name.startswith("tap:"):
                self.tap(name[4:])
                continue
            kind, width, length, _, drain, gate, source = DEVICES[name]
            assert kind == self.kind and width == self.height, name
            drawn[name] = drawn.get(name, 0) + 1
            if self.last_net in (source, drain):
                left = self.last_net
                self.x -= SD
            else:
                following = sequence[position + 1] if position + 1 < len(sequence) else None
                following = DEVICES.get(following)
                left = source if following and drain in (following[4], following[6]) else drain
                if self.last_net is not None:
                    self.x += DIFF_GAP
            right = drain if left == source else source
            place(finger_cell(kind, width, length), self.x, 0)
            self._extend(self.x, self.x + 2 * SD + length)
            self.stripes.append((snap(self.x + SD / 2), left))
            self.stripes.append((snap(self.x + SD + length + SD / 2), right))
            self.gates.append((snap(self.x + SD + length / 2), gate))
            self.x += 2 * SD + length
            self.last_net = right

    def diode(self, net, width, height):
        cell, stripes = diode_cell(width, height)
        place(cell, self.x, 0)
        self._extend(self.x, self.x + width)
        self.stripes += [(snap(self.x + x), net) for x in stripes]
        self.x += width

    def finish(self):
        # implant between taps, one npc strip over the gate heads
        implant = "nsdm" if self.kind == "n" else "psdm"
        for x0, x1 in self.segments:
            rect(top, implant, x0 - IMPLANT, -IMPLANT, x1 + IMPLANT, self.height + IMPLANT)
        if self.gates:
            rect(top, "npc", self.diff_x[0], HEAD_Y - 0.185, self.diff_x[1], HEAD_Y + 0.185)
        if self.strips:
            for y in (STRIP_LOW, self.height + 0.5):
                self.strip(y)
        low = STRIP_LOW - 1.0 if self.strips else -1.6
        self.stripes = sorted(set(self.stripes))
        self.top_nets = list(dict.fromkeys(net for _, net in self.stripes))
        self.bottom_nets = list(dict.fromkeys(net for _, net in self.gates))
        high = self.height + 2.0 if self.strips else self.height + 1.6
        self.top_y = {net: high + index * PITCH for index, net in enumerate(self.top_nets)}
        self.bottom_y = {net: low - index * PITCH for index, net in enumerate(self.bottom_nets)}
        self.x1 = self.x
        return self

    def strip(self, y):
        """a tap strip along the row at y, joined in li to the end taps"""
        x0, x1 = self.tap_x[0], self.tap_x[-1] + TAP_WIDTH
        rect(top, "tap", x0, y, x1, y + TAP_WIDTH)
        implant = "psdm" if self.kind == "n" else "nsdm"
        rect(top, implant, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP_WIDTH + IMPLANT)
        count = int((x1 - x0 - 0.4 - CUT) / CUT_PITCH) + 1
        for index in range(count):
            centred(top, "licon", x0 + 0.2 + CUT / 2 + index * CUT_PITCH, y + TAP_WIDTH / 2, CUT)
        rect(top, "li", x0, y + TAP_WIDTH / 2 - LI_WIDTH / 2, x1, y + TAP_WIDTH / 2 + LI_WIDTH / 2)
        for x in (x0, self.tap_x[-1]):
            centre = x + TAP_WIDTH / 2
            rect(top, implant, x - IMPLANT, min(y, self.height / 2), x + TAP_WIDTH + IMPLANT,
                 max(y + TAP_WIDTH, self.height / 2))
            rect(top, "li", centre - LI_WIDTH / 2, min(y, self.height / 2),
                 centre + LI_WIDTH / 2, max(y + TAP_WIDTH / 2, self.height / 2))

    def outline(self):
        """diffusion, taps and gate heads, the part that must sit in the row's well"""
        if self.strips:
            return db.DBox(self.x0, STRIP_LOW, self.x1, self.height + 0.5 + TAP_WIDTH)
        return db.DBox(self.x0, POLY_BOTTOM if self.gates else 0, self.x1, self.height + ENDCAP)


def via1(x, y):
    centred(top, "via1", x, y, 0.15)
    centred(top, "met1", x, y, STRAP, 0.4)


def via2(x, y):
    centred(top, "via2", x, y, 0.2)
    centred(top, "met2", x, y, TRACK, TRACK)
    centred(top, "met3", x, y, TRACK, TRACK)


def via3(x, y):
    centred(top, "via3", x, y, 0.2)
    centred(top, "met3", x, y, TRACK, TRACK)
    centred(top, "met4", x, y, TRACK, TRACK)


def wire_row(row, risers, next_riser):
    """straps from stripes and gates to the row's tracks; each track gets one riser"""
    for x, net in row.stripes:
        y = row.top_y[net]
        rect(top, "met1", x - STRAP / 2, row.height / 2, x + STRAP / 2, y + 0.2)
        via1(x, y)
    for x, net in row.gates:
        y = row.bottom_y[net]
        rect(top, "met1", x - STRAP / 2, HEAD_Y + 0.2, x + STRAP / 2, y - 0.2)
        centred(top, "met1", x, HEAD_Y, STRAP, 0.41)
        via1(x, y)
    for nets, points in ((row.top_y, row.stripes), (row.bottom_y, row.gates)):
        for net, y in nets.items():
            xs = [x for x, n in points if n == net]
            riser_x = next_riser()
            rect(top, "met2", min(xs + [riser_x]) - 0.3, y - TRACK / 2, max(xs + [riser_x]) + 0.3,
                 y + TRACK / 2)
            via2(riser_x, y)
            risers.append((riser_x, y, net))


def riser_allocator(x0):
    state = {"x": x0}

    def allocate():
        state["x"] += PITCH
        return state["x"]
    return allocate


# floor plan, left to right in one band
risers = []
rows = []
pocket_rows = {"x1": [], "x2": [], "vss": []}

ring = Row("ring_tap", "p", 50, 12.0)   # n-tap of the deep n-well's ring, tied to vdd
ring.tap("vdd")
rows.append(ring.finish())
x = ring.x0 - 0.5 + DNW_MARGIN + POCKET_MARGIN

# x1 and x2 pockets: the same rows, a p-tap every ten fingers for latch-up
for net, devices in (("x1", ("xm21", "xm31", "xdum1")), ("x2", ("xm22", "xm32", "xdum2"))):
    shift_in, shift_diode, dummy = devices
    body = "tap:" + net
    sequence = [body]
    for group in ([dummy] * 10, [dummy] * 10, [dummy] * 10, [dummy] * 2 + [shift_in] * 8,
                  [shift_diode] * 8 + [dummy] * 2, [dummy] * 10, [dummy] * 10, [dummy] * 10):
        sequence += group + [body]
    row = Row(f"pocket_{net}", "n", 50, x)
    row.fingers(sequence)
    rows.append(row.finish())
    pocket_rows[net].append(row)
    x = row.x1 + 2 * POCKET_MARGIN + STRIP_WIDTH

ground = Row("ground_units", "n", 20, x, strips=True)
ground.fingers(["tap:vss", "nend", "xmd1", "xmf2", "xmo", "xmf1", "xmf1", "xmo", "xmf2", "xmd1",
                "nend", "tap:vss"])
rows.append(ground.finish())
pocket_rows["vss"].append(ground)

cascodes = Row("cascodes", "n", 20, ground.x1 + 3.0, strips=True)
cascodes.fingers(["tap:vss", "xcs2", "xcs1", "xcs1", "xc21", "xc22", "xcf1", "xco", "tap:vss"])
rows.append(cascodes.finish())
pocket_rows["vss"].append(cascodes)

x = cascodes.x1 + 3.0
for name, (net, width, height) in TRIMS.items():
    trim = Row(name, "n", height, x)
    trim.tap("vss")
    trim.diode(net, width, height)
    trim.tap("vss")
    rows.append(trim.finish())
    pocket_rows["vss"].append(trim)
    x = trim.x1 + 3.0

# deep n-well, its n-well ring with an n-tap ring, and the pockets as holes of equal height
holes = {}
for net, members in pocket_rows.items():
    box = db.DBox()
    for row in members:
        box += row.outline()
    holes[net] = box.enlarged(db.DVector(POCKET_MARGIN, POCKET_MARGIN))
low = min(box.bottom for box in holes.values())
high = max(box.top for box in holes.values())
holes = {net: db.DBox(box.left, low, box.right, high) for net, box in holes.items()}
dnw = db.DBox()
for box in holes.values():
    dnw += box
dnw = dnw.enlarged(db.DVector(DNW_MARGIN, DNW_MARGIN))
rect(top, "dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
well = db.Region(db.Box(dnw.enlarged(db.DVector(NWELL_OUT, NWELL_OUT)).to_itype(layout.dbu)))
for box in holes.values():
    well -= db.Region(db.Box(box.to_itype(layout.dbu)))
top.shapes(layer_index["nwell"]).insert(well)

inner = dnw.enlarged(db.DVector(-0.5, -0.5))
ring_x = [inner.right - TAP_WIDTH]
ordered = sorted(holes.values(), key=lambda box: box.left)
ring_x += [(left.right + right.left - TAP_WIDTH) / 2 for left, right in zip(ordered, ordered[1:])]
tap_ring = [db.DBox(x, inner.bottom, x + TAP_WIDTH, inner.top) for x in ring_x]
tap_ring += [db.DBox(inner.left, y, inner.right, y + TAP_WIDTH) for y in (inner.bottom, inner.top - TAP_WIDTH)]
for box in tap_ring:
    rect(top, "tap", box.left, box.bottom, box.right, box.top)
    rect(top, "nsdm", box.left - IMPLANT, box.bottom - IMPLANT, box.right + IMPLANT, box.top + IMPLANT)
    rect(top, "li", box.left, box.bottom, box.right, box.top)
    centre = box.center()
    if box.width() < box.height():
        count = int((box.height() - 2.0 - CUT) / CUT_PITCH) + 1
        for index in range(count):
            centred(top, "licon", centre.x, box.bottom + 1.0 + CUT / 2 + index * CUT_PITCH, CUT)
    else:
        count = int((box.width() - 0.4 - CUT) / CUT_PITCH) + 1
        for index in range(count):
            centred(top, "licon", box.left + 0.2 + CUT / 2 + index * CUT_PITCH, centre.y, CUT)

# the ring's left side is the ring row's tap, joined to the rest in li
rect(top, "li", inner.left, inner.bottom, inner.left + TAP_WIDTH, inner.top)

# substrate tap, then the pMOS in their own n-well
substrate = Row("substrate_tap", "n", 20, dnw.right + NWELL_OUT + 2.0)
substrate.tap("vss")
rows.append(substrate.finish())

x = substrate.x1 + SUBSTRATE_GAP
mirror = Row("pmos_mirror", "p", 25, x, strips=True)
mirror.fingers(["tap:vdd", "pend", "xmp1", "xmp2", "xmp2", "xmp1", "pend", "tap:vdd"])
rows.append(mirror.finish())
pcascode = Row("pmos_cascodes", "p", 25, mirror.x1 + 3.0)
pcascode.fingers(["tap:vdd", "pcend", "xpc1", "xpc2", "xpc2", "xpc1", "pcend", "tap:vdd"])
rows.append(pcascode.finish())
pbox = mirror.outline() + pcascode.outline()
pbox = pbox.enlarged(db.DVector(POCKET_MARGIN, POCKET_MARGIN))
rect(top, "nwell", pbox.left, pbox.bottom, pbox.right, pbox.top)

# every finger of the table, and no more
missing = {name: (fingers, drawn.get(name, 0)) for name, (_, _, _, fingers, *_) in DEVICES.items()
           if drawn.get(name, 0) != fingers}
assert not missing, f"fingers in the table against fingers drawn: {missing}"

# straps, tracks and risers
for row in rows:
    wire_row(row, risers, riser_allocator(row.x0 - 2.0 if row is ring else row.x0 + 0.5))

# trunks above every row: vss, x1 and x2 first, for the MIM array above them
band_bottom = max(max(row.top_y.values()) for row in rows) + 2.0
trunk_nets = ["vss", "x1", "x2"] + sorted({net for _, _, net in risers} - {"vss", "x1", "x2"})
trunk_y = {net: band_bottom + (len(trunk_nets) - 1 - index) * PITCH for index, net in enumerate(trunk_nets)}
band_top = band_bottom + (len(trunk_nets) - 1) * PITCH

array_x0 = 12.0
array_y0 = band_top + 6.0
tongue_x = {"x1": 2.0, "x2": 5.0, "vss": array_x0 + 2.0}
trunk_x = {net: [tongue_x[net]] if net in tongue_x else [] for net in trunk_nets}
for x, y, net in risers:
    rect(top, "met3", x - TRACK / 2, y - 0.2, x + TRACK / 2, trunk_y[net] + 0.2)
    via2(x, trunk_y[net])
    trunk_x[net].append(x)
for net, xs in trunk_x.items():
    y = trunk_y[net]
    rect(top, "met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    if net in PORTS:
        top.shapes(layer_index["met2_label"]).insert(db.DText(net, db.DTrans(db.DVector(min(xs), y))))

# MIM array: one row, C1 and C2 interleaved about the centre, bottom plates on one met3 sheet
unit = mim_cell()
unit_x = [array_x0 + index * (MIM_SIDE + MIM_GAP) for index in range(len(MIM_ORDER))]
for x in unit_x:
    place(unit, x, array_y0)
array_x1 = unit_x[-1] + MIM_SIDE
rect(top, "met3", array_x0 - 1.0, array_y0 - 1.0, array_x1 + 1.0, array_y0 + MIM_SIDE + 1.0)
rect(top, "met3", tongue_x["vss"] - 1.0, trunk_y["vss"] - 0.5, tongue_x["vss"] + 1.0, array_y0)
for offset in (-0.5, 0.5):
    centred(top, "via2", tongue_x["vss"] + offset, trunk_y["vss"], 0.2)
rect(top, "met2", tongue_x["vss"] - 1.0, trunk_y["vss"] - 0.2, tongue_x["vss"] + 1.0, trunk_y["vss"] + 0.2)

# top plates: x1 to a bus above the array, x2 to a bus below it
bus_y = {"x1": array_y0 + MIM_SIDE + 3.0, "x2": array_y0 - 3.0}
for x, net in zip(unit_x, MIM_ORDER):
    centre = x + MIM_SIDE / 2
    if net == "x1":
        rect(top, "met4", centre - 1.0, array_y0 + MIM_SIDE - 1.0, centre + 1.0, bus_y[net])
    else:
        rect(top, "met4", centre - 1.0, array_y0 + 1.0, centre + 1.0, bus_y[net])
for net in ("x1", "x2"):
    centres = [x + MIM_SIDE / 2 for x, n in zip(unit_x, MIM_ORDER) if n == net]
    rect(top, "met4", tongue_x[net] - 1.0, bus_y[net] - 1.0, max(centres) + 1.0, bus_y[net] + 1.0)
    rect(top, "met4", tongue_x[net] - 1.0, trunk_y[net] + 1.0, tongue_x[net] + 1.0, bus_y[net] + 1.0)
    via3(tongue_x[net], trunk_y[net] + 1.2)
    rect(top, "met3", tongue_x[net] - TRACK / 2, trunk_y[net] - 0.2, tongue_x[net] + TRACK / 2,
         trunk_y[net] + 1.4)
    via2(tongue_x[net], trunk_y[net])

bounds = top.dbbox()
rect(top, "boundary", bounds.left, bounds.bottom, bounds.right, bounds.top)

# well junctions for the placed core's parasitic subcircuit
for net, box in holes.items():
    print(f"pocket {net}: area {box.area():.1f} um2, perimeter {box.perimeter():.1f} um")
print(f"deep n-well: area {dnw.area():.1f} um2, perimeter {dnw.perimeter():.1f} um")
print(f"cell: {bounds.width():.1f} x {bounds.height():.1f} um")

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lpf2_core.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output, options)
