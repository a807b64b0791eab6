#!/usr/bin/env python3
import math
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "negpump.sv", ROOT / "model" / "bench.sv")
TOP = "negpump_bench"
INSTANCE = f"{TOP}.dut"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")

# clock of the clock generator bench, whose run segment holds req high so that both sides fire each period; its
# on-time is that of a window that followed the other side within the shorter half-period of 45% and 55% duty
CLOCK_PERIOD = 50e-9
SHORT_HALF = 0.45 * CLOCK_PERIOD

# the output level at which the core bench gives its charge per window
CORE_LEVEL = -1.0

# overdrive at vneg of the comparator bench's delay steps: 10 mV at fb from the centre, and one packet from 28 mV
# beyond the threshold that the comparator left last
CENTRE_OVERDRIVE = 0.01833
PACKET_START = 0.028
PACKET_OVERDRIVE = 0.012

# figures that each bench must print for the fit
NEEDED = {
    "core": ("q_phase_pc", "c_window_pf", "overhead_pct", "reverse_pct", "ron_ohm"),
    "comparator": ("vth_rise_v", "vth_fall_v", "delay_rise_ns", "delay_fall_ns", "delay_packet_rise_ns",
                   "delay_packet_fall_ns", "iqhigh", "iqlow", "ioff", "start_ns", "divider_kohm"),
    "clkgen": ("gta_on_ns", "sample_ns", "guard_ns", "run_ua", "idle_ua"),
    "outcap": ("c_out_pf",),
}


class Failure(Exception):
    pass


@dataclass
class Parameters:
    """Model parameters in SI units, named as the model's."""

    C_FLY: float
    BOTTOM_RATIO: float
    R_OUT: float
    T_TURN_ON: float
    T_IDLE: float
    Q_REVERSE: float
    Q_DRIVE: float
    C_OUT: float
    R_DIVIDER: float
    V_CENTRE: float
    HYSTERESIS: float
    TAU_RISE: float
    TAU_FALL: float
    DELAY_RISE: float
    DELAY_FALL: float
    T_WAKE: float
    I_Q_HIGH: float
    I_Q_LOW: float
    I_Q_OFF: float

    def on_time(self, half_period, waited):
        """On-time of a window in a half-period, opened at the edge or once the other side was idle."""
        return half_period - self.T_TURN_ON - (self.T_IDLE if waited else 0.0)

    def packet(self, output, vdd, on_time=None):
        """Charge that one window moves at an output level, as the model computes it, by default in the window of
        the clock generator bench."""
        if on_time is None:
            on_time = self.on_time(SHORT_HALF, waited=True)
        if on_time <= 0:
            return 0.0
        start = -vdd / (1 + self.BOTTOM_RATIO)
        settled = 1 - math.exp(-on_time / (self.R_OUT * self.C_FLY))
        return self.C_FLY * max(output - start, 0.0) * settled - self.Q_REVERSE

    def delay(self, rising, start, overdrive):
        """Comparator delay for a step to an overdrive beyond a threshold from a settled start on its other side."""
        tau, transport = (self.TAU_RISE, self.DELAY_RISE) if rising else (self.TAU_FALL, self.DELAY_FALL)
        return transport + tau * math.log((start + overdrive) / overdrive)

    def figures(self, vdd):
        """The fitted parameters in the units that the model bench prints."""
        centre = [self.delay(rising, self.HYSTERESIS / 2, CENTRE_OVERDRIVE) for rising in (True, False)]
        return {
            "q_phase_pc": self.packet(CORE_LEVEL, vdd) * 1e12,
            "c_fly_pf": self.C_FLY * 1e12,
            "r_out_ohm": self.R_OUT,
            "bottom_ratio_pct": self.BOTTOM_RATIO * 100,
            "reverse_pc": self.Q_REVERSE * 1e12,
            "drive_pc": self.Q_DRIVE * 1e12,
            "on_ns": self.on_time(SHORT_HALF, waited=True) * 1e9,
            "c_out_pf": self.C_OUT * 1e12,
            "divider_kohm": self.R_DIVIDER * 1e-3,
            "centre_v": self.V_CENTRE,
            "hyst_mv": self.HYSTERESIS * 1e3,
            "delay_ns": max(centre) * 1e9,
            "tau_rise_ns": self.TAU_RISE * 1e9,
            "tau_fall_ns": self.TAU_FALL * 1e9,
            "iq_ua": max(self.I_Q_HIGH, self.I_Q_LOW) * 1e6,
        }


