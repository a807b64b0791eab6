import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "figures"
GENERATOR = "tests/test_pump_figures.py"
sys.path.insert(0, str(ROOT / "scripts"))

import pump_figures  # noqa: E402
from reverse_charge import Failure  # noqa: E402

NS = 1e-9
TIME = np.arange(0, 1001) * NS
HIGH = 1.8
LEVEL = HIGH / 2


def pulses(*spans):
    values = np.zeros_like(TIME)
    for start, stop in spans:
        values[(TIME >= start * NS) & (TIME < stop * NS)] = HIGH
    return values


# windows per crossing

def test_windows_per_crossing_counts_windows_after_each_request():
    request = pulses((100, 130), (400, 420), (700, 760))
    side_a = pulses((110, 120), (410, 420), (710, 720), (760, 770))
    side_b = pulses((135, 145))
    mean, most = pump_figures.windows_per_crossing(TIME, request, [side_a, side_b], LEVEL)
    assert mean == pytest.approx(5 / 3)
    assert most == 2


def test_windows_per_crossing_largest_in_either_order():
    request = pulses((100, 130), (400, 420), (700, 760))
    first = pulses((110, 120), (140, 150), (160, 170), (410, 420), (710, 720))
    last = pulses((110, 120), (410, 420), (710, 720), (740, 750), (770, 780))
    assert pump_figures.windows_per_crossing(TIME, request, [first, pulses()], LEVEL) == (pytest.approx(5 / 3), 3)
    assert pump_figures.windows_per_crossing(TIME, request, [last, pulses()], LEVEL) == (pytest.approx(5 / 3), 3)


def test_windows_per_crossing_uses_rising_edges():
    # a window that starts while the request is high and ends after it falls belongs to that request
    request = pulses((100, 200), (500, 510))
    side = pulses((150, 250), (210, 260), (505, 515))
    mean, most = pump_figures.windows_per_crossing(TIME, request, [side, pulses()], LEVEL)
    assert (mean, most) == (pytest.approx(1.0), 1)


def test_windows_per_crossing_counts_a_request_in_progress():
    request = pulses((0, 50), (500, 520))
    side = pulses((10, 20), (30, 40), (510, 520))
    assert pump_figures.windows_per_crossing(TIME, request, [side, pulses()], LEVEL) == (pytest.approx(1.5), 2)


def test_windows_per_crossing_without_request_fails():
    with pytest.raises(Failure, match="never asked"):
        pump_figures.windows_per_crossing(TIME, pulses(), [pulses((10, 20)), pulses()], LEVEL)


# loop means between like states

PERIOD = 150


def sawtooth(edges, low, high):
    """Output that a window drops to low at each request edge and the load lifts towards high."""
    phase = (TIME / NS - edges[0]) % PERIOD
    return low + (high - low) * phase / PERIOD


def regulated(low=-1.04, high=-1.00):
    edges = (100, 250, 400, 550, 700, 850)
    request = pulses(*[(edge, edge + 30) for edge in edges])
    drawn = pulses(*[(edge, edge + 20) for edge in edges]) / HIGH * 2e-3
    return request, sawtooth(edges, low, high), drawn


def test_loop_means_between_like_states_give_the_known_answer():
    request, output, drawn = regulated()
    supply = np.full_like(TIME, HIGH)
    load = np.full_like(TIME, 200e-6)
    start, stop, cycles = pump_figures.like_states(TIME, request, LEVEL, 5)
    assert cycles == 5 and stop - start == pytest.approx(5 * PERIOD * NS)

    # one period of samples holds the exact means of the periodic signals
    period = (TIME >= 100 * NS) & (TIME < 250 * NS)
    vout = np.mean(output[period])
    current = 20e-9 * 2e-3 / (PERIOD * NS)
    means = pump_figures.loop_means(TIME, start, stop, output, supply, drawn, load)
    assert means["vout_mean"] == pytest.approx(vout, abs=1e-9)
    assert means["ivdd"] == pytest.approx(-current, rel=1e-9)
    assert means["efficiency_pct"] == pytest.approx(100 * -vout * 200e-6 / (HIGH * current), rel=1e-9)

    # the whole run holds a sixth window without its cycle, which a fixed window counts
    fixed = pump_figures.loop_means(TIME, TIME[0], TIME[-1], output, supply, drawn, load)
    assert abs(fixed["efficiency_pct"] - means["efficiency_pct"]) > 3


