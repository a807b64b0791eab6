import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

TECH = "sky130A/libs.tech/magic/sky130A.tech"
METALS = ["LI", "MET1", "MET2", "MET3", "MET4", "MET5"]
DRAWN = ["DNWELL", "NWELL", "DIFF", "TAP", "POLY", "CONT", "NPC", "NSDM", "PSDM", "MCON",
         "VIA1", "VIA2", "VIA3", "VIA4", "CAPM", *METALS]
NEEDED = DRAWN + [metal + purpose for metal in METALS for purpose in ("TXT", "PIN")]
GRID = 5  # nm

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

# mos: gate bar above the diffusion, source bus below, drain bus above the bar
BAR_GAP = 0.2        # puts the gate contacts 0.25 from p-diffusion, licon.9 asks 0.235
BAR = LICON + 2 * POLY_LICON
PAD = 0.6            # gate pad left of the diffusion
SOURCE_GAP = 0.2
DRAIN_GAP = 0.6

# (cut, size, space, enclosure) between neighbouring metals
CUTS = {
    "LI": ("MCON", MCON, MCON_SPACE, 2 * M1_MCON),
    "MET1": ("VIA1", 0.15, 0.17, 0.085),
    "MET2": ("VIA2", 0.2, 0.2, 0.085),
    "MET3": ("VIA3", 0.2, 0.2, 0.09),
    "MET4": ("VIA4", 0.8, 0.8, 0.31),
}

# device sizes as in spice/pumpcore.spice, without the side letter: kind, total width, length, fingers
SIZES = {
    # final stage
    "mdp": ("pfet", 40, 0.18, 4),
    "mdn": ("nfet", 30, 0.15, 6),
    # output switch, p-well switches, restorer
    "mo": ("nfet", 100, 0.15, 10),
    "mbf": ("nfet", 16, 0.15, 2),
    "mbv": ("nfet", 16, 0.15, 2),
    "mor": ("nfet", 1, 0.15, 1),
    # output switch boost driver
    "mop1": ("pfet", 6, 0.18, 1),
    "mon1": ("nfet", 3, 0.15, 1),
    "mop2": ("pfet", 24, 0.18, 4),
    "mon2": ("nfet", 12, 0.15, 4),
    # ground switch, n-well switches, restorer
    "mg": ("pfet", 120, 0.18, 12),
    "mwf": ("pfet", 16, 0.18, 2),
    "mwv": ("pfet", 16, 0.18, 2),
    "mgr": ("pfet", 8, 0.18, 2),
    # ground switch boost driver
    "mgp1": ("pfet", 6, 0.18, 1),
    "mgn1": ("nfet", 3, 0.15, 1),
    "mgp2": ("pfet", 24, 0.18, 4),
    "mgn2": ("nfet", 12, 0.15, 4),
}
CAPS = {"cfly": 100, "cbo": 7.8, "cbg": 8.7}  # side of the square mim, um

# buses of the devices that carry the transfer current, several mA at the peak
CARRIERS = ("mdp", "mdn", "mo", "mg")
WIDE_BUS = 2.0
NARROW_BUS = 0.5

# rows and rings
LEFT = 0.9           # ring to diffusion, inside the 1 um that keeps an isolated p-well joined
RIGHT = 0.4
GAP = 1.0
CLEAR = 0.3          # bus to ring
ROW_GAP = 0.6        # keeps n+ and p+ implants of facing rings 0.38 um apart
ISOLATION = TAP + PTAP_NWELL + DNWELL_IN + DNWELL_OUT
WELL = TAP + WELL_PDIFF
DNWELL_NWELL = 4.5   # nwell.7

# floorplan of side a in um, with the flying capm at 0..100 in x and y
COLUMN = 101.5       # switches and final stage, next to the plate's edge
SWITCH_TOP = 97.5
DRIVE_BOTTOM = 2.0
CAP_GAP = 1.6        # gate joint to boost capm, as unrelated metal3 keeps 1.34 um from capm
CAP_DROP = 0.6       # boost capm below the row top, clear of the vdd bar
RAIL = 2.0
BOTTOM = -CAPM_M3
TOP = 100 + CAPM_M3
PIN = 0.5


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
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return n