def figures(text):
    """Every 'name = number' line of a bench's output; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def needed(found, bench):
    missing = [name for name in NEEDED[bench] if name not in found]
    if missing:
        raise Failure(f"the {bench} bench printed no {', '.join(missing)}")
    for name in NEEDED[bench]:
        if not math.isfinite(found[name]):
            raise Failure(f"the {bench} bench printed {name} = {found[name]}")
    return found


def comparator_pole(centre_delay, packet_delay, hysteresis):
    """Time constant and transport delay of one direction of the comparator, from its delay for 10 mV at fb from
    the centre and for one packet from the settled state.

    The first stage is taken as one pole on vneg, so a step from a settled start s beyond the threshold to an
    overdrive d past it takes t0 + tau ln((s + d) / d)."""
    centre = math.log((hysteresis / 2 + CENTRE_OVERDRIVE) / CENTRE_OVERDRIVE)
    packet = math.log((PACKET_START + PACKET_OVERDRIVE) / PACKET_OVERDRIVE)
    tau = (packet_delay - centre_delay) / (packet - centre)
    transport = centre_delay - tau * centre
    if not (tau > 0 and transport >= 0):
        raise Failure(f"the comparator delays of {centre_delay * 1e9:.3g} ns from the centre and "
                      f"{packet_delay * 1e9:.3g} ns for one packet give a time constant of {tau * 1e9:.3g} ns and a "
                      f"transport delay of {transport * 1e9:.3g} ns")
    return tau, transport


def fit(core, comparator, clkgen, outcap, vdd):
    """Model parameters from the figures of the core, comparator, clock generator and output capacitor benches."""
    core = needed(core, "core")
    comparator = needed(comparator, "comparator")
    clkgen = needed(clkgen, "clkgen")
    outcap = needed(outcap, "outcap")

    # window: charge at the core bench's output level and its slope against the output
    on_time = clkgen["gta_on_ns"] * 1e-9
    r_out = core["ron_ohm"]
    slope = core["c_window_pf"] * 1e-12
    reverse_share = core["reverse_pct"] / 100
    if not (slope > 0 and r_out > 0 and on_time > 0 and 0 <= reverse_share < 1):
        raise Failure(f"the core bench gave c_window_pf {core['c_window_pf']}, ron_ohm {r_out}, "
                      f"reverse_pct {core['reverse_pct']} and the clock generator gta_on_ns {clkgen['gta_on_ns']}")
    net = core["q_phase_pc"] * 1e-12
    forward = net / (1 - reverse_share)
    if not forward > 0:
        raise Failure(f"the core bench gave q_phase_pc {core['q_phase_pc']}, so no charge moves")

    # the flying capacitor settles through the output resistance for the on-time
    c_fly = slope
    for _ in range(20):
        c_fly = slope / (1 - math.exp(-on_time / (r_out * c_fly)))

    # the flying node starts where the charge-against-output line meets zero
    start = CORE_LEVEL - forward / slope
    if not start < 0:
        raise Failure(f"the core bench's charge and slope put the flying node at {start:.3f} V, above vss")
    bottom_ratio = vdd / -start - 1

    # supply charge of a window beyond its packet: drivers, boost capacitors, bottom plate, clock generator
    clock_charge = (clkgen["run_ua"] - clkgen["idle_ua"]) * 1e-6 * CLOCK_PERIOD / 2
    drive = net * core["overhead_pct"] / 100 + clock_charge

    rise = comparator["vth_rise_v"]
    fall = comparator["vth_fall_v"]
    if not rise > fall:
        raise Failure(f"the comparator's rising threshold {rise} V is not above its falling threshold {fall} V")
    tau_rise, delay_rise = comparator_pole(comparator["delay_rise_ns"] * 1e-9,
                                           comparator["delay_packet_rise_ns"] * 1e-9, rise - fall)
    tau_fall, delay_fall = comparator_pole(comparator["delay_fall_ns"] * 1e-9,
                                           comparator["delay_packet_fall_ns"] * 1e-9, rise - fall)

    # a window that follows the other side opens once that side is idle, T_IDLE after the edge
    turn_on = (clkgen["sample_ns"] + clkgen["guard_ns"]) * 1e-9
    idle = SHORT_HALF - on_time - turn_on
    if not idle >= 0:
        raise Failure(f"the clock generator's on-time of {clkgen['gta_on_ns']} ns and turn-on of "
                      f"{turn_on * 1e9:.3g} ns do not fit in a half-period of {SHORT_HALF * 1e9:.3g} ns")

    return Parameters(
        C_FLY=c_fly, BOTTOM_RATIO=bottom_ratio, R_OUT=r_out, T_TURN_ON=turn_on, T_IDLE=idle,
        Q_REVERSE=forward * reverse_share, Q_DRIVE=drive,
        C_OUT=outcap["c_out_pf"] * 1e-12, R_DIVIDER=comparator["divider_kohm"] * 1e3,
        V_CENTRE=(rise + fall) / 2, HYSTERESIS=rise - fall,
        TAU_RISE=tau_rise, TAU_FALL=tau_fall, DELAY_RISE=delay_rise, DELAY_FALL=delay_fall,
        T_WAKE=comparator["start_ns"] * 1e-9,
        I_Q_HIGH=-comparator["iqhigh"] + clkgen["idle_ua"] * 1e-6,
        I_Q_LOW=-comparator["iqlow"] + clkgen["idle_ua"] * 1e-6,
        I_Q_OFF=-comparator["ioff"])


def defparams(parameters):
    lines = ["module fit;"]
    lines += [f"  defparam {INSTANCE}.{name} = {value:.9e};" for name, value in asdict(parameters).items()]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


class Model:
    """The model compiled with one set of parameters in a folder of its own."""

    def __init__(self, parameters, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "fit.sv").write_text(defparams(parameters))
        self.program = self.folder / "model.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, "-s", "fit", "-o", str(self.program),
                   *map(str, SOURCES), str(self.folder / "fit.sv")]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise Failure(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")

    def run(self, name, vdd, load, stop, step_load=None, step_every=0.0, start=-1.0, enable_at=0.0,
            awake=True, wave_every=0.0):
        """Runs the bench and returns the per-cycle records, and the waveform when wave_every is set."""
        cycles = self.folder / f"{name}.cycles"
        wave = self.folder / f"{name}.wave"
        arguments = [f"+vdd={vdd}", f"+load={load}", f"+stop={stop}", f"+start={start}",
                     f"+enable_at={enable_at}", f"+cycles={cycles}"]
        if step_load is not None:
            arguments += [f"+step_load={step_load}", f"+step_every={step_every}"]
        if awake:
            arguments.append("+awake")
        if wave_every > 0:
            arguments += [f"+wave={wave}", f"+wave_every={wave_every}"]
        done = subprocess.run(["vvp", "-n", str(self.program), *arguments], capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "model finished" not in done.stdout:
            raise Failure(f"the model run {name} failed: {(done.stderr or done.stdout).strip()[-400:]}")
        records = read_table(cycles)
        return (records, read_table(wave)) if wave_every > 0 else records


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"the model wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise Failure(f"{path.name} is empty")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise Failure(f"{path.name} holds a line that is not numbers: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise Failure(f"{path.name} holds a line with a missing column")
    table = np.array(rows, dtype=float).reshape(-1, len(names))
    return {name: table[:, index] for index, name in enumerate(names)}


def loop_means(records, vdd, after=0.0, before=math.inf, least=10):
    """Mean output, supply current, efficiency, ripple and windows per crossing between the first and last rising
    edges of req in a span."""
    inside = np.flatnonzero((records["time_s"] >= after) & (records["time_s"] <= before))
    if len(inside) < least + 1:
        raise Failure(f"the model run holds {max(len(inside) - 1, 0)} whole regulation cycles between "
                      f"{after * 1e6:.3g} us and {before * 1e6:.3g} us, against at least {least}")
    first, last = inside[0], inside[-1]
    span = records["time_s"][last] - records["time_s"][first]
    drawn = (records["q_supply_c"][last] - records["q_supply_c"][first]) / span
    delivered = (records["power_out_ws"][last] - records["power_out_ws"][first]) / span
    return {
        "vout_mean": (records["area_vs"][last] - records["area_vs"][first]) / span,
        "ivdd": drawn,
        "efficiency_pct": 100 * delivered / (vdd * drawn),
        "ripple_mv": 1e3 * float(np.max(records["highest_v"][first + 1:last + 1])
                                 - np.min(records["lowest_v"][first + 1:last + 1])),
        "windows_per_crossing": float(records["windows"][last] - records["windows"][first]) / (last - first),
        "cycles": int(last - first),
    }
