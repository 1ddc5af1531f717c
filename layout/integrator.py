# ------------------------------------------------------------------------------
# integrator.py : draws the integrator cell from its schematic
# ------------------------------------------------------------------------------
# Run from the project's root: klayout -zz -r layout/integrator.py

import os
import re
import sys
from collections import defaultdict

import klayout.db as db

# ------------------------------------------------------------------------------
# Files and layers
# ------------------------------------------------------------------------------

ROOT = os.getcwd()
SCHEMATIC = os.path.join(ROOT, "spice", "integrator.sp")
OUTPUT = globals().get("output", os.path.join(ROOT, "build", "layout", "integrator.gds"))
TOP = "integrator"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}

KIT_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "res", "cap_cmim": "cap"}

# ------------------------------------------------------------------------------
# Rules of the scheme, um
# ------------------------------------------------------------------------------

DEVICE_GAP    = 1.0    # gate pad to the previous device's active
PAD_LEFT      = 0.60   # gate pad reaches this far left of the active
RING_GAP      = 1.2    # device footprint to the guard ring
RING_WIDTH    = 0.5
CONTACT_PITCH = 0.5
CHANNEL_EDGE  = 2.0    # row outline to the first track
TRACK_PITCH   = 0.6
COLUMN_PITCH  = 2.4    # Metal4 columns run far in parallel, so they sit wide apart
WIRE          = 0.3    # width of stubs, tracks and trunks
VIA           = 0.19
CAP_PITCH     = 8.5
RES_PITCH     = 3.0
ROW_GAP       = 1.0    # between the channels of neighbouring rows
SHIELD        = "avss"


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_lines(path, seen=None):
    """Logical lines of a SPICE file and its includes, comments removed."""
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise LayoutError(f"{path}: continuation line with nothing before it")
                lines[-1] += " " + text[1:].strip()
                continue
            if text.lower().startswith(".include"):
                name = text.split(None, 1)[1].strip().strip("'\"")
                lines += read_lines(os.path.join(os.path.dirname(path), name), seen)
                continue
            lines.append(text.strip())
    return lines


def read_subcircuits(path):
    subcircuits, current = {}, None
    for line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = subcircuits[words[1]] = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subcircuits


def length_um(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n|)", text.lower())
    if not match:
        raise LayoutError(f"{where}: cannot read the size {text!r}")
    value = float(match[1])
    return value * 1e-3 if match[2] == "n" else value if match[2] == "u" else value * 1e6


def flatten(subcircuits, name, prefix="", nets=None):
    """Leaf devices as {path: (model kind, [nets], {w, l, ng})}."""
    cell = subcircuits[name]
    nets = nets or {port: port for port in cell["ports"]}
    devices = {}

    def net(word):
        return nets.get(word, prefix + word)

    for words in cell["lines"]:
        if not words[0].lower().startswith("x"):
            raise LayoutError(f"{name}: {words[0]} is not a kit device or subcircuit instance")
        path = prefix + words[0]
        positional = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if model in subcircuits:
            inner = subcircuits[model]["ports"]
            if len(inner) != len(positional) - 1:
                raise LayoutError(f"{path}: {len(positional) - 1} nets for the {len(inner)} ports of {model}")
            if "m" in values:
                raise LayoutError(f"{path}: m= on a subcircuit")
            devices.update(flatten(subcircuits, model, path + ".", dict(zip(inner, map(net, positional[:-1])))))
        elif model in KIT_MODELS:
            kind = KIT_MODELS[model]
            size = {key: length_um(values[key], path) for key in ("w", "l") if key in values}
            if set(size) != {"w", "l"}:
                raise LayoutError(f"{path}: w or l missing")
            if kind in ("nmos", "pmos"):
                if not re.fullmatch(r"[1-9][0-9]*", values.get("ng", "")):
                    raise LayoutError(f"{path}: cannot read ng={values.get('ng')!r}")
                size["ng"] = int(values["ng"])
            if values.get("m", "1") != "1":
                raise LayoutError(f"{path}: m={values['m']} is not drawn")
            devices[path] = (kind, [net(word) for word in positional[:-1]], size)
        else:
            raise LayoutError(f"{path}: unknown model {model}")
    return devices


# ------------------------------------------------------------------------------
# Placement plan
# ------------------------------------------------------------------------------
# A row is a list of entries: a device path, (path, units, unit) for one of
# several parallel units, or ("dummy", model, like) for a shorted dummy that
# takes the finger width and length of the device named in like.

