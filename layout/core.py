import os
import klayout.db as db

MODELS = {"sg13_hv_pmos": "p", "sg13_hv_nmos": "n"}


def microns(text):
    if not text.endswith("u"):
        raise ValueError("size %r is not in um" % text)
    return float(text[:-1])


def read_cell(path):
    """MOS name: (type, drain, gate, source, w, l, fingers); cap name: (top, bottom, w, l);
    schottky name: (anode, cathode, substrate, w, l, units)."""
    lines = []
    for raw in open(path):
        text = raw.split(";")[0].strip()
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    devices, caps, clamps, body = {}, {}, {}, False
    for fields in map(str.split, lines):
        if fields[0].lower() in (".subckt", ".ends"):
            body = fields[0].lower() == ".subckt"
        elif body:
            name, nets = fields[0].upper(), [net.upper() for net in fields[1:4]]
            size = dict(item.split("=", 1) for item in fields if "=" in item)
            if fields[4] == "schottky_nbl1":
                # the model's default size is the unit the PCell draws
                w, l = microns(size.get("w", "0.3u")), microns(size.get("l", "1u"))
                units = int(size.get("Nx", 1)) * int(size.get("Ny", 1))
                clamps[name] = (*nets, w, l, units)
                continue
            w, l = microns(size["w"]), microns(size["l"])
            if fields[3] == "cap_cmim":
                caps[name] = (nets[0], nets[1], w, l)
            elif fields[5] in MODELS:
                count = int(size.get("m", 1))
                devices[name] = (MODELS[fields[5]], *nets, w * count, l, int(size.get("ng", 1)) * count)
            else:
                raise ValueError("%s: %s is neither a cap_cmim, a schottky nor an hv MOS" % (path, name))
    return devices, caps, clamps


# device sizes from the cells
LEG, _, CLAMPS = read_cell("cells/output_leg.spice")
DRIVER, CAPS, _ = read_cell("cells/gate_driver.spice")
COMPARATOR, _, _ = read_cell("cells/comparator.spice")
LEG_UNIT_FINGERS = {"XMP": 90, "XMN": 65}

# each input pair device is drawn as 1-finger segments in ABBA order
STAGES = range(1, 6)
PAIRS = [name % k for k in STAGES for name in ("XP%dH", "XP%dL")]
SEGMENTS = {}
for name in PAIRS:
    kind, net_d, net_g, net_s, w, l, ng = COMPARATOR[name]
    SEGMENTS[name] = (kind, net_d, net_g, net_s, w / ng, l, 1)

# dummies at the ends of the matched groups, sized as their neighbours
DUMMIES = {"DUMP%d" % k: ("p", "S%d" % k, "S%d" % k, "S%d" % k) + SEGMENTS["XP%dH" % k][4:]
           for k in STAGES}
DUMMIES["DUMN"] = ("n", "VSS", "VSS", "VSS") + COMPARATOR["XD1H"][4:]

DEVICES = {**DRIVER, **COMPARATOR, **SEGMENTS, **DUMMIES}


def stage(k, extra=()):
    pair = ["DUMP%d" % k, "XP%dH" % k, "XP%dL" % k, "XP%dL" % k, "XP%dH" % k, "DUMP%d" % k]
    return [("p", "VDD", ["XT%d" % k]),
            ("p", "S%d" % k, pair),
            ("n", "VSS", ["DUMN", "XD%dH" % k, "XD%dL" % k, "DUMN", *extra])]


# comparator: one row under the gate driver with a channel of its own above it, stages in
# signal order; SPINES is the gap where the supply and CMP spines come down to that channel
COMPARATOR_ROW = [
    *stage(1), *stage(2), *stage(3),
    "SPINES",
    *stage(4), *stage(5, ["XOH", "XOL"]),
    ("p", "VDD", ["XPD", "XPO", "XI1P"]),
    ("n", "VSS", ["XI1N", "XBN", "XSN", "XSTN", "XI4N", "XI3N", "XCN", "XSWN"]),
    ("p", "VDD", ["XSWP", "XSTP", "XCP", "XI3P", "XI4P", "XSP", "XMB", "XBP"]),
]
COMPARATOR_PINS = ["VINT", "VCM", "IB"]