def floor_grid(value):
    return math.floor(round(value * 1000, 3) / GRID) * GRID / 1000


def row(low, high, size, pitch, margin):
    """lower edges of cuts spread evenly between low and high, margin from both ends."""
    span = high - low - 2 * margin
    if span < size - 1e-9:
        raise ValueError(f"{high - low:.3f} um holds no {size} um cut with {margin} um around it")
    count = int((span - size) / pitch + 1e-9) + 1
    start = low + margin + floor_grid((span - size - (count - 1) * pitch) / 2)
    return [start + index * pitch for index in range(count)]


@dataclass
class Mos:
    gate: db.DBox      # met1 pad
    gate_li: db.DBox   # li along the gate bar
    source: db.DBox    # met1 bus
    drain: db.DBox     # met1 bus
    diff: db.DBox
    extent: db.DBox


@dataclass
class Well:
    taps: list         # met1 strips of the well's own tap ring
    ties: list         # met1 strips of the n-well ring (isolated p-well only)
    inner: db.DBox     # room for devices inside the tap ring
    extent: db.DBox


@dataclass
class Mim:
    top: db.DBox       # met4
    bottom: db.DBox    # met3
    capm: db.DBox


class Drawing:
    def __init__(self, name, layers=None):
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

    def mos(self, kind, w, l, nf=1, x=0.0, y=0.0, bus=0.5):
        """nfet or pfet with nf fingers of width w; (x, y) is the diffusion's lower left corner."""
        if kind not in ("nfet", "pfet"):
            raise ValueError(f"no mos kind {kind}")
        pitch = l + SD
        width = nf * pitch + SD
        diff = self.rect("DIFF", db.DBox(x, y, x + width, y + w))
        self.rect("NSDM" if kind == "nfet" else "PSDM", diff.enlarged(IMPLANT, IMPLANT))
        if kind == "pfet":
            self.rect("NWELL", diff.enlarged(WELL_PDIFF, WELL_PDIFF))

        # gates joined in poly, contacted at every finger and at the pad
        bar = self.rect("POLY", db.DBox(x - PAD, y + w + BAR_GAP, x + width, y + w + BAR_GAP + BAR))
        centres = [x + SD + index * pitch + l / 2 for index in range(nf)]
        for centre in centres:
            self.rect("POLY", db.DBox(centre - l / 2, y - ENDCAP, centre + l / 2, bar.top))
        pad = db.DBox(x - PAD, bar.bottom + POLY_LICON, x - PAD / 3, bar.top - POLY_LICON)
        contact = db.DBox(-LICON / 2, pad.bottom, LICON / 2, pad.top)
        for centre in [pad.center().x, *centres]:
            self.rect("CONT", contact.moved(centre, 0))
        self.rect("NPC", bar.enlarged(0, NPC_LICON - POLY_LICON))
        gate_li = self.rect("LI", db.DBox(bar.left, pad.bottom, bar.right, pad.top))
        self.rect("MCON", contact.moved(pad.center().x, 0))
        gate = self.rect("MET1", pad.enlarged(0, M1_MCON))

        # source and drain strips, alternating from the left
        source = self.rect("MET1", db.DBox(x, y - SOURCE_GAP - bus, x + width, y - SOURCE_GAP))
        drain = self.rect("MET1", db.DBox(x, y + w + DRAIN_GAP, x + width, y + w + DRAIN_GAP + bus))
        for index in range(nf + 1):
            strip = db.DBox(x + index * pitch + GATE_LICON, y, x + index * pitch + GATE_LICON + LICON, y + w)
            self.cuts("CONT", strip, LICON, LICON_SPACE, 0, DIFF_LICON)
            self.rect("LI", strip)
            self.cuts("MCON", strip, MCON, MCON_SPACE, 0, 2 * M1_MCON)
            low, high = (source.bottom, y + w) if index % 2 == 0 else (y, drain.top)
            self.rect("MET1", db.DBox(strip.left - M1_MCON, low, strip.right + M1_MCON, high))

        grow = WELL_PDIFF if kind == "pfet" else IMPLANT
        extent = db.DBox(x - PAD, source.bottom, x + width + grow, drain.top)
        return Mos(gate, gate_li, source, drain, diff, extent)

    def mim(self, w, l, x=0.0, y=0.0):
        """sky130_fd_pr__cap_mim_m3_1; (x, y) is the capm's lower left corner."""
        capm = self.rect("CAPM", db.DBox(x, y, x + w, y + l))
        bottom = self.rect("MET3", capm.enlarged(CAPM_M3, CAPM_M3))
        self.cuts("VIA3", capm, 0.2, 0.2, CAPM_VIA3)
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
        """tap ring inside box: bottom, top, left and right strips."""
        inner = box.enlarged(-width, -width)
        sides = [db.DBox(box.left, box.bottom, box.right, inner.bottom),
                 db.DBox(box.left, inner.top, box.right, box.top),
                 db.DBox(box.left, inner.bottom, inner.left, inner.top),
                 db.DBox(inner.right, inner.bottom, box.right, inner.top)]
        return [self.tap(kind, side) for side in sides]

    def nwell(self, inner, width=TAP):
        """n-well around inner, tied to its own net by an n+ tap ring."""
        box = inner.enlarged(width, width)
        taps = self.ring("n", box, width)
        extent = self.rect("NWELL", box.enlarged(WELL_PDIFF, WELL_PDIFF))
        return Well(taps, [], inner, extent)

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
        centre = db.DPoint(floor_grid(box.center().x), floor_grid(box.center().y))
        text = db.Text(name, nm(centre.x), nm(centre.y))
        self.cell.shapes(self.index[metal + "TXT"]).insert(text)
        return box

    def label(self, metal, box, name):
        """text on a metal, with no pin shape: a probe point, not a port."""
        centre = db.DPoint(floor_grid(box.center().x), floor_grid(box.center().y))
        self.cell.shapes(self.index[metal + "TXT"]).insert(db.Text(name, nm(centre.x), nm(centre.y)))
        return box