def split(first, second, units, pattern):
    """Units of two matched devices in a pattern such as 'ABBA'."""
    count = {"A": 0, "B": 0}
    entries = []
    for letter in pattern:
        path = first if letter == "A" else second
        entries.append((path, units, count[letter]))
        count[letter] += 1
    if count["A"] != units or count["B"] != units:
        raise LayoutError(f"pattern {pattern} does not place {units} units of {first} and {second}")
    return entries


def dummy(model, like):
    return ("dummy", model, like)


def plan(devices):
    """Rows from top to bottom as (kind, well net, entries)."""
    amp, cm = "xamp.", "xcm."
    rows = []

    # transmission gates
    rows.append(("pmos", "avdd", sorted(path for path in devices if re.fullmatch(r"xs[0-9][pn][ab]\.xp", path))))
    rows.append(("nmos", "avss", sorted(path for path in devices if re.fullmatch(r"xs[0-9][pn][ab]\.xn", path))))

    # right-plate, reset and precharge switches, the virtual-ground ones together
    switches = sorted(path for path in devices if re.fullmatch(r"xs[0-9][pn]c\.xn", path))
    switches += [path + ".xn" for path in ("xprep", "xpren", "xrstp", "xrstn")]
    switches += sorted(path for path in devices if re.fullmatch(r"xs[0-9][pn]d\.xn", path))
    rows.append(("nmos", "avss", switches))

    # input pair in its own well, tied to the tail
    rows.append(("pmos", amp + "tail", [dummy("pmos", amp + "xm1")]
                 + split(amp + "xm1", amp + "xm2", 4, "ABBAABBA") + [dummy("pmos", amp + "xm1")]))

    # bias, sinks and cascodes, nmos
    bias = [amp + name for name in ("xmn_nbc", "xmn_nb", "xmn_cn", "xmn_cp", "xmn_br", "xmn_brs", "xmn_cm",
                                    "xmn_cms", "xmn_pd1", "xmn_pd2", "xmn_pd3", "xmn_hg", "xmn_hp", "xmn_hn")]
    rows.append(("nmos", "avss", [dummy("nmos", amp + "xmn_sp")] + split(amp + "xmn_sp", amp + "xmn_sn", 2, "ABBA")
                 + [dummy("nmos", amp + "xmn_sp")] + split(amp + "xmn_kp", amp + "xmn_kn", 2, "ABBA") + bias))

    # bias, loads and cascodes, pmos
    bias = [amp + name for name in ("xmp_tail", "xmp_ref", "xmp_nb", "xmp_cn", "xmp_cp", "xmp_br", "xmp_cm",
                                    "xmp_pd1", "xmp_pd2", "xmp_pd3", "xmp_hg", "xmp_hu")]
    rows.append(("pmos", "avdd", [dummy("pmos", amp + "xmp_lp")] + split(amp + "xmp_lp", amp + "xmp_ln", 2, "ABBA")
                 + [dummy("pmos", amp + "xmp_lp")] + split(amp + "xmp_kp", amp + "xmp_kn", 2, "ABBA") + bias))

    # output stage
    rows.append(("nmos", "avss", [dummy("nmos", amp + "xmn_op")]
                 + split(amp + "xmn_op", amp + "xmn_on", 2, "ABBA") + [dummy("nmos", amp + "xmn_op")]))
    rows.append(("pmos", "avdd", [dummy("pmos", amp + "xmp_op")]
                 + split(amp + "xmp_op", amp + "xmp_on", 2, "ABBA") + [dummy("pmos", amp + "xmp_op")]))

    # zero resistors
    rows.append(("res", None, [amp + "xr_zp", amp + "xr_zn"]))

    # cmfb switches next to their capacitors, so the switched nets stay short
    rows.append(("pmos", "avdd", sorted(path for path in devices if path.startswith(cm + "xmp_"))))
    rows.append(("nmos", "avss", sorted(path for path in devices if path.startswith(cm + "xmn_"))))

    # Miller units common-centroid over four rows, sense and refresh pairs
    # cross-coupled over two rows each
    miller = {"A": [amp + f"xcc_p{index}" for index in range(1, 17)],
              "B": [amp + f"xcc_n{index}" for index in range(1, 17)]}
    for pattern, pair in (("ABBAABBA", ["xcs_p1", "xcs_n1"]), ("BAABBAAB", ["xcs_n2", "xcs_p2"]),
                          ("ABBAABBA", ["xcr_p1", "xcr_n1"]), ("BAABBAAB", ["xcr_n2", "xcr_p2"])):
        rows.append(("cap", None, [miller[letter].pop(0) for letter in pattern] + [cm + name for name in pair]))
    return rows


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}
        self.blocked = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must name the kit's klayout folder")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes(self, cell, layer):
        found = []
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        for polygon in region.each():
            found.append(polygon.bbox().to_dtype(self.layout.dbu))
        return found

    def via_up(self, x, y, lowest, highest):
        """Vias from metal lowest to metal highest at (x, y), with landing pads between."""
        for level in range(lowest, highest):
            self.square(["Via1", "Via2", "Via3", "Via4"][level - 1], x, y, VIA)
            if level > lowest:
                self.square(f"Metal{level}", x, y, 0.4)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Terminal:
    def __init__(self, net, x, y, up, level):
        self.net, self.x, self.y, self.up, self.level = net, x, y, up, level