def test_loop_means_over_unequal_cycles_in_either_order():
    # one cycle of two windows among cycles of one, first and then last
    for double in (100, 700):
        request, output, drawn = regulated()
        drawn[(TIME >= (double + 40) * NS) & (TIME < (double + 60) * NS)] = 2e-3
        start, stop, cycles = pump_figures.like_states(TIME, request, LEVEL, 5)
        means = pump_figures.loop_means(TIME, start, stop, output, np.full_like(TIME, HIGH), drawn, np.full_like(TIME, 200e-6))
        assert cycles == 5
        assert means["ivdd"] == pytest.approx(-(6 * 20e-9 * 2e-3) / (5 * PERIOD * NS), rel=1e-9)


def test_like_states_with_too_few_cycles_fail():
    request, _, _ = regulated()
    with pytest.raises(Failure, match="5 whole regulation cycles, against at least 6"):
        pump_figures.like_states(TIME, request, LEVEL, 6)
    with pytest.raises(Failure, match="0 whole regulation cycles"):
        pump_figures.like_states(TIME, pulses((100, 130)), LEVEL, 1)


def test_loop_span_of_a_request_that_never_falls_is_the_whole_run():
    start, stop, cycles = pump_figures.loop_span(TIME, np.full_like(TIME, HIGH), LEVEL, 10)
    assert (start, stop, cycles) == (TIME[0], TIME[-1], 0)
    # a request that falls once is a loop that paused, and its cycles are counted as before
    with pytest.raises(Failure, match="0 whole regulation cycles"):
        pump_figures.loop_span(TIME, pulses((0, 900)), LEVEL, 10)
    request, _, _ = regulated()
    assert pump_figures.loop_span(TIME, request, LEVEL, 5)[2] == 5


def test_least_cycles_by_load():
    assert pump_figures.least_cycles(200e-6, pump_figures.CYCLES) == 10
    assert pump_figures.least_cycles(20.4e-6, pump_figures.CYCLES) == 4
    assert pump_figures.least_cycles(250e-6, pump_figures.CYCLES) == 10
    with pytest.raises(Failure, match="no least cycle count"):
        pump_figures.least_cycles(100e-6, pump_figures.CYCLES)
    with pytest.raises(Failure, match="not a load and a cycle count"):
        pump_figures.cycle_table(["200u"])
    with pytest.raises(Failure, match="not a current"):
        pump_figures.cycle_table(["200 uA=10"])


# idle current

def test_idle_current_leaves_out_windows_and_their_recharge():
    supply = np.full_like(TIME, 10e-6)
    side = pulses((200, 220))
    # the recharge after the window falls draws 1 mA for 30 ns, inside the settling time
    supply[(TIME >= 200 * NS) & (TIME < 250 * NS)] = 1e-3
    current, span = pump_figures.idle_current(TIME, supply, [side, pulses()], LEVEL)
    assert current == pytest.approx(10e-6, rel=1e-9)
    assert span == pytest.approx((1000 - 50 - 70) * NS, rel=0.01)


def test_idle_current_weights_by_time():
    supply = np.where(TIME < 500 * NS, 20e-6, 5e-6)
    current, _ = pump_figures.idle_current(TIME, supply, [pulses(), pulses()], LEVEL)
    expected = (20e-6 * 450 + 5e-6 * 500) / 950
    assert current == pytest.approx(expected, rel=2e-3)


def test_idle_current_with_no_idle_stretch_is_none():
    side = pulses(*[(start, start + 25) for start in range(0, 1000, 50)])
    other = pulses(*[(start + 25, start + 50) for start in range(0, 1000, 50)])
    current, span = pump_figures.idle_current(TIME, np.ones_like(TIME), [side, other], LEVEL)
    assert current is None and span == 0


# stress

CORE = """\
.subckt pumpcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg_a vneg_b vdd vss
xmoa vneg_a mo_a fly_a pw_a sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmga fly_a ng_a vss nw_a sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfly fly_a drv_a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pumpcore
.subckt clamp dis vneg vref vdd vss
xmcl vneg cg vss pwc sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clamp
"""