def bus(name):
    return WIDE_BUS if name in CARRIERS else NARROW_BUS


def height(names):
    """inner height of the ring around one row of devices."""
    return max(2 * (CLEAR + bus(name)) + SOURCE_GAP + DRAIN_GAP + SIZES[name][1] / SIZES[name][3] for name in names)


def place(drawing, names, x, y):
    """devices side by side, each source bus CLEAR above the ring; (x, y) is the inner corner of their ring."""
    devices, left = [], x + LEFT
    for name in names:
        kind, width, length, fingers = SIZES[name]
        below = CLEAR + bus(name) + SOURCE_GAP
        devices.append(drawing.mos(kind, width / fingers, length, fingers, left, y + below, bus(name)))
        left = devices[-1].diff.right + GAP
    return devices, db.DBox(x, y, devices[-1].diff.right + RIGHT, y + height(names))


def switches(drawing, names, x, y, isolated):
    """switch on fly with its well switches and restorer in one well; (x, y) is the well's lower left corner.

    The big source is fly, its drain the common net (vneg or vss), the ring the well (pw or nw).
    """
    rect, stack = drawing.rect, drawing.via_stack
    margin = ISOLATION if isolated else WELL
    (big, first, second, restorer), inner = place(drawing, names, x + margin, y + margin)
    well = drawing.isolated_pwell(inner) if isolated else drawing.nwell(inner)

    # well ends of the well switches
    for device in (first, second):
        rect("MET1", db.DBox(device.source.left, inner.bottom, device.source.right, device.source.bottom))

    # fly
    stack(big.source, "MET1", "MET4")
    lane = rect("MET1", db.DBox(first.drain.left, first.drain.top + 0.4, restorer.gate.right, first.drain.top + 0.9))
    rect("MET1", db.DBox(first.drain.left, first.drain.top, first.drain.right, lane.top))
    for device in (second, restorer):
        rect("MET1", db.DBox(device.gate.left, device.gate.bottom, device.gate.right, lane.top))
    fly = stack(db.DBox(first.drain.left + 0.15, lane.bottom, first.drain.left + 1.45, lane.top + 0.8), "MET1", "MET4")

    # common net along the top, strapped in metal2
    common = stack(db.DBox(big.drain.left + 0.1, big.drain.bottom, restorer.drain.right, big.drain.top), "MET1", "MET2")
    pad = stack(db.DBox(first.gate.left, first.diff.top - 0.4, first.gate.right, first.gate.top), "MET1", "MET2")
    rect("MET2", db.DBox(pad.left, pad.bottom, pad.right, common.top))
    for device in (second, restorer):
        stack(device.drain, "MET1", "MET2")
        rect("MET2", db.DBox(device.drain.left, device.drain.bottom, device.drain.right, common.top))

    # gate, joined outside the well
    right = well.extent.right + 0.3
    pad = stack(db.DBox(big.gate.left, big.gate.bottom, big.gate.right, big.gate.top + 0.55), "MET1", "MET3")
    gate = rect("MET3", db.DBox(pad.left, pad.top - 0.6, right + 0.8, pad.top))
    stack(restorer.source, "MET1", "MET2")
    rect("MET2", db.DBox(restorer.source.left, restorer.source.bottom, right + 0.8, restorer.source.top))
    rect("MET2", db.DBox(right, restorer.source.bottom, right + 0.8, gate.top))
    joint = stack(db.DBox(right, gate.bottom, right + 0.8, gate.top), "MET2", "MET4")

    return SimpleNamespace(big=big, well=well, fly=fly, common=common, gate=gate, joint=joint)