def draw_mos(drawing, kind, w, l, ng, nets, x0, y0):
    """One PCell with a poly bar and gate pad above, a drain bar above and a source bar below."""
    height = round(w / ng, 4)

    # The PCell draws a finger under 0.3 um off the 10 nm grid without contacts.
    if abs(height * 200 - round(height * 200)) > 1e-6 or (height < 0.3 and abs(height * 100 - round(height * 100)) > 1e-6):
        raise LayoutError(f"a {kind} finger of {height} um (w={w} ng={ng}) is off the grid")
    cell = drawing.pcell("nmosHV" if kind == "nmos" else "pmosHV", {"w": um(w), "l": um(l), "ng": ng})
    drawing.place(cell, x0, y0)
    active = max(drawing.shapes(cell, "Activ"), key=lambda box: box.area())
    stripes = sorted((box for box in drawing.shapes(cell, "Metal1") if abs(box.height() - height) < 1e-3),
                     key=lambda box: box.left)
    gates = sorted(drawing.shapes(cell, "GatPoly"), key=lambda box: box.left)
    if len(stripes) != ng + 1 or len(gates) != ng or abs(active.height() - height) > 1e-3:
        raise LayoutError(f"the {kind} PCell w={w} l={l} ng={ng} does not have the expected fingers")
    drain, gate, source = nets[0], nets[1], nets[2]

    # gate bar and pad
    drawing.box("GatPoly", x0 - PAD_LEFT + 0.03, y0 + height + 0.10, x0 + gates[-1].right, y0 + height + 0.40)
    pad_x = x0 - 0.40
    drawing.square("Cont", pad_x, y0 + height + 0.25, 0.16)
    drawing.box("Metal1", x0 - PAD_LEFT, y0 + height + 0.05, x0 - 0.20, y0 + height + 0.45)

    # drain stripes up to a bar, source stripes down to a bar
    odd, even = stripes[1::2], stripes[0::2]
    for stripe in odd:
        drawing.box("Metal1", x0 + stripe.left, y0 + height, x0 + stripe.right, y0 + height + 0.90)
    drawing.box("Metal1", x0 + odd[0].left - 0.07, y0 + height + 0.60, x0 + odd[-1].right + 0.07, y0 + height + 0.90)
    for stripe in even:
        drawing.box("Metal1", x0 + stripe.left, y0 - 0.60, x0 + stripe.right, y0)
    drawing.box("Metal1", x0 + even[0].left - 0.07, y0 - 0.60, x0 + even[-1].right + 0.07, y0 - 0.30)

    drain_x = x0 + odd[-1].center().x
    source_x = x0 + even[0].center().x
    terminals = [Terminal(gate, pad_x, y0 + height + 0.25, True, 1),
                 Terminal(drain, drain_x, y0 + height + 0.75, True, 1),
                 Terminal(source, source_x, y0 - 0.45, False, 1)]
    extent = db.DBox(x0 - PAD_LEFT, y0 - 0.60, x0 + active.right, y0 + height + 0.90)
    return terminals, extent


def draw_res(drawing, w, l, nets, x0, y0):
    cell = drawing.pcell("rppd", {"w": um(w), "l": um(l)})
    drawing.place(cell, x0, y0)
    bars = sorted(drawing.shapes(cell, "Metal1"), key=lambda box: box.bottom)
    if len(bars) != 2:
        raise LayoutError(f"the rppd PCell w={w} l={l} does not have two contact bars")
    terminals = [Terminal(nets[0], x0 + bars[1].center().x, y0 + bars[1].center().y, True, 1),
                 Terminal(nets[1], x0 + bars[0].center().x, y0 + bars[0].center().y, False, 1)]
    return terminals, cell.dbbox().moved(x0, y0)


