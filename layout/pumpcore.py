import argparse
import math
import os
import sys
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice/pumpcore.spice"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
METALS = ["LI", "MET1", "MET2", "MET3", "MET4", "MET5"]
DRAWN = ["DNWELL", "NWELL", "DIFF", "TAP", "POLY", "CONT", "NPC", "NSDM", "PSDM", "MCON",
         "VIA1", "VIA2", "VIA3", "VIA4", "CAPM", *METALS]
NEEDED = DRAWN + [metal + purpose for metal in METALS for purpose in ("TXT", "PIN")]
GRID = 5  # nm

# schematic
SUBCKT = "pumpcore"
SIDES = "ab"
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet", "sky130_fd_pr__cap_mim_m3_1": "mim"}
TERMINALS = {"nfet": 4, "pfet": 4, "mim": 2}
REQUIRED = {"nfet": {"w", "l", "ad", "as", "pd", "ps"}, "pfet": {"w", "l", "ad", "as", "pd", "ps"}, "mim": {"w", "l"}}
OPTIONAL = {"nfet": {"nf"}, "pfet": {"nf"}, "mim": set()}

# devices of one side, named without the x and the side letter
DEVICES = {
    # final stage and flying capacitor
    "mdp": "pfet", "mdn": "nfet", "cfly": "mim",
    # output switch, p-well switches, restorer, boost capacitor and driver
    "mo": "nfet", "mbf": "nfet", "mbv": "nfet", "mor": "nfet", "cbo": "mim",
    "mop1": "pfet", "mon1": "nfet", "mop2": "pfet", "mon2": "nfet",
    # ground switch, n-well switches, restorer, boost capacitor and driver
    "mg": "pfet", "mwf": "pfet", "mwv": "pfet", "mgr": "pfet", "cbg": "mim",
    "mgp1": "pfet", "mgn1": "nfet", "mgp2": "pfet", "mgn2": "nfet",
    # parks of fly and of the ground-switch gate
    "mpf": "pfet", "mpg": "pfet",
}

# stated junctions may be rounded to two decimals or four significant digits
JUNCTION_RELATIVE = 0.002
JUNCTION_ABSOLUTE = 0.005

# rules, um
LICON = 0.17
MCON = 0.17
LICON_SPACE = 0.17
MCON_SPACE = 0.19
GATE_LICON = 0.06    # licon.11 asks 0.055
SD = LICON + 2 * GATE_LICON
DIFF_LICON = 0.08    # along a strip, for li.5
POLY_LICON = 0.05    # licon.8
NPC_LICON = 0.1
M1_MCON = 0.03       # met1.4
TAP_LICON = 0.12     # licon.7
ENDCAP = 0.13        # poly.8
IMPLANT = 0.125      # nsdm and psdm around diffusion
WELL_PDIFF = 0.18    # diff/tap.8 and 10
TAP = LICON + 2 * TAP_LICON
DNWELL_IN = 1.03     # nwell.6
DNWELL_OUT = 0.4     # nwell.5a
PTAP_NWELL = 0.2     # diff/tap.11 asks 0.13
CAPM_M3 = 0.14       # capm.3
CAPM_VIA3 = 0.14     # capm.4

# mos: gate bar above the diffusion, one bus below and one above the bar
BAR_GAP = 0.2        # puts the gate contacts 0.25 from p-diffusion, licon.9 asks 0.235
BAR = LICON + 2 * POLY_LICON
PAD = 0.6            # gate pad left of the diffusion
PAD_WIDTH = 0.4
BELOW_GAP = 0.2
ABOVE_GAP = 0.6

# (cut, size, space, enclosure) between neighbouring metals
CUTS = {
    "LI": ("MCON", MCON, MCON_SPACE, 2 * M1_MCON),
    "MET1": ("VIA1", 0.15, 0.17, 0.085),
    "MET2": ("VIA2", 0.2, 0.2, 0.085),
    "MET3": ("VIA3", 0.2, 0.2, 0.09),
    "MET4": ("VIA4", 0.8, 0.8, 0.31),
}

# buses of the devices that carry the transfer current, several mA at the peak
CARRIERS = ("mdp", "mdn", "mo", "mg")
WIDE_BUS = 2.0
NARROW_BUS = 0.5

# parks in the ground-switch well, on fly and on the gate, with gate and source on vss
PARKS = ("mpf", "mpg")

# rows and rings
LEFT = 0.9           # ring to diffusion, inside the 1 um that keeps an isolated p-well joined
RIGHT = 0.4
GAP = 1.0
CLEAR = 0.3          # bus to ring
ROW_GAP = 0.6        # keeps n+ and p+ implants of facing rings 0.38 um apart
ISOLATION = TAP + PTAP_NWELL + DNWELL_IN + DNWELL_OUT
WELL = TAP + WELL_PDIFF
DNWELL_NWELL = 4.5   # nwell.7
NWELL_MARGIN = 0.5

# switch wells
LANE_GAP = 0.4       # fly lane above the first well switch
LANE = 0.5
FLY_INSET = 0.15     # fly stack over the lane
FLY_WIDTH = 1.3
FLY_RISE = 0.8
COMMON_INSET = 0.1
PAD_DROP = 0.4       # gate pads reach down beside the diffusion to their metal2
GATE_RISE = 0.55
GATE_LINE = 0.6
JOINT_GAP = 0.3      # gate joint outside the well
JOINT = 0.8

