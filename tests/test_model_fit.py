import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from model_fit import (CENTRE_OVERDRIVE, PACKET_OVERDRIVE, PACKET_START, SOURCES, Failure, Model,  # noqa: E402
                       Parameters, comparator_pole, figures, fit, loop_means, read_table)

VDD = 1.8

# a pump with known physics, written out as its benches would print it
KNOWN = {"c_fly": 20e-12, "ratio": 0.02, "r_out": 40.0, "on": 16e-9, "reverse": 0.01, "overhead": 0.10,
         "tau_rise": 5e-9, "transport_rise": 11e-9, "tau_fall": 9e-9, "transport_fall": 7e-9}
HYSTERESIS = 0.02


def step_delay(tau, transport, start, overdrive):
    return transport + tau * math.log((start + overdrive) / overdrive)


def bench_output(known=KNOWN, vdd=VDD):
    settled = 1 - math.exp(-known["on"] / (known["r_out"] * known["c_fly"]))
    slope = known["c_fly"] * settled
    start = -vdd / (1 + known["ratio"])
    net = slope * (-1.0 - start) * (1 - known["reverse"])
    core = {"q_phase_pc": net * 1e12, "c_window_pf": slope * 1e12, "overhead_pct": known["overhead"] * 100,
            "reverse_pct": known["reverse"] * 100, "ron_ohm": known["r_out"]}
    comparator = {"vth_rise_v": -0.99, "vth_fall_v": -1.01, "iqhigh": -5e-6, "iqlow": -4e-6, "ioff": -1e-10,
                  "start_ns": 400.0, "divider_kohm": 440.0}
    for direction in ("rise", "fall"):
        tau, transport = known[f"tau_{direction}"], known[f"transport_{direction}"]
        comparator[f"delay_{direction}_ns"] = step_delay(tau, transport, HYSTERESIS / 2, CENTRE_OVERDRIVE) * 1e9
        comparator[f"delay_packet_{direction}_ns"] = step_delay(tau, transport, PACKET_START, PACKET_OVERDRIVE) * 1e9
    clkgen = {"gta_on_ns": known["on"] * 1e9, "sample_ns": 1.9, "guard_ns": 1.4, "run_ua": 6.32, "idle_ua": 0.32}
    outcap = {"c_out_pf": 400.0}
    return core, comparator, clkgen, outcap


def test_figures_reads_measure_and_print_lines():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "q_out               =   -3.21788e-11 from=  3.00000e-07 to=  4.50000e-07\n"
            "leakin_pct = 3.9674910694e-07\n"
            "Error: measure q_bad failed\n"
            "reverse_pct = 0.00227649\n")
    found = figures(text)
    assert found == {"q_out": pytest.approx(-3.21788e-11), "leakin_pct": pytest.approx(3.967491e-07),
                     "reverse_pct": pytest.approx(0.00227649)}


def test_fit_recovers_known_parameters():
    parameters = fit(*bench_output(), VDD)
    assert parameters.C_FLY == pytest.approx(KNOWN["c_fly"], rel=1e-6)
    assert parameters.BOTTOM_RATIO == pytest.approx(KNOWN["ratio"], rel=1e-6)
    assert parameters.R_OUT == KNOWN["r_out"]
    assert parameters.T_TURN_ON == pytest.approx(3.3e-9)
    assert parameters.T_IDLE == pytest.approx(22.5e-9 - 16e-9 - 3.3e-9)
    assert parameters.on_time(22.5e-9, waited=True) == pytest.approx(KNOWN["on"])
    assert parameters.V_CENTRE == pytest.approx(-1.0)
    assert parameters.HYSTERESIS == pytest.approx(0.02)
    assert parameters.TAU_RISE == pytest.approx(5e-9, rel=1e-6)
    assert parameters.TAU_FALL == pytest.approx(9e-9, rel=1e-6)
    assert parameters.DELAY_RISE == pytest.approx(11e-9, rel=1e-6)
    assert parameters.DELAY_FALL == pytest.approx(7e-9, rel=1e-6)
    assert parameters.I_Q_HIGH == pytest.approx(5.32e-6)
    assert parameters.I_Q_LOW == pytest.approx(4.32e-6)
    assert parameters.C_OUT == pytest.approx(400e-12)
    assert parameters.R_DIVIDER == pytest.approx(440e3)

    # the model's own packet at -1.0 V gives back the core bench's charge
    core = bench_output()[0]
    assert parameters.packet(-1.0, VDD) * 1e12 == pytest.approx(core["q_phase_pc"], rel=1e-6)
    assert parameters.Q_REVERSE == pytest.approx(core["q_phase_pc"] * 1e-12 / 0.99 * 0.01, rel=1e-6)
    assert parameters.Q_DRIVE == pytest.approx(core["q_phase_pc"] * 1e-12 * 0.10 + 6e-6 * 25e-9, rel=1e-6)