def draw_cap(drawing, w, l, nets, x0, y0):
    """A MIM unit with its top plate taken up through a TopMetal1 tab and its bottom plate down."""
    cell = drawing.pcell("cmim", {"w": um(w), "l": um(l)})
    drawing.place(cell, x0, y0)
    plate = max(drawing.shapes(cell, "Metal5"), key=lambda box: box.area())
    centre = x0 + w / 2

    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island, vias down
    island_y = y0 + plate.top + 0.40 + 0.50
    drawing.box("TopMetal1", centre - 0.9, y0 + l - 1.0, centre + 0.9, island_y + 0.21 + 0.42)
    drawing.square("Metal5", centre, island_y, 1.0)
    drawing.square("TopVia1", centre, island_y, 0.42)
    drawing.via_up(centre, island_y, 2, 5)

    # bottom plate: Metal5 tab, vias down
    tab_y = y0 + plate.bottom - 0.70
    drawing.box("Metal5", centre - 0.45, tab_y - 0.45, centre + 0.45, y0 + plate.bottom)
    drawing.via_up(centre, tab_y, 2, 5)

    terminals = [Terminal(nets[0], centre, island_y, True, 2), Terminal(nets[1], centre, tab_y, False, 2)]
    extent = db.DBox(x0 + plate.left, tab_y - 0.45, x0 + plate.right, island_y + 0.63)
    return terminals, extent


def draw_ring(drawing, box, well, net, kind):
    """A tap ring of Activ, contacts and Metal1 just outside box; an n-well ring for pmos rows."""
    outer = box.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, box.bottom),
             db.DBox(outer.left, box.top, outer.right, outer.top),
             db.DBox(outer.left, box.bottom, box.left, box.top),
             db.DBox(box.right, box.bottom, outer.right, box.top)]
    for side in sides:
        drawing.box("Activ", side.left, side.bottom, side.right, side.top)
        drawing.box("Metal1", side.left, side.bottom, side.right, side.top)
    half = RING_WIDTH / 2
    for y in (outer.bottom + half, outer.top - half):
        count = int((outer.width() - RING_WIDTH) / CONTACT_PITCH)
        for step in range(count + 1):
            drawing.square("Cont", outer.left + half + step * CONTACT_PITCH, y, 0.16)
    for x in (outer.left + half, outer.right - half):
        count = int((outer.height() - RING_WIDTH) / CONTACT_PITCH)
        for step in range(1, count):
            drawing.square("Cont", x, outer.bottom + half + step * CONTACT_PITCH, 0.16)
    if kind == "nmos":
        implant = outer.enlarged(0.2, 0.2)
        hole = box.enlarged(-0.2, -0.2)
        drawing.box("pSD", implant.left, implant.bottom, implant.right, hole.bottom)
        drawing.box("pSD", implant.left, hole.top, implant.right, implant.top)
        drawing.box("pSD", implant.left, hole.bottom, hole.left, hole.top)
        drawing.box("pSD", hole.right, hole.bottom, implant.right, hole.top)
        cover = outer.enlarged(0.2, 0.2)
    else:
        cover = outer.enlarged(0.7, 0.7)
        drawing.box("NWell", cover.left, cover.bottom, cover.right, cover.top)
    return Terminal(net, outer.left + half, outer.top - half, True, 1), cover


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def unit_size(devices, entry):
    """(kind, nets, w, l, ng) of one entry of a row."""
    if isinstance(entry, str):
        kind, nets, size = devices[entry]
        return kind, nets, size["w"], size["l"], size.get("ng", 1)
    if entry[0] == "dummy":
        kind, _, size = devices[entry[2]]
        return kind, None, round(size["w"] / size["ng"], 4), size["l"], 1
    path, units, _ = entry
    kind, nets, size = devices[path]
    if size["ng"] % units:
        raise LayoutError(f"{path}: ng={size['ng']} does not split into {units} units")
    return kind, nets, round(size["w"] / units, 4), size["l"], size["ng"] // units