# boost drivers
CAP_GAP = 1.6        # gate joint to boost capm, as unrelated metal3 keeps 1.34 um from capm
CAP_DROP = 0.6       # boost capm below the row top, clear of the vdd bar
CAP_REACH = 1.0      # metal4 from the joint onto the boost top plate
LINK_OVERLAP = 0.3
RISER_INSET = 0.8    # metal2 riser between the inverters
RISER = 0.5
INPUT_DROP = 0.6
OUTPUT_WIDTH = 2.0
PLATE_OVERLAP = 0.5  # metal3 strap onto a bottom plate

# final stage
FINAL_GAP = 1.0
FOOT = 0.45
JOIN_DROP = 1.0
JOIN = 0.4

# floorplan of side a, with the flying capm's lower left corner at the origin
PLATE_TAP_GAP = 0.5  # substrate ring outside the bottom plate
COLUMN_GAP = 1.5     # switches and final stage, next to the plate's edge
SWITCH_DROP = 2.5
DRIVE_BOTTOM = 2.0
TAB_OVERLAP = 1.0    # metal4 tabs onto the flying plate
DRIVER_GAP = 1.0
RAIL_GAP = 0.6
RAIL = 2.0
TIE = 1.0
TIE_GAP = 1.0
VDD_BAR_GAP = 0.9
VDD_BAR = 1.5
CHANNEL_GAP = 1.1    # vss channel below the isolated well
CHANNEL = 2.5
CHANNEL_TAP_INSET = 0.75
CROSSING_GAP = 0.5
PIN = 0.5


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    nf: int = 1
    drain: str = ""    # net without the side letter
    source: str = ""
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0

    def names(self, short):
        return " and ".join(f"x{short}{side}" for side in SIDES)


def side_net(net, side):
    return net[:-2] if net.endswith("_" + side) else net


def parse_card(number, words):
    """one instance line; returns the device's short name, its side and its Device."""
    name = words[0].lower()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assignments = [word.lower() for word in words[1:split]], words[split:]
    model = positional[-1] if positional else ""
    kind = MODELS.get(model)
    short, side = name[1:-1], name[-1]
    if not name.startswith("x") or side not in SIDES or short not in DEVICES or kind is None:
        raise LayoutError(f"line {number}: unknown device {name} ({model or 'no model'}), not drawn")
    if DEVICES[short] != kind:
        raise LayoutError(f"line {number}: {name} is a {kind} in the schematic, drawn as a {DEVICES[short]}")
    nets = positional[:-1]
    if len(nets) != TERMINALS[kind]:
        raise LayoutError(f"line {number}: {name} has {len(nets)} terminals where a {kind} has {TERMINALS[kind]}")

    values = {}
    for word in assignments:
        key, _, value = word.lower().partition("=")
        try:
            values[key] = float(value) if key and key not in values else None
        except ValueError:
            values[key] = None
        if values[key] is None or not 0 < values[key] < math.inf:
            raise LayoutError(f"line {number}: {name} has the unreadable parameter '{word}'")
    missing = sorted(REQUIRED[kind] - set(values))
    unknown = sorted(set(values) - REQUIRED[kind] - OPTIONAL[kind])
    if missing or unknown:
        problem = ", ".join([f"no {key}" for key in missing] + [f"{key} is not drawn" for key in unknown])
        raise LayoutError(f"line {number}: {name}: {problem}")
    if kind == "mim":
        return short, side, Device(kind, values["w"], values["l"])
    nf = values.get("nf", 1)
    if nf != int(nf) or nf < 1:
        raise LayoutError(f"line {number}: {name} has nf={nf:g}, not a whole number of fingers")
    return short, side, Device(kind, values["w"], values["l"], int(nf), side_net(nets[0], side),
                               side_net(nets[2], side), values["ad"], values["as"], values["pd"], values["ps"])


