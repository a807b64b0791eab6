#!/usr/bin/env python3
import argparse
import csv
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import fields
from pathlib import Path

import numpy as np

from model_fit import Failure, Model, Parameters, figures, loop_means

ROOT = Path(__file__).resolve().parent.parent

# top of the divider, as the model bench drives it
VREF = 1.2

# load steps: the first interval at the light load is the settling stretch
LIGHT = 20e-6
HEAVY = 200e-6
STEP_EVERY = 0.5e-3
STEP_STOP = 4e-3
BAND = 10e-3
WAVE_EVERY = 5e-9
SHOWN = (-1e-6, 3e-6)

# efficiency sweep: 20 log-spaced loads and the two loads of the pump bench
SWEEP = sorted({float(f"{load:.3g}") for load in np.geomspace(1e-6, 250e-6, 20)} | {20e-6, 200e-6})
PUMP_LOADS = {20e-6: "20u", 200e-6: "200u"}
CYCLES = 100
SPAN = 40e-6
SETTLE = 2e-6
LEAST = 10

LOAD_STEP_COLUMNS = ("corner", "vdd_v", "time_ms", "direction", "load_before_ua", "load_after_ua", "settled_mean_v",
                     "settled_ripple_mv", "peak_deviation_mv", "recovery_us")
EFFICIENCY_COLUMNS = ("corner", "vdd_v", "load_ua", "vout_mean_v", "ivdd_ua", "efficiency_pct", "ripple_mv", "cycles",
                      "efficiency_transistor_pct")


# inputs

