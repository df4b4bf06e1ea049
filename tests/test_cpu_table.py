# Tests of the CPU table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cpu_table  # noqa: E402

RUSAGE = """Total analysis time (seconds) = 140.2
Total elapsed time (seconds) = {elapsed}
Accepted timepoints = {points}
Total iterations = {iterations}
Transient load time = 80.5
"""


def write_run(folder, stem, elapsed=100.0, points=4000, iterations=12000, ramp_times=(1e-6, 5e-6, 20e-6)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text("* deck\n.end\n")
    (folder / f"{stem}.log").write_text("Circuit: deck\n" + RUSAGE.format(elapsed=elapsed, points=points,
                                                                         iterations=iterations))
    (folder / f"{stem}.dat").write_text("time v(a)\n" + "".join(f"{time:g} 0\n" for time in ramp_times))


def test_groups_samples_and_names_each_run(tmp_path):
    spec = tmp_path / "spec" / "quadrature"
    for sample in (1, 2):
        write_run(spec / f"tt_sample_{sample}", "trim", elapsed=110.0)
        write_run(spec / f"tt_sample_{sample}", "quadrature", elapsed=90.0)
    write_run(spec / "tt_sample_2", "trim_strict", elapsed=200.0)
    rows = cpu_table.collect(tmp_path, None)
    kinds = rows[("quadrature", "tt samples")]
    assert kinds["tester pass"]["runs"] == 2 and kinds["tester pass"]["cpu"] == 220.0
    assert kinds["evaluation"]["runs"] == 2
    assert kinds["tester pass, strict rerun"]["runs"] == 1
    assert kinds["evaluation"]["ramp"] == 4
    text = cpu_table.table(rows)
    assert text.splitlines()[-1].startswith("| all | | | | 600 | 10.0 |")


def test_a_log_without_rusage_is_an_error(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt"
    write_run(folder, "deck")
    (folder / "deck.log").write_text("Circuit: deck\nno counts here\n")
    with pytest.raises(cpu_table.TableError, match="rusage all"):
        cpu_table.collect(tmp_path, None)


def test_process_times_replace_the_log_figure_and_must_cover_every_run(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt"
    write_run(folder, "deck", elapsed=50.0)
    times = tmp_path / "times.log"
    times.write_text(f"40.0 2.5 60.1|{folder}|ngspice -b deck.sp\n")
    rows = cpu_table.collect(tmp_path, cpu_table.process_times(times))
    assert rows[("offset", "tt")]["evaluation"]["cpu"] == 42.5
    write_run(tmp_path / "spec" / "offset" / "fast_hot", "deck")
    with pytest.raises(cpu_table.TableError, match="no process time"):
        cpu_table.collect(tmp_path, cpu_table.process_times(times))


def test_garbled_times_and_an_empty_folder_fail(tmp_path):
    times = tmp_path / "times.log"
    times.write_text("not a time line\n")
    with pytest.raises(cpu_table.TableError, match="unexpected line"):
        cpu_table.process_times(times)
    assert cpu_table.main([str(tmp_path)]) == 1