def driver(drawing, names, side, joint, x, top):
    """boost capacitor beside the switch's gate joint, then its two inverters, pfets above nfets."""
    rect, stack = drawing.rect, drawing.via_stack
    cap = drawing.mim(side, side, joint.right + CAP_GAP, top - CAP_DROP - side)
    if not cap.capm.bottom < joint.bottom < joint.top < cap.capm.top:
        raise ValueError(f"the gate joint at {joint} misses the boost capacitor {cap.capm}")
    rect("MET4", db.DBox(joint.left, joint.bottom, cap.top.left + 1.0, joint.top))

    first_p, first_n, second_p, second_n = names
    pfets, nfets = [first_p, second_p], [first_n, second_n]
    (p1, p2), upper = place(drawing, pfets, x + WELL, top - WELL - height(pfets))
    well = drawing.nwell(upper)
    (n1, n2), lower = place(drawing, nfets, x + WELL, well.extent.bottom - ROW_GAP - TAP - height(nfets))
    ring = drawing.ring("p", lower.enlarged(TAP, TAP))
    for device, inner in ((p1, upper), (p2, upper), (n1, lower), (n2, lower)):
        rect("MET1", db.DBox(device.source.left, inner.bottom, device.source.right, device.source.bottom))

    # first inverter's output to the second's gates
    for first, second in ((p1, p2), (n1, n2)):
        rect("MET1", db.DBox(first.drain.right - 0.3, second.gate.bottom, second.gate.right, first.drain.top))
    low = stack(db.DBox(p1.diff.left + 0.8, n2.gate.bottom, p1.diff.left + 1.3, n1.drain.top), "MET1", "MET2")
    high = stack(db.DBox(p1.diff.left + 0.8, p2.gate.bottom, p1.diff.left + 1.3, p1.drain.top), "MET1", "MET2")
    rect("MET2", db.DBox(low.left, low.bottom, low.right, high.top))

    # input pads, joined in metal2
    pads = [stack(db.DBox(device.gate.left, device.diff.top - 0.6, device.gate.right, device.gate.top), "MET1", "MET2")
            for device in (p1, n1)]
    rect("MET2", db.DBox(pads[1].left, pads[1].bottom, pads[0].right, pads[0].top))

    # output to the bottom plate
    for device in (p2, n2):
        stack(device.drain, "MET1", "MET3")
    rect("MET3", db.DBox(p2.drain.left, n2.drain.bottom, p2.drain.left + 2.0, p2.drain.top))
    rect("MET3", db.DBox(cap.bottom.right - 0.5, p2.drain.bottom, p2.drain.right, p2.drain.top))

    extent = db.DBox(x, ring[0].bottom, well.extent.right, well.extent.top)
    return SimpleNamespace(vdd=well.taps[3], vss=ring[3], pads=pads, extent=extent)