TOP = """\
.subckt negpump vdd vss vneg vref clk en
xcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg vneg vdd vss pumpcore
xclamp dis vneg vref vdd vss clamp
xcomparator fb vref en req vdd vss comparator
.ends negpump
.subckt comparator fb vref en req vdd vss
.ends comparator
xdut vdd 0 vneg vref clk en negpump
"""


def nodes(mo=0.0, ng=0.0):
    data = {"time": TIME, "vdd": np.full_like(TIME, 1.8), "vneg": np.full_like(TIME, -1.0), "xdut.xcore.mo_a": np.full_like(TIME, -1.0),
            "xdut.xcore.fly_a": np.where(TIME < 500 * NS, 0.8, -1.8), "xdut.xcore.pw_a": np.full_like(TIME, -1.0),
            "xdut.xcore.ng_a": np.full_like(TIME, 0.0), "xdut.xcore.nw_a": np.full_like(TIME, 0.8),
            "xdut.xclamp.cg": np.full_like(TIME, -1.0), "xdut.xclamp.pwc": np.full_like(TIME, -1.0)}
    data["xdut.xcore.pw_a"] = np.minimum(data["xdut.xcore.fly_a"], -1.0)
    data["xdut.xcore.nw_a"] = np.maximum(data["xdut.xcore.fly_a"], 0.0)
    data["xdut.xcore.mo_a"] = data["xdut.xcore.mo_a"] + mo * (TIME > 600 * NS)
    data["xdut.xcore.ng_a"] = data["xdut.xcore.ng_a"] - ng * (TIME < 300 * NS)
    return data


def places():
    from reverse_charge import Netlist
    netlist = Netlist(line.lower() for line in (CORE + TOP).splitlines() if line and line[0] != "*")
    return [pump_figures.Place(netlist, cell) for cell in ("pumpcore", "clamp")]


def place():
    return places()[0]


def test_place_names_nets_as_saved():
    core = place()
    assert core.net("fly_a") == "xdut.xcore.fly_a"
    assert core.net("vneg_a") == "vneg"
    assert core.net("vss") == "0"
    assert core.net("pha_in") == "xdut.pha_in"


def test_stress_picks_the_worse_device_in_either_order():
    core = place()
    # without either, 1.8 V from vneg to fly at 0.8 V
    assert pump_figures.stress(places(), nodes())[0]["stress"] == (pytest.approx(1.8), "xcore.xmoa")
    # output switch gate at +0.2 V against fly at -1.8 V
    worst, where = pump_figures.stress(places(), nodes(mo=1.2, ng=1.0))[0]["stress"]
    assert worst == pytest.approx(2.0) and where == "xcore.xmoa"
    # ground switch gate at -1.3 V against fly at 0.8 V
    worst, where = pump_figures.stress(places(), nodes(mo=0.5, ng=1.3))[0]["stress"]
    assert worst == pytest.approx(2.1) and where == "xcore.xmga"
    worst, where = pump_figures.stress(places(), nodes(mo=1.4, ng=1.3))[0]["stress"]
    assert worst == pytest.approx(2.2) and where == "xcore.xmoa"


def test_stress_of_the_well_junction_against_vdd():
    peaks, well = pump_figures.stress(places(), nodes())
    assert well == pytest.approx(3.6)
    assert peaks["forward"][0] == pytest.approx(0.0)
    # the ground switch drain at -1.8 V against its n-well at 0 V, and fly against the output-switch p-well
    assert peaks["junction"][0] == pytest.approx(1.8)


def test_junction_stress_is_not_gate_stress():
    data = nodes()
    data["xdut.xcore.nw_a"] = np.full_like(TIME, 1.8)
    peaks, _ = pump_figures.stress(places(), data)
    assert peaks["junction"] == (pytest.approx(3.6), "xcore.xmga")
    assert peaks["stress"][0] == pytest.approx(1.8)


def test_forward_bias_of_a_body_diode_in_either_kind():
    data = nodes()
    data["xdut.xcore.pw_a"] = data["xdut.xcore.pw_a"] + 0.3 * (TIME > 800 * NS)
    assert pump_figures.stress(places(), data)[0]["forward"] == (pytest.approx(0.3), "xcore.xmoa")
    data = nodes()
    data["xdut.xcore.nw_a"] = data["xdut.xcore.nw_a"] - 0.4 * (TIME < 100 * NS)
    assert pump_figures.stress(places(), data)[0]["forward"] == (pytest.approx(0.4), "xcore.xmga")