# nodes slewed by a bias current take the lowest tracks: at tt each femtofarad on O3 adds about
# 0.33 ns of comparator delay, on P0 or O1 about 0.13 ns, on the gain stages' outputs 0.02 ns
SLEWED = ["O3", "P0", "O1"]

# gate driver rows above it: (type, bulk, items), each ending at the spines; the sense chains
# next to the spines keep their tracks short
ROWS = [
    ("n", "VSS", ["XNA1", "XNA2", "XNB1", "XNB2", "XA1N", "XB1N",
                  "XS3N", "XT3N", "XS2N", "XT2N", "XS1N", "XT1N"]),
    ("c", None, ["XCS1", "XCT1"]),
    ("p", "VDD", ["XPA1", "XPA2", "XPB1", "XPB2", "XA1P", "XB1P",
                  "XS3P", "XT3P", "XS2P", "XT2P", "XS1P", "XT1P"]),
    ("n", "VSS", ["XB2N", "XA2N"]),
    ("p", "VDD", ["XB2P", "XA2P"]),
]
LEG_ROW = 3

# supply and gate nets that reach the leg get wide spines; the weak sense nodes get room
WIDE = {"VDD": 1.6, "VSS": 1.6, "GP": 1.6, "GN": 1.6}
QUIET = {"SN1", "SN2", "NGN", "TP1", "TP2", "NGP"}

# the sense MIMs count on about 30 fF of wiring on SN1 and TP1, which the spacer before
# their spines makes up
SENSE_SPACER = 12.0
SPINE_PORTS = ["CMP"]

# the kit's DC current density (technology LEF): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um,
# Via1 to Via4 0.4 mA a cut. The leg is sized for its 60 mA peak as if it were DC: a strap
# carries half of its unit's current, a bus all of it on Metal3 and Metal4 together.
LEG_PEAK_MA = 60.0
METAL_MA_PER_UM = 2.0
STRAP = 4.75

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal3.text": (30, 25), "Metal3.pin": (30, 2),
}
VIA = 0.19
TRACK = 0.6

