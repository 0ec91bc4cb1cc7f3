"""Draws the weaktherm core (DTMOS units, their reverse-current twins and the cascoded mirror) as build/gds/core.gds."""

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2, VIA2, METAL3, NWELL, SUBSTRATE = 1, 5, 6, 8, 14, 19, 10, 29, 30, 31, 40
PIN, TEXT = 2, 25

# RULES
GRID = 0.005
CONT_SIZE, CONT_SPACE = 0.16, 0.20
VIA_SIZE = 0.19
TRACK = 0.30          # Metal2 and Metal3 lines, wide enough for a via with 0.055 um on every side
TRACK_PITCH = 0.60
LANDING = 0.31        # Metal1 under a via, 0.06 um around it and above the 0.09 um2 minimum area
STRIP_PITCH = 0.38    # PCell strip space added to L between fingers
WELL_SPACE = 1.9      # NW.b1 is 1.8 um between wells on different nets
STRAP = 0.8           # room for the Metal1 straps beside a stacked DTMOS cell
ROW_GAP = 2.0         # between stacked PCell rows: bar, gate bar, well tie and the Metal1 gap of a wide plate
DUMMY_FINGERS = 2     # fingers of a dummy row: the pattern next to the array, at a tenth of the devices
X_FIRST = 4.0         # left edge of every array, clear of the Metal3 lines
PORTS = ["VDD", "VSS", "VG", "VCASP", "NA", "NB", "N8", "OUT"]


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))


def contacts_along(cell, layer, size, space, x0, x1, y0, y1):
    """Fills the box with a centred row or array of square cuts."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) // pitch) + 1)
    rows = max(1, int((y1 - y0 - size) // pitch) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def via1(cell, x, y):
    box(cell, VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
    box(cell, METAL1, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def via2(cell, x, y):
    box(cell, VIA2, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


# NETLIST
def read_core(path):
    """Returns the sg13_lv_pmos instances of the core subcircuit as dicts of nets and sizes."""
    devices, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "core":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and "sg13_lv_pmos" in words:
            values = dict(re.findall(r"(\w+)=([0-9.]+)u?", line.split("$")[0]))
            drain, gate, source, bulk = words[1:5]
            devices.append({"name": words[0], "d": drain, "g": gate, "s": source, "b": bulk,
                            "w": float(values["w"]), "l": float(values["l"]), "ng": int(values.get("ng", 1))})
    return devices


def classify(devices):
    units = [d for d in devices if d["g"] == "VSS" and d["d"] == "VSS" and d["b"] == "VSS"]
    twins = [d for d in devices if d["d"] == "VSS" and d["g"] == d["s"] == d["b"] != "VSS"]
    mirrors = [d for d in devices if d["g"] == "VG"]
    cascodes = [d for d in devices if d["g"] == "VCASP"]
    for group, name in ((units, "DTMOS unit"), (twins, "twin"), (mirrors, "mirror device"), (cascodes, "cascode")):
        sizes = {(d["w"] / d["ng"], d["l"]) for d in group}
        if not group or len(sizes) != 1:
            sys.exit(f"core.py: the {name}s of spice/core.spice are missing or of unequal finger size: {sizes}")
    if len(units) + len(twins) + len(mirrors) + len(cascodes) != len(devices):
        sys.exit("core.py: spice/core.spice has a device that is neither a DTMOS unit, a twin nor a mirror leg")
    return units, twins, mirrors, cascodes


# KIT DEVICES
def kit_pmos(width, length, fingers, store):
    """Returns the kit PCell of an sg13_lv_pmos as a gdstk cell, made once for each size."""
    key = f"pmos_{width:g}_{length:g}_{fingers}".replace(".", "p")
    if key in store:
        return store[key]
    sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    device = layout.create_cell("pmos", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
    holder = layout.create_cell(key)
    holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    holder.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    cell = next(c for c in library.cells if c.name == key)
    # The PCell marks its device name on the TEXT layer, which only confuses a flattened extraction.
    cell.filter([(63, 0)], remove=True)
    store[key] = cell
    return cell


# DTMOS CELLS
def stacking(finger_width, length, fingers):
    """The number of PCell rows that a unit's fingers are split into, for the squarest cell."""
    def aspect(rows):
        width = fingers // rows * (length + STRIP_PITCH) + 0.30 + 2 * STRAP
        return abs(math.log(width / (rows * (finger_width + ROW_GAP))))
    return min((rows for rows in range(1, fingers + 1) if fingers % rows == 0), key=aspect)