def draw_row(drawing, devices, kind, well, entries, y0, drawn):
    terminals, extents, x = [], [], 0.0
    for entry in entries:
        path = entry if isinstance(entry, str) else entry[0] if entry[0] != "dummy" else None
        unit_kind, nets, w, l, ng = unit_size(devices, entry)
        if unit_kind != kind:
            raise LayoutError(f"{path or entry}: a {unit_kind} in a {kind} row")
        if path is not None:
            drawn[path].append(entry[1:] if isinstance(entry, tuple) else (1, 0))
        if kind in ("nmos", "pmos"):
            if nets is None:
                nets = [well, well, well, well]
            elif nets[3] != well:
                raise LayoutError(f"{path}: bulk {nets[3]} in a row whose well is {well}")
            found, extent = draw_mos(drawing, kind, w, l, ng, nets, x + PAD_LEFT, y0)
            x = extent.right + DEVICE_GAP
        elif kind == "res":
            found, extent = draw_res(drawing, w, l, nets, x, y0)
            x = extent.left + RES_PITCH
        else:
            found, extent = draw_cap(drawing, w, l, nets, x, y0)
            x += CAP_PITCH
        terminals += found
        extents.append(extent)

    outline = extents[0]
    for extent in extents[1:]:
        outline = outline + extent
    if kind in ("nmos", "pmos"):
        inner = outline.enlarged(RING_GAP, RING_GAP)
        if kind == "pmos":
            cover = outline.enlarged(0.4, 0.4)
            drawing.box("pSD", cover.left, cover.bottom, cover.right, cover.top)
        tap, outline = draw_ring(drawing, inner, well, well, kind)
        terminals.append(tap)
        thick = outline.enlarged(0.1, 0.1)
        drawing.box("ThickGateOx", thick.left, thick.bottom, thick.right, thick.top)
    return terminals, outline


# ------------------------------------------------------------------------------
# Channels, tracks and trunks
# ------------------------------------------------------------------------------

def mirrored(nets):
    """Track order: p nets, single nets, n nets in reverse, with an avss track between every two.

    Without the avss tracks, the coupling between neighbouring tracks, most of
    it between one half of a pair and a common-mode net, took the extracted
    cell's settling error from 0.04 % to 0.3 %.
    """
    positive = sorted(net for net in nets if net.endswith("p") and net[:-1] + "n" in nets)
    negative = [net[:-1] + "n" for net in reversed(positive)]
    single = sorted(set(nets) - set(positive) - set(negative) - {SHIELD})
    order = []
    for net in positive + single + negative:
        order += [SHIELD, net]
    return order[1:] + ([SHIELD] if SHIELD in nets and not order else [])


