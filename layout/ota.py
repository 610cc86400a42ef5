# ------------------------------------------------------------------------------
# ota.py                   layout of the gain-boosted OTA core
# ------------------------------------------------------------------------------
# Run as "$PYTHON_EXE layout/ota.py [OUT.gds]" or "klayout -zz -r layout/ota.py
# -rd out=OUT.gds", with KLAYOUT_PATH at the kit's klayout folder.

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")

import pya

if not pya.Library.library_by_name("SG13_dev"):
    sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ==============================================================================
# Rules and layers
# ==============================================================================
# All lengths in um. Pitches leave the kit's spacings with some margin.

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
LABEL = (30, 25)            # Metal3 text

GRID         = 0.005
TRACK        = 0.8          # M2 track, M3 trunk and M4 line pitch
WIRE         = 0.26         # M2, M3, M4 signal width
SUPPLY_WIRE  = 1.0
STRAP        = 0.8          # gate strap pitch
ISLAND_GAP   = 0.6
ROW_GAP      = 1.4
WELL_GAP     = 2.6          # between wells on different nets, and n to p rows
BLOCK_GAP    = 3.0
SUPPLIES     = ("vdd", "vss")


def snap(value):
    return round(value / GRID) * GRID


def complement(net):
    """The other half's net (outp and outn), or None."""
    swapped = re.sub(r"p$", "n", net) if net.endswith("p") else re.sub(r"n$", "p", net)
    return swapped if swapped != net and swapped in NETS else None


def right_side(net):
    """n-half nets take the channel on the right of a block, so that both halves are routed as mirror images."""
    return net.endswith("n") and complement(net) is not None


def spaced(nets, first, step, flip=False, pairs=(), guards=None):
    """Levels from first on in steps: the p half's nets, then common nets and pairs, then the n half's nets in mirrored
    order, so that each half has the common nets on one side. flip reverses the order. A pair shares one level, and
    complements that meet get one step more between them. Where both halves border a middle of more than one net,
    a level is kept free on either side of it for a rail guard, and its position is added to guards."""
    nets = list(dict.fromkeys(nets))
    paired = {net for pair in pairs for net in pair}
    upper = [net for net in nets if net not in paired and not right_side(net) and complement(net) in nets]
    lower = [complement(net) for net in reversed(upper)]
    middle = []
    for net in nets:
        pair = next((pair for pair in pairs if net in pair), None)
        if pair and pair not in middle:
            middle.append(pair)
        elif not pair and net not in upper and net not in lower:
            middle.append((net,))
    if upper and len(middle) > 1 and guards is not None:
        middle = [None, *middle, None]
    slots = [(net,) for net in upper] + middle + [(net,) for net in lower]
    if flip:
        slots.reverse()
    found, at = {}, first
    for n, slot in enumerate(slots):
        if n:
            previous = slots[n - 1]
            meet = slot and previous and len(slot) == len(previous) == 1 and complement(slot[0]) == previous[0]
            at += step * (2 if meet else 1)
        if slot:
            found.update({net: at for net in slot})
        else:
            guards.append(at)
    return found


def apart(nets, pairs):
    """Whether some net and its complement lie on levels of their own."""
    paired = {net for pair in pairs for net in pair}
    return any(complement(net) in nets and net not in paired for net in nets)


def mirrored_pairs(reach, centre, clearance):
    """Complementary nets whose wires lie mirrored about the centre, the p half's left of it, so they can share a level."""
    pairs = []
    for net, xs in reach.items():
        other = complement(net)
        if right_side(net) or other not in reach:
            continue
        image = sorted(2 * centre - x for x in reach[other])
        if max(xs) < centre - clearance and len(xs) == len(image) and \
                all(abs(one - two) < GRID for one, two in zip(sorted(xs), image)):
            pairs.append((net, other))
    return pairs


# ==============================================================================
# Schematic
# ==============================================================================
# Devices, nets and sizes come from the schematic, so the layout follows its
# sizes. Booster devices are named a1.M5 (XA1's XM5), their inner nets a1.tail.

def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    scale = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1}
    return float(match[1]) * scale[match[2]]


def read_subckts(path):
    parts, inside = {}, None
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.split("\n"):
        line = re.sub(r"\s\$.*", "", line).strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = parts.setdefault(words[1], (words[2:], []))
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            inside[1].append((words[0][1:], plain[:-1], plain[-1], values))
    return parts


