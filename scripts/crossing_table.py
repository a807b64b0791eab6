#!/usr/bin/env python3
import argparse
import csv
import itertools
import re
import sys
import tomllib
from pathlib import Path

TARGET = "make crossings"
CORE = "pumpcore"

# rows of the pump summary, on-resistance and peak stress
PUMP_ROWS = ("ron", "stress")


class Failure(Exception):
    pass


# configuration

def read_config(path, seen=()):
    try:
        text = path.read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path} is not valid TOML: {error}") from None

    parts = {"spec": [], "bench": [], "corner": []}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        if Path(name) in seen:
            raise Failure(f"{name} includes itself")
        for key, entries in read_config(Path(name), (*seen, path)).items():
            parts[key] += entries
    for key in parts:
        parts[key] += config.get(key, [])
    return parts


class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench, _, self.short = self.figure.partition(".")
        self.label = entry.get("about", self.name)
        self.stretch = entry.get("stretch", False)
        self.corners = entry.get("corners")
        self.samples = entry.get("samples", 0)
        at = entry.get("at", {})
        values = [[str(value) for value in (options if isinstance(options, list) else [options])] for options in at.values()]
        self.cases = [frozenset(f"{key}={value}" for key, value in zip(at, chosen)) for chosen in itertools.product(*values)]


# signoff's outputs

