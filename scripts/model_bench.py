#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model_fit import Failure, Model, figures, fit, loop_means
from pump_figures import amperes

ROOT = Path(__file__).resolve().parent.parent

# block benches of the fit and the transistor run that the model is held to, with their post scripts
BENCHES = {
    "core": ("benches/core.sp", ["scripts/reverse_charge.py"]),
    "comparator": ("benches/comparator.sp", []),
    "clkgen": ("benches/clkgen.sp", []),
    "outcap": ("benches/outcap.sp", []),
    "pump": ("benches/pump.sp", ["scripts/reverse_charge.py", "scripts/pump_figures.py"]),
}
LOAD = "200u"

# figures of the pump bench that the model is compared with
TRANSISTOR_FIGURES = ("vout_mean", "ripple_mv", "windows_per_crossing")

# the model starts in regulation, settles for 2 us and is read over 40 us
SETTLE = 2e-6
STOP = 42e-6

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LOAD_PARAMETER = re.compile(r"^\.param\s+iload\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


def deck(source, header, netlist, load=None):
    """A bench deck on the corner's header and netlist: a cell that the netlist holds is taken from it, a level above
    is included from the project."""
    cells = set(SUBCIRCUIT.findall(Path(netlist).read_text()))
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise Failure(f"{source} is empty")
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            text.append(line)
            continue
        target = (Path(source).parent / match[1]).resolve()
        if not target.is_file():
            raise Failure(f"{source} includes {match[1]}, which is missing")
        if not cells.intersection(SUBCIRCUIT.findall(target.read_text())):
            text.append(f'.include "{target}"')
    result = "\n".join(text).replace("$ROOT", str(ROOT)) + "\n"
    if load is not None:
        result, count = LOAD_PARAMETER.subn(f".param iload={load}", result)
        if count != 1:
            raise Failure(f"{source} sets iload {count} times, against exactly once")
    return result


def simulate(name, folder, header, netlist):
    source, posts = BENCHES[name]
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck(ROOT / source, header, netlist, LOAD if name == "pump" else None))
    environment = dict(os.environ, SIGNOFF_DIR=str(run))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (run / "run.log").write_text(output)
    if done.returncode != 0:
        raise Failure(f"ngspice failed on the {name} bench (exit {done.returncode}), see {run / 'run.log'}")
    for post in posts:
        done = subprocess.run([sys.executable, str(ROOT / post), "--dir", str(run)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        output += done.stdout
        (run / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise Failure(f"{post} failed on the {name} bench: {(done.stderr or done.stdout).strip()[-300:]}")
    return figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the real-number model from the block benches of one corner, "
                                                 "runs it at 200 uA and holds its mean output and ripple to the "
                                                 "transistors.")
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply of the corner (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or Path(os.environ.get("SIGNOFF_DIR") or "")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD") or "nan")
        if not (header and netlist and str(folder) and vdd == vdd):
            raise Failure("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
        folder = folder.resolve()

        # two ngspice runs at a time: the pump run on one, the four short block benches after each other on the other
        with ThreadPoolExecutor(max_workers=2) as pool:
            order = ["pump"] + [name for name in BENCHES if name != "pump"]
            jobs = {name: pool.submit(simulate, name, folder, header, netlist) for name in order}
            results = {name: job.result() for name, job in jobs.items()}

        parameters = fit(results["core"], results["comparator"], results["clkgen"], results["outcap"], vdd)
        model = Model(parameters, folder / "model")
        means = loop_means(model.run("regulated", vdd, amperes(LOAD), STOP), vdd, after=SETTLE)
        transistors = results["pump"]
        missing = [name for name in TRANSISTOR_FIGURES if name not in transistors]
        if missing:
            raise Failure(f"the pump bench printed no {', '.join(missing)}")

        printed = {
            "error_mv": abs(means["vout_mean"] - transistors["vout_mean"]) * 1e3,
            "vout_mean_v": means["vout_mean"],
            "vout_transistor_v": transistors["vout_mean"],
            "efficiency_pct": means["efficiency_pct"],
            "efficiency_transistor_pct": transistors.get("efficiency_pct", float("nan")),
            "ripple_error_mv": abs(means["ripple_mv"] - transistors["ripple_mv"]),
            "ripple_mv": means["ripple_mv"],
            "ripple_transistor_mv": transistors["ripple_mv"],
            "windows_per_crossing": means["windows_per_crossing"],
            "windows_per_crossing_transistor": transistors["windows_per_crossing"],
            "cycles": means["cycles"],
        } | parameters.figures(vdd)
        (folder / "parameters.json").write_text(json.dumps({"vdd": vdd, "parameters": vars(parameters),
                                                           "figures": printed}, indent=1) + "\n")
    except Failure as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