class Device:
    def __init__(self, name, model, nets, values):
        self.name, self.model, self.nets = name, model, nets
        self.w = number(values.get("w", "0")) * 1e6
        self.l = number(values.get("l", "0")) * 1e6
        self.ng = int(values.get("ng", "1"))

    @property
    def kind(self):
        return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}[self.model]


def flat_devices(path, top="ota"):
    parts, found = read_subckts(path), {}

    def walk(part, prefix, nets):
        for name, nodes, model, values in parts[part][1]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in parts:
                walk(model, prefix + name.lower() + ".", dict(zip(parts[model][0], mapped)))
            else:
                found[prefix + name] = Device(prefix + name, model, mapped, values)

    walk(top, "", {port: port for port in parts[top][0]})
    return parts[top][0], found


PORTS, DEVICES = flat_devices(os.path.join(ROOT, "spice", "ota.spice"))
NETS = {net for device in DEVICES.values() for net in device.nets}


def image_net(net):
    return complement(net) or net


def image_device(name):
    """The device drawn in mirror image of this one: the other half's, or itself for a common device. A dummy (None)
    is its own image, and a device without one gives an empty name."""
    if name is None:
        return None
    device = DEVICES[name]
    image = [image_net(net) for net in device.nets]
    for other in (name, *DEVICES):
        candidate = DEVICES[other]
        if candidate.model == device.model and candidate.nets == image and \
                (candidate.w, candidate.l, candidate.ng) == (device.w, device.l, device.ng):
            return other
    return ""


def fingers(name, even=False):
    count = DEVICES[name].ng
    return count + count % 2 if even else count


def finger_width(name, even=False):
    return round(DEVICES[name].w / fingers(name, even), 2)


# ==============================================================================
# Placement plan
# ==============================================================================
# Each block is a column of rows with a trunk channel on either side. A row
# holds one device type; its fingers share diffusion where the nets allow, and
# it starts a new island elsewhere. Pairs are interleaved in units of two
# fingers, mirror-symmetric about the row centre with the halves exchanged.
# Rows are listed bottom first, and blocks left to right.

def chain(*names):
    return [name for name in names for _ in range(fingers(name))]


def mirrored(left, swap):
    right = [swap.get(name, name) for name in reversed(left)]
    return left + right


