""".ci/timed: a stage's wall time and its children's CPU time, grandchildren included."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# a second of CPU time in a grandchild, then a second of sleep
SPIN = f"{sys.executable} -c 'import time\nstart = time.process_time()\nwhile time.process_time() - start < 1: pass'"


def timed(tmp_path, *command):
    times = tmp_path / "times.tsv"
    done = subprocess.run(["bash", str(ROOT / ".ci/timed"), "stage", *command], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "HOME": "", "CI_TIMES": str(times)})
    rows = [line.split("\t") for line in times.read_text().splitlines()] if times.exists() else []
    return done, rows


def test_cpu_and_wall_of_a_grandchild(tmp_path):
    done, rows = timed(tmp_path, "bash", "-c", f"{SPIN}; sleep 1")
    assert done.returncode == 0, done.stderr
    assert len(rows) == 1 and rows[0][:2] == ["0", "stage"]
    wall, user, system = map(float, rows[0][2:])
    assert 1.9 < wall < 6
    assert 0.95 < user + system < 1.6
    assert "== time stage: wall" in done.stdout


def test_failure_is_passed_on(tmp_path):
    done, rows = timed(tmp_path, "bash", "-c", "exit 3")
    assert done.returncode == 3
    assert "failed with code 3" in done.stdout and len(rows) == 1


def test_missing_command_fails(tmp_path):
    done, rows = timed(tmp_path, "no-such-command-here")
    assert done.returncode == 127