def read_schematic(text):
    """sizes of one side's devices, from the pumpcore subcircuit; side b must match side a."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not cards:
                raise LayoutError(f"line {number}: a continuation with no line before it")
            cards[-1][1].extend(" ".join(words)[1:].split())
            continue
        cards.append((number, words))

    found, inside, seen = {}, False, False
    for number, words in cards:
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == SUBCKT
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside:
            short, side, device = parse_card(number, words)
            if (short, side) in found:
                raise LayoutError(f"line {number}: x{short}{side} appears twice")
            found[short, side] = device
    if not seen:
        raise LayoutError(f"the schematic has no subcircuit {SUBCKT}")

    missing = [f"x{short}{side}" for short in DEVICES for side in SIDES if (short, side) not in found]
    if missing:
        raise LayoutError(f"the schematic has no {', '.join(missing)}, which the layout draws")
    for short in DEVICES:
        if found[short, "a"] != found[short, "b"]:
            raise LayoutError(f"x{short}b differs from x{short}a, and side b is drawn as the mirror image of side a")
    return {short: found[short, "a"] for short in DEVICES}


def check_junctions(short, device, drawn):
    """stated ad, as, pd and ps against the drawn strips of each terminal, {"drain": (area, perimeter), ...}."""
    for terminal, area, perimeter in (("drain", "ad", "pd"), ("source", "as_", "ps")):
        for key, figure, unit in ((area, drawn[terminal][0], "um2"), (perimeter, drawn[terminal][1], "um")):
            stated = getattr(device, key)
            if abs(stated - figure) > max(JUNCTION_ABSOLUTE, JUNCTION_RELATIVE * figure):
                raise LayoutError(f"{device.names(short)} state {key.rstrip('_')}={stated:g}, "
                                  f"the drawn {terminal} strips give {figure:.4g} {unit}")


def kit_layers():
    """gds numbers from the calma lines of the kit's Magic tech file, gdsii style."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("pumpcore: PDK_ROOT is not set")
    tech = Path(root) / TECH
    if not tech.is_file():
        sys.exit(f"pumpcore: the kit's tech file {tech} is missing")

    layers, name, inside = {}, None, False
    for line in tech.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "style":
            if inside:
                break
            inside = words[1:2] == ["gdsii"]
        elif inside and words[0] in ("layer", "templayer"):
            name = words[1] if words[0] == "layer" else None
        elif inside and words[0] == "calma" and name:
            layers.setdefault(name, (int(words[1]), int(words[2])))

    missing = [name for name in NEEDED if name not in layers]
    if missing:
        sys.exit(f"pumpcore: {tech} gives no GDS layer for {', '.join(missing)}")
    return {name: layers[name] for name in NEEDED}


def nm(value):
    n = round(value * 1000)
    if n % GRID:
        raise LayoutError(f"{value:g} um is off the {GRID} nm grid")
    return n


def floor_grid(value):
    return math.floor(round(value * 1000, 3) / GRID) * GRID / 1000


def row(low, high, size, pitch, margin):
    """lower edges of cuts spread evenly between low and high, margin from both ends."""
    span = high - low - 2 * margin
    if span < size - 1e-9:
        raise LayoutError(f"{high - low:.3f} um holds no {size} um cut with {margin} um around it")
    count = int((span - size) / pitch + 1e-9) + 1
    start = low + margin + floor_grid((span - size - (count - 1) * pitch) / 2)
    return [start + index * pitch for index in range(count)]


def junction(strips):
    return sum(strip.area() for strip in strips), sum(strip.perimeter() for strip in strips)


@dataclass
class Mos:
    gate: db.DBox      # met1 pad
    gate_li: db.DBox   # li along the gate bar
    below: db.DBox     # met1 bus under the diffusion
    above: db.DBox     # met1 bus over the gate bar
    diff: db.DBox
    extent: db.DBox


@dataclass
class Well:
    taps: tuple        # met1 strips of the well's own tap ring
    ties: tuple        # met1 strips of the n-well ring (isolated p-well only)
    inner: db.DBox     # room for devices inside the tap ring
    extent: db.DBox


@dataclass
class Mim:
    top: db.DBox       # met4
    bottom: db.DBox    # met3
    capm: db.DBox


Ring = namedtuple("Ring", "bottom top left right")