def interleave(groups, rows, row):
    """Units of two fingers for one of several rows. groups holds (A, B) pairs or single devices, each split evenly."""
    slots, swap = [], {}
    for order, group in enumerate(groups):
        pair = group if isinstance(group, tuple) else (group, group)
        swap.update({pair[0]: pair[1], pair[1]: pair[0]})
        units = fingers(pair[0], even=True) // 2
        share = units // rows + (row < units % rows)
        if isinstance(group, tuple):
            names = [pair[n % 2] for n in range(share)]
        else:
            names = [pair[0]] * (share // 2)
        slots += [((n + 0.5) / max(len(names), 1), order, name) for n, name in enumerate(names)]
    left = [name for *_, name in sorted(slots)]
    return [name for name in mirrored(left, swap) for _ in range(2)]


def split_rows(kind, rail, groups, rows, **options):
    return [Row(kind, rail, interleave(groups, rows, row), **options) for row in range(rows)]


class Row:
    def __init__(self, kind, rail, sequence, well=None, dummies=True, even=True):
        self.kind, self.rail, self.sequence = kind, rail, sequence
        self.well = well or (rail if kind == "pmos" else None)
        self.dummies, self.even = dummies, even


def plan():
    core = [
        Row("pmos", "vdd", chain("M1")),
        *split_rows("pmos", "tail", [("M2", "M3")], 2, well="tail"),
        *split_rows("nmos", "vss", [("M4", "M5"), ("M6", "M7")], 3),
        Row("nmos", "vss", interleave([("M8", "M9")], 1, 0)),
        Row("nmos", "vss", [*chain("MR1"), "MS1", "MS7", "MS11", "MS5", "MD3", "MR5", "MS6", "MS12", "MS9", "MS3", *chain("MR3")], even=False),
        Row("cmim", "vss", ["C3", "C1", "C2", "C4"], dummies=False),
        Row("rppd", "vss", ["RS3", "RS1", "RS2", "RS4"]),
        Row("pmos", "vdd", chain("MR2", "MS2", "MS8", "MS10", "MS4", "MR4"), even=False),
        Row("pmos", "vdd", interleave([("M10", "M11")], 1, 0)),
        Row("pmos", "vdd", interleave([("M12", "M13")], 1, 0)),
    ]
    boost_n = [
        Row("nmos", "vss", interleave([("a1.M5", "a1.M6"), "a1.M7"], 1, 0)),
        Row("nmos", "vss", ["a1.M8", "a1.M10", "a1.M9"], even=False),
        Row("pmos", "vdd", ["a1.M11", "a1.M13", "a1.M12"], even=False),
        Row("pmos", "vdd", chain("a1.M14", "a1.M16", "a1.M15"), even=False),
        Row("pmos", "vdd", chain("a1.M1")),
        Row("pmos", "a1.tail", interleave([("a1.M2", "a1.M3"), "a1.M4"], 1, 0)),
    ]
    boost_p = [
        Row("nmos", "vss", chain("a2.M1")),
        Row("nmos", "vss", ["a2.M5", "a2.M2", "a2.M3", "a2.M4", "a2.M2", "a2.M5"], even=False),
        Row("nmos", "vss", chain("a2.M15", "a2.M17", "a2.M16"), even=False),
        Row("nmos", "vss", ["a2.M12", "a2.M14", "a2.M13"], even=False),
        Row("pmos", "vdd", ["a2.M9", "a2.M11", "a2.M10"], even=False),
        Row("pmos", "vdd", interleave([("a2.M6", "a2.M7"), "a2.M8"], 1, 0)),
    ]
    bias = [
        Row("nmos", "vss", chain("MB12", "MB11", "MB6", "MB8"), even=False),
        Row("nmos", "vss", ["MD4", "MI1", "MI3", "MI5", "MI7", "MD1", "MD2", "MB2", "MD5"], even=False),
        Row("rppd", "vss", ["RB1", "RB3", "RB2"]),
        Row("pmos", "vdd", ["MD9", "MI2", "MI4", "MI6", "MI8", "MD8", "MB4", "MB3", "MD10"], even=False),
        Row("pmos", "vdd", chain("MB1", "MB5", "MB9", "MB10", "MB7"), even=False),
    ]
    return [("boost_n", boost_n), ("bias", bias), ("core", core), ("boost_p", boost_p)]


def check_plan(blocks):
    """Every device of the schematic is placed, with as many fingers as its width is split into, and keeps its width."""
    placed, wrong = {}, []
    for _, rows in blocks:
        for row in rows:
            for name in row.sequence:
                if name not in DEVICES:
                    sys.exit(f"layout/ota.py: the plan places {name}, which spice/ota.spice does not hold")
                placed.setdefault(name, [0, row.even and row.kind in ("nmos", "pmos")])[0] += 1
    for name, device in DEVICES.items():
        count, even = placed.get(name, [0, False])
        wanted = fingers(name, even) if device.kind in ("nmos", "pmos") else 1
        if count != wanted:
            wrong.append(f"{name} ({count} of {wanted} fingers)")
        elif device.kind in ("nmos", "pmos") and abs(count * finger_width(name, even) / device.w - 1) > 0.005:
            wrong.append(f"{name} ({wanted} fingers of {finger_width(name, even)} um for {device.w:g} um; choose another ng)")
    if wrong:
        sys.exit("layout/ota.py: update the plan for " + ", ".join(wrong))


# ==============================================================================
# Drawing
# ==============================================================================

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
pcells = {}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def pcell(kind, **values):
    key = (kind, *sorted(values.items()))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in values.items()})
    return pcells[key]


def place(cell, kind, x, y, **values):
    cell.insert(pya.DCellInstArray(pcell(kind, **values).cell_index(), pya.DTrans(snap(x), snap(y))))


