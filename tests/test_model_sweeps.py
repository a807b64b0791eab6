import json
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_sweeps  # noqa: E402
from model_fit import Failure, Model, Parameters  # noqa: E402

US = 1e-6

# fitted at tt
PARAMETERS = Parameters(
    C_FLY=20.89e-12, BOTTOM_RATIO=0.01689, R_OUT=38.45, T_TURN_ON=3.32e-9, T_IDLE=3.24e-9, Q_REVERSE=0.0,
    Q_DRIVE=2.04e-12, C_OUT=401.2e-12, R_DIVIDER=439.8e3, V_CENTRE=-0.9959, HYSTERESIS=17.57e-3,
    TAU_RISE=4.83e-9, TAU_FALL=8.55e-9, DELAY_RISE=11.68e-9, DELAY_FALL=7.30e-9, T_WAKE=407.1e-9,
    I_Q_HIGH=5.45e-6, I_Q_LOW=4.43e-6, I_Q_OFF=0.05e-9)


def records(edges, means, lows, highs):
    """Cycle records whose cycle ending at each edge after the first has the given mean, lowest and highest."""
    edges = np.asarray(edges, dtype=float) * US
    area = np.concatenate([[0.0], np.cumsum(np.asarray(means) * np.diff(edges))])
    return {"time_s": edges, "area_vs": area, "lowest_v": np.array([-1.0, *lows]),
            "highest_v": np.array([-1.0, *highs])}


def wave(points):
    times, values = zip(*points)
    return {"time_s": np.array(times) * US, "vneg_v": np.array(values), "iload_a": np.zeros(len(times))}


# edges every microsecond, step at 3.5 us
EDGES = range(11)
SETTLED = -1.0


def test_step_response_below_and_recovery():
    means = [-1.05, -1.05, -1.05, -1.03, -1.015, -1.005, -0.995, -1.0, -1.0, -1.0]
    lows = [-1.07, -1.07, -1.07, -1.2, -1.035, -1.02, -1.02, -1.02, -1.02, -1.02]
    highs = [-1.03, -1.03, -1.03, -1.01, -0.99, -0.975, -0.98, -0.98, -0.98, -0.98]

    # the record ending at 4 us began before the step, so its -1.2 V must not count
    samples = wave([(3.0, -1.3), (3.5, -1.01), (3.8, -1.04), (4.0, -1.02)])
    deviation, recovery = model_sweeps.step_response(records(EDGES, means, lows, highs), samples, 3.5 * US,
                                                     10 * US, SETTLED)
    assert deviation == pytest.approx(-40e-3)
    assert recovery == pytest.approx(1.5 * US)


def test_step_response_above_includes_the_tail_after_the_last_edge():
    means = [-1.0, -1.0, -1.0, -0.98, -0.995, -1.0, -1.0, -1.0, -1.0, -1.0]
    lows = [-1.02] * 10
    highs = [-0.98, -0.98, -0.98, -0.97, -0.965, -0.98, -0.98, -0.98, -0.98, -0.98]
    samples = wave([(3.6, -0.99), (10.2, -0.95), (10.6, -0.90)])
    deviation, recovery = model_sweeps.step_response(records(EDGES, means, lows, highs), samples, 3.5 * US,
                                                     10.5 * US, SETTLED)
    assert deviation == pytest.approx(50e-3)
    assert recovery == pytest.approx(0.5 * US)


def test_step_response_inside_the_band_and_not_recovered():
    lows, highs = [-1.02] * 10, [-0.98] * 10
    samples = wave([(3.6, -1.0)])
    quiet = records(EDGES, [-1.005] * 10, lows, highs)
    assert model_sweeps.step_response(quiet, samples, 3.5 * US, 10 * US, SETTLED)[1] == 0.0
    late = records(EDGES, [-1.0] * 9 + [-0.985], lows, highs)
    assert model_sweeps.step_response(late, samples, 3.5 * US, 10 * US, SETTLED)[1] is None


def test_step_response_needs_a_cycle_after_the_step():
    lows, highs = [-1.02] * 10, [-0.98] * 10
    with pytest.raises(Failure, match="no whole regulation cycle"):
        model_sweeps.step_response(records(EDGES, [-1.0] * 10, lows, highs), wave([(9.9, -1.0)]), 9.5 * US,
                                   10 * US, SETTLED)


def test_cycle_means():
    ends, means = model_sweeps.cycle_means(records([0, 1, 3], [-1.0, -0.97], [-1.0] * 2, [-1.0] * 2))
    assert ends == pytest.approx([1 * US, 3 * US])
    assert means == pytest.approx([-1.0, -0.97])


def test_schedule_directions_in_both_orders():
    up_first = model_sweeps.schedule(20e-6, 200e-6, 0.5e-3, 4e-3)
    assert [time for time, _, _ in up_first] == pytest.approx([index * 0.5e-3 for index in range(1, 8)])
    assert [(before, after) for _, before, after in up_first[:2]] == [(20e-6, 200e-6), (200e-6, 20e-6)]
    down_first = model_sweeps.schedule(200e-6, 20e-6, 1e-3, 3e-3)
    assert [(before, after) for _, before, after in down_first] == [(200e-6, 20e-6), (20e-6, 200e-6)]


