import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))

import pumpcore  # noqa: E402
import without_overlap  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# side a with wider well switches (48 um in 6 fingers) and a 16 um ground restorer in 4 fingers; a strip between
# gates is 0.29 um wide, and the source takes the end strips
SIDE_A = f"""
xmdpa drv_a pha_in vdd vdd {PFET} w=40 l=0.18 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmdna drv_a pha_in vss vss {NFET} w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xcflya fly_a drv_a {MIM} w=100 l=100
xmoa vneg_a mo_a fly_a pw_a {NFET} w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmbfa pw_a vneg_a fly_a pw_a {NFET} w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmbva pw_a fly_a vneg_a pw_a {NFET} w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmora mo_a fly_a vneg_a pw_a {NFET} w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcboa mo_a bo_a {MIM} w=7.8 l=7.8
xmop1a gti_a gta_in vdd vdd {PFET} w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmon1a gti_a gta_in vss vss {NFET} w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmop2a bo_a gti_a vdd vdd {PFET} w=24 l=0.18 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmon2a bo_a gti_a vss vss {NFET} w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmga fly_a ng_a vss nw_a {PFET} w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmwfa nw_a vss fly_a nw_a {PFET} w=48 l=0.18 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmwva nw_a fly_a vss nw_a {PFET} w=48 l=0.18 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmpfa fly_a vss vss nw_a {PFET} w=12 l=0.18 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xmpga ng_a vss vss nw_a {PFET} w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgra ng_a fly_a vss nw_a {PFET} w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcbga ng_a bg_a {MIM} w=8.7 l=9.1
xmgp1a ggi_a gga_in vdd vdd {PFET} w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmgn1a ggi_a gga_in vss vss {NFET} w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgp2a bg_a ggi_a vdd vdd {PFET} w=24 l=0.18 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmgn2a bg_a ggi_a vss vss {NFET} w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
"""

# kind, w, l, nf, drain and source of side a, as stated above
KNOWN = {
    "mdp": ("pfet", 40, 0.18, 4, "drv", "vdd"),
    "mbf": ("nfet", 48, 0.15, 6, "pw", "fly"),
    "mgr": ("pfet", 16, 0.18, 4, "ng", "vss"),
    "mor": ("nfet", 1, 0.15, 1, "mo", "vneg"),
    "mg": ("pfet", 120, 0.18, 12, "fly", "vss"),
    "mpf": ("pfet", 12, 0.18, 6, "fly", "vss"),
    "mpg": ("pfet", 1, 0.5, 1, "ng", "vss"),
}


def side_b(text):
    for short in pumpcore.DEVICES:
        text = text.replace(f"x{short}a ", f"x{short}b ")
    return text.replace("_a ", "_b ").replace("a_in ", "b_in ")


def schematic(side_a=SIDE_A, extra=""):
    return (f"* test core\n.subckt pumpcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg_a vneg_b vdd vss\n"
            f"{side_a}{side_b(side_a)}{extra}.ends pumpcore\n")


def replaced(old, new):
    assert SIDE_A.count(old) == 1
    return schematic(SIDE_A.replace(old, new))


def fake_layers():
    return {name: (number + 1, 0) for number, name in enumerate(pumpcore.NEEDED)}


def gate_area(drawing):
    """poly over diffusion in the whole core, um2."""
    layout, top = drawing.layout, drawing.layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(drawing.index["POLY"]))
    diff = db.Region(top.begin_shapes_rec(drawing.index["DIFF"]))
    return (poly & diff).area() * layout.dbu ** 2


def test_known_sizes():
    devices = pumpcore.read_schematic(schematic())
    assert set(devices) == set(pumpcore.DEVICES)
    for short, (kind, w, l, nf, drain, source) in KNOWN.items():
        device = devices[short]
        assert (device.kind, device.w, device.l, device.nf, device.drain, device.source) == (kind, w, l, nf, drain,
                                                                                           source)
    assert (devices["mbf"].ad, devices["mbf"].as_, devices["mbf"].pd, devices["mbf"].ps) == (6.96, 9.28, 49.74, 66.32)
    assert (devices["cbg"].w, devices["cbg"].l) == (8.7, 9.1)


