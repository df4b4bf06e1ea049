# The command benches' helpers: node voltages from ngspice's wrnodev as .nodeset lines, and the
# stair decks' relaxed tolerance that a rerun leaves out

import pytest

from luzquad import trimmed
from luzquad.measure import MeasureError

WRNODEV = """* Intermediate Transient Solution
* Circuit: luzquad loops
* Recorded at simulation time: 0.00015
.ic v(vdd) = 3.3
.ic v(xdut.xcore.xopen.xvi.nqc) = 1.74312
"""


def test_node_files_keep_every_node(tmp_path):
    path = tmp_path / "loop_start.ic"
    path.write_text(WRNODEV)
    assert trimmed.nodesets(path) == [".nodeset v(vdd)=3.3", ".nodeset v(xdut.xcore.xopen.xvi.nqc)=1.74312"]


@pytest.mark.parametrize("text, message", [
    ("", "holds no node voltages"),
    ("* only a comment\n", "holds no node voltages"),
    (".ic v(vdd) = \n", "unexpected line"),
    ("v(vdd) = 3.3\n", "unexpected line"),
])
def test_garbled_node_files_are_refused(tmp_path, text, message):
    path = tmp_path / "loop_start.ic"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        trimmed.nodesets(path)


def test_a_missing_node_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        trimmed.nodesets(tmp_path / "absent.ic")


def test_the_stair_decks_relax_the_tolerance_that_a_rerun_leaves_out():
    # a rerun at the configuration's tolerance needs the deck's own relaxed line to leave out
    for bench in ("quadrature", "surface"):
        lines = (trimmed.BENCHES / f"{bench}.spice").read_text().splitlines()
        assert sum(bool(trimmed.RELAXED.match(line.strip())) for line in lines) == 1


def test_search_failure_is_found_inside_a_line_of_model_warnings():
    assert trimmed.SEARCH_FAILED.search("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    assert trimmed.SEARCH_FAILED.search("OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage\nOSDIWarning: Dynamic gmin stepping failed\n")
    assert not trimmed.SEARCH_FAILED.search("Note: Dynamic gmin stepping completed\n")
