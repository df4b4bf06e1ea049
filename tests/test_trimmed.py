# The command benches' helpers: node voltages from ngspice's wrnodev as .nodeset lines, and the
# stair decks' loosenings that a rerun leaves out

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


def own_lines(bench):
    deck = (trimmed.BENCHES / f"{bench}.spice").resolve()
    origins = []
    body = trimmed._flatten(deck, origins=origins)
    return body, [origin == deck for origin in origins]


@pytest.mark.parametrize("bench", ["quadrature", "surface"])
def test_the_stair_decks_rerun_without_any_loosening(bench):
    body, own = own_lines(bench)
    kept, left_out = trimmed.strict(body, own)
    assert any(line.lower().startswith(".options") for line in left_out)

    # what is left of the kind is the fixture's own defaults
    assert all(not own[number] for number in trimmed.loosenings(kept))


def test_every_kind_of_loosening_is_left_out():
    lines = ["* a deck", ".param tester=1 stair_hold=40u", ".options reltol=1e-3", ".OPTION trtol=7",
             ".param clock_spacing={100n}", ".control",
             "set wr_singlescale", "set xtrtol=7", "tran 10u 1m", ".endc"]
    kept, left_out = trimmed.strict(lines)
    assert left_out == [".options reltol=1e-3", ".OPTION trtol=7", ".param clock_spacing={100n}", "set xtrtol=7"]
    assert kept[0:2] == lines[0:2] and kept[5:7] == lines[5:7] and kept[8:10] == lines[8:10]
    assert kept[2] == "* .options reltol=1e-3 left out for this run"

    # lines that are not the deck's own stay
    assert trimmed.strict(lines, [number != 2 for number in range(len(lines))])[0][2] == lines[2]


def test_a_loosening_beside_other_parameters_is_refused():
    with pytest.raises(MeasureError, match="line of its own"):
        trimmed.loosenings([".param stair_hold=40u clock_spacing=100n"])


@pytest.fixture
def stair_bench(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "fixture.spice").write_text("* fixture\n.param clock_spacing=0\n")
    (benches / "stairs.spice").write_text("luzquad stairs\n.include fixture.spice\n.param clock_spacing=100n\n"
                                          ".options reltol=1e-3\n.control\nset xtrtol=7\ntran 10u 1m\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param vdd_core=1.2\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "PDK_ROOT": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(trimmed, "BENCHES", benches)
    monkeypatch.setattr(trimmed, "reruns", 0)
    return tmp_path


def fake_ngspice(logs):
    """A stand-in for ngspice that writes the next of the given log texts."""
    def run(path, log_path, stop_at):
        log_path.write_text(logs.pop(0))
        return 0
    return run


def test_a_stopped_stair_deck_runs_again_without_its_loosenings(stair_bench, monkeypatch, capsys):
    monkeypatch.setattr(trimmed, "_run", fake_ngspice(["doAnalyses: TRAN:  Timestep too small\n", "Total iterations = 1\n"]))
    trimmed.simulate("stairs", "trim", {"INDEX": 16}, tester=True)
    message = capsys.readouterr().err
    assert "run again without the deck's loosenings: .param clock_spacing=100n; " \
           ".options reltol=1e-3; set xtrtol=7" in message
    assert trimmed.reruns == 1
    assert (stair_bench / "trim_strict.log").exists()

    # the rerun's deck holds the fixture's clock and none of the loosenings
    deck = (stair_bench / "trim_strict.sp").read_text().splitlines()
    left = [deck[number] for number in trimmed.loosenings(deck)]
    assert left == [".param clock_spacing=0"]
    assert "set xtrtol=7" in (stair_bench / "trim.sp").read_text()


def test_a_rerun_that_stops_again_fails(stair_bench, monkeypatch):
    monkeypatch.setattr(trimmed, "_run", fake_ngspice(["Timestep too small\n"] * 2))
    with pytest.raises(MeasureError, match="trim_strict: ngspice failed"):
        trimmed.simulate("stairs", "trim", {}, tester=True)
    assert trimmed.reruns == 1


def test_other_failures_are_not_run_again(stair_bench, monkeypatch):
    monkeypatch.setattr(trimmed, "_run", fake_ngspice(["Error: no such vector\n"]))
    with pytest.raises(MeasureError, match="trim: ngspice failed"):
        trimmed.simulate("stairs", "trim", {}, tester=True)
    assert trimmed.reruns == 0


def test_search_failure_is_found_inside_a_line_of_model_warnings():
    assert trimmed.SEARCH_FAILED.search("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    assert trimmed.SEARCH_FAILED.search("OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage\nOSDIWarning: Dynamic gmin stepping failed\n")
    assert not trimmed.SEARCH_FAILED.search("Note: Dynamic gmin stepping completed\n")


def test_benches_of_one_run_share_a_tester_pass(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=3.3\n.param vdd_core=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(trimmed, "TESTER_PASSES", tmp_path / "passes")
    runs = []

    def fake_run(bench, name, codes, tester, extra=()):
        runs.append(name)
        (trimmed.Path(trimmed._environment("SIGNOFF_DIR")) / "quadrature.dat").write_text(f"record {len(runs)}\n")

    monkeypatch.setattr(trimmed, "from_operating_point", fake_run)
    mid = {name: code.mid for name, code in trimmed.trim.CODES.items()}

    def bench(folder_name, netlist_text):
        folder = tmp_path / folder_name
        folder.mkdir()
        (folder / "cells.spice").write_text(netlist_text)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        trimmed.tester_pass(mid)
        return (folder / "quadrature.dat").read_text()

    # the same netlist under another bench's heading: one pass, its record taken
    assert bench("quadrature", "* The cells of bench quadrature\nr1 a 0 1k\n") == "record 1\n"
    assert bench("channel", "* The cells of bench channel\nr1 a 0 1k\n") == "record 1\n"
    assert runs == ["trim"]
    # another netlist runs its own pass
    assert bench("fault", "* The cells of bench channel\nr1 a 0 2k\n") == "record 2\n"
    assert runs == ["trim", "trim"]