def test_forward_bias_picks_the_worse_cell_in_either_order():
    for core, clamp in ((0.3, 0.5), (0.5, 0.3)):
        data = nodes()
        data["xdut.xcore.pw_a"] = data["xdut.xcore.pw_a"] + core * (TIME > 800 * NS)
        data["xdut.xclamp.pwc"] = np.full_like(TIME, -1.0 + clamp)
        worst, where = pump_figures.stress(places(), data)[0]["forward"]
        assert worst == pytest.approx(max(core, clamp))
        assert where == ("xclamp.xmcl" if clamp > core else "xcore.xmoa")


def test_stress_without_a_node_fails():
    data = nodes()
    del data["xdut.xcore.ng_a"]
    with pytest.raises(Failure, match="ng_a"):
        pump_figures.stress(places(), data)


def test_stress_with_a_nan_fails():
    data = nodes()
    data["xdut.xcore.mo_a"][10] = np.nan
    with pytest.raises(Failure, match="not finite"):
        pump_figures.stress(places(), data)


# schematic names of extracted devices

SCHEMATIC = """\
.subckt pumpcore fly vneg vss
xmo vneg gate fly well sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr gate fly vneg well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmw well fly vneg well sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29
xc fly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pumpcore
"""

EXTRACTED = """\
.subckt pumpcore fly vneg vss
x0 fly gate vneg well sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
x1 vneg gate fly well sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
x2 vneg fly gate well sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
x3 well fly vneg well sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
x4 fly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pumpcore
"""


def netlist(text):
    from reverse_charge import Netlist
    return Netlist(line.lower() for line in text.splitlines() if line and line[0] != "*")


def test_extracted_fingers_take_their_schematic_names():
    names = pump_figures.schematic_names(netlist(EXTRACTED), "pumpcore", netlist(SCHEMATIC))
    # drain and source may swap, and each finger of xmo is half its width
    assert names == {"x0": "xmo", "x1": "xmo", "x2": "xmr", "x3": "xmw"}
    assert pump_figures.described("xcore.x2", names) == "xcore.xmr (xcore.x2 as extracted)"
    assert pump_figures.described("xclamp.xmcl", names) == "xclamp.xmcl"


def test_a_schematic_core_keeps_its_own_names():
    names = pump_figures.schematic_names(netlist(SCHEMATIC), "pumpcore", netlist(SCHEMATIC))
    assert names == {"xmo": "xmo", "xmr": "xmr", "xmw": "xmw"}
    assert pump_figures.described("xcore.xmo", names) == "xcore.xmo"


def test_a_device_of_another_width_or_gate_keeps_no_name():
    wider = EXTRACTED.replace("as=0.29 ps=2.58 w=1 l=0.15", "as=0.29 ps=2.58 w=2 l=0.15")
    names = pump_figures.schematic_names(netlist(wider), "pumpcore", netlist(SCHEMATIC))
    assert names["x2"] is None and names["x0"] == "xmo"
    assert "no single schematic device" in pump_figures.described("xcore.x2", names)
    # two schematic devices alike in nets and size leave the extracted one unnamed
    twin = SCHEMATIC.replace(".ends", "xmw2 vneg fly well well sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29\n.ends")
    assert pump_figures.schematic_names(netlist(EXTRACTED), "pumpcore", netlist(twin))["x3"] is None


def test_a_transistor_without_its_width_fails():
    with pytest.raises(Failure, match="x1 of pumpcore states no w"):
        pump_figures.schematic_names(netlist(EXTRACTED.replace("ps=10.29 w=10 l=0.15\nx2", "ps=10.29 l=0.15\nx2")),
                                     "pumpcore", netlist(SCHEMATIC))
    with pytest.raises(Failure, match="not a number"):
        pump_figures.number("ten")


# whole script on a run folder

def saved(name):
    if name == "time":
        return name
    return f"i({name})" if name == "vsup" or name.startswith("@") else f"v({name})"


