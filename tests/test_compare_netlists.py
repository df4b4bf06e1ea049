# Tests of the netlist comparison

import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "compare_netlists.py"
sys.path.insert(0, str(TOOL.parent))
import compare_netlists  # noqa: E402

CELL = """** sch_path: /somewhere/xschem/mirror.sch
**.subckt mirror VDD VSS IN OUT0 OUT1 OUT2
*+ OUT3
*.iopin VDD
*.iopin VSS
XMREF IN IN VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMOUT0 OUT0 IN VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMOUT1 OUT1 IN VSS VSS sg13_hv_nmos w=20u l=4u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XR0 OUT2 MID VSS rppd w=2e-6 l=15.21e-6 m=1 b=0
XR1 MID OUT3 VSS rppd w=2e-6 l=15.21e-6
+ m=1 b=0
XQ0 OUT2 IN VSS VSS npn13G2 Nx=1 selft=0
CW0 IN VSS 50f m=1
**.ends
.end
"""


def write(folder, text, cell="mirror"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(text)
    return folder


def compare(tmp_path, drawn, any_order=False, allow_renames=False):
    write(tmp_path / "reference", CELL)
    write(tmp_path / "drawn", drawn)
    print(f"comparing {len(drawn.splitlines())} lines, any order {any_order}, renames {allow_renames}")
    return compare_netlists.compare_cell("mirror", tmp_path / "reference", tmp_path / "drawn", any_order, allow_renames)


def test_identical_netlists_pass(tmp_path):
    verdict, problems = compare(tmp_path, CELL.replace("/somewhere", "/elsewhere"))
    assert problems == []
    assert verdict == "identical in order, 7 devices"


def test_a_continued_line_equals_a_joined_one(tmp_path):
    joined = CELL.replace("l=15.21e-6\n+ m=1", "l=15.21e-6 m=1")
    assert compare(tmp_path, joined)[1] == []


def test_swapped_nodes_fail(tmp_path):
    swapped = CELL.replace("XMOUT0 OUT0 IN VSS", "XMOUT0 IN OUT0 VSS")
    problems = compare(tmp_path, swapped)[1]
    assert len(problems) == 1 and "XMOUT0" in problems[0]
    assert compare(tmp_path, swapped, any_order=True)[1]


def test_a_changed_width_fails(tmp_path):
    narrower = CELL.replace("XMOUT1 OUT1 IN VSS VSS sg13_hv_nmos w=20u", "XMOUT1 OUT1 IN VSS VSS sg13_hv_nmos w=10u")
    assert compare(tmp_path, narrower)[1]
    problems = compare(tmp_path, narrower, any_order=True)[1]
    assert problems[0].startswith("missing 1 x out1 in vss vss sg13_hv_nmos w=20u")
    assert problems[1].startswith("extra 1 x out1 in vss vss sg13_hv_nmos w=10u")


def test_a_changed_junction_area_fails(tmp_path):
    assert compare(tmp_path, CELL.replace("as=6.8p", "as=3.4p"))[1]


def test_a_dropped_device_fails(tmp_path):
    dropped = CELL.replace("XQ0 OUT2 IN VSS VSS npn13G2 Nx=1 selft=0\n", "")
    for any_order in (False, True):
        problems = compare(tmp_path, dropped, any_order=any_order)[1]
        assert problems[0] == "6 devices, reference 7"
        assert "missing 1 x out2 in vss vss npn13g2 nx=1 selft=0" in problems


def test_a_reordered_netlist_fails_unless_any_order(tmp_path):
    lines = CELL.splitlines(keepends=True)
    moved = "".join(lines[:5] + [lines[6], lines[5]] + lines[7:])
    problems = compare(tmp_path, moved)[1]
    assert len(problems) == 2 and "XMOUT0" in problems[0] and "XMREF" in problems[1]
    verdict, problems = compare(tmp_path, moved, any_order=True)
    assert problems == []
    assert verdict == "same multiset of 7 devices, 5 in their reference place"


def test_renames_fail_unless_allowed(tmp_path):
    renamed = CELL.replace("XR0 ", "XRL_0 ").replace("XR1 ", "XRL_1 ")
    assert compare(tmp_path, renamed)[1] == ["XR0 renamed XRL_0", "XR1 renamed XRL_1"]
    verdict, problems = compare(tmp_path, renamed, allow_renames=True)
    assert problems == []
    assert verdict.endswith("2 renamed (XR0 as XRL_0 to XR1 as XRL_1)")


def test_port_order_counts(tmp_path):
    problems = compare(tmp_path, CELL.replace("VDD VSS IN", "VSS VDD IN"), any_order=True)[1]
    assert problems == ["ports vss vdd in out0 out1 out2 out3, reference vdd vss in out0 out1 out2 out3"]
    assert compare(tmp_path, CELL.replace("*+ OUT3\n", ""))[1]


@pytest.mark.parametrize("garbled", [
    "",
    CELL.replace("**.subckt mirror", "** mirror"),
    CELL.replace("XQ0 OUT2 IN VSS VSS npn13G2 Nx=1 selft=0", "XQ0 OUT2"),
    CELL.replace("XQ0 ", "5Q0 "),
    CELL.replace("Nx=1", "Nx="),
    CELL.replace("XMOUT0 ", "XMREF "),
    CELL.replace("CW0 IN VSS", "+ CW0 IN VSS").replace("XQ0 OUT2 IN VSS VSS npn13G2 Nx=1 selft=0\n", "XQ0 OUT2 IN VSS VSS npn13G2 Nx=1 selft=0\n\n"),
    CELL.replace("50f", "50\x00f"),
])
def test_garbled_input_fails(tmp_path, garbled):
    with pytest.raises(compare_netlists.NetlistError):
        compare(tmp_path, garbled)


def test_command_line_reports_and_fails(tmp_path):
    write(tmp_path / "reference", CELL)
    write(tmp_path / "drawn", CELL.replace("w=20u", "w=10u"))
    write(tmp_path / "reference", CELL.replace("mirror", "other"), cell="other")
    write(tmp_path / "drawn", CELL.replace("mirror", "other"), cell="other")
    done = subprocess.run([sys.executable, str(TOOL), "--reference", str(tmp_path / "reference"),
                           "--netlists", str(tmp_path / "drawn")], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1
    assert "mirror: DIFFERENT" in done.stdout
    assert "other: identical in order, 7 devices" in done.stdout
    assert "1 of 2 cells match the reference" in done.stdout


def test_command_line_fails_on_a_missing_netlist(tmp_path):
    write(tmp_path / "reference", CELL)
    (tmp_path / "drawn").mkdir()
    done = subprocess.run([sys.executable, str(TOOL), "--reference", str(tmp_path / "reference"),
                           "--netlists", str(tmp_path / "drawn")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "mirror: ERROR cannot read" in done.stdout
    missing = subprocess.run([sys.executable, str(TOOL), "--reference", str(tmp_path / "none"),
                              "--netlists", str(tmp_path / "drawn")], capture_output=True, text=True)
    assert missing.returncode == 2 and "no reference folder" in missing.stderr
