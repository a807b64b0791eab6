#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from reverse_charge import DECK, MOS, SUFFIXES, Failure, Netlist, read_raw

CORE = "pumpcore"
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / f"{CORE}.spice"
CLAMP = "clamp"
COMPARATOR = "comparator"
DATA = "figures.raw"
WINDOW_PINS = ("pha_in", "phb_in")
OUTPUT_PORT = "vneg_a"
SUPPLY_PORT = "vdd"
GROUND_PORT = "vss"
LOAD = "iload"

# a window's recharge has settled this long after its phase falls
SETTLE = 50e-9

# least whole regulation cycles between like states, by load current
CYCLES = {"250u": 10, "200u": 10, "20u": 4}


class Place:
    """Nets of one instance of a cell, named as the simulator saves them."""

    def __init__(self, netlist, cell):
        self.path = netlist.instances(cell)
        self.ports, self.elements = netlist.subcircuits[cell]
        outer = {}
        elements = netlist.top
        for depth, name in enumerate(self.path):
            words = next(words for words in elements if words[0] == name)
            ports, inner = netlist.subcircuits[words[-1]]
            nodes = [outer.get(node, self._local(node, self.path[:depth])) for node in words[1:-1]]
            outer = dict(zip(ports, nodes))
            elements = inner
        self.outer = outer

    @staticmethod
    def _local(node, path):
        if node in ("0", "gnd"):
            return "0"
        return ".".join((*path, node))

    def net(self, node):
        return self.outer.get(node, self._local(node, self.path))

    def devices(self):
        for name, *nodes, model in self.elements:
            if name[0] == "x" and MOS.fullmatch(model) and len(nodes) == 4:
                yield f"{self.path[-1]}.{name}", model, [self.net(node) for node in nodes]


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", str(text).strip().lower())
    if not match:
        raise Failure(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def finger(netlist, cell, words):
    """Model, gate, body, the drain and source as a pair, length and width of one finger of a transistor."""
    name, drain, gate, source, body, model = words
    sizes = netlist.parameters.get(cell, {}).get(name, {})
    try:
        width, length = number(sizes["w"]), number(sizes["l"])
    except KeyError as missing:
        raise Failure(f"{name} of {cell} states no {missing.args[0]}") from None
    fingers = number(sizes.get("nf", 1))
    return model, gate, body, frozenset((drain, source)), round(length, 6), round(width / fingers, 6)


def transistors(netlist, cell):
    _, elements = netlist.subcircuits[cell]
    return {words[0]: finger(netlist, cell, words) for words in elements
            if words[0][0] == "x" and len(words) == 6 and MOS.fullmatch(words[-1])}


def schematic_names(netlist, cell, reference):
    """Each transistor of the run's cell named by the one transistor of the schematic with the same model, gate,
    body, drain and source, length and finger width; a transistor that matches none or several keeps no name."""
    drawn = transistors(netlist, cell)
    designed = transistors(reference, cell)
    names = {}
    for name, key in drawn.items():
        if designed.get(name) == key:
            names[name] = name
            continue
        matches = [other for other, value in designed.items() if value == key]
        names[name] = matches[0] if len(matches) == 1 else None
    return names


def described(where, names):
    """The device of a figure by its schematic name, with the run's own name where the two differ."""
    cell, _, name = where.partition(".")
    if not name or name not in names:
        return where
    if names[name] is None:
        return f"{where}, which no single schematic device matches by nets and size"
    if names[name] == name:
        return where
    return f"{cell}.{names[name]} ({where} as extracted)"


def required(netlist):
    core = Place(netlist, CORE)
    names = {net for cell in (core, Place(netlist, CLAMP)) for _, _, nets in cell.devices() for net in nets}
    names |= {core.net(pin) for pin in (*WINDOW_PINS, OUTPUT_PORT, SUPPLY_PORT)}
    names.add(Place(netlist, COMPARATOR).net("req"))
    names.discard("0")
    return sorted(names)


def column(data, net):
    if net == "0":
        return np.zeros_like(data["time"])
    if net not in data:
        raise Failure(f"the data has no voltage of {net}")
    values = data[net]
    if not np.all(np.isfinite(values)):
        raise Failure(f"the voltage of {net} is not finite")
    return values


def rising(time, values, level):
    above = values > level
    where = np.nonzero(~above[:-1] & above[1:])[0]
    return time[where] + (level - values[where]) / (values[where + 1] - values[where]) * (time[where + 1] - time[where])


def falling(time, values, level):
    return rising(time, -values, -level)


def windows_per_crossing(time, request, phases, level):
    """Mean and largest count of transfer windows that each request from the comparator fires."""
    starts = np.sort(np.concatenate([rising(time, phase, level) for phase in phases]))
    requests = rising(time, request, level)
    if request[0] > level:
        requests = np.concatenate(([time[0]], requests))
    if len(requests) == 0:
        raise Failure("the comparator never asked for a window during the run")
    counts = np.histogram(starts, bins=np.concatenate((requests, [np.inf])))[0]
    return len(starts) / len(requests), int(counts.max())


def like_states(time, request, level, least):
    """First and last rising edge of the request, and the whole regulation cycles between them."""
    edges = rising(time, request, level)
    cycles = max(len(edges) - 1, 0)
    if cycles < max(least, 1):
        raise Failure(f"the run holds {cycles} whole regulation cycles, against at least {least}")
    return edges[0], edges[-1], cycles


def loop_span(time, request, level, least):
    """Like states of the loop, or the whole run with no cycle where the request never falls, because the pump
    then runs at its capacity without a pause."""
    if np.all(request > level):
        return time[0], time[-1], 0
    return like_states(time, request, level, least)


def average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))
    return float(np.sum((samples[:-1] + samples[1:]) / 2 * np.diff(points)) / (stop - start))