class Drawing:
    def __init__(self, name, devices, layers=None):
        self.devices = devices
        self.layers = layers or kit_layers()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in self.layers.items()}

    def rect(self, layer, box):
        self.cell.shapes(self.index[layer]).insert(db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)))
        return box

    def cuts(self, layer, box, size, space, margin, margin_y=None):
        for x in row(box.left, box.right, size, size + space, margin):
            for y in row(box.bottom, box.top, size, size + space, margin if margin_y is None else margin_y):
                self.rect(layer, db.DBox(x, y, x + size, y + size))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    # devices

    def mos(self, short, below, x, y, bus):
        """a device of the schematic with its net below on the lower bus; (x, y) is the diffusion's lower left corner.

        The schematic's source takes the strips at both ends, which are one more than the drain's for an even nf.
        """
        device = self.devices[short]
        if below not in (device.source, device.drain):
            raise LayoutError(f"{device.names(short)} join {device.drain} and {device.source}, "
                              f"where the layout puts {below} on the lower bus")
        w, l, nf = device.w / device.nf, device.l, device.nf
        if any(round(figure * 1000, 6) % GRID for figure in (w, l)):
            raise LayoutError(f"{device.names(short)} have fingers of {w:g} by {l:g} um, off the {GRID} nm grid")
        pitch = l + SD
        width = nf * pitch + SD
        diff = self.rect("DIFF", db.DBox(x, y, x + width, y + w))
        self.rect("NSDM" if device.kind == "nfet" else "PSDM", diff.enlarged(IMPLANT, IMPLANT))
        if device.kind == "pfet":
            self.rect("NWELL", diff.enlarged(WELL_PDIFF, WELL_PDIFF))

        # gates joined in poly, contacted at every finger and at the pad
        bar = self.rect("POLY", db.DBox(x - PAD, y + w + BAR_GAP, x + width, y + w + BAR_GAP + BAR))
        centres = [x + SD + index * pitch + l / 2 for index in range(nf)]
        for centre in centres:
            self.rect("POLY", db.DBox(centre - l / 2, y - ENDCAP, centre + l / 2, bar.top))
        pad = db.DBox(x - PAD, bar.bottom + POLY_LICON, x - PAD + PAD_WIDTH, bar.top - POLY_LICON)
        contact = db.DBox(-LICON / 2, pad.bottom, LICON / 2, pad.top)
        for centre in [pad.center().x, *centres]:
            self.rect("CONT", contact.moved(centre, 0))
        self.rect("NPC", bar.enlarged(0, NPC_LICON - POLY_LICON))
        gate_li = self.rect("LI", db.DBox(bar.left, pad.bottom, bar.right, pad.top))
        self.rect("MCON", contact.moved(pad.center().x, 0))
        gate = self.rect("MET1", pad.enlarged(0, M1_MCON))

        # diffusion strips between the gates, alternating between the buses
        lower = self.rect("MET1", db.DBox(x, y - BELOW_GAP - bus, x + width, y - BELOW_GAP))
        upper = self.rect("MET1", db.DBox(x, y + w + ABOVE_GAP, x + width, y + w + ABOVE_GAP + bus))
        ends_below = below == device.source
        strips = {"drain": [], "source": []}
        for index in range(nf + 1):
            left = x + index * pitch
            down = (index % 2 == 0) == ends_below
            strips["source" if index % 2 == 0 else "drain"].append(db.DBox(left, y, left + SD, y + w))
            contacts = db.DBox(left + GATE_LICON, y, left + GATE_LICON + LICON, y + w)
            self.cuts("CONT", contacts, LICON, LICON_SPACE, 0, DIFF_LICON)
            self.rect("LI", contacts)
            self.cuts("MCON", contacts, MCON, MCON_SPACE, 0, 2 * M1_MCON)
            low, high = (lower.bottom, y + w) if down else (y, upper.top)
            self.rect("MET1", db.DBox(contacts.left - M1_MCON, low, contacts.right + M1_MCON, high))
        check_junctions(short, device, {terminal: junction(boxes) for terminal, boxes in strips.items()})

        grow = WELL_PDIFF if device.kind == "pfet" else IMPLANT
        extent = db.DBox(x - PAD, lower.bottom, x + width + grow, upper.top)
        return Mos(gate, gate_li, lower, upper, diff, extent)

    def mim(self, short, x=0.0, y=0.0):
        """sky130_fd_pr__cap_mim_m3_1 of the schematic; (x, y) is the capm's lower left corner."""
        device = self.devices[short]
        capm = self.rect("CAPM", db.DBox(x, y, x + device.w, y + device.l))
        bottom = self.rect("MET3", capm.enlarged(CAPM_M3, CAPM_M3))
        _, size, space, _ = CUTS["MET3"]
        self.cuts("VIA3", capm, size, space, CAPM_VIA3)
        top = self.rect("MET4", capm)
        return Mim(top, bottom, capm)

    # taps and wells

    def tap(self, kind, box):
        """p+ tap ("p", substrate or p-well) or n+ tap ("n", with its n-well) under li and met1."""
        self.rect("TAP", box)
        self.rect("PSDM" if kind == "p" else "NSDM", box.enlarged(IMPLANT, IMPLANT))
        if kind == "n":
            self.rect("NWELL", box.enlarged(WELL_PDIFF, WELL_PDIFF))
        self.cuts("CONT", box, LICON, LICON_SPACE, TAP_LICON)
        self.rect("LI", box)
        self.cuts("MCON", box, MCON, MCON_SPACE, TAP_LICON)
        return self.rect("MET1", box)

    def ring(self, kind, box, width=TAP):
        """tap ring inside box."""
        inner = box.enlarged(-width, -width)
        sides = Ring(db.DBox(box.left, box.bottom, box.right, inner.bottom),
                     db.DBox(box.left, inner.top, box.right, box.top),
                     db.DBox(box.left, inner.bottom, inner.left, inner.top),
                     db.DBox(inner.right, inner.bottom, box.right, inner.top))
        return Ring(*(self.tap(kind, side) for side in sides))

    def nwell(self, inner, width=TAP):
        """n-well around inner, tied to its own net by an n+ tap ring."""
        box = inner.enlarged(width, width)
        taps = self.ring("n", box, width)
        extent = self.rect("NWELL", box.enlarged(WELL_PDIFF, WELL_PDIFF))
        return Well(taps, (), inner, extent)

    def stepped_nwell(self, inner, step, width=TAP):
        """n-well around inner and a narrower box step on its top edge, flush right, with one n+ tap ring.

        The well is kept off the rest of inner's top edge, because every square micron of it loads the well.
        """
        if not (inner.left < step.left and step.right == inner.right and step.bottom == inner.top):
            raise LayoutError(f"the step {step} does not sit flush right on top of the well {inner}")
        corner = step.left - width
        strips = (db.DBox(inner.left - width, inner.bottom - width, inner.right + width, inner.bottom),
                  db.DBox(inner.left - width, inner.bottom, inner.left, inner.top),
                  db.DBox(inner.left - width, inner.top, corner, inner.top + width),
                  db.DBox(corner, inner.top, step.left, step.top),
                  db.DBox(corner, step.top, step.right + width, step.top + width),
                  db.DBox(inner.right, inner.bottom, inner.right + width, step.top))
        taps = tuple(self.tap("n", strip) for strip in strips)
        grow = width + WELL_PDIFF
        lower = self.rect("NWELL", inner.enlarged(grow, grow))
        upper = self.rect("NWELL", db.DBox(corner - WELL_PDIFF, inner.top, step.right + grow, step.top + grow))
        return Well(taps, (), inner, lower + upper)

    def isolated_pwell(self, inner, width=TAP):
        """p-well around inner, on deep n-well, with a p+ tap ring for its own net and an n-well ring to be tied to vdd."""
        taps = self.ring("p", inner.enlarged(width, width), width)
        hole = inner.enlarged(width + PTAP_NWELL, width + PTAP_NWELL)
        deep = self.rect("DNWELL", hole.enlarged(DNWELL_IN, DNWELL_IN))
        extent = deep.enlarged(DNWELL_OUT, DNWELL_OUT)
        for side in (db.DBox(extent.left, extent.bottom, extent.right, hole.bottom),
                     db.DBox(extent.left, hole.top, extent.right, extent.top),
                     db.DBox(extent.left, hole.bottom, hole.left, hole.top),
                     db.DBox(hole.right, hole.bottom, extent.right, hole.top)):
            self.rect("NWELL", side)
        margin = (DNWELL_IN + DNWELL_OUT - width) / 2
        ties = self.ring("n", extent.enlarged(-margin, -margin), width)
        return Well(taps, ties, inner, extent)

    # wiring

    def via_stack(self, box, bottom, top):
        """metals from bottom to top over box, with as many cuts between each pair as fit."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        if len(levels) < 2:
            raise ValueError(f"no stack from {bottom} to {top}")
        for lower in levels[:-1]:
            cut, size, space, enclosure = CUTS[lower]
            self.cuts(cut, box, size, space, enclosure)
        for metal in levels:
            self.rect(metal, box)
        return box

    def port(self, metal, box, name):
        """pin shape and label on a metal of the top cell."""
        self.rect(metal + "PIN", box)
        return self.label(metal, box, name)

    def label(self, metal, box, name):
        """text on a metal, with no pin shape: a probe point, not a port."""
        centre = db.DPoint(floor_grid(box.center().x), floor_grid(box.center().y))
        self.cell.shapes(self.index[metal + "TXT"]).insert(db.Text(name, nm(centre.x), nm(centre.y)))
        return box


def bus(short):
    return WIDE_BUS if short in CARRIERS else NARROW_BUS


def height(drawing, shorts):
    """inner height of the ring around one row of devices."""
    devices = drawing.devices
    return max(2 * (CLEAR + bus(short)) + BELOW_GAP + ABOVE_GAP + devices[short].w / devices[short].nf
               for short in shorts)


def place(drawing, row_of, x, y):
    """devices side by side, each lower bus CLEAR above the ring; row_of holds (device, net on its lower bus), and
    (x, y) is the inner corner of their ring."""
    devices, left = [], x + LEFT
    shorts = [short for short, _ in row_of]
    for short, below in row_of:
        devices.append(drawing.mos(short, below, left, y + CLEAR + bus(short) + BELOW_GAP, bus(short)))
        left = devices[-1].diff.right + GAP
    return devices, db.DBox(x, y, devices[-1].diff.right + RIGHT, y + height(drawing, shorts))


def switches(drawing, shorts, nets, x, y, isolated, parks=()):
    """switch on fly with its well switches and restorer in one well; (x, y) is the well's lower left corner.

    The big switch has fly on its lower bus and the common net (vneg or vss) on its upper one, and the ring is the
    well (pw or nw). nets names the well, the common net and the gate. parks, a drain on fly and a drain on the gate,
    sit in a second row above the well switches, with the common net on their lower buses.
    """
    rect, stack = drawing.rect, drawing.via_stack
    well_net, common_net, gate_net = nets
    margin = ISOLATION if isolated else WELL
    lower_nets = ("fly", well_net, well_net, gate_net)
    (big, first, second, restorer), inner = place(drawing, list(zip(shorts, lower_nets)), x + margin, y + margin)
    parked = []
    if parks and not isolated:
        parked, park_row = place(drawing, [(short, common_net) for short in parks], first.diff.left - LEFT, inner.top)
        if park_row.right > inner.right:
            raise LayoutError(f"the parks reach {park_row.right - inner.right:.3f} um past the well switches")
        well = drawing.stepped_nwell(inner, db.DBox(park_row.left, park_row.bottom, inner.right, park_row.top))
    elif parks:
        raise LayoutError("parks are drawn in an n-well only")
    else:
        well = drawing.isolated_pwell(inner) if isolated else drawing.nwell(inner)

    # well ends of the well switches
    for device in (first, second):
        rect("MET1", db.DBox(device.below.left, inner.bottom, device.below.right, device.below.bottom))

    # fly
    stack(big.below, "MET1", "MET4")
    lane_bottom = first.above.top + LANE_GAP
    lane = rect("MET1", db.DBox(first.above.left, lane_bottom, restorer.gate.right, lane_bottom + LANE))
    rect("MET1", db.DBox(first.above.left, first.above.top, first.above.right, lane.top))
    for device in (second, restorer):
        rect("MET1", db.DBox(device.gate.left, device.gate.bottom, device.gate.right, lane.top))
    fly_left = first.above.left + FLY_INSET
    fly = stack(db.DBox(fly_left, lane.bottom, fly_left + FLY_WIDTH, lane.top + FLY_RISE), "MET1", "MET4")

    # common net along the top, strapped in metal2
    common = stack(db.DBox(big.above.left + COMMON_INSET, big.above.bottom, restorer.above.right, big.above.top),
                   "MET1", "MET2")
    pad = stack(db.DBox(first.gate.left, first.diff.top - PAD_DROP, first.gate.right, first.gate.top), "MET1", "MET2")
    rect("MET2", db.DBox(pad.left, pad.bottom, pad.right, common.top))
    for device in (second, restorer):
        stack(device.above, "MET1", "MET2")
        rect("MET2", db.DBox(device.above.left, device.above.bottom, device.above.right, common.top))

    # gate, joined outside the well
    right = well.extent.right + JOINT_GAP
    pad = stack(db.DBox(big.gate.left, big.gate.bottom, big.gate.right, big.gate.top + GATE_RISE), "MET1", "MET3")
    gate = rect("MET3", db.DBox(pad.left, pad.top - GATE_LINE, right + JOINT, pad.top))
    stack(restorer.below, "MET1", "MET2")
    rect("MET2", db.DBox(restorer.below.left, restorer.below.bottom, right + JOINT, restorer.below.top))
    rect("MET2", db.DBox(right, restorer.below.bottom, right + JOINT, gate.top))
    joint = stack(db.DBox(right, gate.bottom, right + JOINT, gate.top), "MET2", "MET4")

    # park gates and sources to the common strap
    # one narrow strap each, because a solid join makes large metal1, which needs 0.28 um to the drain strips
    for device in parked:
        rect("MET1", db.DBox(device.gate.left, common.top, device.gate.right, device.gate.top))
        rect("MET1", db.DBox(device.gate.left, device.below.bottom, device.below.left, device.below.top))

    # park drains: fly in metal4 down onto the fly stack, the gate in metal3 down onto the gate line
    if parked:
        fly_park, gate_park = parked
        if not fly_park.above.left <= fly.left < fly.right <= fly_park.above.right:
            raise LayoutError(f"the fly park's drain bus {fly_park.above} does not cover the fly stack {fly}")
        stack(fly_park.above, "MET1", "MET4")
        rect("MET4", db.DBox(fly.left, fly.top, fly.right, fly_park.above.top))
        stack(gate_park.above, "MET1", "MET3")
        rect("MET3", db.DBox(gate_park.above.left, gate.bottom, gate_park.above.right, gate_park.above.top))

    return SimpleNamespace(big=big, well=well, fly=fly, common=common, gate=gate, joint=joint)


def driver(drawing, shorts, capacitor, joint, x, top):
    """boost capacitor beside the switch's gate joint, then its two inverters, pfets above nfets."""
    rect, stack = drawing.rect, drawing.via_stack
    cap = drawing.mim(capacitor, joint.right + CAP_GAP, top - CAP_DROP - drawing.devices[capacitor].l)
    if not cap.capm.bottom < joint.bottom < joint.top < cap.capm.top:
        raise LayoutError(f"the gate joint at {joint} misses the boost capacitor {cap.capm}")
    rect("MET4", db.DBox(joint.left, joint.bottom, cap.top.left + CAP_REACH, joint.top))

    first_p, first_n, second_p, second_n = shorts
    pfets, nfets = [(first_p, "vdd"), (second_p, "vdd")], [(first_n, "vss"), (second_n, "vss")]
    (p1, p2), upper = place(drawing, pfets, x + WELL, top - WELL - height(drawing, [first_p, second_p]))
    well = drawing.nwell(upper)
    nfets_top = well.extent.bottom - ROW_GAP - TAP
    (n1, n2), lower = place(drawing, nfets, x + WELL, nfets_top - height(drawing, [first_n, second_n]))
    ring = drawing.ring("p", lower.enlarged(TAP, TAP))
    for device, inner in ((p1, upper), (p2, upper), (n1, lower), (n2, lower)):
        rect("MET1", db.DBox(device.below.left, inner.bottom, device.below.right, device.below.bottom))

    # first inverter's output to the second's gates
    for first, second in ((p1, p2), (n1, n2)):
        rect("MET1", db.DBox(first.above.right - LINK_OVERLAP, second.gate.bottom, second.gate.right, first.above.top))
    riser = p1.diff.left + RISER_INSET
    low = stack(db.DBox(riser, n2.gate.bottom, riser + RISER, n1.above.top), "MET1", "MET2")
    high = stack(db.DBox(riser, p2.gate.bottom, riser + RISER, p1.above.top), "MET1", "MET2")
    rect("MET2", db.DBox(low.left, low.bottom, low.right, high.top))

    # input pads, joined in metal2
    pads = [stack(db.DBox(device.gate.left, device.diff.top - INPUT_DROP, device.gate.right, device.gate.top),
                  "MET1", "MET2")
            for device in (p1, n1)]
    rect("MET2", db.DBox(pads[1].left, pads[1].bottom, pads[0].right, pads[0].top))

    # output to the bottom plate
    for device in (p2, n2):
        stack(device.above, "MET1", "MET3")
    rect("MET3", db.DBox(p2.above.left, n2.above.bottom, p2.above.left + OUTPUT_WIDTH, p2.above.top))
    rect("MET3", db.DBox(cap.bottom.right - PLATE_OVERLAP, p2.above.bottom, p2.above.right, p2.above.top))

    extent = db.DBox(x, ring.bottom.bottom, well.extent.right, well.extent.top)
    return SimpleNamespace(vdd=well.taps.right, vss=ring.right, pads=pads, extent=extent)