def drive(drawing, x, y):
    """final stage: pfet in a vdd well, nfet in a vss ring, drv on both source buses."""
    rect, stack = drawing.rect, drawing.via_stack
    (dp,), upper = place(drawing, ["mdp"], x + WELL, y + WELL)
    well = drawing.nwell(upper)
    (dn,), lower = place(drawing, ["mdn"], well.extent.right + 1.0 + TAP, upper.bottom)
    drawing.ring("p", lower.enlarged(TAP, TAP))

    # drv
    for device in (dp, dn):
        stack(device.source, "MET1", "MET3")
    drv = rect("MET3", db.DBox(CAPS["cfly"] - 0.5, dp.source.bottom, dn.source.right, dp.source.top))

    # supplies, tied up to their rings
    for device, inner in ((dp, upper), (dn, lower)):
        rect("MET1", db.DBox(device.drain.left, device.drain.top, inner.right, inner.top))
    stack(dp.drain, "MET1", "MET3")
    stack(dn.drain, "MET1", "MET2")

    # inputs down the left of each device, joined under the well
    pads = []
    for device in (dp, dn):
        rect("MET1", db.DBox(device.gate.left, device.source.bottom, device.gate.right, device.gate.top))
        foot = db.DBox(device.gate.left, device.source.bottom, device.gate.right, device.source.bottom + 0.45)
        pads.append(stack(foot, "MET1", "MET2"))
    join = rect("MET2", db.DBox(pads[0].left, y - 1.0, pads[1].right, y - 0.6))
    for pad in pads:
        rect("MET2", db.DBox(pad.left, join.bottom, pad.right, pad.top))
    return SimpleNamespace(vdd=dp.drain, vss=dn.drain, drv=drv, pad=pads[0], join=join)


