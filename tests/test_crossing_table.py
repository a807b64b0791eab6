import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
GENERATOR = "tests/test_crossing_table.py"
sys.path.insert(0, str(ROOT / "scripts"))

import crossing_table  # noqa: E402

CROSSINGS = "hot,cold"

CONFIG = """\
include = "{folder}/limits.toml"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[bench]]
name = "pump"
deck = "benches/pump.sp"

[[bench]]
name = "clkgen"
deck = "benches/clkgen.sp"

[[spec]]
name = "stress"
figure = "pump.stress_v"
max = 1.98
unit = "V"
about = "largest gate or channel voltage"
at = {{iload = ["20u", "200u"]}}

[[spec]]
name = "ron"
figure = "pump.ron_ohm"
stretch = true
unit = "Ohm"
about = "output-switch on-resistance"
at = {{iload = ["20u", "200u"]}}

[[spec]]
name = "clk_dead"
figure = "clkgen.dead_ns"
min = 2
unit = "ns"
"""

LIMITS = """\
[[spec]]
name = "vout_mean"
figure = "pump.vout_mean"
min = -1.10
max = -0.90
unit = "V"
at = {iload = "200u"}

[[spec]]
name = "vout_mean_mismatch"
figure = "pump.vout_mean"
min = -1.10
max = -0.90
unit = "V"
about = "mean output with mismatch"
samples = 10
corners = ["tt"]

[[spec]]
name = "idle_current"
figure = "pump.idle_ua"
max = 30
unit = "uA"
about = "idle supply"
at = {iload = "20u"}
corners = ["tt"]
reason = "typical only"
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vout_mean | at least -1.1, at most -0.9 | -1.02 | V | cold iload=200u | -1.02 | -1.01 | met on the schematic |
| idle supply | at most 30 | 31.5 | uA | cold iload=20u | 12 | 31.5 | missed on the schematic |
| largest gate or channel voltage | at most 1.98 | 2.051 | V | cold iload=200u | 1.7 | 2.051 | missed on the schematic |
| output-switch on-resistance | no limit | 41 | Ohm | hot iload=20u | 25 | 41 | measured (stretch) |
| clk_dead | at least 2 | 2.5 | ns | cold | 2.5 | 3.1 | met on the schematic |
"""

VALUES = [
    ("vout_mean", "hot iload=200u", -1.01, "V"),
    ("vout_mean", "cold iload=200u", -1.02, "V"),
    ("idle_current", "hot iload=20u", 12, "uA"),
    ("idle_current", "cold iload=20u", 31.5, "uA"),
    ("stress", "hot iload=20u", 1.7, "V"),
    ("stress", "hot iload=200u", 1.75, "V"),
    ("stress", "cold iload=20u", 2.03, "V"),
    ("stress", "cold iload=200u", 2.051, "V"),
    ("ron", "hot iload=20u", 41, "Ohm"),
    ("ron", "hot iload=200u", 40.5, "Ohm"),
    ("ron", "cold iload=20u", 25, "Ohm"),
    ("ron", "cold iload=200u", 25.5, "Ohm"),
    ("clk_dead", "hot", 3.1, "ns"),
    ("clk_dead", "cold", 2.5, "ns"),
]

LOG = """\
pump hot iload=200u: vout_mean=-1.01, stress_v=1.75, ron_ohm=40.5
row vout_mean, met on the schematic: -1.02 V (at least -1.1, at most -0.9) at cold iload=200u; 2 values from -1.02 to -1.01
row idle_current, missed on the schematic: 31.5 uA (at most 30) at cold iload=20u; 2 values from 12 to 31.5, 1 outside
row stress, missed on the schematic: 2.051 V (at most 1.98) at cold iload=200u; 4 values from 1.7 to 2.051, 2 outside
row ron, measured: 41 Ohm (no limit) at hot iload=20u; 4 values from 25 to 41
row clk_dead, met on the schematic: 2.5 ns (at least 2) at cold; 2 values from 2.5 to 3.1
Not a sign-off. Schematic of clkgen, driver, clamp, outcap, divider and 1 more; runs in build/crossings/spec
"""