def dtmos_row(cell, y, finger_width, length, fingers, role, store):
    """One PCell row at height y: gates to a poly bar, a well tie above it, even strips down and odd strips up."""
    device = kit_pmos(finger_width * fingers, length, fingers, store)
    cell.add(gdstk.Reference(device, (STRAP, snap(y))))
    pitch = length + STRIP_PITCH
    width = fingers * pitch + 0.30
    top = y + finger_width
    left = STRAP

    # gates to the poly bar
    for finger in range(fingers):
        x0 = left + 0.34 + finger * pitch
        box(cell, GATPOLY, x0, top, x0 + length, top + 0.60)
    box(cell, GATPOLY, left + 0.24, top + 0.30, left + 0.44 + (fingers - 1) * pitch + length, top + 0.60)
    for finger in range(fingers):
        xc = left + 0.34 + finger * pitch + length / 2
        box(cell, CONT, xc - CONT_SIZE / 2, top + 0.37, xc + CONT_SIZE / 2, top + 0.53)

    # well tie above the gate bar
    box(cell, ACTIV, left, top + 0.80, left + width, top + 1.10)
    contacts_along(cell, CONT, CONT_SIZE, CONT_SPACE, left + 0.07, left + width - 0.07, top + 0.80, top + 1.10)

    # top plate to the right strap, bottom bar to the left strap
    box(cell, METAL1, left, top + 0.32, left + width + STRAP, top + 1.10)
    for strip in range(fingers + 1):
        x0 = left + 0.07 + strip * pitch
        if strip % 2 == 1 or role == "dummy":
            box(cell, METAL1, x0, top, x0 + 0.16, top + 0.32)
        else:
            box(cell, METAL1, x0, y - 0.32, x0 + 0.16, y)
    if role != "dummy":
        box(cell, METAL1, 0.0, y - 0.58, left + width, y - 0.32)
    return width


def dtmos_cell(role, top_net, bottom_net, finger_width, length, fingers, store, own_well):
    """A DTMOS unit, twin or dummy, split into stacked PCell rows joined by a strap on each side.

    The bottom bars and the left strap carry the even strips. The top plates and the right strap carry the odd
    strips, the gates and the well tie. A dummy sends every strip to the top plate, and keeps only the
    DUMMY_FINGERS fingers of each row that face the array."""
    name = f"{role}_{top_net}_{bottom_net}_{'well' if own_well else 'open'}"
    if name in store:
        return store[name]
    cell = gdstk.Cell(name)
    rows = stacking(finger_width, length, fingers)
    row_fingers = fingers // rows
    if role == "dummy":
        row_fingers = min(row_fingers, DUMMY_FINGERS)
    row_pitch = finger_width + ROW_GAP
    for row in range(rows):
        width = dtmos_row(cell, row * row_pitch, finger_width, length, row_fingers, role, store)
    last = (rows - 1) * row_pitch
    outer = width + 2 * STRAP
    height = last + finger_width + 1.10
    if rows > 1:
        box(cell, METAL1, outer - 0.30, finger_width + 0.32, outer, height)
        if role != "dummy":
            box(cell, METAL1, 0.0, -0.58, 0.30, last - 0.32)
    if own_well:
        box(cell, NWELL, STRAP - 0.31, -0.31, STRAP + width + 0.31, height + 0.30)
    store[name] = (cell, outer, height)
    return store[name]


# MIRROR CELLS
def leg_cell(role, gate_net, source_net, drain_net, finger_width, length, store):
    """One finger of a mirror device or cascode, source strip down and drain strip up, gate through a poly pad."""
    name = f"{role}_{source_net}_{drain_net}_{length:g}".replace(".", "p")
    if name in store:
        return store[name]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit_pmos(finger_width, length, 1, store)))
    top = finger_width
    right = 0.45 + length
    xc = 0.34 + length / 2

    box(cell, GATPOLY, 0.34, top, 0.34 + length, top + 0.60)
    box(cell, CONT, xc - CONT_SIZE / 2, top + 0.37, xc + CONT_SIZE / 2, top + 0.53)
    box(cell, METAL1, xc - LANDING / 2, top + 0.32, xc + LANDING / 2, top + 0.63)
    if role == "dummy":
        # gate, source and drain all on the source net
        box(cell, METAL1, 0.07, top, right + 0.16, top + 0.63)
        box(cell, METAL1, right, -0.32, right + 0.16, 0.0)
    else:
        box(cell, VIA1, xc - VIA_SIZE / 2, top + 0.38, xc + VIA_SIZE / 2, top + 0.57)
    box(cell, METAL1, 0.07, -0.32, 0.23, 0.0)
    store[name] = cell
    return cell


