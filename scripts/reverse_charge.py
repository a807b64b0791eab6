#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

CELL = "pumpcore"
SIDES = {"a": ("fly_a", "vneg_a"), "b": ("fly_b", "vneg_b")}
DECK = "run.sp"
DATA = "reverse.raw"

# a window is where a side's forward current exceeds this share of its largest, and it is on above half its own peak
WINDOW_SHARE = 0.1
ON_SHARE = 0.5

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
# the kit wraps each of these in a subcircuit around one BSIM4 device named m<model>
MEASURABLE = re.compile(r"sky130_fd_pr__nfet_01v8(_lvt)?")
KIT_PATH = re.compile(r"/libs\.(tech|ref)/")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class Failure(Exception):
    pass


# netlist

def logical_lines(path, parents=()):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None

    raw = text.split("\n")
    if not parents:
        raw = raw[1:]
    lines = []
    for line in raw:
        line = line.strip()
        if not line or line[0] == "*":
            continue
        line = re.sub(r"\s+(\$|;|//).*", "", line).lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    control = False
    for line in lines:
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first in (".include", ".inc"):
            name = line.split(None, 1)[1].strip("'\" ")
            if not KIT_PATH.search(name) and not name.startswith(os.environ.get("PDK_ROOT", "/opt/pdk")):
                yield from logical_lines(resolve(name, path, parents), (*parents, path))
        else:
            yield line


def resolve(name, including, parents):
    name = os.path.expandvars(name)
    for place in (including.parent / name, Path.cwd() / name):
        if place.exists():
            if place.resolve() in [parent.resolve() for parent in (*parents, including)]:
                raise Failure(f"{place} includes itself")
            return place
    raise Failure(f"{including} includes {name}, which is missing")


def positional(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    for count, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:count]
    return words


def parameters(line):
    return dict(word.split("=", 1) for word in re.sub(r"\s*=\s*", "=", line).split() if "=" in word)


class Netlist:
    def __init__(self, lines):
        self.subcircuits = {}
        self.top = []
        # instance parameters as written, by subcircuit (None at the top) and instance name
        self.parameters = {}
        stack = []
        for line in lines:
            words = positional(line)
            first = words[0]
            if first == ".subckt" and len(words) > 1:
                stack.append((words[1], words[2:], []))
            elif first == ".ends" and stack:
                name, ports, elements = stack.pop()
                self.subcircuits.setdefault(name, (ports, elements))
            elif first[0] in "xr" and len(words) > 2:
                (stack[-1][2] if stack else self.top).append(words)
                self.parameters.setdefault(stack[-1][0] if stack else None, {})[first] = parameters(line)

    @classmethod
    def read(cls, path):
        return cls(logical_lines(path))

    def instances(self, cell):
        found = []

        def walk(elements, path):
            if len(path) > 40:
                raise Failure(f"the hierarchy above {path[-1]} is deeper than 40 levels")
            for name, *_, model in (words for words in elements if words[0][0] == "x"):
                if model == cell:
                    found.append((*path, name))
                elif model in self.subcircuits:
                    walk(self.subcircuits[model][1], (*path, name))

        walk(self.top, ())
        if not found:
            raise Failure(f"the deck instantiates no {cell}")
        if len(found) > 1:
            raise Failure(f"the deck instantiates {cell} {len(found)} times ({', '.join('.'.join(path) for path in found)})")
        return found[0]

    def joining(self, cell, first, second):
        """transistors of cell whose channel joins the nets first and second, each as (path, model, sign), where
        sign is 1 when the drain is on second"""
        if cell not in self.subcircuits:
            raise Failure(f"the netlist has no subcircuit {cell}")
        _, elements = self.subcircuits[cell]

        # nets that signoff ties to a port or a label by a small resistor are one net
        alias = {}

        def root(net):
            while net in alias:
                net = alias[net]
            return net

        for name, one, other, *_ in elements:
            if name.startswith(("rtie", "rlabel")) and root(one) != root(other):
                alias[root(one)] = root(other)

        def outer(net):
            for wanted in (first, second):
                if net.startswith(wanted + "__"):
                    net = wanted
            net = root(net)
            return next((wanted for wanted in (first, second) if root(wanted) == net), net)

        found = []

        def walk(elements, path, local):
            for words in elements:
                name, *nodes, model = words
                if name[0] != "x":
                    continue
                nets = [local(node) for node in nodes]
                if model in self.subcircuits:
                    inner_ports = self.subcircuits[model][0]
                    if len(inner_ports) != len(nets):
                        raise Failure(f"{'.'.join((*path, name))} gives {len(nets)} nodes to {model}, which has {len(inner_ports)} ports")
                    mapping = dict(zip(inner_ports, nets))
                    prefix = ".".join((*path, name))
                    walk(self.subcircuits[model][1], (*path, name),
                         lambda node, mapping=mapping, prefix=prefix: mapping.get(node, node if node in ("0", "gnd") else f"{prefix}.{node}"))
                elif MOS.fullmatch(model) and len(nets) == 4:
                    drain, _, source, _ = nets
                    if {drain, source} == {first, second}:
                        found.append(((*path, name), model, 1 if drain == second else -1))

        walk(elements, (), outer)
        if not found:
            raise Failure(f"no transistor of {cell} joins {first} and {second}")
        return found

    def channels(self, cell, fly, vneg):
        found = self.joining(cell, fly, vneg)
        for path, model, _ in found:
            if not MEASURABLE.fullmatch(model):
                raise Failure(f"{'.'.join(path)} ({model}) joins {fly} and {vneg}, and only nfet_01v8 currents can be read")
        return found