def test_drawn_gates_follow_the_schematic():
    devices = pumpcore.read_schematic(schematic())
    drawing = pumpcore.draw(devices, fake_layers())
    stated = 2 * sum(device.w * device.l for device in devices.values() if device.kind != "mim")
    assert gate_area(drawing) == pytest.approx(stated, rel=1e-6)

    layout, top = drawing.layout, drawing.layout.top_cell()
    capm = db.Region(top.begin_shapes_rec(drawing.index["CAPM"])).area() * layout.dbu ** 2
    assert capm == pytest.approx(2 * (100 * 100 + 7.8 * 7.8 + 8.7 * 9.1), rel=1e-6)


@pytest.mark.parametrize("old, new, named", [
    ("nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32\nxmbva", "nf=6 ad=9.28 as=9.28 pd=49.74 ps=66.32\nxmbva", "xmbfa"),
    ("ad=17.4 as=20.3 pd=123.5 ps=144.1", "ad=17.4 as=20.3 pd=61.75 ps=144.1", "xmga"),
    ("w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74", "w=16 l=0.18 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16",
     "xmgra"),
    ("w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58", "w=1 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=2.58", "xmora"),
])
def test_wrong_junction_stops(old, new, named):
    devices = pumpcore.read_schematic(replaced(old, new))
    with pytest.raises(pumpcore.LayoutError, match=named):
        pumpcore.draw(devices, fake_layers())