# comparator nodes are a few femtofarads: wide track pitch and drop spacing cut the side
# coupling, which is most of their wiring
COMPARATOR_TRACK = 1.5
DROP_SPACING = 0.9
GRID = 0.005

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1, cell=None):
    (cell or top).shapes(layer[name]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(name, x, y, size, cell=None):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def via_stack(x, y, lower, upper):
    # cuts from metal number lower to upper at (x, y), with landing pads between
    for level in range(lower, upper):
        square("Via%d" % level, x, y, VIA)
    for level in range(lower + 1, upper):
        box("Metal%d" % level, x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def via_field(name, left, right, low, high, pitch_y=1.0):
    # cuts at 1 um across a strap, rows pitch_y apart
    yv = low + 0.4
    while yv + 0.4 <= high:
        xv = left + 0.5
        while xv + 0.5 <= right:
            square(name, xv, yv, VIA)
            xv += 1.0
        yv += pitch_y


def label(name, text, x, y):
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# each terminal drops on Metal3 to its net's Metal2 track in the channel under its row
drops = []


def mos(row, kind, net_d, net_g, net_s, w, l, ng, x0, y0, strap=None, compact=False, spacing=0.6):
    """Draw one multi-finger device with its straps; returns its right edge and top."""
    pcell("pmosHV" if kind == "p" else "nmosHV", x0, y0, w="%gu" % w, l="%gu" % l, ng=ng)
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    right = x0 + max(width, 0.6 + 2 * spacing)
    height = min(max((finger - 0.4) / 2, 0.3), strap or STRAP)
    straps = {"S": (y0 + 0.05, y0 + 0.05 + height), "D": (y0 + finger - 0.05 - height, y0 + finger - 0.05)}
    if finger < 1.0:
        # no room for two straps on the fingers: the source strap goes below them
        straps["S"] = (y0 - 0.45, y0 - 0.15)

    # source and drain strips, widened for current and vias
    for k in range(ng + 1):
        xc = x0 + k * pitch + 0.15
        low, high = straps["S" if k % 2 == 0 else "D"]
        box("Metal1", xc - 0.145, min(y0, low - 0.05), xc + 0.145, y0 + finger)
        count = max(1, int((high - low - 0.1 + 0.31) / 0.5))
        for i in range(count):
            square("Via1", xc, (low + high) / 2 + (i - (count - 1) / 2) * 0.5, VIA)
    for low, high in straps.values():
        box("Metal2", x0, low, right, high)

    # gate bar above the fingers
    top_bar = y0 + finger + 0.3
    for k in range(ng):
        gx = x0 + k * pitch + 0.34
        box("GatPoly", gx, y0 + finger, gx + l, top_bar)
        square("Cont", gx + l / 2, top_bar + 0.16, 0.16)
    box("GatPoly", x0 + 0.34, top_bar, x0 + 0.34 + (ng - 1) * pitch + l, top_bar + 0.32)
    bar = max(x0 + 0.34 + (ng - 1) * pitch + l, x0 + 0.6) if compact else right
    box("Metal1", x0, top_bar + 0.03, bar, top_bar + 0.29)

    # drops: gate, source, drain, repeated along wide devices
    x = x0 + 0.3
    while row is not None and x + 2 * spacing + 0.15 <= right:
        gy = top_bar + 0.16
        square("Via1", x, gy, VIA)
        box("Metal2", x - 0.25, gy - 0.15, x + 0.25, gy + 0.15)
        square("Via2", x, gy, VIA)
        drops.append((row, net_g, x, gy))
        for net, xs, key in ((net_s, x + spacing, "S"), (net_d, x + 2 * spacing, "D")):
            low, high = straps[key]
            square("Via2", xs, (low + high) / 2, VIA)
            drops.append((row, net, xs, (low + high) / 2))
        if compact:
            break
        x += 3 * spacing
    return right, top_bar + 0.32


def cap(row, net_top, net_bottom, w, l, x0, y0):
    """MIM cap with its top plate brought out on TopMetal1 to a Metal5 island."""
    pcell("cmim", x0 + 0.6, y0 + 0.6, w="%gu" % w, l="%gu" % l)
    plate = x0 + w + 1.2
    via_stack(x0 + 0.3, y0 + 0.3, 3, 5)
    drops.append((row, net_bottom, x0 + 0.3, y0 + 0.3))
    px, py = plate + 0.71, y0 + 0.6 + 0.24 + 0.82
    box("TopMetal1", x0 + 0.6 + 0.24, py - 0.82, px + 0.82, py + 0.82)
    square("TopVia1", px, py, 0.42)
    square("Metal5", px, py, 0.62)
    via_stack(px, py, 3, 5)
    drops.append((row, net_top, px, py))
    return px + 0.82, y0 + l + 1.2


def tap(kind, x0, x1, y, row, net):
    box("Activ", x0, y, x1, y + 0.4)
    if kind == "n":
        box("pSD", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.5)
    x = x0 + 0.2
    while x + 0.2 <= x1:
        square("Cont", x, y + 0.2, 0.16)
        x += 0.5
    box("Metal1", x0, y + 0.05, x1, y + 0.35)
    if row is not None:
        via_stack(x0 + 0.3, y + 0.2, 1, 3)
        drops.append((row, net, x0 + 0.3, y + 0.2))


def stripes(left, right, from_right=False):
    """Split a bus into stripes under the kit's 30 um slit limit, aligned to one edge."""
    pieces = []
    edge = right if from_right else left
    while True:
        near, far = (edge - 10.0, edge) if from_right else (edge, edge + 10.0)
        near, far = max(near, left), min(far, right)
        if far - near < 2.0:
            break
        pieces.append((near, far))
        edge = near - 0.8 if from_right else far + 0.8
    return pieces


def item_width(kind, item, spacing=0.6):
    if kind == "c":
        return CAPS[item][2] + 2.73
    w, l, ng = DEVICES[item][4:]
    return max(ng * (l + 0.38) + 0.3, 0.6 + 2 * spacing)


def row_width(kind, items, spacing=0.6):
    gap = 2.0 if kind == "c" else 0.8
    return sum(item_width(kind, item, spacing) for item in items) + gap * (len(items) - 1) + 1.0


def row_nets(kind, bulk, items):
    nets = {bulk} if bulk else set()
    for item in items:
        if kind == "c":
            nets.update(CAPS[item][:2])
        else:
            nets.update(DEVICES[item][1:4])
    return sorted(nets)


def segment_gap(kind, previous):
    # wells of different nets need 1.8 um of pwell between them
    return 3.6 if kind == previous == "p" else 1.8


def pack(segments, x):
    placed = []
    for index, (kind, bulk, items) in enumerate(segments):
        if index:
            x += segment_gap(kind, segments[index - 1][0])
        placed.append((kind, bulk, items, x))
        x += row_width(kind, items, DROP_SPACING)
    return placed, x


# spines: one per net that spans rows or leaves the driver rows
row_right = max(row_width(kind, items) for kind, bulk, items in ROWS)
span = {}
for index, (kind, bulk, items) in enumerate(ROWS):
    for net in row_nets(kind, bulk, items):
        span.setdefault(net, []).append(index)
spine_nets = [net for net in sorted(span) if (len(span[net]) > 1 or net in SPINE_PORTS)
              and net not in WIDE and net not in ("VSS", "VDD", "CMP")]
spine_nets = ["VSS", "VDD", "CMP"] + spine_nets + ["GN", "GP"]
spine_x = {}
x = row_right + 1.5
for net in spine_nets:
    width = WIDE.get(net, 0.4)
    if net in QUIET:
        x += 1.2
    if net == "SN1":
        x += SENSE_SPACER
    spine_x[net] = (x + width / 2, width)
    x += width + (1.8 if net in QUIET else 0.6)
leg_x = x + 2.0

# comparator row, packed out from the gap under the first three spines
marker = COMPARATOR_ROW.index("SPINES")
left, gap_left = pack(COMPARATOR_ROW[:marker], 0.0)
left = [(kind, bulk, items, x - gap_left + row_right + 0.5) for kind, bulk, items, x in left]
right, _ = pack(COMPARATOR_ROW[marker + 1:], spine_x["CMP"][0] + spine_x["CMP"][1] / 2 + 0.8)
segments = left + right

# devices hang from a common top edge, so gates and drains sit next to the channel
y_device = 1.0
height = max(DEVICES[item][4] / DEVICES[item][6] + 0.62
             for segment in segments for item in segment[2])
local = []
for kind, bulk, items, x_start in segments:
    first = len(drops)
    x = x_start + 1.0
    for item in items:
        kind_item, net_d, net_g, net_s, w, l, ng = DEVICES[item]
        y0 = y_device + height - (w / ng + 0.62)
        right_edge, ceiling = mos("comparator", kind_item, net_d, net_g, net_s, w, l, ng, x, y0,
                                  strap=0.5, compact=True, spacing=DROP_SPACING)
        x = right_edge + 0.8
    local += [drop for drop in drops[first:] if drop[1] == bulk]
    drops[first:] = [drop for drop in drops[first:] if drop[1] != bulk]

# taps along the top, a well for each pmos segment
y_tap = y_device + height + 0.4
for kind, bulk, items, x_start in segments:
    right_edge = x_start + row_width(kind, items, DROP_SPACING)
    tap(kind, x_start, right_edge, y_tap, "comparator", bulk)
    if kind == "p":
        box("NWell", x_start - 0.8, y_device - 0.7, right_edge + 0.8, y_tap + 1.2)
        box("pSD", x_start + 0.8, y_device - 0.4, right_edge, y_device + height - 0.3 - 0.32 + 0.4)
for group in (left, right):
    x0 = group[0][3]
    x1 = group[-1][3] + row_width(group[-1][0], group[-1][2], DROP_SPACING)
    box("ThickGateOx", x0 - 0.9, y_device - 0.8, x1 + 0.9, y_tap + 1.3)

# terminals on their segment's bulk net land on its tap instead of a track
for _, net, xc, yc in local:
    box("Metal3", xc - 0.15, yc - 0.145, xc + 0.15, y_tap + 0.345)
    box("Metal2", xc - 0.25, y_tap + 0.05, xc + 0.25, y_tap + 0.35)
    square("Via1", xc, y_tap + 0.2, VIA)
    square("Via2", xc, y_tap + 0.2, VIA)

# comparator channel: slewed nodes, then the shortest nets, take the lowest free track
comparator_drops = [drop for drop in drops if drop[0] == "comparator"]
drops.clear()
pin_x = segments[0][3] - 1.5
extent = {}
for _, net, xc, yc in comparator_drops:
    low, high = extent.get(net, (xc, xc))
    extent[net] = (min(low, xc), max(high, xc))
for net in ("VSS", "VDD", "CMP"):
    xc, width = spine_x[net]
    low, high = extent[net]
    extent[net] = (min(low, xc), max(high, xc))
for net in COMPARATOR_PINS:
    extent[net] = (pin_x, extent[net][1])
track_spans = []
comparator_tracks = {}
order = sorted(extent, key=lambda net: (net not in SLEWED, extent[net][1] - extent[net][0]))
for net in order:
    low, high = extent[net]
    i = 0
    while i < len(track_spans) and any(low < end + 0.9 and start < high + 0.9
                                       for start, end in track_spans[i]):
        i += 1
    if i == len(track_spans):
        track_spans.append([])
    track_spans[i].append((low, high))
    comparator_tracks[net] = y_tap + 0.9 + i * COMPARATOR_TRACK
for _, net, xc, yc in comparator_drops:
    yt = comparator_tracks[net]
    box("Metal3", xc - 0.15, yc - 0.145, xc + 0.15, yt + 0.145)
    square("Via2", xc, yt, VIA)
for net, yt in comparator_tracks.items():
    low, high = extent[net]
    box("Metal2", low - 0.3, yt - 0.15, high + 0.3, yt + 0.15)
for net in COMPARATOR_PINS:
    yt = comparator_tracks[net]
    square("Via2", pin_x, yt, VIA)
    box("Metal3", pin_x - 0.3, yt - 0.15, pin_x + 0.3, yt + 0.15)
    box("Metal3.pin", pin_x - 0.3, yt - 0.15, pin_x + 0.3, yt + 0.15)
    label("Metal3.text", net, pin_x, yt)

# driver rows, right-aligned, above the comparator channel
y = y_tap + 0.9 + len(track_spans) * COMPARATOR_TRACK + 1.5
channels = []
for index, (kind, bulk, items) in enumerate(ROWS):
    x_start = row_right - row_width(kind, items)
    nets = row_nets(kind, bulk, items)
    slots = []
    for net in nets:
        slots += [None, net, None] if net in QUIET else [net]
    tracks = {net: y + 0.45 + i * TRACK for i, net in enumerate(slots) if net}
    channels.append(tracks)
    y_device = y + len(slots) * TRACK + 1.7
    x = x_start + 1.0
    height = 0.0
    for item in items:
        if kind == "c":
            right_edge, ceiling = cap(index, *CAPS[item], x, y_device)
        else:
            kind_item, net_d, net_g, net_s, w, l, ng = DEVICES[item]
            right_edge, ceiling = mos(index, kind_item, net_d, net_g, net_s, w, l, ng, x, y_device)
        height = max(height, ceiling - y_device)
        x = right_edge + (2.0 if kind == "c" else 0.8)
    right_edge = x - (2.0 if kind == "c" else 0.8)
    if kind == "c":
        y = y_device + height + 1.0
        continue

    # tap along the top, wells over the row
    y_tap = y_device + height + 0.4
    tap(kind, x_start, right_edge, y_tap, index, bulk)
    if kind == "p":
        box("NWell", x_start - 0.8, y_device - 0.7, right_edge + 0.8, y_tap + 1.2)
        box("pSD", x_start + 0.8, y_device - 0.4, right_edge, y_device + height - 0.3 - 0.32 + 0.4)
    box("ThickGateOx", x_start - 0.9, y_device - 0.8, right_edge + 0.9, y_tap + 1.3)
    y = y_tap + 1.2 + 0.7

# tracks and drops
for row, net, xc, yc in drops:
    yt = channels[row][net]
    box("Metal3", xc - 0.15, yt - 0.145, xc + 0.15, yc + 0.145)
    square("Via2", xc, yt, VIA)
tracks_by_channel = channels + [comparator_tracks]
for index, tracks in enumerate(tracks_by_channel):
    for net, yt in tracks.items():
        if net in spine_x:
            xc, width = spine_x[net]
            count = max(1, int((width - 0.1) / 0.45))
            for i in range(count):
                square("Via2", xc + (i - (count - 1) / 2) * 0.45, yt, VIA)
        if index == len(channels):
            continue
        xs = [xc for row, n, xc, yc in drops if row == index and n == net]
        if not xs:
            continue
        x1 = max(xs) + 0.3
        if net in spine_x:
            xc, width = spine_x[net]
            x1 = xc + width / 2
        box("Metal2", min(xs) - 0.3, yt - 0.15, x1, yt + 0.15)

# output leg: units stacked to the right of the spines, PMOS above NMOS
leg_pitch = 12.0
units = {name: LEG[name][6] // LEG_UNIT_FINGERS[name] for name in LEG}
widths = {name: LEG_UNIT_FINGERS[name] * (LEG[name][5] + 0.38) + 0.3 for name in LEG}
width_p, width_n = widths["XMP"], widths["XMN"]
y_leg = channels[LEG_ROW]["VSS"]
x_n = leg_x + width_p - width_n
gate_bars = {"GN": [], "GP": []}
bus = {}
y = y_leg
for name in ("XMN", "XMP"):
    kind, net_d, net_g, net_s, w, l, ng = LEG[name]
    fingers = LEG_UNIT_FINGERS[name]
    x0 = leg_x if name == "XMP" else x_n
    width = widths[name]
    half = x0 + width / 2
    y_first = y
    supply = stripes(x0, half - 0.4)
    output = stripes(half + 0.4, x0 + width, from_right=True)
    for unit in range(units[name]):
        mos(None, kind, net_d, net_g, net_s, w / units[name], l, fingers, x0, y, strap=STRAP)
        gate_bars[net_g].append((y + 10.0 + 0.3 + 0.16, x0))
        tap(kind, x0, x0 + width, y + 11.0, None, net_s)
        # supply straps under the left half, output under the right
        for low, high, pieces in ((y + 0.05, y + 4.8, supply), (y + 5.2, y + 9.95, output)):
            for left, right in pieces:
                via_field("Via2", left, right, low, high)
        for left, right in supply:
            xv = left + 0.6
            while xv + 0.6 <= right:
                via_stack(xv, y + 11.2, 1, 3)
                xv += 1.0
        y += leg_pitch
    y_last = y - leg_pitch + 11.5
    if name == "XMP":
        box("NWell", x0 - 0.8, y_first - 0.7, x0 + width + 0.8, y_last + 0.8)
    box("ThickGateOx", x0 - 0.9, y_first - 0.8, x0 + width + 0.9, y_last + 0.9)
    bus[net_s] = (supply, y_first - 0.5, y_last + 0.5)
    bus[name] = (output, y_first - 0.5, y_last + 0.5)
    y += 3.0

# leg buses on Metal3 and Metal4 stripes, the output in three pieces
bus["OUT"] = (bus["XMN"][0], bus["XMN"][2], bus["XMP"][1])
for name in LEG:
    unit_ma = LEG_PEAK_MA / units[name]
    assert STRAP * METAL_MA_PER_UM >= unit_ma / 2, "leg strap too narrow"
    for pieces in (bus[name][0], bus[LEG[name][3]][0]):
        assert 2 * METAL_MA_PER_UM * sum(b - a for a, b in pieces) >= LEG_PEAK_MA, "leg bus too narrow"
for net, (pieces, y0, y1) in bus.items():
    for x0, x1 in pieces:
        box("Metal3", x0, y0, x1, y1)
        box("Metal4", x0, y0, x1, y1)
        yv = y0 + 1.0
        while yv + 1.0 <= y1:
            xv = x0 + 1.0
            while xv + 1.0 <= x1:
                square("Via3", xv, yv, VIA)
                xv += 2.0
            yv += 2.0
    if net in ("VDD", "VSS", "OUT"):
        x0, x1 = pieces[-1] if net == "OUT" else pieces[0]
        box("Metal3.pin", x0, y1 - 2.0, x1, y1)
        label("Metal3.text", net, (x0 + x1) / 2, y1 - 1.0)

# schottky clamps: 10 x 10 arrays in rows of two, right-aligned with the leg, the clamps to VSS
# under the nmos units and those to VDD over the pmos units. Everything up to Via2 goes in a cell
# of its own, which the copy for Magic leaves out.
ARRAY_SIDE = 10
ARRAY_GAP = 1.0
clamp_cell = layout.create_cell("clamps")
top.insert(db.DCellInstArray(clamp_cell.cell_index(), db.DTrans()))
leg_right = leg_x + width_p

# each rail's arrays grow away from the edge of the leg's thick oxide
stacks = {"VSS": ([n for n, c in CLAMPS.items() if c[0] == "VSS"], bus["XMN"][1] - 0.3, -1),
          "VDD": ([n for n, c in CLAMPS.items() if c[1] == "VDD"], bus["XMP"][2] + 0.4, 1)}
assert sum(len(names) for names, _, _ in stacks.values()) == len(CLAMPS), "clamp on no rail"
clamp_edges = {}
for rail, (names, edge, direction) in stacks.items():
    for index, name in enumerate(names):
        anode, cathode, substrate, w, l, count = CLAMPS[name]
        assert count == ARRAY_SIDE ** 2 and substrate == "VSS", "%s is not a 10 x 10 array on VSS" % name
        array = layout.create_cell("schottky", "SG13_dev", {"l": "%gu" % l, "w": "%gu" % w,
                                                            "Nx": ARRAY_SIDE, "Ny": ARRAY_SIDE})
        frame = array.dbbox()
        row, column = divmod(index, 2)
        x0 = leg_right - (column + 1) * frame.width() - column * ARRAY_GAP - frame.left
        if direction > 0:
            y0 = edge + ARRAY_GAP + row * (frame.height() + ARRAY_GAP) - frame.bottom
        else:
            y0 = edge - ARRAY_GAP - (row + 1) * frame.height() - row * ARRAY_GAP - frame.bottom
        x0, y0 = snap(x0), snap(y0)
        clamp_cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(x0, y0)))

        # bars and tie ring of the kit's PCell, from its origin
        step_x, step_y = l + 2.0, w + 1.7
        bar_left, bar_right = x0 - 0.55, x0 + 0.95 + l + (ARRAY_SIDE - 1) * step_x
        plus = y0 - 1.255
        minus = y0 + 0.45 + 0.07 + w + 0.78 + (ARRAY_SIDE - 1) * step_y + 0.5275
        ring_left, ring_right = x0 - 2.3, x0 + l + 3.2 + (ARRAY_SIDE - 1) * step_x
        ring_rows = (y0 - 2.23, y0 + 2.77 + w + (ARRAY_SIDE - 1) * step_y)

        # ring contacts along the top and bottom as well: LU.d1 allows 6 um of tie without one
        for yr in ring_rows:
            box("Metal1", ring_left, yr - 0.15, ring_right, yr + 0.15, clamp_cell)
            xc = ring_left + 0.65
            while xc + 0.5 <= ring_right:
                square("Cont", xc, yr, 0.16, clamp_cell)
                xc += 1.0

        # anode straight from its Metal2 bar, cathode from its Metal1 bar through a Metal2 pad
        box("Metal2", bar_left, minus - 0.275, bar_right, minus + 0.275, clamp_cell)
        xv = bar_left + 0.4
        while xv + 0.4 <= bar_right:
            square("Via1", xv, minus, VIA, clamp_cell)
            square("Via2", xv, minus, VIA, clamp_cell)
            square("Via2", xv, plus, VIA, clamp_cell)
            xv += 0.6
        clamp_edges[name] = (y0 + frame.bottom, y0 + frame.top, plus, minus)

    # each row of arrays gets two Metal3 plates as wide as the row: the anode's over its bar,
    # the cathode's over the array; the leg's Metal4 stripes run on over them
    row_left = leg_right - 2 * frame.width() - ARRAY_GAP
    output = "XMN" if rail == "VSS" else "XMP"
    far = edge
    for first in range(0, len(names), 2):
        bottom, ceiling, plus, minus = clamp_edges[names[first]]
        anode, cathode = CLAMPS[names[first]][:2]
        plates = {anode: (bottom + 0.25, plus + 0.5), cathode: (plus + 1.2, ceiling - 0.19)}
        for net, (low, high) in plates.items():
            box("Metal3", row_left, low, leg_right, high)
            for left, right in bus[output if net == "OUT" else net][0]:
                via_field("Via3", max(left, row_left), min(right, leg_right), low, high,
                          1.0 if high - low < 3.0 else 2.0)
        far = bottom if direction < 0 else ceiling
    for key in (rail, output):
        pieces, y0, y1 = bus[key]
        for left, right in pieces:
            if direction < 0:
                box("Metal4", left, far, right, y0)
            else:
                box("Metal4", left, y1, right, far)

# leg gate bars run left to their spines
track_ys = [yt for tracks in channels for yt in tracks.values()]
for net, bars in gate_bars.items():
    xc, width = spine_x[net]
    for yb, xu in bars:
        assert all(abs(yb - yt) > 0.6 for yt in track_ys), "gate bar pad on a track"
        box("Metal1", xc - width / 2, yb - 0.13, xu + 0.5, yb + 0.13)
        box("Metal2", xc - width / 2, yb - 0.15, xc + width / 2, yb + 0.15)
        count = int((width - 0.1) / 0.45)
        for i in range(count):
            xv = xc + (i - (count - 1) / 2) * 0.45
            square("Via1", xv, yb, VIA)
            square("Via2", xv, yb, VIA)

# supply jumpers on Metal4 into the leg buses, then the spines
jumpers = {}
for net in ("VDD", "VSS"):
    xc, width = spine_x[net]
    pieces, y0, y1 = bus[net]
    yj = y0 + 6.0
    jumpers[net] = [yj]
    box("Metal4", xc - width / 2, yj - 1.0, pieces[-1][1], yj + 1.0)
    for i in range(3):
        square("Via3", xc, yj - 0.6 + i * 0.6, VIA)
for net, (xc, width) in spine_x.items():
    ys = [tracks[net] for tracks in tracks_by_channel if net in tracks]
    ys += [yb for yb, xu in gate_bars.get(net, [])] + jumpers.get(net, [])
    box("Metal3", xc - width / 2, min(ys) - 1.0, xc + width / 2, max(ys) + 1.0)

# port labels on the spines
for net in SPINE_PORTS:
    xc, width = spine_x[net]
    ys = [tracks[net] for tracks in tracks_by_channel if net in tracks]
    box("Metal3.pin", xc - width / 2, min(ys) - 0.3, xc + width / 2, min(ys) + 0.3)
    label("Metal3.text", net, xc, min(ys))

os.makedirs("build/core", exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write("build/core/core.gds", options)

# Magic can't extract the kit's schottky, so it reads a copy without the clamp cell
layout.prune_cell(clamp_cell.cell_index(), -1)
layout.write("build/core/core_noclamp.gds", options)