class Bus:
    """Vertical Metal3 lines on the left of the core, one for each net, reached by Metal2 tracks."""

    def __init__(self, top, nets):
        self.top = top
        self.x = {net: -(len(nets) - index) * TRACK_PITCH for index, net in enumerate(nets)}
        self.span = {net: [math.inf, -math.inf] for net in nets}
        self.left = min(self.x.values()) - 0.2

    def track(self, net, y, right):
        box(self.top, METAL2, self.left, y - TRACK / 2, right, y + TRACK / 2)
        via2(self.top, self.x[net], y)
        low, high = self.span[net]
        self.span[net] = [min(low, y), max(high, y)]

    def stub(self, x, y_from, y_to):
        """A Metal1 riser from a bar to a track, with its via."""
        box(self.top, METAL1, x - LANDING / 2, min(y_from, y_to), x + LANDING / 2, max(y_from, y_to))
        via1(self.top, x, y_to)

    def tie(self, net, x, y):
        """Brings a tie ring to its net from the ring's corner."""
        via1(self.top, x, y)
        self.track(net, y, x + 0.2)

    def draw(self):
        for net, x in self.x.items():
            low, high = self.span[net]
            if low <= high:
                box(self.top, METAL3, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)


def ring(cell, kind, x0, y0, x1, y1):
    """A tie ring of Activ 0.30 um wide with a row of contacts and Metal1 on it (kind 'p' for substrate, 'n' for well)."""
    sides = [(x0, y0, x1, y0 + 0.30), (x0, y1 - 0.30, x1, y1), (x0, y0, x0 + 0.30, y1), (x1 - 0.30, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, ACTIV, sx0, sy0, sx1, sy1)
        box(cell, METAL1, sx0, sy0, sx1, sy1)
        if kind == "p":
            box(cell, PSD, sx0 - 0.10, sy0 - 0.10, sx1 + 0.10, sy1 + 0.10)
            box(cell, SUBSTRATE, sx0, sy0, sx1, sy1)
    # cuts kept 0.5 um away from the corners so that two sides never crowd them
    contacts_along(cell, CONT, CONT_SIZE, CONT_SPACE, x0 + 0.5, x1 - 0.5, y0, y0 + 0.30)
    contacts_along(cell, CONT, CONT_SIZE, CONT_SPACE, x0 + 0.5, x1 - 0.5, y1 - 0.30, y1)
    contacts_along(cell, CONT, CONT_SIZE, CONT_SPACE, x0, x0 + 0.30, y0 + 0.5, y1 - 0.5)
    contacts_along(cell, CONT, CONT_SIZE, CONT_SPACE, x1 - 0.30, x1, y0 + 0.5, y1 - 0.5)


def well_tie(cell, bus, x0, x1, y):
    """An N+ strip in the mirror's well under a VDD track, with a via to it every few microns."""
    box(cell, ACTIV, x0, y - 0.15, x1, y + 0.15)
    box(cell, METAL1, x0, y - 0.15, x1, y + 0.15)
    contacts_along(cell, CONT, CONT_SIZE, CONT_SPACE, x0 + 0.1, x1 - 0.1, y - 0.15, y + 0.15)
    bus.track("VDD", y, x1)
    x = x0 + 0.3
    while x < x1 - 0.3:
        box(cell, VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
        x += 4.0


def common_centroid(counts, rows, columns):
    """Places legs on a rows x columns grid, point-symmetric about its centre, interleaved."""
    grid = [[None] * columns for _ in range(rows)]
    positions = [(r, c) for r in range(rows) for c in range(columns)]
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    left = dict(counts)
    if centre:
        odd = [leg for leg, count in left.items() if count % 2]
        if len(odd) > 1:
            sys.exit(f"core.py: legs {odd} have odd finger counts, so no common centroid exists")
        grid[centre[0]][centre[1]] = odd[0] if odd else "dummy"
        if odd:
            left[odd[0]] -= 1
    elif any(count % 2 for count in left.values()):
        sys.exit("core.py: an odd finger count needs an odd number of rows and columns")
    pairs = [(r, c) for r, c in positions if (r, c) < (rows - 1 - r, columns - 1 - c)]
    # walk the half grid row by row and cycle the legs so that each spreads evenly
    order = sorted(left, key=lambda leg: -left[leg])
    turn = 0
    for r, c in pairs:
        if c == 0 or c == columns - 1:
            leg = "dummy"
        else:
            candidates = [leg for leg in order[turn:] + order[:turn] if left[leg] >= 2]
            leg = candidates[0] if candidates else "dummy"
            if candidates:
                left[leg] -= 2
                turn = (order.index(leg) + 1) % len(order)
        grid[r][c] = leg
        grid[rows - 1 - r][columns - 1 - c] = leg
    if any(count for count in left.values()):
        sys.exit(f"core.py: the grid {rows} x {columns} is too small for {counts}")
    return grid


def draw_dtmos_array(top, bus, store, devices, kind, y):
    """A 5 x 5 array with the nine devices in the centre, the one on NA in the middle, and a ring of dummies.

    Returns the box that the devices and their wells take."""
    finger_width = devices[0]["w"] / devices[0]["ng"]
    length, fingers = devices[0]["l"], devices[0]["ng"]
    centre_net = devices[0]["s"]
    _, width, height = dtmos_cell(kind, "VSS", "VSS", finger_width, length, fingers, store, kind == "twin")
    _, dummy_width, _ = dtmos_cell("dummy", "VSS", "VSS", finger_width, length, fingers, store, kind == "twin")
    pitch_x = width + WELL_SPACE
    right = X_FIRST + 4 * pitch_x + width
    bottom = y

    for row in range(5):
        cells, below, above = [], set(), {"VSS"}
        for column in range(5):
            net = centre_net if (row, column) == (2, 2) else "N8"
            if not (1 <= row <= 3 and 1 <= column <= 3):
                cells.append(("dummy", "VSS", "VSS"))
            elif kind == "unit":
                cells.append(("unit", "VSS", net))
                below.add(net)
            else:
                cells.append(("twin", net, "VSS"))
                above.add(net)
                below.add("VSS")
        below, above = sorted(below), sorted(above, key=lambda net: (net != "VSS", net))

        tracks = {}
        for net in below:
            y += TRACK_PITCH
            tracks[("below", net)] = y
            bus.track(net, y, right)
        y_cell = y + 1.2
        # dummies sit against the array: right-aligned on the left, left-aligned on the right, centred elsewhere
        slots = []
        for column, (role, top_net, bottom_net) in enumerate(cells):
            cell = dtmos_cell(role, top_net, bottom_net, finger_width, length, fingers, store, kind == "twin")[0]
            x = X_FIRST + column * pitch_x
            if role == "dummy":
                x += {0: width - dummy_width, 4: 0.0}.get(column, (width - dummy_width) / 2)
            slots.append((x, dummy_width if role == "dummy" else width))
            top.add(gdstk.Reference(cell, (snap(x), snap(y_cell))))
            if role != "dummy":
                bus.stub(x + 0.6, y_cell - 0.45, tracks[("below", bottom_net)])
        y = y_cell + height + 0.4
        for net in above:
            y += TRACK_PITCH
            tracks[("above", net)] = y
            bus.track(net, y, right)
        for (x, cell_width), (role, top_net, bottom_net) in zip(slots, cells):
            bus.stub(snap(x) + cell_width - 0.6 - 0.6 * above.index(top_net), y_cell + height - 0.4, tracks[("above", top_net)])
        y += 0.6
    if kind == "unit":
        box(top, NWELL, X_FIRST - 0.61, bottom + 0.3, right + 0.3, y - 0.3)
    return X_FIRST - 0.61, bottom + 0.3, right + 0.3, y - 0.3


def draw_mirror(top, bus, store, mirrors, cascodes, y):
    """Mirror devices and cascodes as single fingers on 3-row grids, each leg in common centroid with dummies."""
    legs = {device["d"]: {"cascode": device, "inner": device["s"]} for device in cascodes}
    for device in mirrors:
        leg = next(name for name, entry in legs.items() if entry["inner"] == device["d"])
        legs[leg]["mirror"] = device
    counts = {leg: entry["mirror"]["ng"] for leg, entry in legs.items()}
    if any(entry["cascode"]["ng"] != counts[leg] for leg, entry in legs.items()):
        sys.exit("core.py: each cascode must have the finger count of its mirror device")
    rows = 3
    columns = 2 * math.ceil((sum(counts.values()) + 4) / rows / 2) + 1
    grid = common_centroid(counts, rows, columns)
    inner_nets = sorted(entry["inner"] for entry in legs.values())
    bottom, right_most = y, 0.0

    for kind in ("mirror", "cascode"):
        device = legs[sorted(legs)[0]][kind]
        finger_width, length = device["w"] / device["ng"], device["l"]
        pitch_x = length + 0.68 + 0.60
        right = X_FIRST + columns * pitch_x
        right_most = max(right_most, right)
        gate_net = device["g"]
        for row in range(rows):
            below = ["VDD"] if kind == "mirror" else inner_nets + ["VDD"]
            above = inner_nets if kind == "mirror" else sorted(legs)
            tracks = {}
            for net in below:
                y += TRACK_PITCH
                tracks[net] = y
                bus.track(net, y, right)
            y_cell = y + 1.0
            bus.track(gate_net, y_cell + finger_width + 0.475, right)
            for column, leg in enumerate(grid[row]):
                x = X_FIRST + column * pitch_x
                if leg == "dummy":
                    cell = leg_cell("dummy", "VDD", "VDD", "VDD", finger_width, length, store)
                    bus.stub(x + length + 0.53, y_cell - 0.2, tracks["VDD"])
                    source = "VDD"
                else:
                    source = "VDD" if kind == "mirror" else legs[leg]["inner"]
                    drain = legs[leg]["inner"] if kind == "mirror" else leg
                    cell = leg_cell(kind, gate_net, source, drain, finger_width, length, store)
                top.add(gdstk.Reference(cell, (snap(x), snap(y_cell))))
                bus.stub(x + 0.15, y_cell - 0.2, tracks[source])
            y = y_cell + finger_width + 0.475 + 0.3
            for net in above:
                y += TRACK_PITCH
                tracks[net] = y
                bus.track(net, y, right)
            for column, leg in enumerate(grid[row]):
                if leg != "dummy":
                    drain = legs[leg]["inner"] if kind == "mirror" else leg
                    bus.stub(X_FIRST + column * pitch_x + length + 0.53, y_cell + finger_width, tracks[drain])
            box(top, PSD, X_FIRST - 0.18, y_cell - 0.30, right - 0.60 + 0.18, y_cell + finger_width + 0.30)

            # well tie between rows, where no riser passes
            y += 0.75
            well_tie(top, bus, X_FIRST, right - 0.6, y)
            y += 0.45
    return X_FIRST - 0.31, bottom + 0.3, right_most + 0.31, y - 0.3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "spice/core.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds/core.gds")
    arguments = parser.parse_args()
    devices = read_core(arguments.netlist)
    units, twins, mirrors, cascodes = classify(devices)
    store = {}
    top = gdstk.Cell("core")
    bus = Bus(top, PORTS + sorted({d["s"] for d in cascodes}))

    # DTMOS ARRAYS, EACH IN A SUBSTRATE RING
    y = 2.0
    for kind, group in (("unit", units), ("twin", twins)):
        group = sorted(group, key=lambda d: d["s"] != "NA")
        x0, y0, x1, y1 = draw_dtmos_array(top, bus, store, group, kind, y)
        ring(top, "p", x0 - 1.2, y0 - 1.2, x1 + 1.2, y1 + 1.2)
        bus.tie("VSS", x0 - 1.05, y0 - 1.05)
        y = y1 + 3.0

    # MIRROR IN ITS WELL, WITH A WELL RING AND A SUBSTRATE RING
    x0, y0, x1, y1 = draw_mirror(top, bus, store, mirrors, cascodes, y + 1.5)
    box(top, NWELL, x0 - 1.2, y0 - 1.2, x1 + 1.2, y1 + 1.2)
    ring(top, "n", x0 - 0.9, y0 - 0.9, x1 + 0.9, y1 + 0.9)
    bus.tie("VDD", x0 - 0.75, y0 - 0.75)
    ring(top, "p", x0 - 2.4, y0 - 2.4, x1 + 2.4, y1 + 2.4)
    bus.tie("VSS", x0 - 2.25, y0 - 2.25)
    bus.draw()

    # PORT LABELS
    for net in PORTS:
        x, low = bus.x[net], bus.span[net][0]
        box(top, METAL3, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, low + TRACK / 2, datatype=PIN)
        top.add(gdstk.Label(net, (snap(x), snap(low)), layer=METAL3, texttype=TEXT))

    library = gdstk.Library("weaktherm_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = arguments.out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x_low, y_low), (x_high, y_high) = top.bounding_box()
    print(f"wrote {out}: {len(devices)} devices, {x_high - x_low:.1f} x {y_high - y_low:.1f} um")


if __name__ == "__main__":
    main()