def test_fit_follows_a_larger_bottom_plate():
    heavy = fit(*bench_output(KNOWN | {"ratio": 0.08}), VDD)
    light = fit(*bench_output(KNOWN | {"ratio": 0.01}), VDD)
    assert heavy.BOTTOM_RATIO == pytest.approx(0.08, rel=1e-6)
    assert light.BOTTOM_RATIO == pytest.approx(0.01, rel=1e-6)
    assert heavy.packet(-1.0, VDD) < light.packet(-1.0, VDD)


def test_fit_names_a_missing_figure():
    core, comparator, clkgen, outcap = bench_output()
    del core["c_window_pf"]
    with pytest.raises(Failure, match="core bench printed no c_window_pf"):
        fit(core, comparator, clkgen, outcap, VDD)


def test_fall_delay_fit_recovers_a_known_pole():
    centre = step_delay(12e-9, 4e-9, HYSTERESIS / 2, CENTRE_OVERDRIVE)
    packet = step_delay(12e-9, 4e-9, PACKET_START, PACKET_OVERDRIVE)
    assert comparator_pole(centre, packet, HYSTERESIS) == pytest.approx((12e-9, 4e-9), rel=1e-9)

    # the packet step starts further from the threshold, so it is the slower one; swapped, the fit fails
    assert packet > centre
    with pytest.raises(Failure, match="time constant"):
        comparator_pole(packet, centre, HYSTERESIS)


def test_fit_keeps_rise_and_fall_apart():
    core, comparator, clkgen, outcap = bench_output(KNOWN | {"tau_rise": 9e-9, "tau_fall": 5e-9,
                                                             "transport_rise": 7e-9, "transport_fall": 11e-9})
    parameters = fit(core, comparator, clkgen, outcap, VDD)
    assert (parameters.TAU_RISE, parameters.TAU_FALL) == pytest.approx((9e-9, 5e-9), rel=1e-6)
    assert (parameters.DELAY_RISE, parameters.DELAY_FALL) == pytest.approx((7e-9, 11e-9), rel=1e-6)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_printed_delay_is_the_slower_direction(slower):
    known = KNOWN | {f"tau_{slower}": 20e-9}
    core, comparator, clkgen, outcap = bench_output(known)
    printed = fit(core, comparator, clkgen, outcap, VDD).figures(VDD)
    assert printed["delay_ns"] == pytest.approx(comparator[f"delay_{slower}_ns"], rel=1e-6)
    assert printed["delay_ns"] == pytest.approx(max(comparator["delay_rise_ns"], comparator["delay_fall_ns"]),
                                                rel=1e-6)


def test_fit_needs_the_packet_fall_delay():
    core, comparator, clkgen, outcap = bench_output()
    del comparator["delay_packet_fall_ns"]
    with pytest.raises(Failure, match="comparator bench printed no delay_packet_fall_ns"):
        fit(core, comparator, clkgen, outcap, VDD)