def read_parameters(path):
    """Corner name, supply and model parameters from a parameters.json of the model bench."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise Failure(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise Failure(f"{path} holds no parameters")

    names = [field.name for field in fields(Parameters)]
    values = data["parameters"]
    missing = [name for name in names if name not in values]
    if missing:
        raise Failure(f"{path} gives no {', '.join(missing)}")
    unknown = [name for name in values if name not in names]
    if unknown:
        raise Failure(f"{path} gives {', '.join(unknown)}, which the model does not have")
    vdd = data.get("vdd")
    for name, value in [("vdd", vdd), *values.items()]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Failure(f"{path} gives {name} = {value!r}")
    if not vdd > 0:
        raise Failure(f"{path} gives a supply of {vdd} V")
    return path.parent.name, float(vdd), Parameters(**{name: float(values[name]) for name in names})


def pump_efficiency(folder, corner, load):
    """Efficiency of the pump bench of a sign-off run at a corner and load, or None with the reason."""
    log = Path(folder) / "spec" / "pump" / f"{corner}_iload_{load}" / "post.log"
    if not log.is_file():
        return None, f"{log} is missing"
    value = figures(log.read_text()).get("efficiency_pct")
    if value is None or not math.isfinite(value):
        return None, f"{log} gives no efficiency_pct"
    return value, None


def core_netlist(folder):
    """How the sign-off run simulated the pump core, for the labels."""
    netlists = Path(folder) / "netlists"
    drawn = netlists / "pumpcore.spice"
    if drawn.is_file() and "extracted" in drawn.read_text().partition("\n")[0]:
        return "core extracted from its layout, other blocks from their schematics"
    if (netlists / "pumpcore.schematic.spice").is_file():
        return "every block from its schematic"
    return "netlist of the core not recorded"


def commit_text():
    """Short commit, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise Failure(f"git could not read the commit: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + (" + uncommitted changes" if status.stdout.strip() else "")


# load steps

def schedule(first, second, every, stop):
    """Time, load before and load after of every step that the bench makes before it stops."""
    steps = []
    load = first
    for index in range(1, math.ceil(stop / every - 1e-9)):
        other = second if load == first else first
        steps.append((index * every, load, other))
        load = other
    return steps


def cycle_means(records):
    """Mean output of every regulation cycle, with the request edge that ends it."""
    time = records["time_s"]
    return time[1:], np.diff(records["area_vs"]) / np.diff(time)


def step_response(records, wave, step, end, settled, band=BAND):
    """Peak deviation of vneg from the settled mean between a step and the end of its interval, and the time from
    the step to the end of the last cycle whose mean lies outside the band (None when the last cycle still does)."""
    time = records["time_s"]
    inside = np.flatnonzero((time > step) & (time <= end))
    if len(inside) < 2:
        raise Failure(f"the model run holds no whole regulation cycle after the step at {step * 1e3:.4g} ms")
    first, last = inside[0], inside[-1]

    # the first record after the step began before it, so vneg up to that edge and after the last edge comes
    # from the wave
    moments = wave["time_s"]
    near = ((moments >= step) & (moments <= time[first])) | ((moments > time[last]) & (moments <= end))
    lows = np.concatenate([records["lowest_v"][first + 1:last + 1], wave["vneg_v"][near]])
    highs = np.concatenate([records["highest_v"][first + 1:last + 1], wave["vneg_v"][near]])
    below = float(lows.min()) - settled
    above = float(highs.max()) - settled
    deviation = above if abs(above) >= abs(below) else below

    ends, means = cycle_means(records)
    ends, means = ends[inside[inside >= 1] - 1], means[inside[inside >= 1] - 1]
    outside = np.flatnonzero(np.abs(means - settled) > band)
    if len(outside) == 0:
        recovery = 0.0
    elif outside[-1] == len(means) - 1:
        recovery = None
    else:
        recovery = float(ends[outside[-1]]) - step
    return deviation, recovery


def load_after(wave, step, expected):
    """Fails when the load in the wave does not follow the schedule."""
    later = np.flatnonzero(wave["time_s"] > step + WAVE_EVERY / 2)
    if len(later) == 0:
        raise Failure(f"the wave ends before the step at {step * 1e3:.4g} ms")
    seen = wave["iload_a"][later[0]]
    if not math.isclose(seen, expected, rel_tol=1e-3):
        raise Failure(f"the load after the step at {step * 1e3:.4g} ms is {seen * 1e6:.4g} uA, "
                      f"against {expected * 1e6:.4g} uA")


def measure_steps(model, vdd, light=LIGHT, heavy=HEAVY, every=STEP_EVERY, stop=STEP_STOP, least=LEAST):
    records, wave = model.run("steps", vdd, light, stop, step_load=heavy, step_every=every, wave_every=WAVE_EVERY)
    steps = []
    for time, before, after in schedule(light, heavy, every, stop):
        end = min(time + every, stop)
        load_after(wave, time, after)
        settled = loop_means(records, vdd, after=(time + end) / 2, before=end, least=least)
        deviation, recovery = step_response(records, wave, time, end, settled["vout_mean"])
        steps.append({"time": time, "direction": "up" if after > before else "down", "before": before,
                      "after": after, "settled": settled["vout_mean"], "ripple": settled["ripple_mv"] * 1e-3,
                      "deviation": deviation, "recovery": recovery})
    return steps, wave


def worst(steps):
    """The step of largest peak deviation and the step of longest recovery in each direction."""
    chosen = {}
    for direction in ("up", "down"):
        same = [step for step in steps if step["direction"] == direction]
        if same:
            chosen[direction] = {
                "deviation": max(same, key=lambda step: abs(step["deviation"])),
                "recovery": max(same, key=lambda step: math.inf if step["recovery"] is None else step["recovery"]),
            }
    return chosen


# efficiency sweep

def run_length(parameters, vdd, load, cycles=CYCLES, span=SPAN):
    """Settling stretch and stop time that hold about the given number of regulation cycles at a load. Every cycle
    moves at least one packet against the load and the divider, so fewer cycles than that can only come from a
    cycle of two or more windows."""
    drawn = load + (VREF - parameters.V_CENTRE) / parameters.R_DIVIDER
    packet = parameters.packet(parameters.V_CENTRE, vdd)
    if not (packet > 0 and drawn > 0):
        raise Failure(f"the parameters give a packet of {packet * 1e12:.4g} pC against {drawn * 1e6:.4g} uA")
    period = packet / drawn
    settle = max(SETTLE, 5 * period)
    return settle, settle + max(span, cycles * period)


def efficiency_point(model, parameters, vdd, load, cycles=CYCLES, span=SPAN):
    settle, stop = run_length(parameters, vdd, load, cycles, span)
    records = model.run(f"load_{load * 1e6:.4g}u", vdd, load, stop)
    return loop_means(records, vdd, after=settle, least=LEAST)


# outputs

def number(value, digits):
    return "" if value is None else f"{value:.{digits}g}"


def write_csv(path, stamp, notes, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {stamp}\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise Failure("matplotlib is not installed, see requirements-docs.txt") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def plot_steps(path, stamp, results):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex="col", sharey="row",
                                gridspec_kw={"height_ratios": [3, 1]})
    for column, direction in enumerate(("up", "down")):
        for corner, (steps, wave) in results.items():
            step = worst(steps)[direction]["deviation"]
            shown = (wave["time_s"] >= step["time"] + SHOWN[0]) & (wave["time_s"] <= step["time"] + SHOWN[1])
            moments = (wave["time_s"][shown] - step["time"]) * 1e6
            line, = axes[0, column].plot(moments, wave["vneg_v"][shown], linewidth=0.7,
                                         label=f"{corner}, step at {step['time'] * 1e3:.1f} ms")
            axes[0, column].axhline(step["settled"], color=line.get_color(), linestyle="--", linewidth=0.7)
            axes[1, column].plot(moments, wave["iload_a"][shown] * 1e6, color=line.get_color(), linewidth=0.9)
        load = "20 uA to 200 uA" if direction == "up" else "200 uA to 20 uA"
        axes[0, column].set_title(f"largest deviation, {load}", fontsize=9)
        handles, labels = axes[0, column].get_legend_handles_labels()
        axes[1, column].legend(handles, labels, fontsize=6.5, loc="center right")
        axes[1, column].set_xlabel("time from the step (us)", fontsize=8)
    axes[0, 0].set_ylabel("vneg (V)", fontsize=8)
    axes[1, 0].set_ylabel("load (uA)", fontsize=8)
    for axis in axes.flat:
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    figure.text(0.01, 0.01, f"{stamp}.\nReal-number model with the parameters fitted at each corner, dashed lines "
                            f"at the settled mean of the new load.", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path)


def plot_efficiency(path, stamp, source, results, pump):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    missing = []
    for corner, points in results.items():
        loads = [load * 1e6 for load, _ in points]
        line, = axis.plot(loads, [means["efficiency_pct"] for _, means in points], marker=".", linewidth=1,
                          label=f"{corner}, model")
        for load, value in pump[corner].items():
            if value is None:
                missing.append(f"{corner} at {load * 1e6:.0f} uA")
                axis.plot(load * 1e6, 0, marker="x", color=line.get_color(), markersize=8, clip_on=False)
            else:
                axis.plot(load * 1e6, value, marker="D", color=line.get_color(), markerfacecolor="none",
                          markersize=8, linestyle="none")
    axis.plot([], [], marker="D", color="black", markerfacecolor="none", linestyle="none",
              label="transistors, pump bench")
    if missing:
        axis.plot([], [], marker="x", color="black", linestyle="none", label="transistor figure missing")
        axis.text(0.02, 0.95, "transistor figure missing: " + ", ".join(missing), transform=axis.transAxes,
                  fontsize=7, verticalalignment="top")
    axis.set_xscale("log")
    axis.set_xticks([1, 2, 5, 10, 20, 50, 100, 200], ["1", "2", "5", "10", "20", "50", "100", "200"])
    axis.set_ylim(bottom=0)
    axis.set_xlabel("load (uA)", fontsize=8)
    axis.set_ylabel("efficiency (%)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3, which="both")
    axis.legend(fontsize=7, loc="lower right")
    figure.text(0.01, 0.01, f"{stamp}.\nLines from the real-number model with the parameters fitted at each "
                            f"corner.\nMarks from {source}.", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    figure.clear()


# commands

def models(paths, work):
    corners = {}
    for path in paths:
        corner, vdd, parameters = read_parameters(path)
        if corner in corners:
            raise Failure(f"{path} is a second parameter file of the corner {corner}")
        corners[corner] = (vdd, parameters)
    return {corner: (vdd, parameters, Model(parameters, Path(work) / corner))
            for corner, (vdd, parameters) in corners.items()}


def load_steps_command(args, stamp):
    corners = models(args.parameters, args.work / "load-steps")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner: pool.submit(measure_steps, model, vdd) for corner, (vdd, _, model) in corners.items()}
        results = {corner: job.result() for corner, job in jobs.items()}

    rows = []
    for corner, (steps, _) in results.items():
        vdd = corners[corner][0]
        for step in steps:
            recovery = "not recovered" if step["recovery"] is None else f"{step['recovery'] * 1e6:.4g}"
            rows.append([corner, vdd, f"{step['time'] * 1e3:.4g}", step["direction"], f"{step['before'] * 1e6:.4g}",
                         f"{step['after'] * 1e6:.4g}", f"{step['settled']:.5f}", f"{step['ripple'] * 1e3:.4g}",
                         f"{step['deviation'] * 1e3:.4g}", recovery])
            if step["recovery"] is None:
                print(f"warning: {corner}: the step at {step['time'] * 1e3:.4g} ms does not settle within "
                      f"{BAND * 1e3:.0f} mV before the next", file=sys.stderr)
    write_csv(args.csv, stamp, ["real-number model with the parameters fitted at each corner"],
              LOAD_STEP_COLUMNS, rows)
    plot_steps(args.png, stamp, results)

    for corner, (steps, _) in results.items():
        for direction, chosen in worst(steps).items():
            deviation, recovery = chosen["deviation"], chosen["recovery"]
            settled = "not settled" if recovery["recovery"] is None else f"{recovery['recovery'] * 1e6:.3g} us"
            print(f"{corner} {direction}: peak deviation {deviation['deviation'] * 1e3:+.1f} mV "
                  f"(step at {deviation['time'] * 1e3:.1f} ms), longest recovery {settled} "
                  f"(step at {recovery['time'] * 1e3:.1f} ms)")
    print(f"wrote {args.csv} and {args.png}")


def efficiency_command(args, stamp):
    if not args.signoff.is_dir():
        raise Failure(f"the sign-off run {args.signoff} is missing")
    corners = models(args.parameters, args.work / "efficiency-sweep")

    pump = {}
    for corner in corners:
        pump[corner] = {}
        for load, name in PUMP_LOADS.items():
            value, reason = pump_efficiency(args.signoff, corner, name)
            if reason:
                print(f"warning: {corner} at {name}A: {reason}, the transistor figure is left missing",
                      file=sys.stderr)
            pump[corner][load] = value

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner: [(load, pool.submit(efficiency_point, model, parameters, vdd, load)) for load in SWEEP]
                for corner, (vdd, parameters, model) in corners.items()}
        results = {corner: [(load, job.result()) for load, job in points] for corner, points in jobs.items()}

    rows = []
    for corner, points in results.items():
        for load, means in points:
            if load in pump[corner]:
                value = pump[corner][load]
                transistor = "missing" if value is None else f"{value:.4g}"
            else:
                transistor = ""
            rows.append([corner, corners[corner][0], f"{load * 1e6:.4g}", f"{means['vout_mean']:.5f}",
                         f"{means['ivdd'] * 1e6:.4g}", f"{means['efficiency_pct']:.4g}", f"{means['ripple_mv']:.4g}",
                         means["cycles"], transistor])
    source = f"the pump bench of the sign-off run in {args.signoff} ({core_netlist(args.signoff)})"
    write_csv(args.csv, stamp, [f"real-number model with the parameters fitted at each corner, "
                                f"efficiency_transistor_pct from {source}"], EFFICIENCY_COLUMNS, rows)
    plot_efficiency(args.png, stamp, source, results, pump)

    for corner, points in results.items():
        for load, means in points:
            if load in pump[corner]:
                value = pump[corner][load]
                transistor = "missing" if value is None else f"{value:.1f}%"
                print(f"{corner} at {load * 1e6:.0f} uA: model {means['efficiency_pct']:.1f}%, "
                      f"transistors {transistor}")
    print(f"wrote {args.csv} and {args.png}")


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("parameters", nargs="+", type=Path, help="parameters.json of each corner from the model bench")
    common.add_argument("--target", help="what made the outputs, for their stamp (default this command)")
    common.add_argument("--commit", help="commit for the stamp (default read from git before the runs)")
    common.add_argument("--work", type=Path, default=ROOT / "build" / "sweeps", help="folder of the model runs")
    common.add_argument("-j", "--jobs", type=int, default=3, help="model runs at a time")

    parser = argparse.ArgumentParser(description="Long runs of the real-number model at each fitted corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    steps = commands.add_parser("load-steps", parents=[common], help="load steps between 20 and 200 uA")
    steps.add_argument("--csv", type=Path, default=ROOT / "doc" / "load_steps.csv")
    steps.add_argument("--png", type=Path, default=ROOT / "doc" / "load_steps.png")
    sweep = commands.add_parser("efficiency-sweep", parents=[common], help="efficiency from 1 to 250 uA")
    sweep.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "negpump",
                       help="sign-off run that holds the pump bench at 20 and 200 uA")
    sweep.add_argument("--csv", type=Path, default=ROOT / "doc" / "efficiency.csv")
    sweep.add_argument("--png", type=Path, default=ROOT / "doc" / "efficiency.png")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise Failure(f"--jobs {args.jobs} runs nothing")
        commit = args.commit or commit_text()
        stamp = f"{args.target or f'scripts/model_sweeps.py {args.command}'} at commit {commit}"
        if args.command == "load-steps":
            load_steps_command(args, stamp)
        else:
            efficiency_command(args, stamp)
    except Failure as failure:
        print(f"model_sweeps: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