def test_wrong_junction_stops_the_script(tmp_path):
    path = tmp_path / "pumpcore.spice"
    path.write_text(replaced("ad=5.8 as=8.7 pd=41.16", "ad=8.7 as=8.7 pd=41.16"))
    out = tmp_path / "pumpcore.gds"
    run = subprocess.run([sys.executable, str(ROOT / "layout/pumpcore.py"), str(out), "--schematic", str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "xmdpa" in run.stderr and "ad=8.7" in run.stderr and "5.8" in run.stderr
    assert not out.exists()


def test_missing_device():
    text = schematic("\n".join(line for line in SIDE_A.splitlines() if not line.startswith("xmwva")) + "\n")
    with pytest.raises(pumpcore.LayoutError, match="xmwva"):
        pumpcore.read_schematic(text)


def test_unknown_device():
    with pytest.raises(pumpcore.LayoutError, match="xmxa"):
        pumpcore.read_schematic(schematic(extra=f"xmxa fly_a mo_a vneg_a pw_a {NFET} w=1 l=0.15 ad=0.29 as=0.29 "
                                                "pd=2.58 ps=2.58\n"))
    with pytest.raises(pumpcore.LayoutError, match="unknown device r1"):
        pumpcore.read_schematic(schematic(extra="r1 fly_a vss 1k\n"))


def test_other_kind_of_device():
    with pytest.raises(pumpcore.LayoutError, match="xmora is a pfet"):
        pumpcore.read_schematic(replaced(f"xmora mo_a fly_a vneg_a pw_a {NFET}", f"xmora mo_a fly_a vneg_a pw_a {PFET}"))


@pytest.mark.parametrize("old, new, says", [
    ("w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32\nxmbva", "w=48 l=0.15 nf=six ad=6.96 as=9.28 pd=49.74 "
     "ps=66.32\nxmbva", "nf=six"),
    ("xmoa vneg_a mo_a fly_a pw_a", "xmoa vneg_a mo_a pw_a", "3 terminals"),
    ("w=100 l=0.15 nf=10 ad=14.5", "l=0.15 nf=10 ad=14.5", "no w"),
    ("w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58\nxmop2a", "w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2\nxmop2a",
     "m is not drawn"),
    ("w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74\nxmga", "w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 "
     "nf=2\nxmga", "nf=2"),
    ("xcboa mo_a bo_a sky130_fd_pr__cap_mim_m3_1 w=7.8", "xcboa mo_a bo_a w=7.8", "unknown device xcboa"),
    ("xcboa mo_a bo_a sky130_fd_pr__cap_mim_m3_1 w=7.8", "xcboa mo_a bo_a sky130_fd_pr__cap_mim_m3_1 w=0",
     "'w=0'"),
    ("w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58\nxmon1a", "w=6 l=nan ad=1.74 as=1.74 pd=12.58 ps=12.58\nxmon1a",
     "'l=nan'"),
])
def test_garbled_line(old, new, says):
    with pytest.raises(pumpcore.LayoutError, match=says):
        pumpcore.read_schematic(replaced(old, new))


def test_line_number_in_message():
    text = replaced("nf=10 ad=14.5", "nf=1.5 ad=14.5")
    number = next(index for index, line in enumerate(text.splitlines(), 1) if line.startswith("xmoa"))
    with pytest.raises(pumpcore.LayoutError, match=f"line {number}: xmoa has nf=1.5"):
        pumpcore.read_schematic(text)


def test_sides_differ():
    text = schematic().replace("xmbvb pw_b fly_b vneg_b pw_b sky130_fd_pr__nfet_01v8 w=48",
                               "xmbvb pw_b fly_b vneg_b pw_b sky130_fd_pr__nfet_01v8 w=40")
    with pytest.raises(pumpcore.LayoutError, match="xmbvb differs from xmbva"):
        pumpcore.read_schematic(text)


def test_no_subcircuit():
    with pytest.raises(pumpcore.LayoutError, match="no subcircuit pumpcore"):
        pumpcore.read_schematic(schematic().replace(".subckt pumpcore", ".subckt other"))


def test_off_grid_finger():
    devices = pumpcore.read_schematic(replaced("w=16 l=0.18 nf=4 ad=2.32", "w=16 l=0.18 nf=3 ad=2.32"))
    with pytest.raises(pumpcore.LayoutError, match="xmgra.*grid"):
        pumpcore.draw(devices, fake_layers())


def test_committed_schematic_draws():
    devices = pumpcore.read_schematic((ROOT / "spice/pumpcore.spice").read_text())
    pumpcore.draw(devices, fake_layers())

EXTRACTED = """* pumpcore, extracted by Magic
.subckt pumpcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg_a vneg_b vdd vss
X5 fly_b drv_b sky130_fd_pr__cap_mim_m3_1 l=100 w=100
Cw3 bg_a ng_a 6.92075e-15
Cw30 drv_a fly_a 8.4508e-13
Cw31 drv_a vss 1.474e-13
Cw32 fly_a drv_b 1.0e-17
Cw39 fly_b drv_b 8.4508e-13
.ends pumpcore
"""


def test_overlap_removed_on_both_sides():
    text, removed = without_overlap.strip(EXTRACTED)
    assert removed == ["Cw30 drv_a fly_a 8.4508e-13", "Cw39 fly_b drv_b 8.4508e-13"]
    assert text == EXTRACTED.replace("Cw30 drv_a fly_a 8.4508e-13\n", "").replace("Cw39 fly_b drv_b 8.4508e-13\n", "")
    assert "X5 fly_b drv_b" in text and "Cw32 fly_a drv_b" in text


@pytest.mark.parametrize("old, new, says", [
    ("Cw39 fly_b drv_b 8.4508e-13\n", "", "0 capacitors between fly_b and drv_b"),
    ("Cw30 drv_a fly_a 8.4508e-13\n", "Cw30 drv_a fly_a 8.4508e-13\nCw33 fly_a drv_a 2e-15\n",
     "2 capacitors between fly_a and drv_a"),
])
def test_overlap_not_once_per_side(old, new, says):
    with pytest.raises(ValueError, match=says):
        without_overlap.strip(EXTRACTED.replace(old, new))


def test_overlap_missing_netlist(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/without_overlap.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "missing" in run.stderr
    assert not (tmp_path / "out.spice").exists()