def test_fit_refuses_a_garbled_packet_fall_delay():
    core, comparator, clkgen, outcap = bench_output()
    text = "\n".join(f"{name} = {value}" for name, value in comparator.items() if name != "delay_packet_fall_ns")
    garbled = figures(text + "\ndelay_packet_fall_ns = 1.75.3e+01\n")
    with pytest.raises(Failure, match="printed no delay_packet_fall_ns"):
        fit(core, garbled, clkgen, outcap, VDD)
    comparator["delay_packet_fall_ns"] = float("inf")
    with pytest.raises(Failure, match="delay_packet_fall_ns = inf"):
        fit(core, comparator, clkgen, outcap, VDD)


def test_fit_refuses_swapped_thresholds():
    core, comparator, clkgen, outcap = bench_output()
    comparator["vth_rise_v"], comparator["vth_fall_v"] = comparator["vth_fall_v"], comparator["vth_rise_v"]
    with pytest.raises(Failure, match="rising threshold"):
        fit(core, comparator, clkgen, outcap, VDD)


def test_fit_refuses_a_core_that_moves_no_charge():
    core, comparator, clkgen, outcap = bench_output()
    core["q_phase_pc"] = -2.0
    with pytest.raises(Failure, match="no charge moves"):
        fit(core, comparator, clkgen, outcap, VDD)


def test_fit_refuses_a_value_that_is_not_a_number():
    core, comparator, clkgen, outcap = bench_output()
    outcap["c_out_pf"] = float("nan")
    with pytest.raises(Failure, match="c_out_pf"):
        fit(core, comparator, clkgen, outcap, VDD)


def records(times, levels, supply_per_second, load):
    """Cycle records of an output that holds each level between consecutive edges."""
    times = np.asarray(times, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(np.diff(times) * np.asarray(levels))))
    return {"time_s": times, "area_vs": area, "power_out_ws": -area * load,
            "q_supply_c": times * supply_per_second, "lowest_v": np.concatenate(([-1.0], np.asarray(levels) - 0.02)),
            "highest_v": np.concatenate(([-1.0], np.asarray(levels) + 0.02)), "windows": np.arange(len(times))}


def test_loop_means_between_edges():
    times = np.arange(12) * 1e-6
    levels = [-0.98, -1.02] * 5 + [-1.0]
    means = loop_means(records(times, levels, 400e-6, 200e-6), VDD, least=10)
    assert means["vout_mean"] == pytest.approx(np.mean(levels))
    assert means["ivdd"] == pytest.approx(400e-6)
    assert means["efficiency_pct"] == pytest.approx(100 * 1.0 * 200e-6 / (VDD * 400e-6), rel=1e-3)
    assert means["ripple_mv"] == pytest.approx(80.0)
    assert means["cycles"] == 11


def test_loop_means_needs_enough_cycles():
    times = np.arange(5) * 1e-6
    with pytest.raises(Failure, match="4 whole regulation cycles"):
        loop_means(records(times, [-1.0] * 4, 400e-6, 200e-6), VDD, least=10)


def test_read_table_refuses_garbled_lines(tmp_path):
    path = tmp_path / "run.cycles"
    path.write_text("time_s area_vs\n1e-6 2e-6\n2e-6 zz\n")
    with pytest.raises(Failure, match="not numbers"):
        read_table(path)
    with pytest.raises(Failure, match="wrote no"):
        read_table(tmp_path / "missing.cycles")


def test_model_moves_one_packet(tmp_path):
    parameters = fit(*bench_output(), VDD)
    parameters.R_DIVIDER = 1e15
    model = Model(parameters, tmp_path)

    # above the rising threshold, so req rises in the low half before the first edge at 35 ns, which gives no
    # window because the half-period is not known yet; side b fires at 60 ns and req falls before 85 ns
    start = -0.985
    records, wave = model.run("packet", VDD, 0.0, 100e-9, start=start, wave_every=1e-9)
    assert wave["windows"][-1] == 1
    on_time = parameters.on_time(25e-9, waited=False)
    expected = start - parameters.packet(start, VDD, on_time) / parameters.C_OUT
    assert wave["vneg_v"][-1] == pytest.approx(expected, abs=2e-5)
    assert wave["vneg_v"][-1] < start


