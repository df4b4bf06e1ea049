# Tests of the CI's timer

import re
import subprocess
import sys
from pathlib import Path

TIMER = Path(__file__).resolve().parent.parent / "tools" / "timed.py"
LINE = re.compile(r"^== (.+): (\d+) s wall, (\d+) s CPU \(([\d.]+) core-minutes; user ([\d.]+) s, system ([\d.]+) s\), "
                  r"exit status (-?\d+)$", re.M)


def timed(*arguments):
    return subprocess.run([sys.executable, str(TIMER), *arguments], capture_output=True, text=True)


def test_counts_the_cpu_of_a_grandchild():
    # a shell that runs a busy Python: the CPU is the grandchild's
    busy = f"{sys.executable} -c 'import time; end = time.process_time() + 1.5\nwhile time.process_time() < end: pass'"
    done = timed("--label", "busy", "sh", "-c", busy)
    match = LINE.search(done.stdout)
    assert done.returncode == 0 and match, done.stdout + done.stderr
    assert match[1] == "busy"
    user, system = float(match[5]), float(match[6])
    assert 1.4 <= user + system < 3.0


def test_passes_the_exit_status_through():
    done = timed("--label", "failing", "sh", "-c", "exit 3")
    assert done.returncode == 3
    assert LINE.search(done.stdout)[7] == "3"


def test_a_missing_command_fails():
    done = timed("--label", "missing", "no-such-command-here")
    assert done.returncode == 127
    assert "cannot run no-such-command-here" in done.stderr


def test_usage_errors():
    assert timed().returncode == 2
    assert timed("--label", "nothing").returncode == 2
    assert timed("busy", "true").returncode == 2