def drive(drawing, plate, x, y):
    """final stage: pfet in a vdd well, nfet in a vss ring, drv on both lower buses."""
    rect, stack = drawing.rect, drawing.via_stack
    (dp,), upper = place(drawing, [("mdp", "drv")], x + WELL, y + WELL)
    well = drawing.nwell(upper)
    (dn,), lower = place(drawing, [("mdn", "drv")], well.extent.right + FINAL_GAP + TAP, upper.bottom)
    drawing.ring("p", lower.enlarged(TAP, TAP))

    # drv
    for device in (dp, dn):
        stack(device.below, "MET1", "MET3")
    drv = rect("MET3", db.DBox(plate.capm.right - PLATE_OVERLAP, dp.below.bottom, dn.below.right, dp.below.top))

    # supplies, tied up to their rings
    for device, inner in ((dp, upper), (dn, lower)):
        rect("MET1", db.DBox(device.above.left, device.above.top, inner.right, inner.top))
    stack(dp.above, "MET1", "MET3")
    stack(dn.above, "MET1", "MET2")

    # inputs down the left of each device, joined under the well
    pads = []
    for device in (dp, dn):
        rect("MET1", db.DBox(device.gate.left, device.below.bottom, device.gate.right, device.gate.top))
        foot = db.DBox(device.gate.left, device.below.bottom, device.gate.right, device.below.bottom + FOOT)
        pads.append(stack(foot, "MET1", "MET2"))
    join = rect("MET2", db.DBox(pads[0].left, y - JOIN_DROP, pads[1].right, y - JOIN_DROP + JOIN))
    for pad in pads:
        rect("MET2", db.DBox(pad.left, join.bottom, pad.right, pad.top))
    return SimpleNamespace(vdd=dp.above, vss=dn.above, drv=drv, pad=pads[0], join=join)