def loop_means(time, start, stop, output, supply, drawn, load):
    """Mean output, supply current and efficiency between two like states of the loop."""
    power_in = average(time, supply * drawn, start, stop)
    if not power_in > 0:
        raise Failure("the supply delivered no power between the like states")
    power_out = average(time, -output * load, start, stop)
    return {"vout_mean": average(time, output, start, stop), "ivdd": -average(time, drawn, start, stop),
            "efficiency_pct": 100 * power_out / power_in}


def amperes(text):
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumk])?a?", text.strip().lower())
    if not match:
        raise Failure(f"{text!r} is not a current")
    return float(match[1] + (match[2] or "")) * SUFFIXES.get(match[3], 1)


def least_cycles(load, table):
    """Least cycle count of the entry whose load lies within 5% of the run's mean load current."""
    for text, count in table.items():
        nominal = amperes(text)
        if abs(load - nominal) <= 0.05 * abs(nominal):
            return count
    raise Failure(f"no least cycle count is set for a load of {load * 1e6:.4g} uA")


def idle_current(time, supply, phases, level):
    """Mean supply current over the stretches with no window for at least SETTLE."""
    busy = np.zeros_like(time, dtype=bool)
    for phase in phases:
        busy |= phase > level
        for end in falling(time, phase, level):
            busy |= (time >= end) & (time < end + SETTLE)
    if phases[0][0] <= level and phases[1][0] <= level:
        busy |= time < time[0] + SETTLE
    idle = ~busy
    step = np.diff(time)
    both = idle[:-1] & idle[1:]
    span = np.sum(step[both])
    if span <= 0:
        return None, 0.0
    charge = np.sum(((supply[:-1] + supply[1:]) / 2 * step)[both])
    return charge / span, span


def stress(cells, data):
    """Largest voltage across the gate or the channel of any transistor of the cells, largest reverse voltage on a body
    junction, largest forward bias of a body diode, and the largest voltage across an isolated p-well junction."""
    peaks = {"stress": (0.0, ""), "junction": (0.0, ""), "forward": (-np.inf, "")}
    wells = set()

    def keep(kind, value, name):
        if value > peaks[kind][0]:
            peaks[kind] = (value, name)

    devices = [(cell, name, model, nets) for cell in cells for name, model, nets in cell.devices()]
    for cell, name, model, nets in devices:
        drain, gate, source, body = (column(data, net) for net in nets)
        for first, second in ((gate, drain), (gate, source), (gate, body), (drain, source)):
            keep("stress", float(np.max(np.abs(first - second))), name)
        # a body diode conducts from p to n: the p-well of an nfet, the drain or source of a pfet
        sign = 1 if "nfet" in model else -1
        for terminal in (drain, source):
            keep("forward", float(np.max(sign * (body - terminal))), name)
            keep("junction", float(np.max(sign * (terminal - body))), name)
        if "nfet" in model and nets[3] != cell.net(GROUND_PORT):
            wells.add(nets[3])
    supply = column(data, cells[0].net(SUPPLY_PORT))
    well = max((float(np.max(supply - column(data, net))) for net in wells), default=0.0)
    return peaks, well