def output_devices(netlist, cell=CELL):
    place = netlist.instances(cell)
    sides = {}
    for side, (fly, vneg) in SIDES.items():
        sides[side] = [("m." + ".".join((*place, *path)) + ".m" + model, sign)
                       for path, model, sign in netlist.channels(cell, fly, vneg)]
    return sides


def currents_between(netlist, cell, first, second):
    """drain-current vectors of every transistor joining first and second; the deck sums them, since fingers conduct together"""
    place = netlist.instances(cell)
    return [vectors("m." + ".".join((*place, *path)) + ".m" + model)[0] for path, model, _ in netlist.joining(cell, first, second)]


def vectors(device):
    return f"@{device}[id]", f"@{device}[vds]"


# ngspice raw file

def read_raw(path):
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise Failure(f"{path} is missing, so the deck wrote no currents") from None
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    if not blob.strip():
        raise Failure(f"{path} is empty")

    mark = re.search(rb"(?m)^(Binary|Values):\r?\n", blob)
    if not mark:
        raise Failure(f"{path} is not an ngspice raw file (no Binary: or Values: line)")
    try:
        header = blob[:mark.start()].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise Failure(f"{path} has a garbled header") from None

    fields, names = {}, []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1] if len(entry.split()) > 2 else "" for entry in header[number + 1:]]
            break
        fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise Failure(f"{path} has a garbled header (no variable or point count)") from None
    if "complex" in fields.get("flags", ""):
        raise Failure(f"{path} holds complex data, not a transient")
    if len(names) != count or not all(names):
        raise Failure(f"{path} lists {len(names)} variables against a count of {count}")

    body = blob[mark.end():]
    if mark.group(1) == b"Binary":
        if len(body) != count * points * 8:
            raise Failure(f"{path} holds {len(body)} bytes of data, not {count * points * 8} for {points} points")
        data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = body.split()
        if len(words) != (count + 1) * points:
            raise Failure(f"{path} holds {len(words)} numbers, not {(count + 1) * points} for {points} points")
        try:
            table = np.array([float(word) for word in words]).reshape(points, count + 1)
        except ValueError:
            raise Failure(f"{path} holds a value that is not a real number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise Failure(f"{path} has its points out of order")
        data = table[:, 1:]

    names = [re.sub(r"^[iv]\((.*)\)$", r"\1", name.lower()) for name in names]
    if names[0] != "time":
        raise Failure(f"{path} is not a transient (its scale is {names[0]})")
    if points < 2:
        raise Failure(f"{path} holds {points} points")
    return dict(zip(names, data.T))


# charge

def seconds(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?s?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def charges(time, current, start, stop):
    edges = np.interp([start, stop], time, current)
    inside = (time > start) & (time < stop)
    time = np.concatenate(([start], time[inside], [stop]))
    current = np.concatenate((edges[:1], current[inside], edges[1:]))

    step = np.diff(time)
    before, after = current[:-1], current[1:]
    forward = (np.maximum(before, 0) + np.maximum(after, 0)) / 2 * step
    reverse = (np.maximum(-before, 0) + np.maximum(-after, 0)) / 2 * step

    # a segment that crosses zero is split at the crossing, not averaged
    crossing = before * after < 0
    span = np.abs(before) + np.abs(after)
    with np.errstate(invalid="ignore", divide="ignore"):
        forward = np.where(crossing, np.maximum(before, after) ** 2 / (2 * span) * step, forward)
        reverse = np.where(crossing, np.minimum(before, after) ** 2 / (2 * span) * step, reverse)
    return forward.sum(), reverse.sum()


def span(data, start, stop):
    time = data["time"]
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise Failure("the time points are not finite or not in order")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    tolerance = 1e-6 * (time[-1] - time[0])
    if not time[0] - tolerance <= start < stop <= time[-1] + tolerance:
        raise Failure(f"the window {start:.9g} s to {stop:.9g} s does not lie within the run ({time[0]:.9g} s to {time[-1]:.9g} s)")
    return time, start, stop


def columns(device, data):
    found = []
    for name in vectors(device):
        values = data.get(name)
        if values is None:
            raise Failure(f"the data has no vector {name}")
        if not np.all(np.isfinite(values)):
            raise Failure(f"the vector {name} is not finite")
        found.append(values)
    return found


def forward_current(devices, data):
    total = np.zeros_like(data["time"])
    for device, sign in devices:
        drain, across = columns(device, data)
        # bsim4 reports id in the direction that the device conducts, so the sign of vds gives the direction
        total += sign * drain * np.where(across >= 0, 1.0, -1.0)
    return total


def channel_voltage(devices, data):
    """|vds| of a side, each finger weighted by its current, since wiring gives the fingers slightly different vds"""
    weighted = np.zeros_like(data["time"])
    weight = np.zeros_like(data["time"])
    for device, _ in devices:
        drain, across = columns(device, data)
        weighted += np.abs(drain) * np.abs(across)
        weight += np.abs(drain)
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(weight > 0, weighted / weight, 0.0)


def reverse_shares(sides, data, start=None, stop=None):
    time, start, stop = span(data, start, stop)
    charge = {side: charges(time, forward_current(devices, data), start, stop) for side, devices in sides.items()}
    fired = [forward for forward, _ in charge.values() if forward > 0]
    if not fired:
        raise Failure(f"no forward charge passed any side between {start:g} s and {stop:g} s")

    # a side that never fired is held to the mean forward charge of those that did, so that its leakage
    # reads small and a side that conducts only backward still reads large
    mean = sum(fired) / len(fired)
    shares = {side: 100 * reverse / (forward if forward > 0 else mean) for side, (forward, reverse) in charge.items()}
    return shares, [side for side, (forward, _) in charge.items() if not forward > 0]


# on-resistance

def windows(current, share=WINDOW_SHARE):
    """index ranges where the forward current stays above a share of its largest value"""
    above = current > share * current.max()
    edges = np.diff(np.concatenate(([0], above.astype(np.int8), [0])))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]))