def side(drawing):
    """one side, flying capacitor at 0..100 um; returns its pins, its probes and the centre line's x."""
    rect, stack = drawing.rect, drawing.via_stack
    drawing.mim(CAPS["cfly"], CAPS["cfly"])

    # switches on fly, at the plate's edge
    output = ("mo", "mbf", "mbv", "mor")
    ground = ("mg", "mwf", "mwv", "mgr")
    upper = switches(drawing, output, COLUMN, SWITCH_TOP - height(output) - 2 * ISOLATION, True)
    top = upper.well.extent.bottom + DNWELL_OUT - DNWELL_NWELL - 0.5
    lower = switches(drawing, ground, COLUMN, top - height(ground) - 2 * WELL, False)
    for group in (upper, lower):
        for target in (group.big.source, group.fly):
            rect("MET4", db.DBox(CAPS["cfly"] - 1.0, target.bottom, target.right, target.top))

    # boost capacitors and drivers
    x = max(group.joint.right + CAP_GAP + CAPS[name] + CAPM_M3
            for group, name in ((upper, "cbo"), (lower, "cbg"))) + 1.0
    boost_o = driver(drawing, ("mop1", "mon1", "mop2", "mon2"), CAPS["cbo"], upper.joint, x, SWITCH_TOP)
    boost_g = driver(drawing, ("mgp1", "mgn1", "mgp2", "mgn2"), CAPS["cbg"], lower.joint, x, top)

    # centre rails, vss on a substrate tap in metal1 and metal2, vdd in metal3 over it
    left = max(boost_o.extent.right, boost_g.extent.right) + 0.6
    rail = db.DBox(left, BOTTOM, left + RAIL, TOP)
    drawing.tap("p", rail)
    stack(rail, "MET1", "MET2")
    rect("MET3", rail)
    for boost in (boost_o, boost_g):
        middle = floor_grid(boost.vdd.center().y)
        tie = stack(db.DBox(boost.vdd.left, middle - 0.5, boost.vdd.right, middle + 0.5), "MET1", "MET3")
        rect("MET3", db.DBox(tie.left, tie.bottom, rail.right, tie.top))
        middle = floor_grid(boost.vss.center().y)
        rect("MET1", db.DBox(boost.vss.left, middle - 0.5, rail.right, middle + 0.5))

    # driver inputs to the edges
    gt_in = rect("MET2", db.DBox(boost_o.pads[0].left, boost_o.pads[0].top, boost_o.pads[0].right, TOP))
    gg_in = rect("MET2", db.DBox(boost_g.pads[1].left, BOTTOM, boost_g.pads[1].right, boost_g.pads[1].bottom))

    # vneg to the top edge
    vneg = rect("MET2", db.DBox(upper.common.left, upper.common.top, upper.big.drain.right, TOP))

    # vdd from the isolation ring, along the top
    ring = upper.well.ties[1]
    tie = stack(db.DBox(upper.big.drain.right + 1.0, ring.bottom, upper.common.right, ring.top), "MET1", "MET3")
    bar = rect("MET3", db.DBox(tie.left, SWITCH_TOP + 0.9, rail.right, SWITCH_TOP + 2.4))
    rect("MET3", db.DBox(tie.left, tie.bottom, tie.right, bar.top))

    # vss channel between the switch wells, over a substrate tap
    channel = db.DBox(lower.common.left, upper.well.extent.bottom - 3.6, rail.left, upper.well.extent.bottom - 1.1)
    drawing.tap("p", channel.enlarged(0, -0.75))
    stack(channel, "MET1", "MET2")
    rect("MET2", db.DBox(lower.common.left, lower.common.top, lower.big.drain.right, channel.bottom))

    # final stage at the bottom
    final = drive(drawing, COLUMN, DRIVE_BOTTOM)
    rect("MET3", db.DBox(final.vdd.left, final.vdd.bottom, rail.right, final.vdd.top))
    rect("MET1", db.DBox(final.vss.left, final.vss.bottom, rail.right, final.vss.top))
    ph_in = rect("MET2", db.DBox(final.pad.left, BOTTOM, final.pad.right, final.join.top))

    # the vss strap is metal1 alone where gg_in crosses it in metal2
    rect("MET2", db.DBox(final.vss.left, final.vss.bottom, gg_in.left - 0.5, final.vss.top))
    rect("MET2", db.DBox(gg_in.right + 0.5, final.vss.bottom, rail.right, final.vss.top))

    pins = {"vneg": ("MET2", vneg), "gt": ("MET2", gt_in), "gg": ("MET2", gg_in), "ph": ("MET2", ph_in)}
    probes = {"fly": ("MET4", upper.fly), "drv": ("MET3", final.drv),
              "mo": ("MET3", upper.gate), "ng": ("MET3", lower.gate)}
    return pins, probes, rail.right


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "build/gds/pumpcore.gds"
    drawing = Drawing("pumpcore")
    top = drawing.cell
    half = drawing.cell = drawing.layout.create_cell("pumpside")
    pins, probes, centre = side(drawing)
    drawing.cell = top

    # side a left of the centre line, side b its mirror image
    sides = {"a": db.DTrans(db.DVector(-centre, 0)), "b": db.DTrans(db.DTrans.M90, db.DVector(centre, 0))}
    for letter, trans in sides.items():
        top.insert(db.DCellInstArray(half.cell_index(), trans))
        names = {"vneg": f"vneg_{letter}", "gt": f"gt{letter}_in", "gg": f"gg{letter}_in", "ph": f"ph{letter}_in"}
        for key, (metal, box) in pins.items():
            end = box.top - PIN if box.top >= TOP else box.bottom
            pin = trans * db.DBox(box.left, end, box.right, end + PIN)
            drawing.port(metal, drawing.rect(metal, pin), names[key])
        for key, (metal, box) in probes.items():
            drawing.label(metal, drawing.rect(metal, trans * box), f"{key}_{letter}")
    drawing.port("MET3", drawing.rect("MET3", db.DBox(-RAIL, TOP - PIN, RAIL, TOP)), "vdd")
    drawing.port("MET2", drawing.rect("MET2", db.DBox(-RAIL, BOTTOM, RAIL, BOTTOM + PIN)), "vss")
    drawing.write(out)


if __name__ == "__main__":
    main()
