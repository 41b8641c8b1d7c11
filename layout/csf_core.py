import sys
from collections import defaultdict
from pathlib import Path

import gdstk

OUTPUT = Path("build/gds/csf_core.gds")

# device, type, finger width (um), l (um), fingers, drain, gate, source, bulk
DEVICES = [
    ("M1", "pmos", 5.0, 0.20, 160, "VSS", "IN", "X", "X"),
    ("M5A", "pmos", 5.0, 0.30, 72, "X", "VBP1", "VDD", "VDD"),
    ("M5B", "pmos", 5.0, 0.30, 40, "X", "N12", "VDD", "VDD"),
    ("M12", "pmos", 5.0, 0.30, 40, "N12", "N12", "VDD", "VDD"),
    ("M14", "nmos", 5.0, 0.13, 18, "N12", "GM", "VSS", "VSS"),
    ("M2", "nmos", 5.0, 0.25, 120, "D2", "X", "OUT", "VSS"),
    ("M3", "pmos", 5.0, 0.30, 100, "D2", "VBP", "VDD", "VDD"),
    ("M7", "pmos", 5.0, 0.13, 30, "G", "VCASP", "D2", "VDD"),
    ("M8", "nmos", 5.0, 0.13, 36, "G", "VBNC", "S4", "VSS"),
    ("M4", "nmos", 5.0, 0.13, 18, "S4", "G", "VSS", "VSS"),
    ("M9", "nmos", 5.0, 0.13, 27, "OUT", "GM", "VSS", "VSS"),
]

# rows from the bottom up, each with its islands left of the axis from the centre outward
# an island is (half, [(device, part, parts)]), and the right side mirrors it with the halves swapped
FLOORPLAN = [
    ("N3", "nmos", [("p", [("M4", 0, 1), ("M9", 0, 1), ("M14", 0, 1)])]),
    ("N4", "nmos", [("p", [("M8", 0, 1)])]),
    ("N2", "nmos", [("n", [("M2", 1, 2)])]),
    ("N1", "nmos", [("p", [("M2", 0, 2)])]),
    ("P1", "vdd", [("p", [("M3", 0, 2), ("M7", 0, 2)])]),
    ("P4", "vdd", [("p", [("M7", 1, 2), ("M3", 1, 2)])]),
    ("P3", "vdd", [("p", [("M12", 0, 2), ("M5B", 0, 2)])]),
    ("P5", "vdd", [("p", [("M5B", 1, 2), ("M12", 1, 2)])]),
    ("P2", "vdd", [("p", [("M5A", 0, 2)])]),
    ("P6", "vdd", [("p", [("M5A", 1, 2)])]),
    ("M1d", "well", [("p", [("M1", 3, 4)])]),
    ("M1c", "well", [("n", [("M1", 2, 4)])]),
    ("M1b", "well", [("n", [("M1", 1, 4)])]),
    ("M1a", "well", [("p", [("M1", 0, 4)])]),
]

# a vdd band ends after these rows and the next starts with its own n+ ring, so that no p+ active
# lies more than 20 um from a well tie (latch-up rule LU.a)
BAND_BREAKS = {"P5"}

# half nets and the names of those that are ports
HALF_NETS = {"IN": "IN", "OUT": "OUT", "N12": "N", "G": "G", "GM": "GM", "X": "X", "D2": "D2", "S4": "S4"}
PORTS = "VDD VSS INP INN OUTP OUTN VBP VBP1 VCASP VBNC NP NN GP GMP GN GMN".split()
SUPPLIES = ("VDD", "VSS")

# kit layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
TEXT = 25

# drawn rules (um)
CUT, CUT_SPACE, CUT_TO_GATE, ACTIVE_OVER_CUT = 0.16, 0.20, 0.11, 0.07
END = ACTIVE_OVER_CUT + CUT + CUT_TO_GATE
INNER = 2 * CUT_TO_GATE + CUT
ENDCAP, HEAD = 0.18, 0.30
STRAP, VIA_SIZE, VIA_PITCH = 0.21, 0.19, 0.41
TRACK, SUPPLY_TRACK, GATE_SUPPLY_TRACK, TRACK_SPACE = 0.4, 1.0, 0.6, 0.3
TRUNK, TRUNK_PITCH, EDGE_TRUNK = 0.4, 0.9, 1.2
TAP = 0.6
DUMMY_GAP, ISLAND_GAP, AXIS_GAP, WELL_AXIS_GAP = 0.3, 1.2, 0.6, 3.0

