import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import Failure  # noqa: E402

COMMIT = "abc1234"
CROSSING_COMMIT = "def5678"

LIMITS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "vout_mean"
figure = "pump.vout_mean"
min = -1.10
max = -0.90
unit = "V"
about = "mean output at 20 and 200 uA load"
at = {iload = ["20u", "200u"]}

[[spec]]
name = "vout_mean_mismatch"
figure = "pump.vout_mean"
min = -1.10
max = -0.90
unit = "V"
about = "mean output with mismatch, fixed seeds"
at = {iload = "200u"}
samples = 3

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 40
unit = "mV"
about = "model against transistors"

[[spec]]
name = "ripple_stretch"
figure = "pump.ripple_mv"
max = 80
unit = "mV"
at = {iload = "200u"}
corners = ["tt"]
reason = "stretch row"
stretch = true
"""

CONFIG = """\
include = "{limits}"

[[spec]]
name = "clk_dead"
figure = "clkgen.dead_ns"
min = 2
unit = "ns"
about = "shorter dead time"

[[spec]]
name = "model_output"
figure = "model.vout_mean_v"
min = -1.1
max = -0.9
unit = "V"
about = "mean output of the model"
"""

CROSSING_CONFIG = """\
include = "{config}"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
"""

HEADER = "row,where,value,unit,netlist\n"

VOUT = [
    "vout_mean,tt iload=20u,-1.008,V,schematic",
    "vout_mean,tt iload=200u,-1.005,V,schematic",
    "vout_mean,ss_cold iload=20u,-1.004,V,schematic",
    "vout_mean,ss_cold iload=200u,-1.003,V,schematic",
    "vout_mean,ff_hot iload=20u,-1.012,V,schematic",
    "vout_mean,ff_hot iload=200u,-1.006,V,schematic",
]


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "negpump.toml"
    path.write_text(CONFIG.format(limits=limits))
    crossing = tmp_path / "crossings.toml"
    crossing.write_text(CROSSING_CONFIG.format(config=path))
    parts = datasheet.read_config(path)
    crossing_parts = datasheet.read_config(crossing)
    corners = {corner["name"]: corner for corner in parts["corner"] + crossing_parts["corner"]}
    return parts["spec"], corners, [corner["name"] for corner in parts["corner"]]


def values(tmp_path, name, lines, run):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return datasheet.read_values(path, run)


def runs():
    return (datasheet.Run("sign-off", COMMIT, "extracted core"),
            datasheet.Run("crossings", CROSSING_COMMIT, "extracted core"))


def table(tmp_path, config, signoff_lines, crossing_lines=(), reasons=None):
    spec, corners, own = config
    signoff, crossing = runs()
    read = [values(tmp_path, "signoff.csv", signoff_lines, signoff),
            values(tmp_path, "crossings.csv", crossing_lines, crossing)]
    binding, stretch = datasheet.characteristics(spec, read, corners, own, reasons or {}, signoff)
    return {line["parameter"]: line for line in binding + stretch}, binding, stretch


# minimum, typical and maximum

def test_span_and_typical_at_200u(tmp_path, config):
    lines, _, _ = table(tmp_path, config, VOUT)
    line = lines["mean output at 20 and 200 uA load"]
    assert (line["minimum"], line["typical"], line["maximum"]) == ("-1.012", "-1.005", "-1.003")
    assert line["conditions"][0] == "20 and 200 uA, typical at 200 uA"
    assert line["conditions"][1] == "tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C)"
    assert len(line["conditions"]) == 2
    assert line["run"] == [f"min ff_hot iload=20u, sign-off {COMMIT}", f"max ss_cold iload=200u, sign-off {COMMIT}"]
    assert line["source"] == "core extracted, other blocks schematic"
    assert line["limit"] == "at least -1.1, at most -0.9"


def test_extremes_do_not_depend_on_order(tmp_path, config):
    forward, _, _ = table(tmp_path, config, VOUT)
    backward, _, _ = table(tmp_path, config, VOUT[::-1])
    name = "mean output at 20 and 200 uA load"
    for column in ("minimum", "typical", "maximum", "run"):
        assert forward[name][column] == backward[name][column]


def test_four_significant_digits(tmp_path, config):
    lines, _, _ = table(tmp_path, config, ["clk_dead,tt,3.28812345,ns,schematic", "clk_dead,ff_hot,2.66774,ns,schematic",
                                           "clk_dead,ss_cold,4.4385,ns,schematic"])
    line = lines["shorter dead time"]
    assert (line["minimum"], line["typical"], line["maximum"]) == ("2.668", "3.288", "4.439")
    assert line["source"] == "schematic"


# samples and crossings

def test_sample_is_the_extreme_and_typical_comes_from_the_nominal_run(tmp_path, config):
    samples = [
        "vout_mean_mismatch,tt iload=200u sample 1,-1.004,V,schematic",
        "vout_mean_mismatch,tt iload=200u sample 2,-1.006,V,schematic",
        "vout_mean_mismatch,ff_hot iload=200u sample 3,-0.995,V,schematic",
        "vout_mean_mismatch,ss_cold iload=200u sample 2,-1.02,V,schematic",
    ]
    lines, _, _ = table(tmp_path, config, VOUT + samples)
    line = lines["mean output with mismatch, fixed seeds"]
    assert (line["minimum"], line["typical"], line["maximum"]) == ("-1.02", "-1.005", "-0.995")
    assert line["run"] == [f"min ss_cold iload=200u sample 2, sign-off {COMMIT}",
                           f"max ff_hot iload=200u sample 3, sign-off {COMMIT}"]
    assert "mismatch samples" in line["conditions"][1]


def test_sample_only_row_has_no_typical(tmp_path, config):
    lines, _, _ = table(tmp_path, config, ["vout_mean_mismatch,tt iload=200u sample 1,-1.004,V,schematic"])
    assert lines["mean output with mismatch, fixed seeds"]["typical"] == "no nominal run"


def test_crossing_is_the_extreme(tmp_path, config):
    crossing = ["vout_mean,ss_hot iload=200u,-0.98,V,schematic"]
    lines, _, _ = table(tmp_path, config, VOUT, crossing)
    line = lines["mean output at 20 and 200 uA load"]
    assert line["maximum"] == "-0.98"
    assert line["typical"] == "-1.005"
    assert line["run"][1] == f"max ss_hot iload=200u, crossings {CROSSING_COMMIT}"
    assert line["conditions"][-1] == "1 crossing"
    assert line["conditions"][1].startswith("tt (1.8 V, 27 C)")


# rows without values

def test_row_without_values_gives_its_reason(tmp_path, config):
    lines, binding, _ = table(tmp_path, config, VOUT, reasons={"model_agreement": "there is no bench named model"})
    line = lines["model against transistors"]
    assert line["minimum"] == line["typical"] == line["maximum"] == "not measured"
    assert line["conditions"] == ["not measured, there is no bench named model"]
    assert line["source"] == "model"
    assert [entry["parameter"] for entry in binding][:3] == [
        "mean output at 20 and 200 uA load", "mean output with mismatch, fixed seeds", "model against transistors"]


def test_row_missing_from_the_run_says_so(tmp_path, config):
    lines, _, _ = table(tmp_path, config, VOUT)
    assert lines["mean output of the model"]["conditions"] == [
        f"not measured, the sign-off run of {COMMIT} has no row model_output"]


def test_reasons_from_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"items": [
        {"name": "vout_mean", "status": "pass", "text": "-1.0 V"},
        {"name": "model_agreement", "status": "fail", "text": "there is no bench named model"}]}}}))
    assert datasheet.read_reasons(report) == {"model_agreement": "there is no bench named model"}
    report.write_text("{")
    with pytest.raises(Failure):
        datasheet.read_reasons(report)


def test_stretch_rows_go_to_the_second_table(tmp_path, config):
    lines, binding, stretch = table(tmp_path, config, VOUT + ["ripple_stretch,tt iload=200u,71.81,mV,schematic"])
    assert [line["parameter"] for line in stretch] == ["ripple_stretch"]
    assert "ripple_stretch" not in [line["parameter"] for line in binding]
    assert stretch[0]["run"] == [f"tt iload=200u, sign-off {COMMIT}"]


# sources

def test_sources_by_bench():
    signoff, _ = runs()
    assert datasheet.source("core.q_phase_pc", signoff) == "core extracted, drivers and clamp schematic"
    assert datasheet.source("pump.vout_mean", signoff) == "core extracted, other blocks schematic"
    assert datasheet.source("burst.window_low_pct", signoff) == "core extracted, clock generator, drivers and clamp schematic"
    assert datasheet.source("comparator.delay_ns", signoff) == "schematic"
    assert datasheet.source("model.vout_transistor_v", signoff) == "core extracted, other blocks schematic"
    assert datasheet.source("pump.vout_mean", datasheet.Run("sign-off", COMMIT, "schematic")) == "schematic"
    assert datasheet.source("model.error_mv", signoff) == "model"
    with pytest.raises(Failure, match="not known"):
        datasheet.source("mystery.value", signoff)


# document

def test_document_names_generator_and_commits(tmp_path, config):
    _, binding, stretch = table(tmp_path, config, VOUT + ["ripple_stretch,tt iload=200u,71.81,mV,schematic"])
    signoff, crossing = runs()
    text = datasheet.document(binding, stretch, signoff, crossing, ["tt", "ss_cold", "ff_hot"], ["ss_hot"],
                              "doc/crossings.rst")
    first = text.splitlines()[0]
    assert first.startswith(".. ") and "make datasheet" in first and COMMIT in first
    assert text.count(".. list-table::") == 2
    assert "     - | min ff_hot iload=20u, sign-off abc1234" in text


def test_commit_files(tmp_path):
    path = tmp_path / "signoff.commit"
    with pytest.raises(Failure, match="missing"):
        datasheet.read_commit(path)
    path.write_text("23eaec0\n")
    assert datasheet.read_commit(path) == "23eaec0"
    table_path = tmp_path / "crossings.rst"
    table_path.write_text("This page is generated by ``make crossings`` from commit b47005a, with the figures.\n")
    assert datasheet.crossing_commit(table_path) == "b47005a"
    table_path.write_text("no commit here\n")
    with pytest.raises(Failure):
        datasheet.crossing_commit(table_path)


# broken inputs

@pytest.mark.parametrize("text, message", [
    ("row,where,unit,netlist\nvout_mean,tt,V,schematic\n", "no column value"),
    (HEADER + "vout_mean,tt iload=20u,-1.0x,V,schematic\n", "not a number"),
    (HEADER + "vout_mean,tt iload=20u,,V,schematic\n", "not a number"),
    (HEADER + "vout_mean,tt iload=20u,nan,V,schematic\n", "not a finite number"),
    (HEADER + "vout_mean,tt iload=20u\n", "fields"),
    (HEADER + "vout_mean,tt sample x,-1.0,V,schematic\n", "sample without a number"),
    ("", "empty"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(Failure, match=message):
        datasheet.read_values(path, runs()[0])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(Failure, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", runs()[0])


def test_unit_that_disagrees_fails(tmp_path, config):
    with pytest.raises(Failure, match="mV"):
        table(tmp_path, config, ["vout_mean,tt iload=20u,-1008,mV,schematic"])


def test_unknown_corner_fails(tmp_path, config):
    with pytest.raises(Failure, match="no configuration defines"):
        table(tmp_path, config, ["vout_mean,sf_cold iload=20u,-1.0,V,schematic"])


def test_runs_of_a_changed_tree_are_refused(tmp_path):
    stamp = tmp_path / "signoff.commit"
    stamp.write_text("abc1234 + uncommitted changes\n")
    with pytest.raises(Failure, match="uncommitted changes"):
        datasheet.read_commit(stamp)
    stamp.write_text("abc1234\n")
    assert datasheet.read_commit(stamp) == "abc1234"
    table = tmp_path / "crossings.rst"
    table.write_text(".. generated by ``make crossings`` from commit def5678 + uncommitted changes, edits are lost\n")
    with pytest.raises(Failure, match="clean tree"):
        datasheet.crossing_commit(table)
    table.write_text(".. generated by ``make crossings`` from commit def5678, edits are lost\n")
    assert datasheet.crossing_commit(table) == "def5678"


def test_main_fails_without_the_commit_file(tmp_path, capsys):
    status = datasheet.main(["--commit", str(tmp_path / "signoff.commit"), "--signoff", str(tmp_path),
                             "--crossings", str(tmp_path), "--doc", str(tmp_path / "doc")])
    assert status == 1
    assert "signoff.commit is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_vector_fails(tmp_path):
    raw = tmp_path / "figures.raw"
    raw.write_text("Title: bench\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                   "Variables:\n\t0\ttime\ttime\n\t1\tv(vneg)\tvoltage\nValues:\n0\t0\n\t-1.0\n1\t1e-9\n\t-1.01\n")
    data = datasheet.vectors(raw, ["vneg"])
    assert list(data["vneg"]) == [-1.0, -1.01]
    with pytest.raises(Failure, match="no vector xdut.req"):
        datasheet.vectors(raw, ["vneg", "xdut.req"])
    with pytest.raises(Failure, match="missing"):
        datasheet.vectors(tmp_path / "none.raw", ["vneg"])


def test_measurements_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vneg_settled        =  -1.005230e+00 from=  4.5e-06 to=  5.5e-06\n"
                   "enable_at           =  5.227391e-07\nreach_at            =  1.467559e-06\n")
    marks = datasheet.measures(log, ["enable_at", "reach_at", "vneg_settled"])
    assert marks["vneg_settled"] == pytest.approx(-1.00523)
    with pytest.raises(Failure, match="prints no startup_us"):
        datasheet.measures(log, ["startup_us"])