def step(time, direction, deviation, recovery):
    return {"time": time, "direction": direction, "deviation": deviation, "recovery": recovery}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    steps = [step(0.5, "up", -30e-3, 0.1), step(1.0, "down", 20e-3, 0.0), step(1.5, "up", 25e-3, 0.3),
             step(2.0, "down", -22e-3, None), step(2.5, "up", 28e-3, 0.2)][::order]
    chosen = model_sweeps.worst(steps)
    assert chosen["up"]["deviation"]["time"] == 0.5
    assert chosen["up"]["recovery"]["time"] == 1.5
    assert chosen["down"]["deviation"]["time"] == 2.0
    assert chosen["down"]["recovery"]["time"] == 2.0


def test_run_length_holds_the_cycles_at_light_load():
    packet = PARAMETERS.packet(PARAMETERS.V_CENTRE, 1.8)
    divider = (1.2 - PARAMETERS.V_CENTRE) / PARAMETERS.R_DIVIDER
    assert packet == pytest.approx(16.1e-12, rel=0.01)
    assert divider == pytest.approx(4.99e-6, rel=0.01)

    settle, stop = model_sweeps.run_length(PARAMETERS, 1.8, 1e-6, cycles=100)
    assert stop - settle == pytest.approx(100 * packet / (1e-6 + divider))
    assert settle == pytest.approx(5 * packet / (1e-6 + divider))
    settle, stop = model_sweeps.run_length(PARAMETERS, 1.8, 250e-6, cycles=100)
    assert (settle, stop) == pytest.approx((2 * US, 42 * US))


# inputs

def parameter_file(folder, corner="tt", **changes):
    path = folder / corner / "parameters.json"
    path.parent.mkdir(parents=True)
    data = {"vdd": 1.8, "parameters": asdict(PARAMETERS), "figures": {}}
    data["parameters"].update(changes)
    path.write_text(json.dumps(data))
    return path


def test_read_parameters(tmp_path):
    corner, vdd, parameters = model_sweeps.read_parameters(parameter_file(tmp_path))
    assert (corner, vdd, parameters) == ("tt", 1.8, PARAMETERS)


@pytest.mark.parametrize("text, message", [
    ("{", "not valid JSON"),
    ('{"vdd": 1.8}', "no parameters"),
    ('{"vdd": 1.8, "parameters": {"C_FLY": 2e-11}}', "gives no BOTTOM_RATIO"),
])
def test_read_parameters_garbled(tmp_path, text, message):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(Failure, match=message):
        model_sweeps.read_parameters(path)


def test_read_parameters_not_a_number(tmp_path):
    with pytest.raises(Failure, match="R_OUT = 'nan'"):
        model_sweeps.read_parameters(parameter_file(tmp_path, R_OUT="nan"))


def test_read_parameters_missing(tmp_path):
    with pytest.raises(Failure, match="cannot read"):
        model_sweeps.read_parameters(tmp_path / "ss_cold" / "parameters.json")


def pump_log(folder, run, text):
    path = folder / "spec" / "pump" / run / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_pump_efficiency(tmp_path):
    pump_log(tmp_path, "tt_iload_20u", "vout_mean = -1.0082\nefficiency_pct = 34.5457\ncycles = 10\n")
    pump_log(tmp_path, "tt_iload_200u", "vout_mean = -1.0051\nefficiency_pct = lost\n")
    assert model_sweeps.pump_efficiency(tmp_path, "tt", "20u") == (pytest.approx(34.5457), None)
    value, reason = model_sweeps.pump_efficiency(tmp_path, "tt", "200u")
    assert value is None and "no efficiency_pct" in reason
    value, reason = model_sweeps.pump_efficiency(tmp_path, "ff_hot", "20u")
    assert value is None and "missing" in reason


def test_missing_inputs_fail_the_command(tmp_path, capsys):
    work = ["--work", str(tmp_path / "work"), "--commit", "abc1234"]
    assert model_sweeps.main(["load-steps", str(tmp_path / "tt" / "parameters.json"), *work]) == 1
    assert "cannot read" in capsys.readouterr().err

    path = parameter_file(tmp_path)
    assert model_sweeps.main(["efficiency-sweep", str(path), "--signoff", str(tmp_path / "signoff"), *work]) == 1
    assert "sign-off run" in capsys.readouterr().err


def test_write_csv_stamp(tmp_path):
    path = tmp_path / "table.csv"
    model_sweeps.write_csv(path, "make load-steps at commit abc1234", ["model"], ("corner", "load_ua"), [["tt", 20]])
    assert path.read_text() == "# make load-steps at commit abc1234\n# model\ncorner,load_ua\ntt,20\n"


# short model run, Icarus

def test_model_steps(tmp_path):
    model = Model(PARAMETERS, tmp_path)
    steps, samples = model_sweeps.measure_steps(model, 1.8, light=100e-6, heavy=200e-6, every=4 * US,
                                                stop=12 * US, least=5)
    assert [step["direction"] for step in steps] == ["up", "down"]
    assert [step["time"] for step in steps] == pytest.approx([4 * US, 8 * US])
    for step in steps:
        assert -1.02 < step["settled"] < -0.98
        assert 5e-3 < abs(step["deviation"]) < 50e-3
        assert step["recovery"] is not None and step["recovery"] < 1 * US
    assert samples["iload_a"][-1] == pytest.approx(100e-6)