def cycle_table(entries):
    table = {}
    for entry in entries:
        load, _, count = entry.partition("=")
        amperes(load)
        if not count.strip().isdigit():
            raise Failure(f"{entry!r} is not a load and a cycle count, such as 200u=10")
        table[load] = int(count)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop means between like states, windows per crossing, idle supply current and device stress of a pump run.")
    parser.add_argument("--vectors", action="store_true", help="print the voltages that the deck must write, then stop")
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR, else the working folder)")
    parser.add_argument("--data", default=DATA, help=f"raw file that the deck wrote (default {DATA})")
    parser.add_argument("--supply", default="vsup", help="the bench's supply source, whose current is saved")
    parser.add_argument("--load", default=LOAD, help=f"the bench's load current source (default {LOAD})")
    parser.add_argument("--cycles", action="append", metavar="LOAD=COUNT",
                        help="least whole regulation cycles at a load current, for example 200u=10 (default "
                             + ", ".join(f"{load}={count}" for load, count in CYCLES.items()) + ")")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    parser.add_argument("--no-loop", action="store_true", help="leave out the figures of the regulation loop")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC,
                        help=f"schematic of the core, whose names the notes give to extracted devices (default {SCHEMATIC.name} of the project)")
    args = parser.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    load_vector = f"@{args.load.lower()}[current]"

    try:
        table = cycle_table(args.cycles) if args.cycles else CYCLES
        netlist = Netlist.read(folder / DECK)
        if args.vectors:
            names = [f"v({name})" for name in required(netlist)]
            if not args.no_loop:
                names += [f"i({args.supply})", load_vector]
            print(" ".join(names))
            return 0
        data = read_raw(folder / args.data)
        core = Place(netlist, CORE)
        time = data["time"]
        supply = column(data, core.net(SUPPLY_PORT))
        level = float(np.median(supply)) / 2
        peaks, well = stress([core, Place(netlist, CLAMP)], data)
        figures = {f"{kind}_v": value for kind, (value, _) in peaks.items()} | {"stress_pwdnw_v": well}
        names = schematic_names(netlist, CORE, Netlist.read(args.schematic))
        notes = [f"largest {kind} at {described(where, names)}" for kind, (_, where) in peaks.items()]
        if not args.no_loop:
            phases = [column(data, core.net(pin)) for pin in WINDOW_PINS]
            request = column(data, Place(netlist, COMPARATOR).net("req"))
            mean, most = windows_per_crossing(time, request, phases, level)
            figures |= {"windows_per_crossing": mean, "windows_per_crossing_max": most}
            if args.supply.lower() not in data:
                raise Failure(f"the data has no current of {args.supply}")
            drawn = -column(data, args.supply.lower())
            if load_vector not in data:
                raise Failure(f"the data has no current of {args.load}")
            load = column(data, load_vector)
            start, stop, cycles = loop_span(time, request, level, least_cycles(float(np.mean(load)), table))
            figures |= loop_means(time, start, stop, column(data, core.net(OUTPUT_PORT)), supply, drawn, load)
            figures["cycles"] = cycles
            if cycles:
                notes.append(f"loop means over {cycles} cycles from {start * 1e6:.4f} us to {stop * 1e6:.4f} us")
            else:
                notes.append(f"the request never fell, so the means are taken over the whole run from {start * 1e6:.4f} us "
                             f"to {stop * 1e6:.4f} us")
            idle, span = idle_current(time, drawn, phases, level)
            if idle is None:
                notes.append("no idle stretch in this run, so idle_ua is not measured")
            else:
                figures["idle_ua"] = idle * 1e6
                notes.append(f"idle stretches add up to {span * 1e9:.0f} ns")
    except Failure as error:
        print(f"error: pump figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