def via(cell, lower, x, y, across=1):
    """A via from this metal to the next at (x, y) with its landing pads; across cuts side by side in x."""
    cut, upper = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4"), "m4": ("via4", "m5")}[lower]
    x, y, half = snap(x), snap(y), (across - 1) * 0.45 / 2
    for n in range(across):
        cx = x - half + n * 0.45
        box(cell, cut, cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
    for metal in (lower, upper):
        box(cell, metal, x - half - 0.15, y - 0.145, x + half + 0.15, y + 0.145)


def tap(cell, x1, x2, y, kind):
    """A substrate or well tie strip centred on y, with Metal1 and Metal2 over it."""
    for layer in ("activ", "m1", "m2"):
        box(cell, layer, x1, y - 0.18, x2, y + 0.18)
    count = int((x2 - x1 - 0.3) / 0.5) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for n in range(count):
        cx = start + n * 0.5
        box(cell, "cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        if n % 2 == 0:
            box(cell, "via1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
    if kind == "ptap":
        box(cell, "psd", x1 - 0.18, y - 0.36, x2 + 0.18, y + 0.36)


# ==============================================================================
# Rows
# ==============================================================================
# A row has its devices from y = 0 up, the Metal2 tracks of its diffusion nets
# below them and the tie strip below those; gate straps (Metal1 under Metal2)
# lie above the devices, and a resistor row has tracks above instead. Every
# track and strap runs sideways into a channel, where it meets its net's trunk.

class Finger:
    def __init__(self, name, width, length, gate, left, right, x, outline=None):
        self.name, self.width, self.length, self.gate, self.left, self.right, self.x = name, width, length, gate, left, right, x
        self.outline = outline


class Outline:
    """Where a one-finger PCell has its gate, its two contact columns and the edges of its diffusion."""

    def __init__(self, kind, width, length):
        cell = pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")

        def region(layer):
            return pya.Region(cell.begin_shapes_rec(index[layer]))

        gate = (region("poly") & region("activ")).bbox().to_dtype(layout.dbu)
        columns = sorted(shape.bbox().center().x * layout.dbu for shape in region("cont").each())
        activ = region("activ").bbox().to_dtype(layout.dbu)
        self.gate_left, self.gate_right = gate.left, gate.right
        self.left_column, self.right_column = columns[0], columns[-1]
        self.right, self.top = activ.right, activ.top


outlines = {}


def outline(kind, width, length):
    if (kind, width, length) not in outlines:
        outlines[kind, width, length] = Outline(kind, width, length)
    return outlines[kind, width, length]


def lay_fingers(row, items, sizes, turn=False):
    """Fingers in a line, sharing diffusion where the nets allow. turn puts the first island's source on the left."""
    placed, previous = [], None
    for name, (width, length) in zip(items, sizes):
        drain, gate, source = DEVICES[name].nets[:3] if name else (row.rail,) * 3
        shape = outline(row.kind, width, length)
        # fingers under 0.3 um have wider diffusion ends, which can't be shared
        if previous and previous.width == width >= 0.3 and previous.right in (drain, source):
            x, left = previous.x + previous.outline.right_column - shape.left_column, previous.right
            right = drain if left == source else source
        else:
            x = previous.x + previous.outline.right + ISLAND_GAP if previous else 0.0
            left, right = (source, drain) if turn and not previous else (drain, source)
        previous = Finger(name, width, length, gate, left, right, x, shape)
        placed.append(previous)
    return placed


def arrange(row):
    """Fingers with their x and the nets on either side. A dummy at each end copies its neighbour. A row whose two
    ends mirror each other, with common devices between them, is drawn as an exact mirror image about its centre."""
    items = [None, *row.sequence, None] if row.dummies else list(row.sequence)
    sizes = []
    for at, name in enumerate(items):
        other = name or (items[1] if at == 0 else items[-2])
        sizes.append((finger_width(other, row.even), DEVICES[other].l))
    side = 0
    while side < len(items) // 2 and image_device(items[side]) == items[-1 - side]:
        side += 1
    middle = slice(side, len(items) - side)
    if side == 0 or any(image_device(name) != name for name in items[middle]):
        return lay_fingers(row, items, sizes)

    # left end, then the common devices in the orientation that takes least room
    left = lay_fingers(row, items[:side], sizes[:side])
    end = left[-1]
    centre = []
    if items[middle]:
        options = [lay_fingers(row, items[middle], sizes[middle], turn) for turn in (False, True)]
        centre = min(options, key=lambda fingers: fingers[-1].x)
        first, last = centre[0], centre[-1]
        abut = end.width == first.width >= 0.3 and end.right == first.left and image_net(end.right) == last.right
        step = end.outline.right_column - first.outline.left_column if abut else end.outline.right + ISLAND_GAP
        for finger in centre:
            finger.x += end.x + step
        axis = (first.x + last.x + last.outline.right) / 2
    elif end.width >= 0.3 and image_net(end.right) == end.right:
        axis = end.x + end.outline.right_column
    else:
        axis = end.x + end.outline.right + ISLAND_GAP / 2

    # right end in mirror image
    right = [Finger(image_device(finger.name), finger.width, finger.length, image_net(finger.gate),
                    image_net(finger.right), image_net(finger.left), 2 * axis - finger.x - finger.outline.right,
                    finger.outline) for finger in reversed(left)]
    return left + centre + right


def arrange_resistors(row):
    placed = []
    items = [None, *row.sequence, None] if row.dummies else list(row.sequence)
    for at, name in enumerate(items):
        device = DEVICES[name or (items[1] if at == 0 else items[-2])]
        low, high = (device.nets[0], device.nets[1]) if name else (row.rail, row.rail)
        if high == row.rail:
            low, high = high, low
        placed.append(Finger(name, device.w, device.l, None, low, high, at * 2.0))
    return placed


class RowLayout:
    def __init__(self, row, name, flip=False):
        self.row, self.name = row, name
        self.resistors = row.kind == "rppd"
        self.fingers = arrange_resistors(row) if self.resistors else arrange(row)
        self.columns = {}
        for finger in self.fingers:
            if self.resistors:
                self.columns[finger.x + 0.25, "low"] = finger.left
                self.columns[finger.x + 0.25, "high"] = finger.right
            else:
                self.columns.setdefault((snap(finger.x + finger.outline.left_column), "low"), finger.left)
                self.columns.setdefault((snap(finger.x + finger.outline.right_column), "low"), finger.right)
        rail = row.rail
        lower = [net for (x, side), net in self.columns.items() if side == "low" and net != rail]
        upper = [net for (x, side), net in self.columns.items() if side == "high"]
        self.gates = [] if self.resistors else list(dict.fromkeys(finger.gate for finger in self.fingers))
        self.height = max(finger.length if self.resistors else finger.outline.top for finger in self.fingers)
        low_pad, high_pad = (-0.43, self.height + 0.43) if self.resistors else (0.0, self.height)
        self.left = min(finger.x for finger in self.fingers) - 0.3
        self.right = max(finger.x + (0.5 if self.resistors else finger.outline.right) for finger in self.fingers) + 0.3
        centre = (self.left + self.right) / 2

        # Where the two halves' wires need levels of their own, a rail wire closes each end of the stack (the tie
        # strip under the tracks, the dummies' strap under the straps), so that both halves have the same neighbours.
        # Alternate rows also put the other half nearer the devices.
        pairs = mirrored_pairs(self.reach("low"), centre, 0.4)
        self.shields = [low_pad - 0.65] if apart(lower, pairs) else []
        self.track_y = spaced(lower, low_pad - 0.65 - TRACK * len(self.shields), -TRACK, flip, pairs, self.shields)
        self.tap_y = min([low_pad - 0.65 + TRACK, *self.shields, *self.track_y.values()]) - 0.7
        self.upper_y = spaced(upper, high_pad + 0.65, TRACK, flip, mirrored_pairs(self.reach("high"), centre, 0.4))
        gates = {net: [finger.x + (finger.outline.gate_left + finger.outline.gate_right) / 2
                       for finger in self.fingers if finger.gate == net] for net in self.gates}
        signals = [net for net in self.gates if net != rail]
        pairs = mirrored_pairs(gates, centre, 1.0)
        self.strap_y = {rail: self.height + 0.5} if rail in self.gates else {}
        self.strap_y |= spaced(signals, self.height + 0.5 + STRAP * len(self.strap_y), STRAP, flip, pairs, self.shields)
        self.shields += [max([*self.strap_y.values(), *self.shields]) + STRAP] if apart(signals, pairs) else []
        self.bottom = self.tap_y - 0.6
        self.top = max([*self.strap_y.values(), *self.shields, *self.upper_y.values(), high_pad + 0.3]) + 0.45
        # tall rows get a second tie above their straps, for the latch-up distance of 20 um
        self.top_tie = self.top + 0.45 if not self.resistors and self.height - self.tap_y > 18 else None
        self.top += 1.05 if self.top_tie else 0
        self.tie = row.well if row.kind == "pmos" else rail
        self.ends = []

    def reach(self, side):
        found = {}
        for (x, one_side), net in self.columns.items():
            if one_side == side and net != self.row.rail:
                found.setdefault(net, []).append(x)
        return found

    def draw(self):
        cell, row = layout.create_cell(self.name), self.row
        for finger in self.fingers:
            if self.resistors:
                place(cell, "rppd", finger.x, 0, w=f"{finger.width:g}u", l=f"{finger.length:g}u", b="0")
            else:
                place(cell, row.kind, finger.x, 0, w=f"{finger.width:g}u", l=f"{finger.length:g}u", ng="1")

        # diffusion and resistor ends to their tracks, or down to the tie strip
        for (x, side), net in self.columns.items():
            if side == "high":
                end = self.upper_y[net]
                box(cell, "m1", x - 0.105, self.height + 0.13, x + 0.105, end + 0.145)
            else:
                start = -0.43 if self.resistors else 0.1
                end = self.tap_y if net == row.rail else self.track_y[net]
                box(cell, "m1", x - 0.08, start, x + 0.08, end)
                if net == row.rail:
                    continue
                box(cell, "m1", x - 0.105, end - 0.145, x + 0.105, end + 0.145)
            via(cell, "m1", x, end)

        # gates to their straps
        for finger in [] if self.resistors else self.fingers:
            y, centre = self.strap_y[finger.gate], finger.x + (finger.outline.gate_left + finger.outline.gate_right) / 2
            half = max(finger.length, 0.3) / 2
            box(cell, "poly", centre - finger.length / 2, finger.outline.top, centre + finger.length / 2, y)
            box(cell, "poly", centre - half, y - 0.15, centre + half, y + 0.15)
            box(cell, "cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        straps = [(net, y, [finger.x + (finger.outline.gate_left + finger.outline.gate_right) / 2
                            for finger in self.fingers if finger.gate == net]) for net, y in self.strap_y.items()]
        straps += [(row.rail, y, [self.left + 0.5, self.right - 0.5]) for y in self.shields if y > 0]
        for net, y, xs in straps:
            box(cell, "m1", min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)
            steps = max(1, round((max(xs) - min(xs)) / 2.0))
            for n in range(steps + 1):
                via(cell, "m1", min(xs) + n * (max(xs) - min(xs)) / steps, y)
            self.ends.append((net, y, min(xs) - 0.2, max(xs) + 0.2, WIRE))

        # tracks, tie strip and well
        for net, y in {**self.track_y, **self.upper_y}.items():
            xs = [x for (x, side), one in self.columns.items() if one == net]
            self.ends.append((net, y, min(xs) - 0.15, max(xs) + 0.15, WIRE))
        for y in self.shields:
            if y < 0:
                self.ends.append((row.rail, y, self.left, self.right, 0.36))
        for y in filter(None, (self.tap_y, self.top_tie)):
            tap(cell, self.left, self.right, y, "ntap" if row.kind == "pmos" else "ptap")
            self.ends.append((self.tie, y, self.left, self.right, 0.36))
        if row.kind == "pmos":
            box(cell, "nwell", self.left - 0.4, self.tap_y - 0.6, self.right + 0.4, (self.top_tie or self.height) + 0.6)
            box(cell, "psd", self.left + 0.12, -0.3, self.right - 0.12, self.height + 0.3)
        return cell


class CapacitorRow:
    """MIM capacitors side by side. Stubs from both plates run down to Metal2 tracks under the row."""

    def __init__(self, row, name, flip=False):
        self.row, self.name, self.caps = row, name, list(row.sequence)
        self.pitch = max(DEVICES[cap].w for cap in self.caps) + 3.4
        self.left = -0.9
        self.right = (len(self.caps) - 1) * self.pitch + DEVICES[self.caps[-1]].w + 0.9
        centre = (self.left + self.right) / 2

        # bottom-plate stubs on the outer edge of each capacitor, so that the row is a mirror image
        self.terminals = []
        for n, cap in enumerate(self.caps):
            device, x = DEVICES[cap], n * self.pitch
            top_net, bottom_net = device.nets[:2]
            plate = x - 0.1 if x + device.w / 2 < centre else x + device.w + 0.1
            self.terminals += [(plate, bottom_net, "plate"), (x + device.w / 2, top_net, "landing")]
        reach = {}
        for x, net, _ in self.terminals:
            reach.setdefault(net, []).append(x)
        self.track_y = spaced(list(reach), -4.25, -TRACK, flip, mirrored_pairs(reach, centre, 1.0))
        self.upper_y, self.gates, self.tie, self.ends = {}, [], row.rail, []
        self.tap_y = min(self.track_y.values()) - 0.7
        self.bottom = self.tap_y - 0.6
        self.top = max(DEVICES[cap].l for cap in self.caps) + 1.05

    def draw(self):
        cell = layout.create_cell(self.name)
        for n, cap in enumerate(self.caps):
            device, x = DEVICES[cap], n * self.pitch
            place(cell, "cmim", x, 0, w=f"{device.w:g}u", l=f"{device.l:g}u")

            # top plate down through TopVia1 to a Metal5 landing under the plate
            centre = x + device.w / 2
            box(cell, "tm1", centre - 1.0, -3.6, centre + 1.0, 1.0)
            box(cell, "topvia1", centre - 0.21, -3.01, centre + 0.21, -2.59)
            box(cell, "m5", centre - 0.6, -3.4, centre + 0.6, -2.2)
        for x, net, kind in self.terminals:
            y = self.track_y[net]
            box(cell, "m5", x - 0.5, y - 0.3, x + 0.5, -0.3 if kind == "plate" else -2.5)
            for metal in ("m4", "m3", "m2"):
                via(cell, metal, x, y)
            for metal in ("m3", "m4"):
                box(cell, metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        for net, y in self.track_y.items():
            xs = [x for x, one, _ in self.terminals if one == net]
            self.ends.append((net, y, min(xs) - 0.3, max(xs) + 0.3, WIRE))
        tap(cell, self.left, self.right, self.tap_y, "ptap")
        self.ends.append((self.tie, self.tap_y, self.left, self.right, 0.36))
        return cell


# ==============================================================================
# Blocks, trunks and the global band
# ==============================================================================
# Each block is a column of rows with Metal3 trunks on either side, one for
# each net: the n half's nets on the right, all others on the left, and a vss
# shield outside each half's trunks. Nets that leave a block run on Metal4
# lines in a band below all blocks, one line for each net.

class Trunk:
    def __init__(self, net, x, width, block):
        self.net, self.x, self.width, self.block, self.ys = net, x, width, block, []


def wire_width(net):
    return SUPPLY_WIRE if net in SUPPLIES else WIRE


def draw_block(name, rows, x0):
    prepared = [(CapacitorRow if row.kind == "cmim" else RowLayout)(row, f"{name}_row{n}", flip=n % 2 == 1) for n, row in enumerate(rows)]
    nets = list(dict.fromkeys(net for one in prepared for net in [*one.track_y, *one.upper_y, *one.gates, one.tie]))

    # trunks: common nets outermost on the left, then a vss shield and the p half's, innermost last; the n half's
    # mirror them on the right, with a shield outside
    right = [net for net in nets if right_side(net)]
    halves = [complement(net) for net in right if complement(net) in nets]
    common = [net for net in nets if not right_side(net) and net not in halves]
    trunks, x = {}, x0
    for net in sorted(common, key=lambda net: net not in SUPPLIES):
        trunks[net] = Trunk(net, x + wire_width(net) / 2, wire_width(net), name)
        x += wire_width(net) + (0.6 if net in SUPPLIES else TRACK - WIRE)
    shields = [Trunk("vss", x + WIRE / 2, WIRE, name)]
    for net in halves:
        x += TRACK
        trunks[net] = Trunk(net, x + WIRE / 2, WIRE, name)
    widest = max(one.right - one.left for one in prepared)
    axis = x + WIRE + 1.0 + widest / 2
    x = axis + widest / 2 + 1.0
    for net in reversed(right):
        trunks[net] = Trunk(net, x + WIRE / 2, WIRE, name)
        x += TRACK
    shields.append(Trunk("vss", x + WIRE / 2, WIRE, name))
    x += TRACK
    # common nets' wires run on past the right shield, so that they cross both halves' trunks alike
    far = shields[-1].x + 0.5

    y, previous = 0.0, None
    for one in prepared:
        if previous:
            different = previous.row.kind != one.row.kind and "rppd" not in (previous.row.kind, one.row.kind)
            y += WELL_GAP if different or previous.row.well != one.row.well else ROW_GAP
        base, row_x = y - one.bottom, axis - (one.left + one.right) / 2
        cell = one.draw()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(row_x), snap(base))))
        for net, end_y, low, high, width in one.ends:
            trunk, at = trunks[net], base + end_y
            if net in common:
                box(top, "m2", trunk.x - trunk.width / 2, at - width / 2, far, at + width / 2)
            elif trunk.x < axis:
                box(top, "m2", trunk.x - trunk.width / 2, at - width / 2, row_x + high, at + width / 2)
            else:
                box(top, "m2", row_x + low, at - width / 2, trunk.x + trunk.width / 2, at + width / 2)
            via(top, "m2", trunk.x, at, across=2 if net in SUPPLIES else 1)
            trunk.ys.append(at)
            for shield in shields if net == "vss" else []:
                via(top, "m2", shield.x, at)
                shield.ys.append(at)
        y, previous = base + one.top, one

    # shields cover every trunk of the block
    ends = [at for trunk in trunks.values() for at in trunk.ys]
    for shield in shields:
        shield.ys += [min(ends), max(ends)]
    return trunks, shields, x, axis


