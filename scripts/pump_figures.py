#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from reverse_charge import DECK, MOS, Failure, Netlist, read_raw

CORE = "pumpcore"
COMPARATOR = "comparator"
DATA = "figures.raw"
WINDOW_PINS = ("pha_in", "phb_in")
SUPPLY_PORT = "vdd"
GROUND_PORT = "vss"

# a window's recharge has settled this long after its phase falls
SETTLE = 50e-9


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
                yield name, model, [self.net(node) for node in nodes]


def required(netlist):
    core = Place(netlist, CORE)
    names = {net for _, _, nets in core.devices() for net in nets}
    names |= {core.net(pin) for pin in WINDOW_PINS}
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


def stress(core, data):
    """Largest voltage across the gate or the channel of any core transistor, largest reverse voltage on a body
    junction, largest forward bias of a body diode, and the largest voltage across an isolated p-well junction."""
    peaks = {"stress": (0.0, ""), "junction": (0.0, ""), "forward": (-np.inf, "")}
    wells = set()

    def keep(kind, value, name):
        if value > peaks[kind][0]:
            peaks[kind] = (value, name)

    for name, model, nets in core.devices():
        drain, gate, source, body = (column(data, net) for net in nets)
        for first, second in ((gate, drain), (gate, source), (gate, body), (drain, source)):
            keep("stress", float(np.max(np.abs(first - second))), name)
        # a body diode conducts from p to n: the p-well of an nfet, the drain or source of a pfet
        sign = 1 if "nfet" in model else -1
        for terminal in (drain, source):
            keep("forward", float(np.max(sign * (body - terminal))), name)
            keep("junction", float(np.max(sign * (terminal - body))), name)
        if "nfet" in model and nets[3] != core.net(GROUND_PORT):
            wells.add(nets[3])
    supply = column(data, core.net(SUPPLY_PORT))
    well = max((float(np.max(supply - column(data, net))) for net in wells), default=0.0)
    return peaks, well


def main(argv=None):
    parser = argparse.ArgumentParser(description="Windows per crossing, idle supply current and device stress of a pump run.")
    parser.add_argument("--vectors", action="store_true", help="print the voltages that the deck must write, then stop")
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR, else the working folder)")
    parser.add_argument("--data", default=DATA, help=f"raw file that the deck wrote (default {DATA})")
    parser.add_argument("--supply", default="vsup", help="the bench's supply source, whose current is saved")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    parser.add_argument("--no-loop", action="store_true", help="leave out the figures of the regulation loop")
    args = parser.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        netlist = Netlist.read(folder / DECK)
        if args.vectors:
            names = required(netlist)
            print(" ".join(f"v({name})" for name in names) + f" i({args.supply})")
            return 0
        data = read_raw(folder / args.data)
        core = Place(netlist, CORE)
        time = data["time"]
        level = float(np.median(column(data, core.net(SUPPLY_PORT)))) / 2
        peaks, well = stress(core, data)
        figures = {f"{kind}_v": value for kind, (value, _) in peaks.items()} | {"stress_pwdnw_v": well}
        notes = [f"largest {kind} at {where}" for kind, (_, where) in peaks.items()]
        if not args.no_loop:
            phases = [column(data, core.net(pin)) for pin in WINDOW_PINS]
            request = column(data, Place(netlist, COMPARATOR).net("req"))
            mean, most = windows_per_crossing(time, request, phases, level)
            figures |= {"windows_per_crossing": mean, "windows_per_crossing_max": most}
            if args.supply.lower() not in data:
                raise Failure(f"the data has no current of {args.supply}")
            idle, span = idle_current(time, -data[args.supply.lower()], phases, level)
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