def side(drawing):
    """one side, flying capm from the origin; returns its pins, its probes, the centre line's x and the edges."""
    rect, stack = drawing.rect, drawing.via_stack
    plate = drawing.mim("cfly")

    # substrate ring around the flying plate, with nothing under the plate
    outline = plate.bottom.enlarged(PLATE_TAP_GAP + TAP, PLATE_TAP_GAP + TAP)
    guard = drawing.ring("p", outline)
    bottom, top = outline.bottom, outline.top
    column = plate.capm.right + COLUMN_GAP
    switch_top = plate.capm.top - SWITCH_DROP

    # switches on fly, at the plate's edge
    output = ("mo", "mbf", "mbv", "mor")
    ground = ("mg", "mwf", "mwv", "mgr")
    upper_bottom = switch_top - height(drawing, output) - 2 * ISOLATION
    upper = switches(drawing, output, ("pw", "vneg", "mo"), column, upper_bottom, True)
    ground_top = upper.well.extent.bottom + DNWELL_OUT - DNWELL_NWELL - NWELL_MARGIN
    ground_bottom = ground_top - height(drawing, ground) - height(drawing, PARKS) - 2 * WELL
    lower = switches(drawing, ground, ("nw", "vss", "ng"), column, ground_bottom, False, PARKS)
    for group in (upper, lower):
        for target in (group.big.below, group.fly):
            rect("MET4", db.DBox(plate.capm.right - TAB_OVERLAP, target.bottom, target.right, target.top))

    # boost capacitors and drivers
    x = max(group.joint.right + CAP_GAP + drawing.devices[capacitor].w + CAPM_M3
            for group, capacitor in ((upper, "cbo"), (lower, "cbg"))) + DRIVER_GAP
    boost_o = driver(drawing, ("mop1", "mon1", "mop2", "mon2"), "cbo", upper.joint, x, switch_top)
    boost_g = driver(drawing, ("mgp1", "mgn1", "mgp2", "mgn2"), "cbg", lower.joint, x, ground_top)

    # centre rails, vss on a substrate tap in metal1 and metal2, vdd in metal3 over it
    left = max(boost_o.extent.right, boost_g.extent.right) + RAIL_GAP
    rail = db.DBox(left, bottom, left + RAIL, top)
    drawing.tap("p", rail)
    stack(rail, "MET1", "MET2")
    rect("MET3", rail)
    for boost in (boost_o, boost_g):
        middle = floor_grid(boost.vdd.center().y)
        tie = stack(db.DBox(boost.vdd.left, middle - TIE / 2, boost.vdd.right, middle + TIE / 2), "MET1", "MET3")
        rect("MET3", db.DBox(tie.left, tie.bottom, rail.right, tie.top))
        middle = floor_grid(boost.vss.center().y)
        rect("MET1", db.DBox(boost.vss.left, middle - TIE / 2, rail.right, middle + TIE / 2))

    # plate ring to the rail along both edges
    for strip in (guard.bottom, guard.top):
        rect("MET1", db.DBox(strip.right, strip.bottom, rail.left, strip.top))

    # driver inputs to the edges
    gt_in = rect("MET2", db.DBox(boost_o.pads[0].left, boost_o.pads[0].top, boost_o.pads[0].right, top))
    gg_in = rect("MET2", db.DBox(boost_g.pads[1].left, bottom, boost_g.pads[1].right, boost_g.pads[1].bottom))

    # vneg to the top edge
    vneg = rect("MET2", db.DBox(upper.common.left, upper.common.top, upper.big.above.right, top))

    # vdd from the isolation ring, along the top
    ring = upper.well.ties.top
    tie = stack(db.DBox(upper.big.above.right + TIE_GAP, ring.bottom, upper.common.right, ring.top), "MET1", "MET3")
    bar = rect("MET3", db.DBox(tie.left, switch_top + VDD_BAR_GAP, rail.right, switch_top + VDD_BAR_GAP + VDD_BAR))
    rect("MET3", db.DBox(tie.left, tie.bottom, tie.right, bar.top))

    # vss channel between the switch wells, over a substrate tap
    channel_top = upper.well.extent.bottom - CHANNEL_GAP
    channel = db.DBox(lower.common.left, channel_top - CHANNEL, rail.left, channel_top)
    drawing.tap("p", channel.enlarged(0, -CHANNEL_TAP_INSET))
    stack(channel, "MET1", "MET2")
    rect("MET2", db.DBox(lower.common.left, lower.common.top, lower.big.above.right, channel.bottom))

    # final stage at the bottom
    final = drive(drawing, plate, column, DRIVE_BOTTOM)
    rect("MET3", db.DBox(final.vdd.left, final.vdd.bottom, rail.right, final.vdd.top))
    rect("MET1", db.DBox(final.vss.left, final.vss.bottom, rail.right, final.vss.top))
    ph_in = rect("MET2", db.DBox(final.pad.left, bottom, final.pad.right, final.join.top))

    # the vss strap is metal1 alone where gg_in crosses it in metal2
    rect("MET2", db.DBox(final.vss.left, final.vss.bottom, gg_in.left - CROSSING_GAP, final.vss.top))
    rect("MET2", db.DBox(gg_in.right + CROSSING_GAP, final.vss.bottom, rail.right, final.vss.top))

    pins = {"vneg": ("MET2", vneg), "gt": ("MET2", gt_in), "gg": ("MET2", gg_in), "ph": ("MET2", ph_in)}
    probes = {"fly": ("MET4", upper.fly), "drv": ("MET3", final.drv),
              "mo": ("MET3", upper.gate), "ng": ("MET3", lower.gate)}
    return SimpleNamespace(pins=pins, probes=probes, centre=rail.right, bottom=bottom, top=top)


