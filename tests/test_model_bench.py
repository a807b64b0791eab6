import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from model_bench import deck  # noqa: E402
from model_fit import Failure  # noqa: E402


@pytest.fixture
def project(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "spice" / "top.spice").write_text(".subckt top a\nx1 a 0 leaf\n.ends top\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt leaf a b\nr1 a b 2k\n.ends leaf\n")
    return tmp_path


def test_deck_takes_listed_cells_from_the_netlist(project):
    source = project / "benches" / "bench.sp"
    source.write_text("title line\n.include ../spice/leaf.spice\n.include ../spice/top.spice\n"
                      ".param iload=20u\nx1 n top\n.end\n")
    text = deck(source, project / "header.spice", project / "cells.spice", load="200u")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f'.include "{project / "header.spice"}"'
    assert lines[2] == f'.include "{project / "cells.spice"}"'
    assert f'.include "{(project / "spice" / "top.spice").resolve()}"' in lines
    assert not any("leaf.spice" in line for line in lines)
    assert ".param iload=200u" in lines and ".param iload=20u" not in lines


def test_deck_fails_on_a_missing_include(project):
    source = project / "benches" / "bench.sp"
    source.write_text("title line\n.include ../spice/gone.spice\n.end\n")
    with pytest.raises(Failure, match="gone.spice, which is missing"):
        deck(source, project / "header.spice", project / "cells.spice")


def test_deck_needs_exactly_one_load(project):
    source = project / "benches" / "bench.sp"
    source.write_text("title line\n.param iload=20u\n.param iload=30u\n.end\n")
    with pytest.raises(Failure, match="sets iload 2 times"):
        deck(source, project / "header.spice", project / "cells.spice", load="200u")