def write_raw(path, data):
    names = list(data)
    header = [f"Title: generated by {GENERATOR}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    header += [f"\t{number}\t{saved(name)}\tx" for number, name in enumerate(names)]
    table = np.column_stack([data[name] for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def run_folder(name, data):
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* generated by {GENERATOR}\n" + CORE + TOP + ".end\n")
    raw = folder / "figures.raw"
    raw.unlink(missing_ok=True)
    if data is not None:
        write_raw(raw, data)
    return folder


def loop_data():
    data = nodes()
    request, output, _ = regulated(-1.00, -0.96)
    data["xdut.pha_in"] = pulses((110, 120), (260, 270), (560, 570), (710, 720), (860, 870))
    data["xdut.phb_in"] = pulses((140, 150), (410, 420))
    data["xdut.req"] = request
    data["vneg"] = output
    data["vsup"] = -np.full_like(TIME, 400e-6)
    data["@iload[current]"] = np.full_like(TIME, 200e-6)
    return data


def test_main_prints_every_figure(capsys):
    folder = run_folder("loop", loop_data())
    assert pump_figures.main(["--dir", str(folder), "--cycles", "200u=5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["windows_per_crossing"]) == pytest.approx(7 / 6, rel=1e-5)
    assert float(printed["windows_per_crossing_max"]) == 2
    assert float(printed["idle_ua"]) == pytest.approx(400.0)
    assert float(printed["cycles"]) == 5
    assert float(printed["ivdd"]) == pytest.approx(-400e-6)
    assert float(printed["vout_mean"]) == pytest.approx(-0.98, abs=1e-3)
    assert float(printed["efficiency_pct"]) == pytest.approx(100 * 0.98 * 200 / (1.8 * 400), rel=1e-3)
    assert float(printed["stress_v"]) == pytest.approx(1.8)
    assert float(printed["stress_pwdnw_v"]) == pytest.approx(3.6)


def test_main_reads_a_run_at_capacity(capsys):
    data = loop_data()
    data["xdut.req"] = np.full_like(TIME, HIGH)
    data["vneg"] = np.full_like(TIME, -0.95)
    folder = run_folder("capacity", data)
    assert pump_figures.main(["--dir", str(folder)]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["cycles"]) == 0
    assert float(printed["vout_mean"]) == pytest.approx(-0.95)
    assert float(printed["efficiency_pct"]) == pytest.approx(100 * 0.95 * 200 / (1.8 * 400), rel=1e-6)
    assert "never fell" in out


def test_main_with_prefix_and_no_loop(capsys):
    data = nodes()
    folder = run_folder("startup", data)
    assert pump_figures.main(["--dir", str(folder), "--no-loop", "--prefix", "startup_"]) == 0
    out = capsys.readouterr().out
    assert "startup_stress_v = 1.8" in out and "idle_ua" not in out


def test_main_lists_the_vectors_to_save(capsys):
    folder = run_folder("vectors", None)
    assert pump_figures.main(["--dir", str(folder), "--vectors"]) == 0
    names = capsys.readouterr().out.split()
    assert "v(xdut.xcore.fly_a)" in names and "v(xdut.req)" in names and "v(xdut.pha_in)" in names
    assert "v(xdut.xclamp.cg)" in names and "v(vneg)" in names
    assert "i(vsup)" in names and "@iload[current]" in names and "v(0)" not in names


def test_main_lists_only_voltages_without_the_loop(capsys):
    folder = run_folder("vectors", None)
    assert pump_figures.main(["--dir", str(folder), "--vectors", "--no-loop"]) == 0
    names = capsys.readouterr().out.split()
    assert "v(xdut.xcore.fly_a)" in names and "v(vneg)" in names
    assert "i(vsup)" not in names and "@iload[current]" not in names


@pytest.mark.parametrize("name, damage, message", [
    ("missing", None, "missing"),
    ("garbled", b"Title: x\nNo. Variables: nine\n", "garbled"),
    ("no_supply", "vsup", "current of vsup"),
    ("no_load", "@iload[current]", "current of iload"),
    ("no_output", "vneg", "voltage of vneg"),
])
def test_main_fails_on_bad_input(capsys, name, damage, message):
    folder = run_folder(name, None if damage is None else loop_data())
    if isinstance(damage, bytes):
        (folder / "figures.raw").write_bytes(damage + b"Binary:\n\x00\x01")
    elif isinstance(damage, str):
        data = loop_data()
        del data[damage]
        write_raw(folder / "figures.raw", data)
    assert pump_figures.main(["--dir", str(folder), "--cycles", "200u=5"]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and " = " not in captured.out