def build():
    trunks, x = {}, 0.0
    blocks = plan()
    check_plan(blocks)
    for name, rows in blocks:
        found, shields, x, _ = draw_block(name, rows, x)
        for net, trunk in found.items():
            trunks.setdefault(net, []).append(trunk)
        trunks["vss"] += shields
        x += BLOCK_GAP

    # The band under the blocks: supplies, common nets, then the halves' lines between two vss shields, the p half's
    # first and the n half's in mirrored order, so that each half's lines have the same neighbours.
    lines = [net for net in trunks if len(trunks[net]) > 1]
    supplies = [net for net in lines if net in SUPPLIES]
    signals = [net for net in lines if net not in SUPPLIES]
    halves = [net for net in signals if complement(net) in signals]
    common = [net for net in signals if net not in halves]
    line_y = {net: -1.5 - SUPPLY_WIRE / 2 - n * (SUPPLY_WIRE + 0.6) for n, net in enumerate(supplies)}
    line_y |= spaced(common, -1.5 - len(supplies) * (SUPPLY_WIRE + 0.6) - WIRE / 2, -TRACK)
    shields = [min(line_y.values()) - TRACK]
    line_y |= spaced(halves, shields[0] - TRACK, -TRACK)
    shields.append(min(line_y.values()) - TRACK)
    grounds = [trunk.x for trunk in trunks["vss"]]
    for y in shields:
        box(top, "m4", min(grounds) - 0.3, y - WIRE / 2, max(grounds) + 0.3, y + WIRE / 2)
        for trunk in trunks["vss"]:
            via(top, "m3", trunk.x, y)
            trunk.ys.append(y)
    for net in lines:
        # a half's line runs as far as its image, since the blocks it joins differ in width
        xs = [trunk.x for one in {net, complement(net) if net in halves else net} for trunk in trunks[one]]
        width = wire_width(net)
        box(top, "m4", min(xs) - 0.3, line_y[net] - width / 2, max(xs) + 0.3, line_y[net] + width / 2)
        for trunk in trunks[net]:
            via(top, "m3", trunk.x, line_y[net], across=2 if trunk.width > WIRE else 1)
            trunk.ys.append(line_y[net])

    # each half's trunk runs as far as its image, so that both see the same crossings and neighbours
    for net, found in trunks.items():
        for trunk in found:
            images = [image for image in trunks.get(complement(net), []) if image.block == trunk.block]
            trunk.span = [*trunk.ys, *(at for image in images for at in image.ys)]
    for net, found in trunks.items():
        for trunk in found:
            box(top, "m3", trunk.x - trunk.width / 2, min(trunk.span) - 0.3, trunk.x + trunk.width / 2, max(trunk.span) + 0.3)

    # port labels on the first trunk of each port
    for port in PORTS:
        trunk = trunks[port][0]
        middle = (min(trunk.ys) + max(trunk.ys)) / 2
        top.shapes(layout.layer(*LABEL)).insert(pya.DText(port, pya.DTrans(snap(trunk.x), snap(middle))))


def main():
    build()
    target = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "ota.gds"))
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    extent = top.dbbox()
    print(f"wrote {target}: {extent.width():.1f} x {extent.height():.1f} um")


if __name__ == "__main__":
    main()