def on_resistance(current, voltage):
    """median of |vds| over |id| in the on-state, the samples of each window above half that window's peak"""
    if not current.size or not current.max() > 0:
        return None
    ratios = []
    for first, last in windows(current):
        window = slice(first, last)
        chosen = current[window] > ON_SHARE * current[window].max()
        ratios.append(voltage[window][chosen] / current[window][chosen])
    ratios = np.concatenate(ratios)
    resistance = float(np.median(ratios))
    if not resistance > 0:
        raise Failure("the channel reads no voltage in its on-state")
    return resistance


def on_resistances(sides, data, start=None, stop=None):
    time, start, stop = span(data, start, stop)
    inside = (time >= start) & (time <= stop)
    resistances = {side: on_resistance(forward_current(devices, data)[inside], channel_voltage(devices, data)[inside])
                   for side, devices in sides.items()}
    if all(resistance is None for resistance in resistances.values()):
        raise Failure(f"no side had an on-state between {start:g} s and {stop:g} s")
    return resistances


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reverse charge through the pump core's output transistors, in percent of the forward charge, and their on-resistance.")
    parser.add_argument("--vectors", action="store_true", help="print the vectors that the deck must save and write, then stop")
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR, else the working folder)")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--data", default=DATA, help=f"raw file that the deck wrote (default {DATA})")
    parser.add_argument("--start", type=seconds, help="start of the window (default the first point)")
    parser.add_argument("--stop", type=seconds, help="end of the window (default the last point)")
    parser.add_argument("--between", nargs=2, metavar=("NET", "NET"),
                        help="print the drain-current vectors of the cell's transistors that join these two nets, then stop")
    args = parser.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        netlist = Netlist.read(folder / DECK)
        if args.between:
            print(" ".join(currents_between(netlist, args.cell.lower(), *(net.lower() for net in args.between))))
            return 0
        sides = output_devices(netlist, args.cell.lower())
        if args.vectors:
            print(" ".join(name for devices in sides.values() for device, _ in devices for name in vectors(device)))
            return 0
        data = read_raw(folder / args.data)
        shares, silent = reverse_shares(sides, data, args.start, args.stop)
        resistances = on_resistances(sides, data, args.start, args.stop)
    except Failure as error:
        print(f"error: reverse charge: {error}", file=sys.stderr)
        return 1

    for side in silent:
        print(f"note: side {side} passed no forward charge in the window, so its reverse charge is taken against the other sides' mean")
    for side, share in shares.items():
        print(f"reverse_pct_{side} = {share:.6g}")
    print(f"reverse_pct = {max(shares.values()):.6g}")

    # a side that never conducted has no on-state, and ron_ohm is then the worse of the others
    measured = {side: resistance for side, resistance in resistances.items() if resistance is not None}
    for side, resistance in measured.items():
        print(f"ron_ohm_{side} = {resistance:.6g}")
    print(f"ron_ohm = {max(measured.values()):.6g}")
    for side in resistances.keys() - measured.keys():
        print(f"note: side {side} had no on-state in the window, so ron_ohm is taken over the other sides")
    return 0


if __name__ == "__main__":
    sys.exit(main())