def draw(devices, layers=None):
    drawing = Drawing("pumpcore", devices, layers)
    top = drawing.cell
    half = drawing.cell = drawing.layout.create_cell("pumpside")
    half_side = side(drawing)
    drawing.cell = top

    # side a left of the centre line, side b its mirror image
    centre = half_side.centre
    sides = {"a": db.DTrans(db.DVector(-centre, 0)), "b": db.DTrans(db.DTrans.M90, db.DVector(centre, 0))}
    for letter, trans in sides.items():
        top.insert(db.DCellInstArray(half.cell_index(), trans))
        names = {"vneg": f"vneg_{letter}", "gt": f"gt{letter}_in", "gg": f"gg{letter}_in", "ph": f"ph{letter}_in"}
        for key, (metal, box) in half_side.pins.items():
            end = box.top - PIN if box.top >= half_side.top else box.bottom
            pin = trans * db.DBox(box.left, end, box.right, end + PIN)
            drawing.port(metal, drawing.rect(metal, pin), names[key])
        for key, (metal, box) in half_side.probes.items():
            drawing.label(metal, drawing.rect(metal, trans * box), f"{key}_{letter}")
    drawing.port("MET3", drawing.rect("MET3", db.DBox(-RAIL, half_side.top - PIN, RAIL, half_side.top)), "vdd")
    drawing.port("MET2", drawing.rect("MET2", db.DBox(-RAIL, half_side.bottom, RAIL, half_side.bottom + PIN)), "vss")
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws the pump core from the sizes of its schematic")
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "build/gds/pumpcore.gds")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    args = parser.parse_args(argv)
    if not args.schematic.is_file():
        sys.exit(f"pumpcore: the schematic {args.schematic} is missing")
    try:
        drawing = draw(read_schematic(args.schematic.read_text()))
    except LayoutError as error:
        sys.exit(f"pumpcore: {args.schematic}: {error}")
    drawing.write(args.out)


if __name__ == "__main__":
    main()