# the pump's run at cold and 200 uA failed, so signoff reports its rows at 200 uA as not measured and leaves out
# their values, while idle_current, at 20 uA alone, is judged
UNMEASURED_TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vout_mean | at least -1.1, at most -0.9 |  | V |  |  |  | not measured |
| idle supply | at most 30 | 31.5 | uA | cold iload=20u | 12 | 31.5 | missed on the schematic |
| largest gate or channel voltage | at most 1.98 |  | V |  |  |  | not measured |
| output-switch on-resistance | no limit |  | Ohm |  |  |  | not measured (stretch) |
| clk_dead | at least 2 | 2.5 | ns | cold | 2.5 | 3.1 | met on the schematic |
"""

UNMEASURED_LOG = """\
pump hot iload=20u: stress_v=1.7, ron_ohm=41, idle_ua=12
pump hot iload=200u: vout_mean=-1.01, stress_v=1.75, ron_ohm=40.5
pump cold iload=20u: stress_v=2.03, ron_ohm=25, idle_ua=31.5
pump cold iload=200u: the post of bench pump exited with 1: error: pump figures: the run holds 8 whole regulation cycles
clkgen hot: dead_ns=3.1, slot=-1.3e-11..1.1e-14 and 4 more
clkgen cold: dead_ns=2.5
row vout_mean, not measured: 1 of 2 runs gave no value: at cold iload=200u, the post of bench pump exited with 1
row idle_current, missed on the schematic: 31.5 uA (at most 30) at cold iload=20u; 2 values from 12 to 31.5, 1 outside
row stress, not measured: 1 of 4 runs gave no value: at cold iload=200u, the post of bench pump exited with 1
row ron, not measured: 1 of 4 runs gave no value: at cold iload=200u, the post of bench pump exited with 1
row clk_dead, met on the schematic: 2.5 ns (at least 2) at cold; 2 values from 2.5 to 3.1
Not a sign-off. Schematic of clkgen, driver, clamp, outcap, divider and 1 more; runs in build/crossings/spec
"""

EXTRACTED = "* pumpcore, extracted by Magic\n.subckt pumpcore a b\n.ends\n"


def write_case(name, values=VALUES, table=TABLE, log=LOG, netlist=("pumpcore.spice", EXTRACTED)):
    folder = CASES / name
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "netlists").mkdir(exist_ok=True)
    for old in (folder / "netlists").iterdir():
        old.unlink()
    relative = folder.relative_to(ROOT).as_posix()
    (folder / "config.toml").write_text(f"# generated by {GENERATOR}\n" + CONFIG.format(folder=relative))
    (folder / "limits.toml").write_text(f"# generated by {GENERATOR}\n" + LIMITS)
    (folder / "spec" / "table.md").write_text(f"generated by {GENERATOR}\n\n" + table)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                + "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in values))
    (folder / "signoff.log").write_text(f"generated by {GENERATOR}\n" + log)
    (folder / "netlists" / netlist[0]).write_text(netlist[1])
    return folder


@pytest.fixture(scope="module", autouse=True)
def cases():
    write_case("known")
    write_case("schematic", log=LOG.replace("divider and 1 more", "pumpcore, divider"),
               netlist=("pumpcore.schematic.spice", "* pumpcore\n"))
    write_case("silent", values=[value for value in VALUES if value[1] != "hot iload=20u"])
    write_case("no_clkgen", values=[value for value in VALUES if value[0] != "clk_dead"])
    write_case("unmeasured", values=[value for value in VALUES if value[0] in ("idle_current", "clk_dead")],
               table=UNMEASURED_TABLE, log=UNMEASURED_LOG)

    # failures
    write_case("disagrees", log=LOG.replace("4 values from 1.7 to 2.051, 2 outside", "4 values from 1.7 to 2.051, 1 outside"))
    write_case("table_disagrees", table=TABLE.replace("| 3.1 | met on the schematic |", "| 3.1 | missed on the schematic |"))
    write_case("garbled", values=[*VALUES[:-1], ("clk_dead", "cold", "2.5x", "ns")])
    write_case("unfinished", log=LOG.rsplit("Not a sign-off", 1)[0])
    write_case("unknown_row", table=TABLE.replace("| clk_dead |", "| clk_late |"))
    write_case("no_source", log=LOG.replace("divider and 1 more", "divider"), netlist=("other.spice", ""))
    (write_case("no_values") / "spec" / "values.csv").unlink()
    yield


def run(case, tmp_path, corners=CROSSINGS, benches=None):
    folder = CASES / case
    out = tmp_path / "crossings.rst"
    status = crossing_table.main(["--config", str((folder / "config.toml").relative_to(ROOT)), "--run", str(folder),
                                  "--log", str(folder / "signoff.log"), "--corners", corners, "--commit", "abc1234",
                                  "--out", str(out)] + (["--benches", benches] if benches else []))
    return status, out.read_text() if out.exists() else ""


@pytest.fixture(autouse=True)
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def cells(text, label):
    lines = text.split("\n")
    start = len(lines) - 1 - lines[::-1].index(f"   * - {label}")
    return [line.removeprefix("     - ") for line in lines[start + 1:] if line.startswith("     - ")][:4]


def test_known_table(tmp_path):
    status, text = run("known", tmp_path)
    assert status == 0
    first = text.split("\n")[3:6]
    assert "generated by ``make crossings`` from commit abc1234" in first[0]
    assert "from its extracted layout" in first[1]
    assert "vout_mean_mismatch" in first[2] and "--samples 0" in first[2]

    assert cells(text, "stress, iload=20u") == ["at most 1.98", "V", "1.7", "2.03 missed"]
    assert cells(text, "stress, iload=200u") == ["at most 1.98", "V", "1.75", "2.051 missed"]
    assert cells(text, "idle_current, iload=20u (stated at tt)") == ["at most 30", "uA", "12", "31.5 missed"]
    assert cells(text, "vout_mean, iload=200u") == ["at least -1.1, at most -0.9", "V", "-1.01", "-1.02"]
    assert cells(text, "ron, iload=200u (stretch)") == ["no limit", "Ohm", "40.5", "25.5"]
    assert cells(text, "clk_dead") == ["at least 2", "ns", "3.1", "2.5"]
    assert cells(text, "hot") == ["41", "40.5", "1.7", "1.75"]
    assert "- stress at cold, iload=200u: 2.051 V, against at most 1.98 V" in text
    assert "\n- ron" not in text


def test_schematic_core(tmp_path):
    status, text = run("schematic", tmp_path)
    assert status == 0
    assert "from its schematic" in text.split("\n")[4]


@pytest.mark.parametrize("case, message", [
    ("silent", "- bench pump at hot, iload=20u: no value"),
    ("no_clkgen", "- bench clkgen at hot: no value"),
])
def test_bench_that_gave_no_value_fails_and_stays_in_the_table(case, message, tmp_path, capsys):
    status, text = run(case, tmp_path)
    assert status == 1
    assert message in text
    assert "gave no value" in capsys.readouterr().err


def test_bench_left_out_of_the_run_is_named_and_not_failed(tmp_path, capsys):
    status, text = run("no_clkgen", tmp_path, benches="pump")
    assert status == 0
    assert "The benches clkgen are not run here" in text
    assert "bench clkgen" not in text and "gave no value" not in capsys.readouterr().err
    # a bench that was run and gave nothing still fails
    status, text = run("no_clkgen", tmp_path, benches="pump,clkgen")
    assert status == 1 and "- bench clkgen at hot: no value" in text


def test_unknown_bench_fails(tmp_path, capsys):
    status, _ = run("known", tmp_path, benches="pump,mystery")
    assert status == 1
    assert "no bench mystery" in capsys.readouterr().err


def test_row_that_signoff_left_unmeasured_shows_the_other_runs(tmp_path, capsys):
    status, text = run("unmeasured", tmp_path)
    assert status == 1
    assert cells(text, "stress, iload=20u (not measured by signoff)") == ["at most 1.98", "V", "1.7", "2.03 missed"]
    assert cells(text, "stress, iload=200u (not measured by signoff)") == ["at most 1.98", "V", "1.75", "no value"]
    assert cells(text, "vout_mean, iload=200u (not measured by signoff)") == ["at least -1.1, at most -0.9", "V", "-1.01", "no value"]
    assert cells(text, "idle_current, iload=20u (stated at tt)") == ["at most 30", "uA", "12", "31.5 missed"]
    assert cells(text, "cold") == ["25", "no value", "2.03 missed", "no value"]
    assert "- bench pump at cold, iload=200u: no value" in text
    assert "bench pump gave no value at cold iload=200u" in capsys.readouterr().err


def test_missed_row_alone_does_not_fail(tmp_path):
    status, text = run("known", tmp_path)
    assert status == 0 and "missed" in text


@pytest.mark.parametrize("case, message", [
    ("disagrees", "signoff counts 1 of the values of stress outside its limit"),
    ("table_disagrees", "signoff's table says clk_dead is missed"),
    ("garbled", "not a number"),
    ("unfinished", "no closing line"),
    ("unknown_row", "does not describe"),
    ("no_source", "tells how pumpcore was simulated"),
    ("no_values", "values.csv"),
])
def test_failure(case, message, tmp_path, capsys):
    status, text = run(case, tmp_path)
    assert status == 1 and text == ""
    assert message in capsys.readouterr().err


def test_corner_that_the_configuration_lacks(tmp_path, capsys):
    status, _ = run("known", tmp_path, "hot,warm")
    assert status == 1
    assert "has no corner warm" in capsys.readouterr().err