cell = gdstk.Cell("csf_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Device:
    def __init__(self, name, kind, width, length, fingers, drain, gate, source, bulk, half=None):
        self.name, self.kind, self.width, self.length, self.fingers = name, kind, width, length, fingers
        self.drain, self.gate, self.source, self.bulk = (global_net(n, half) for n in (drain, gate, source, bulk))


def global_net(local, half):
    return HALF_NETS[local] + half.upper() if local in HALF_NETS else local


def other_half(net):
    for local, stem in HALF_NETS.items():
        if net == stem + "P":
            return stem + "N"
        if net == stem + "N":
            return stem + "P"
    return net


TABLE = {row[0]: row for row in DEVICES}


def device(name, half):
    return Device(*TABLE[name], half=half)


# finger order: pairs around a shared drain, spread evenly
# a device fed from another's drain sits inside that device's pairs
def finger_order(parts, rail):
    outer = [(d, n) for d, n in parts if d.source == rail]
    inner = [(d, n) for d, n in parts if d.source != rail]
    if not outer:
        return [d for d, n in parts for _ in range(n)]
    units, singles = [], []
    for rank, (d, n) in enumerate(outer):
        units += [((k + 0.5) / (n // 2), rank, [d, d]) for k in range(n // 2)]
        singles += [d] * (n % 2)
    units = [fingers for *_, fingers in sorted(units, key=lambda unit: unit[:2])]
    for d, n in inner:
        hosts = [unit for unit in units if unit[0].drain == d.source]
        for k in range(n // 2):
            host = hosts[int((k + 0.5) * len(hosts) / (n // 2))]
            host[1:1] = [d, d]
        if n % 2:
            hosts[-1][1:1] = [d]
    order = [d for unit in units for d in unit]
    for k, d in enumerate(singles):
        order = [d] + order if k % 2 else order + [d]
    return order


# shared diffusion where the nets allow it, else a new segment
def segments(order, rail):
    found = []
    for d in order:
        if found and found[-1]["nets"][-1] in (d.source, d.drain):
            left = found[-1]["nets"][-1]
        else:
            left = rail if rail in (d.source, d.drain) else d.source
            found.append({"nets": [left], "gates": []})
        found[-1]["gates"].append(d)
        found[-1]["nets"].append(d.drain if left == d.source else d.source)
    return found


# one row of fingers with its end dummies, in local x from 0 to width
class Island:

    def __init__(self, half, parts, band):
        self.half = half
        devices = [(device(name, half), part, parts_) for name, part, parts_ in parts]
        self.kind = devices[0][0].kind
        self.width_um = devices[0][0].width
        bulks = {d.bulk for d, *_ in devices}
        assert len(bulks) == 1 and {d.kind for d, *_ in devices} == {self.kind}, parts
        assert {d.width for d, *_ in devices} == {self.width_um}, parts
        self.well = bulks.pop() if self.kind == "pmos" else None
        assert (band == "vdd") == (self.well == "VDD") and (band == "well") == (self.well not in (None, "VDD")), parts
        self.rail = self.well if self.kind == "pmos" else "VSS"
        counts = [(d, d.fingers // count + (part < d.fingers % count)) for d, part, count in devices]
        segs = segments(finger_order(counts, self.rail), self.rail)

        def dummy(length):
            return Device("dummy", self.kind, self.width_um, length, 1, self.rail, self.rail, self.rail, self.rail)

        first, last = segs[0], segs[-1]
        for seg, at in ((first, 0), (last, -1)):
            ghost = dummy(seg["gates"][at].length)
            if seg["nets"][at] == self.rail:
                seg["gates"].insert(len(seg["gates"]) if at else 0, ghost)
                seg["nets"].insert(len(seg["nets"]) if at else 0, self.rail)
            else:
                segs.insert(len(segs) if at else 0, {"nets": [self.rail, self.rail], "gates": [ghost], "detached": True})

        # x of actives, diffusion columns and gates
        self.actives, self.columns, self.gates = [], [], []
        x = 0.0
        for k, seg in enumerate(segs):
            if k:
                x += DUMMY_GAP if seg.get("detached") or segs[k - 1].get("detached") else ISLAND_GAP
            start = x
            self.columns.append((x + ACTIVE_OVER_CUT + CUT / 2, seg["nets"][0]))
            x += END
            for j, d in enumerate(seg["gates"]):
                self.gates.append((x, d.length, d.gate))
                x += d.length
                if j < len(seg["gates"]) - 1:
                    self.columns.append((x + INNER / 2, seg["nets"][j + 1]))
                    x += INNER
            self.columns.append((x + CUT_TO_GATE + CUT / 2, seg["nets"][-1]))
            x += END
            self.actives.append((start, x))
        self.width = x
        self.placed = None

    def place(self, left, mirror):
        self.placed = (left, mirror)

    def x(self, local):
        left, mirror = self.placed
        return left + (self.width - local if mirror else local)

    def straps(self):
        yield from (("sd", self.x(x), net) for x, net in self.columns)
        yield from (("gate", self.x(x + length / 2), net) for x, length, net in self.gates)

    def extent(self):
        return sorted((self.x(0), self.x(self.width)))

    def draw(self, y, tracks):
        top = y + self.width_um
        for x0, x1 in self.actives:
            box(ACTIV, self.x(x0), y, self.x(x1), top)
        count = int((self.width_um - 0.42 - CUT) / (CUT + CUT_SPACE)) + 1
        first = y + (self.width_um - 0.1 - (count - 1) * (CUT + CUT_SPACE) - CUT) / 2 + CUT / 2
        for local, net in self.columns:
            x = self.x(local)
            for k in range(count):
                square(CONT, x, first + k * (CUT + CUT_SPACE), CUT)
            box(METAL[1], x - STRAP / 2, first - CUT / 2 - 0.05, x + STRAP / 2, first + (count - 1) * (CUT + CUT_SPACE) + CUT / 2 + 0.05)
            via_stack(x, tracks["sd"][net], 1)
        for local, length, net in self.gates:
            x0, x1 = sorted((self.x(local), self.x(local + length)))
            x = (x0 + x1) / 2
            head = max(length, HEAD) / 2
            box(GATPOLY, x0, y - ENDCAP, x1, top + 0.11)
            box(GATPOLY, x - head, top + 0.11, x + head, top + 0.41)
            square(CONT, x, top + 0.26, CUT)
            track_y, track_w = tracks["gate"][net]
            box(METAL[1], x - STRAP / 2, top + 0.13, x + STRAP / 2, track_y + VIA_SIZE / 2 + 0.05)
            square(VIA[1], x, track_y, VIA_SIZE)
        if self.kind == "pmos":
            x0, x1 = self.extent()
            box(PSD, x0 - 0.3, y - 0.3, x1 + 0.3, top + 0.51)


def via_stack(x, track, level):
    y, width = track
    rows = 2 if width >= 0.8 else 1
    for k in range(rows):
        square(VIA[level], x, y + (k - (rows - 1) / 2) * VIA_PITCH, VIA_SIZE)


# islands and their x
rows = []
for name, band, left_islands in FLOORPLAN:
    row = {"name": name, "band": band, "islands": []}
    for mirror, sign in ((False, -1), (True, 1)):
        edge = WELL_AXIS_GAP if band == "well" else AXIS_GAP / 2
        for half, parts in left_islands:
            island = Island(half if not mirror else {"p": "n", "n": "p"}[half], parts, band)
            island.place(-edge - island.width if not mirror else edge, mirror)
            row["islands"].append(island)
            edge += island.width + ISLAND_GAP + (4.0 if band == "well" else 0)
    rows.append(row)
xi = max(abs(x) + 2.0 * (row["band"] == "well") for row in rows for island in row["islands"] for x in island.extent())
x_edge = {"VDD": xi + 0.8, "VSS": xi + 2.3}
x_ring, x_outer = xi + 1.3, xi + 2.8
x_end = xi + 3.1

# usage of each net in each row and zone
usage = [{"sd": defaultdict(list), "gate": defaultdict(list)} for _ in rows]
for index, row in enumerate(rows):
    for island in row["islands"]:
        for zone, x, net in island.straps():
            usage[index][zone][net].append(x)
    if row["band"] == "well":
        for island in row["islands"]:
            x0, x1 = island.extent()
            usage[index]["sd"][island.well] += [x0 - 1.3, x1 + 1.3]

# trunks in Metal3 for nets that sit in more than one row or zone
trunks = []
spans = defaultdict(set)
for index, zones in enumerate(usage):
    for zone, nets in zones.items():
        for net in nets:
            spans[net].add((index, zone))


def free(x, low, high):
    return all(abs(x - tx) >= TRUNK_PITCH - 0.01 or high < tlow or low > thigh for tx, tlow, thigh, _ in trunks)


wanted = sorted((n for n in spans if n not in SUPPLIES and len(spans[n]) > 1 and not (other_half(n) != n and n.endswith("N"))),
                key=lambda n: -sum(len(usage[i][z][n]) for i, z in spans[n]))
for net in wanted:
    low, high = min(i for i, _ in spans[net]), max(i for i, _ in spans[net])
    straps = [x for i, z in spans[net] for x in usage[i][z][net]]
    mirrored = other_half(net) != net
    preferred = sum(straps) / len(straps)
    count = int((xi - 0.6) / TRUNK_PITCH)
    candidates = [-(TRUNK_PITCH / 2 + k * TRUNK_PITCH) for k in range(count)]
    if not mirrored:
        candidates += [-x for x in candidates]
    else:
        preferred = min(preferred, -TRUNK_PITCH / 2) if net.endswith("P") else max(preferred, TRUNK_PITCH / 2)
        sign = -1 if net.endswith("P") else 1
        candidates = [sign * abs(x) for x in candidates]
    x = min((x for x in candidates if free(x, low, high) and (not mirrored or free(-x, low, high))),
            key=lambda x: abs(x - preferred))
    trunks.append((x, low, high, net))
    if mirrored:
        trunks.append((-x, low, high, other_half(net)))
for x, low, high, net in trunks:
    for index, zone in spans[net]:
        usage[index][zone][net].append(x)
for zones in usage:
    for zone, nets in zones.items():
        for net in nets:
            if net in SUPPLIES:
                nets[net] += [-x_end + 0.35, x_end - 0.35]

# tracks: one per net, row and zone, on levels that the left-edge rule fills
levels = []
for index, zones in enumerate(usage):
    placed = {}
    for zone, nets in zones.items():
        found = []
        for net, xs in sorted(nets.items(), key=lambda item: (item[0] not in SUPPLIES, min(item[1]))):
            width = (SUPPLY_TRACK if zone == "sd" else GATE_SUPPLY_TRACK) if net in SUPPLIES else TRACK
            x0, x1 = min(xs) - 0.35, max(xs) + 0.35
            for level in found:
                if level["width"] == width and all(x0 > b + 0.45 or x1 < a - 0.45 for a, b in level["spans"]):
                    level["spans"].append((x0, x1))
                    level["nets"][net] = (x0, x1)
                    break
            else:
                found.append({"width": width, "spans": [(x0, x1)], "nets": {net: (x0, x1)}})
        placed[zone] = found
    levels.append(placed)

# y of rows, bands and taps
W = {index: row["islands"][0].width_um for index, row in enumerate(rows)}
row_y, strips, tracks = {}, [(0.0, TAP)], []
y = TAP
for index, row in enumerate(rows):
    band = row["band"]
    starts = index == 0 or band == "well" or rows[index - 1]["band"] != band or rows[index - 1]["name"] in BAND_BREAKS
    ends = index == len(rows) - 1 or band == "well" or rows[index + 1]["band"] != band or row["name"] in BAND_BREAKS
    if starts:
        if index:
            strips.append((y + 0.5, y + 0.5 + TAP))
            y += 0.5 + TAP
        row["band_bottom"] = y
        y += 1.2 if band == "nmos" else 0.5 + 0.4 + TAP + 1.0
    else:
        y += 0.3
    row_y[index] = y
    level_y = y + 0.2
    found = {"sd": {}, "gate": {}}
    for level in levels[index]["sd"]:
        for net, span in level["nets"].items():
            found["sd"][net] = (level_y + level["width"] / 2, level["width"], span)
        level_y += level["width"] + TRACK_SPACE
    if level_y - TRACK_SPACE > y + W[index] - 0.3:
        sys.exit(f"row {row['name']}: {len(levels[index]['sd'])} source and drain tracks do not fit over a {W[index]} um finger")
    level_y = y + W[index] + 0.55
    for level in levels[index]["gate"]:
        for net, span in level["nets"].items():
            found["gate"][net] = (level_y + level["width"] / 2, level["width"], span)
        level_y += level["width"] + TRACK_SPACE
    tracks.append(found)
    y = level_y
    if ends:
        y += 0 if band == "nmos" else 0.4 + TAP + 0.4
        row["band_top"] = y
strips.append((y + 0.5, y + 0.5 + TAP))
y_top = y + 0.5 + TAP

# transistors
for index, row in enumerate(rows):
    for island in row["islands"]:
        island.draw(row_y[index], {zone: {net: t[:2] for net, t in tracks[index][zone].items()} for zone in ("sd", "gate")})

# taps: p+ strips and outer ring to VSS, n+ rings in every well
ring_sides = []


def tap(x0, y0, x1, y1, kind, net, skip=()):
    box(ACTIV, x0, y0, x1, y1)
    box(METAL[1], x0, y0, x1, y1)
    if kind == "p":
        box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    vertical = y1 - y0 > x1 - x0
    length = (y1 - y0) if vertical else (x1 - x0)
    count = int((length - 0.3) / 0.5)
    for k in range(count):
        along = (y0 if vertical else x0) + (length - (count - 1) * 0.5) / 2 + k * 0.5
        x, y = ((x0 + x1) / 2, along) if vertical else (along, (y0 + y1) / 2)
        if not any(a - 0.5 < y < b + 0.5 for a, b in skip):
            square(CONT, x, y, CUT)
    if vertical:
        ring_sides.append(((x0 + x1) / 2, y0, y1, net))


def ring(x0, y0, x1, y1, kind, net):
    tap(x0, y0, x1, y0 + TAP, kind, net)
    tap(x0, y1 - TAP, x1, y1, kind, net)
    for x in (x0, x1 - TAP):
        tap(x, y0, x + TAP, y1, kind, net, skip=[(y0, y0 + TAP), (y1 - TAP, y1)])


for y0, y1 in strips:
    tap(-x_end, y0, x_end, y1, "p", "VSS")
for x in (-x_end, x_end - TAP):
    tap(x, 0, x + TAP, y_top, "p", "VSS", skip=strips)
for index, row in enumerate(rows):
    if "band_bottom" not in row or row["band"] == "nmos":
        continue
    last = index
    while (row["band"] == "vdd" and last + 1 < len(rows) and rows[last + 1]["band"] == "vdd"
           and rows[last]["name"] not in BAND_BREAKS):
        last += 1
    bottom, top = row["band_bottom"] + 0.5 + 0.4, rows[last]["band_top"] - 0.4
    if row["band"] == "vdd":
        ring(-x_ring - TAP / 2, bottom, x_ring + TAP / 2, top, "n", "VDD")
        box(NWELL, -x_ring - TAP / 2 - 0.4, bottom - 0.4, x_ring + TAP / 2 + 0.4, top + 0.4)
    else:
        for island in row["islands"]:
            x0, x1 = island.extent()
            ring(x0 - 1.0 - TAP, bottom, x1 + 1.0 + TAP, top, "n", island.well)
            box(NWELL, x0 - 2.0, bottom - 0.4, x1 + 2.0, top + 0.4)
        tap(-TAP / 2, row["band_bottom"] - 0.1, TAP / 2, row["band_top"] + 0.6, "p", "VSS", skip=strips)

# Metal2 tracks with their ties to the rings
for index, found in enumerate(tracks):
    for zone in found.values():
        for net, (y, width, (x0, x1)) in zone.items():
            box(METAL[2], x0, y - width / 2, x1, y + width / 2)
            for x, low, high, side_net in ring_sides:
                if side_net == net and x0 < x < x1 and low + 0.7 < y < high - 0.7:
                    via_stack(x, (y, width), 1)

# Metal3 trunks, and the supply trunks at both edges
for x, low, high, net in trunks:
    ys = [tracks[i][z][net][0] for i, z in spans[net]]
    box(METAL[3], x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
    for y in ys:
        square(VIA[2], x, y, VIA_SIZE)
for net, x in x_edge.items():
    for sign in (-1, 1):
        box(METAL[3], sign * x - EDGE_TRUNK / 2, 0, sign * x + EDGE_TRUNK / 2, y_top)
        for found in tracks:
            for zone in found.values():
                if net in zone:
                    for dx in (-0.25, 0.25):
                        via_stack(sign * x + dx, zone[net][:2], 2)

# port labels on metal
on_tracks = []
for port in PORTS:
    where = None
    if port in x_edge:
        where = (3, -x_edge[port], y_top * (0.45 if port == "VDD" else 0.55))
    for x, low, high, net in trunks:
        if net == port and where is None:
            ys = [tracks[i][z][net][0] for i, z in spans[net]]
            where = (3, x, (min(ys) + max(ys)) / 2)
    for found in tracks:
        for zone in found.values():
            if port in zone and where is None:
                y, width, (x0, x1) = zone[port]
                where = (2, x0 + (x1 - x0) * (0.25 + 0.25 * (len(on_tracks) % 3)), y)
                on_tracks.append(port)
    if where is None:
        sys.exit(f"port {port} is drawn nowhere")
    level, x, y = where
    cell.add(gdstk.Label(port, (snap(x), snap(y)), layer=METAL[level][0], texttype=TEXT))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("csf_core", unit=1e-6, precision=5e-9)
library.add(cell)
library.write_gds(OUTPUT)
(x_low, y_low), (x_high, y_high) = cell.bounding_box()
print(f"{OUTPUT}: {x_high - x_low:.1f} x {y_high - y_low:.1f} um over every shape")