def test_shortened_window_moves_the_packet_of_its_on_time(tmp_path):
    # a slow flying capacitor and a large output capacitor, so that req stays high and the on-time shows
    parameters = fit(*bench_output(KNOWN | {"r_out": 400.0}), VDD)
    parameters.R_DIVIDER = 1e15
    parameters.C_OUT = 10e-9
    model = Model(parameters, tmp_path)
    records, wave = model.run("short", VDD, 0.0, 100e-9, start=-0.9, wave_every=1e-9)
    assert wave["windows"][-1] == 2

    # the first window opens at the edge at 60 ns, the second waits for side b to be idle after the edge at 85 ns
    first = np.flatnonzero(wave["windows"] == 1)[0]
    second = np.flatnonzero(wave["windows"] == 2)[0]
    before, between, after = wave["vneg_v"][first - 1], wave["vneg_v"][second - 1], wave["vneg_v"][-1]
    full = parameters.on_time(25e-9, waited=False)
    short = parameters.on_time(25e-9, waited=True)
    assert short == pytest.approx(full - parameters.T_IDLE)
    assert (before - between) * parameters.C_OUT == pytest.approx(parameters.packet(before, VDD, full), rel=1e-4)
    assert (between - after) * parameters.C_OUT == pytest.approx(parameters.packet(between, VDD, short), rel=1e-4)

    # 2.7 time constants against 2.3, so the shortened window moves clearly less
    assert parameters.packet(between, VDD, short) < 0.97 * parameters.packet(between, VDD, full)


SCHEDULE = """`timescale 1ns / 1ps
module schedule;
  real vdd = 1.8, vss = 0.0, vref = 1.2, iload = 0.0, vneg;
  logic clk = 1'b0;
  logic en = 1'b1;
  negpump dut (.vdd(vdd), .vss(vss), .vref(vref), .iload(iload), .clk(clk), .en(en), .vneg(vneg));
  initial begin
    #10;
    forever #25 clk = ~clk;
  end
  initial begin
    force dut.req = 1'b0;
    dut.v = -1.0;
{steps}
    #1 $display("windows = %0d", dut.windows);
    $finish;
  end
endmodule
"""


def windows_for(tmp_path, schedule, stop):
    """Windows fired for req forced to a schedule of (time in ns, level) against a clock that rises at 35 ns and
    every 50 ns after."""
    steps, now = [], 0
    for time, level in schedule:
        steps.append(f"    #{time - now} force dut.req = 1'b{level};")
        now = time
    steps.append(f"    #{stop - now};")
    source = tmp_path / "schedule.sv"
    source.write_text(SCHEDULE.replace("{steps}", "\n".join(steps)))
    program = tmp_path / "schedule.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "schedule", "-o", str(program), str(SOURCES[0]), str(source)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    return int(figures(done.stdout)["windows"])


@pytest.mark.parametrize("schedule, count", [
    # rises in side a's half: side b's latch takes it, b fires at 60 ns and a follows at 85 ns; req falls in a's
    # half, so b's latch drops it before 110 ns
    ([(45, 1), (105, 0)], 2),
    # a pulse inside one half-period reaches only the latch that is transparent then, and is gone by its edge
    ([(45, 1), (55, 0)], 0),
    ([(65, 1), (80, 0)], 0),
    # rises in side b's half: a fires at 85 ns and b's latch has lost it by 110 ns
    ([(65, 1), (95, 0)], 1),
    # held from side a's half across the edges at 60, 85, 110 and 135 ns, and dropped by b's latch before 160 ns
    ([(40, 1), (150, 0)], 4),
])
def test_request_schedule_gives_its_window_count(tmp_path, schedule, count):
    assert windows_for(tmp_path, schedule, 200) == count