def place_trunks(drawing, tracks, levels):
    """A Metal4 column for each net with tracks in several channels, as near its stubs as is free.

    Columns stay off the rows: Magic's coupling extraction gave infinite and
    negative capacitances where Metal4 crossed gates, and ext2spice then stalls.
    """
    columns = defaultdict(list)
    trunk_x = {}
    spread = defaultdict(list)
    for (net, _), xs in tracks.items():
        spread[net] += xs
    shared = sorted((net for net in levels if len(levels[net]) > 1),
                    key=lambda net: (min(levels[net]) - max(levels[net]), net))
    for net in shared:
        low, high = min(levels[net]) - 0.15, max(levels[net]) + 0.15
        xs = sorted(spread[net])
        wanted = round(xs[len(xs) // 2] / COLUMN_PITCH)
        for step in range(4000):
            column = wanted + (step + 1) // 2 * (1 if step % 2 else -1)
            x = column * COLUMN_PITCH
            if any(low < other_high + 0.6 and other_low < high + 0.6 for other_low, other_high in columns[column]):
                continue
            reach = db.DBox(x - WIRE / 2 - 0.3, low - 0.3, x + WIRE / 2 + 0.3, high + 0.3)
            if any(reach.overlaps(box) for box in drawing.blocked):
                continue
            columns[column].append((low, high))
            trunk_x[net] = x
            break
        else:
            raise LayoutError(f"no free Metal4 column for the net {net}")
    return trunk_x


def build(devices, rows):
    drawing = Drawing()
    drawn = defaultdict(list)
    tracks = defaultdict(list)
    labelled = set()
    y = 0.0
    placed = []
    fences = []

    # rows from bottom to top, each with a channel below and one above
    for kind, well, entries in reversed(rows):  # drawn bottom up
        probe = Drawing()
        found, outline = draw_row(probe, devices, kind, well, entries, 0.0, defaultdict(list))
        below = mirrored({terminal.net for terminal in found if not terminal.up})
        above = mirrored({terminal.net for terminal in found if terminal.up})
        bottom = y + CHANNEL_EDGE + len(below) * TRACK_PITCH + CHANNEL_EDGE
        y0 = bottom - outline.bottom
        found, outline = draw_row(drawing, devices, kind, well, entries, y0, drawn)
        drawing.blocked.append(outline)
        for up, order, start, step in ((False, below, outline.bottom - CHANNEL_EDGE, -TRACK_PITCH),
                                       (True, above, outline.top + CHANNEL_EDGE, TRACK_PITCH)):
            side = [terminal for terminal in found if terminal.up == up]
            track_y = {}
            for index, net in enumerate(order):
                if net in track_y:
                    fences.append((net, start + index * step, min(t.x for t in side), max(t.x for t in side)))
                else:
                    track_y[net] = start + index * step
            for terminal in side:
                terminal.track = track_y.get(terminal.net)
            for net in set(order) - {terminal.net for terminal in side}:
                fences.append((net, track_y[net], min(t.x for t in side), max(t.x for t in side)))
        placed += found
        y = outline.top + CHANNEL_EDGE + len(above) * TRACK_PITCH + ROW_GAP

    # stubs
    for terminal in placed:
        if terminal.level == 1:
            drawing.square("Via1", terminal.x, terminal.y, VIA)
        low, high = sorted((terminal.y, terminal.track))
        drawing.box("Metal2", terminal.x - WIRE / 2, low - 0.15, terminal.x + WIRE / 2, high + 0.15)
        drawing.square("Via2", terminal.x, terminal.track, VIA)
        tracks[(terminal.net, round(terminal.track, 3))].append(terminal.x)
    for net, track, left, right in fences:
        tracks[(net, round(track, 3))] += [left, right]

    # tracks and trunks
    levels = defaultdict(list)
    for net, track in tracks:
        levels[net].append(track)
    trunk_x = place_trunks(drawing, tracks, levels)
    for net, x in trunk_x.items():
        low, high = min(levels[net]), max(levels[net])
        drawing.box("Metal4", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    for (net, track), xs in sorted(tracks.items()):
        reach = xs + ([trunk_x[net]] if net in trunk_x else [])
        left, end = min(reach) - 0.3, max(reach) + 0.3
        drawing.box("Metal3", left, track - WIRE / 2, end, track + WIRE / 2)
        if net in trunk_x:
            drawing.square("Via3", trunk_x[net], track, VIA)
        if net not in labelled:
            labelled.add(net)
            drawing.top.shapes(drawing.index["Metal3.text"]).insert(db.DText(net, left + 0.15, track))
    return drawing, drawn, y


def label_unused(drawing, ports, top):
    """A short labelled Metal3 piece for each port that no device uses, so the port still exists."""
    texts = {text.text.string for text in drawing.top.shapes(drawing.index["Metal3.text"]).each()}
    for index, port in enumerate(port for port in ports if port not in texts):
        y = top + CHANNEL_EDGE + index * TRACK_PITCH
        drawing.box("Metal3", 0.0, y - WIRE / 2, 2.0, y + WIRE / 2)
        drawing.top.shapes(drawing.index["Metal3.text"]).insert(db.DText(port, 0.15, y))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    subcircuits = read_subcircuits(SCHEMATIC)
    devices = flatten(subcircuits, TOP)
    ports = subcircuits[TOP]["ports"]
    drawing, drawn, top = build(devices, plan(devices))
    label_unused(drawing, ports, top)

    missing = sorted(path for path in devices if not drawn[path])
    if missing:
        raise LayoutError(f"devices of the schematic not drawn: {', '.join(missing)}")
    for path, units in drawn.items():
        count = units[0][0]
        if sorted(units) != [(count, index) for index in range(count)]:
            raise LayoutError(f"{path} is not drawn exactly once: {units}")
    unlabelled = [port for port in ports if not any(
        text.text.string == port for text in drawing.top.shapes(drawing.index["Metal3.text"]).each())]
    if unlabelled:
        raise LayoutError(f"ports without a label: {', '.join(unlabelled)}")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print(f"wrote {OUTPUT}: {len(devices)} devices, {drawing.top.dbbox()}")


try:
    main()
except LayoutError as problem:
    print(f"integrator.py: {problem}", file=sys.stderr)
    sys.exit(1)
