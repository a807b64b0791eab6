import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from model_fit import Failure, Model, Parameters, figures, fit, loop_means, read_table  # noqa: E402

VDD = 1.8

# a pump with known physics, written out as its benches would print it
KNOWN = {"c_fly": 20e-12, "ratio": 0.02, "r_out": 40.0, "on": 16e-9, "reverse": 0.01, "overhead": 0.10}


def bench_output(known=KNOWN, vdd=VDD):
    settled = 1 - math.exp(-known["on"] / (known["r_out"] * known["c_fly"]))
    slope = known["c_fly"] * settled
    start = -vdd / (1 + known["ratio"])
    net = slope * (-1.0 - start) * (1 - known["reverse"])
    core = {"q_phase_pc": net * 1e12, "c_window_pf": slope * 1e12, "overhead_pct": known["overhead"] * 100,
            "reverse_pct": known["reverse"] * 100, "ron_ohm": known["r_out"]}
    comparator = {"vth_rise_v": -0.99, "vth_fall_v": -1.01, "delay_rise_ns": 12.0, "delay_fall_ns": 14.0,
                  "iqhigh": -5e-6, "iqlow": -4e-6, "ioff": -1e-10, "start_ns": 400.0, "divider_kohm": 440.0}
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
    assert parameters.T_ON == pytest.approx(KNOWN["on"])
    assert parameters.T_TURN_ON == pytest.approx(3.3e-9)
    assert parameters.V_CENTRE == pytest.approx(-1.0)
    assert parameters.HYSTERESIS == pytest.approx(0.02)
    assert parameters.DELAY_RISE == pytest.approx(12e-9)
    assert parameters.DELAY_FALL == pytest.approx(14e-9)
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

    # above the rising threshold, so one window fires on the clock edge at 35 ns and req falls before the next
    start = -0.985
    records, wave = model.run("packet", VDD, 0.0, 100e-9, start=start, wave_every=1e-9)
    assert wave["windows"][-1] == 1
    expected = start - parameters.packet(start, VDD) / parameters.C_OUT
    assert wave["vneg_v"][-1] == pytest.approx(expected, abs=2e-5)
    assert wave["vneg_v"][-1] < start