def read_values(path):
    try:
        with path.open(newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    if not lines or set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise Failure(f"{path} holds no values under the header row,where,value,unit,netlist")

    values = []
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise Failure(f"{path} line {number} holds {line['value']!r}, which is not a number") from None
        corner, *case = line["where"].split()
        values.append((line["row"], corner, frozenset(case), value, line["unit"]))
    return values


def read_table(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")][:2] != ["Row", "Limit"]:
        raise Failure(f"{path} is not signoff's table (no Row and Limit header)")

    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise Failure(f"{path} has a line of {len(cells)} cells: {line}")
        label, limit, _, unit, _, _, _, status = cells
        rows.append((label, limit, unit, status))
    return rows


def bounds(limit):
    if limit == "no limit":
        return None, None
    least = re.search(r"at least (\S+?)(,|$)", limit)
    most = re.search(r"at most (\S+?)(,|$)", limit)
    if not least and not most:
        raise Failure(f"the limit {limit!r} is neither at least nor at most a number")
    try:
        return (float(least[1]) if least else None), (float(most[1]) if most else None)
    except ValueError:
        raise Failure(f"the limit {limit!r} holds something that is not a number") from None


def missed(value, least, most):
    # signoff fails a figure that meets a lone max only by being negative
    if most is not None and least is None and value < 0:
        return True
    return (least is not None and value < least) or (most is not None and value > most)


def run_figures(text):
    """figures of each run as signoff printed them, by bench, corner and case; a failed run prints no figures"""
    runs = {}
    for match in re.finditer(r"(?m)^(?!row )(\w+) (\w+)((?: [\w.]+=[^\s:]+)*): (.*)$", text):
        bench, corner, case, rest = match.groups()
        figures = {}
        for item in rest.split(", "):
            name, equals, value = item.partition("=")
            if equals and re.fullmatch(r"\w+", name):
                try:
                    figures[name] = float(value)
                except ValueError:
                    pass
        runs[bench, corner, frozenset(case.split())] = figures
    return runs


def read_log(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    outside = {}
    for match in re.finditer(r"(?m)^row (\S+), ([^:]+): (.*)$", text):
        name, status, rest = match.groups()
        count = re.search(r"; \d+ values from .*?, (\d+) outside", rest)
        if count:
            outside[name] = int(count[1])
        elif status.startswith(("met", "measured")):
            outside[name] = 0
        elif status.startswith("missed"):
            outside[name] = 1
    verdict = re.search(r"(?m)^Not a sign-off\. (.*); runs in ", text)
    if not verdict:
        raise Failure(f"{path} has no closing line from signoff sim, so the run did not finish")
    return outside, verdict[1], run_figures(text)


def core_source(printed, netlists):
    schematic = re.match(r"Schematic of (.*)", printed)
    named = re.split(r", | and ", schematic[1]) if schematic else []
    if CORE in named:
        return "schematic"
    extracted = netlists / f"{CORE}.spice"
    if extracted.exists() and "extracted" in extracted.read_text(errors="replace").split("\n", 1)[0]:
        return "extracted layout"
    if (netlists / f"{CORE}.schematic.spice").exists():
        return "schematic"
    raise Failure(f"neither signoff's closing line ({printed}) nor {netlists} tells how {CORE} was simulated")


# table

class Result:
    def __init__(self, row, limit, unit, status):
        self.row, self.limit, self.unit, self.status = row, limit, unit, status
        self.least, self.most = bounds(limit)
        self.cells = {}
        self.unjudged = False

    def missed(self, value):
        return missed(value, self.least, self.most)

    def marks(self):
        marks = ["stretch"] if self.row.stretch else []
        if self.row.corners:
            marks.append(f"stated at {', '.join(self.row.corners)}")
        if self.unjudged:
            marks.append("not measured by signoff")
        return f" ({', '.join(marks)})" if marks else ""

    def cases(self):
        """cases of the row in the order of its at, then any that the run added"""
        seen = {case for case, _ in self.cells}
        found = [case for case in self.row.cases if case in seen]
        found += sorted(seen - set(found), key=sorted)
        return found or [frozenset()]

    def cell(self, case, corner):
        value = self.cells.get((case, corner))
        if value is None:
            return "no value"
        return shown(value) + (" missed" if self.missed(value) else "")


def collect(config, run, log, crossings):
    rows = {}
    for entry in config["spec"]:
        row = Row(entry)
        if row.label in rows:
            raise Failure(f"two rows share the description {row.label!r}")
        rows[row.label] = row

    results = {}
    for label, limit, unit, status in read_table(run / "spec" / "table.md"):
        if label not in rows:
            raise Failure(f"the table holds a row {label!r} that the configuration does not describe")
        row = rows[label]
        results[row.name] = Result(row, limit, unit, status)

    for name, corner, case, value, unit in read_values(run / "spec" / "values.csv"):
        if name not in results:
            raise Failure(f"values.csv holds the row {name}, which the table leaves out")
        if corner not in crossings:
            raise Failure(f"values.csv holds {name} at {corner}, which is not a crossing of this run")
        results[name].cells[case, corner] = value

    # signoff leaves out every value of a row when one of its runs failed, so those rows take the figures that the
    # other runs printed, and are marked
    outside, printed, runs = read_log(log)
    for result in results.values():
        if not result.status.startswith("not measured"):
            continue
        result.unjudged = True
        for corner, case in itertools.product(crossings, result.row.cases):
            value = runs.get((result.row.bench, corner, case), {}).get(result.row.short)
            if value is not None:
                result.cells[case, corner] = value

    # the values read here must agree with signoff's own verdict on each row
    for name, result in results.items():
        count = sum(result.missed(value) for value in result.cells.values())
        if name in outside and outside[name] != count:
            raise Failure(f"signoff counts {outside[name]} of the values of {name} outside its limit, and the values read here {count}")
        if result.status.startswith("met") and count or result.status.startswith("missed") and not count:
            raise Failure(f"signoff's table says {name} is {result.status}, and the values read here have {count} outside its limit")
    return results, core_source(printed, run / "netlists")


def silent_runs(config, results, crossings, benches=None):
    """runs of a bench that gave no value to any of its rows, among the benches that were run"""
    benches = benches or [bench["name"] for bench in config["bench"]]
    silent = []
    for bench in benches:
        judged = [result for result in results.values() if result.row.bench == bench and not result.row.samples]
        if not judged:
            silent.append((bench, "every crossing", frozenset()))
            continue
        cases = list(dict.fromkeys(case for result in judged for case in result.row.cases))
        for corner, case in itertools.product(crossings, cases):
            if not any((case, corner) in result.cells for result in judged):
                silent.append((bench, corner, case))
    return silent


def shown(value):
    return f"{value:.4g}"


def case_text(case):
    return ", ".join(sorted(case))


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}".rstrip() for cell in line[1:]]
    return text + [""]


def document(config, config_path, results, source, crossings, commit, run, silent, benches=None):
    corners = {corner["name"]: corner for corner in config["corner"]}
    sampled = [row.name for row in map(Row, config["spec"]) if row.samples]
    left_out = [name for name in sampled if name not in results]
    cases = {name: result.cases() for name, result in results.items()}

    text = ["Crossing corners", "================", "",
            f"This page is generated by ``{TARGET}`` from commit {commit}, with the figures of the run in {run}.",
            f"The pump core was simulated from its {source}, and every other block from its schematic."]
    if left_out:
        text.append(f"The rows with mismatch samples ({', '.join(left_out)}) are left out, because the run passes ``--samples 0``.")
    every = [bench["name"] for bench in config["bench"]]
    skipped = [bench for bench in every if benches and bench not in benches]
    if skipped:
        text.append(f"The benches {', '.join(skipped)} are not run here, so their rows are left out.")
    text += ["",
             f"Every bench of {config_path} that is run here runs once at each crossing corner below, where slow or fast transistors "
             "meet the other end of the supply or temperature range, or the passives move against the transistors. "
             "Each figure is judged against the limit of its row. A row that the specification states at fewer corners, "
             "and every stretch row, is judged here too and marked, but binds nothing at these corners.", ""]

    text += ["Corners", "-------", ""]
    text += list_table(["corner", "process", "vdd (V)", "temperature (C)", "resistors and capacitors"],
                       [[name, corners[name]["process"], str(corners[name]["vdd"]), str(corners[name]["temp"]),
                         corners[name].get("res", "typical")] for name in crossings])

    text += ["Results", "-------", "",
             "A figure outside its limit is marked missed, and a run that gave no figure reads no value. When one run of "
             "a row fails, signoff reports the whole row as not measured and leaves out its values, so such a row shows "
             "the figures that its other runs printed, compared here with its limit, and is marked not measured by signoff.",
             ""]
    lines = []
    for name, result in results.items():
        for case in cases[name]:
            label = name + (f", {case_text(case)}" if case else "") + result.marks()
            lines.append([label, result.limit, result.unit, *(result.cell(case, corner) for corner in crossings)])
    text += list_table(["row", "limit", "unit", *crossings], lines)

    pump = [name for name in PUMP_ROWS if name in results]
    if pump:
        text += ["Pump output switch", "------------------", "",
                 "The on-resistance (ron) is that of the output transistor of the worse side, the median of ``|vds|/|id|`` "
                 "over the samples of each transfer window where its current exceeds half of that window's peak. The stress "
                 "is the largest gate or channel voltage of any core or clamp transistor in regulation.", ""]
        columns = [(name, case) for name in pump for case in cases[name]]
        header = ["corner", *(f"{name} ({results[name].unit}{', ' + case_text(case) if case else ''})" for name, case in columns)]
        rows = []
        for corner in crossings:
            rows.append([corner, *(results[name].cell(case, corner) for name, case in columns)])
        text += list_table(header, rows)

    failures = [(name, case, corner, value) for name, result in results.items() for (case, corner), value in result.cells.items()
                if result.missed(value)]
    text += ["Missed", "------", ""]
    if not failures and not silent:
        text += ["Every figure meets its limit at every crossing.", ""]
    for name, case, corner, value in failures:
        result = results[name]
        where = corner + (f", {case_text(case)}" if case else "")
        text.append(f"- {name}{result.marks()} at {where}: {shown(value)} {result.unit}, against {result.limit} {result.unit}")
    for bench, corner, case in silent:
        text.append(f"- bench {bench} at {corner}{', ' + case_text(case) if case else ''}: no value, the run failed")
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs from signoff's values and table.")
    parser.add_argument("--config", type=Path, default=Path("crossings/crossings.toml"))
    parser.add_argument("--run", type=Path, default=Path("build/crossings"), help="the --out folder of signoff sim")
    parser.add_argument("--log", type=Path, required=True, help="what signoff sim printed")
    parser.add_argument("--corners", required=True, help="the crossings, with commas between them")
    parser.add_argument("--commit", required=True, help="the commit that was simulated, as it should be printed")
    parser.add_argument("--benches", help="the benches that were run, with commas between them (default every bench)")
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    args = parser.parse_args(argv)
    crossings = [corner for corner in args.corners.split(",") if corner]

    try:
        config = read_config(args.config)
        known = {corner["name"] for corner in config["corner"]}
        unknown = [corner for corner in crossings if corner not in known]
        if unknown:
            raise Failure(f"{args.config} has no corner {', '.join(unknown)}")
        benches = [bench for bench in (args.benches or "").split(",") if bench]
        named = {bench["name"] for bench in config["bench"]}
        unknown = [bench for bench in benches if bench not in named]
        if unknown:
            raise Failure(f"{args.config} has no bench {', '.join(unknown)}")
        results, source = collect(config, args.run, args.log, crossings)
        silent = silent_runs(config, results, crossings, benches)
        args.out.write_text(document(config, args.config, results, source, crossings, args.commit, args.run, silent,
                                     benches))
    except Failure as error:
        print(f"error: crossing table: {error}", file=sys.stderr)
        return 1

    for bench, corner, case in silent:
        print(f"error: crossing table: bench {bench} gave no value at {corner}{' ' + case_text(case) if case else ''}", file=sys.stderr)
    print(f"wrote {args.out}")
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main())
