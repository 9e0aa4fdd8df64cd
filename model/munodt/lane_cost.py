"""The lane's cost, side by side (design review V5): the lane of an earlier commit (REFERENCE_COMMIT: its netlists,
code and settings, run from its own tree) and the lane of this tree, on the same machine at tt and at ff_cold, and
whether the answers are the same.

    make lane-cost        (python -m munodt.lane_cost [--jobs 1|2|3]; results in build/lane_cost)

The reference tree is a git worktree of REFERENCE_COMMIT in build/lane_cost/reference, with its own make netlists;
each lane is that tree's lane bench, run by the sign-off command (signoff sim) from its own tree. The CPU time of
a run is that of the whole sign-off command with every child process (wait4); each lane's own lane_cpu_s is
printed beside it. The script prints the ratio of the CPU times (present / reference), the largest difference of
the clock (CLK_E, CLK_O at VDD/2) and data (slicer input through zero) crossings, whether every bit decision is
the same, and the eye width and height agreement, and exits non-zero when a criterion is missed or a run fails.
It needs the project's git history.
"""

import os
import subprocess
import sys
import time
import tomllib

import numpy as np

from . import eye, lane, spice
from .corner import ROOT, BenchError

REFERENCE_COMMIT = "50e190d"  # the lane before design review V5's cuts: 2 ps trap, B-source drivers
CORNERS = ("tt", "ff_cold")
OUT = ROOT / "build" / "lane_cost"
TREE = OUT / "reference"
JOBS = 3                      # simulations at once
CPU_RATIO_MAX = 0.5           # present / reference
CROSSING_MAX = 0.5e-12        # s, clock and data crossings
EYE_WIDTH_PCT = 1.0
EYE_HEIGHT_PCT = 3.0          # it sits on the slope of the slicers' kickback (design review V7)
CONFIG = "signoff/munodt.toml"
LIMITS = ROOT / "signoff" / "munodt.limits.toml"
SIDES = ("reference", "present")


# ---------------------------------------------------------------- runs

def corner_environment(name):
    """SIGNOFF_* of a corner from the project's corner table, as the sign-off command sets them."""
    corners = {one["name"]: one for one in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if name not in corners:
        raise BenchError(f"no corner {name} in {LIMITS.name}")
    one, params = corners[name], corners[name].get("params", {})
    return {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": one["process"], "SIGNOFF_VDD": str(one["vdd"]),
            "SIGNOFF_TEMP": str(one["temp"]), "SIGNOFF_RES_SCALE": str(params["res_scale"]),
            "SIGNOFF_CAP_SCALE": str(params["cap_scale"]), "SIGNOFF_VDDQ": str(params["vddq"])}


def git(*arguments, where=ROOT):
    done = subprocess.run(["git", "-C", str(where), *arguments], capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout.strip()


def reference_tree(commit=REFERENCE_COMMIT, tree=TREE):
    """The worktree of commit at tree, made or reset to it, with the venv of this tree and its own netlists."""
    full = git("rev-parse", "--verify", f"{commit}^{{commit}}")
    if tree.exists() and (not (tree / ".git").exists() or git("rev-parse", "HEAD", where=tree) != full
                          or git("status", "--porcelain", "--untracked-files=no", where=tree)):
        git("worktree", "remove", "--force", str(tree))
    git("worktree", "prune")
    if not tree.exists():
        git("worktree", "add", "--detach", str(tree), full)
    venv = tree / "build" / "venv"
    if not venv.exists():
        venv.parent.mkdir(parents=True, exist_ok=True)
        venv.symlink_to((ROOT / "build" / "venv").resolve())
    done = subprocess.run(["make", "netlists"], cwd=tree, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"make netlists in the reference tree failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    return tree


def run_folder(corner, side):
    return OUT / corner / side / "spec" / "lane" / corner


class Job:
    """One lane run in the background, from its own tree; its CPU time with every child process when it ends."""

    def __init__(self, corner, side, tree):
        self.corner, self.side, self.tree = corner, side, tree
        self.name = f"{side} at {corner}"
        self.log = OUT / corner / f"{side}.log"
        self.command = ["signoff", "sim", CONFIG, "lane", "--corner", corner, "--out", str(OUT / corner / side)]
        self.pid = self.returncode = self.cpu_seconds = None

    def start(self):
        self.log.parent.mkdir(parents=True, exist_ok=True)
        with open(self.log, "w") as log:
            self.pid = subprocess.Popen(self.command, cwd=self.tree, stdout=log, stderr=subprocess.STDOUT).pid

    def done(self):
        """True once ended; wait4 reaps it, and its rusage holds the CPU time of its whole tree of processes."""
        if self.returncode is not None:
            return True
        pid, status, usage = os.wait4(self.pid, os.WNOHANG)
        if pid == 0:
            return False
        self.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        self.record.parent.mkdir(parents=True, exist_ok=True)
        self.record.write_text(f"{self.cpu_seconds:.3f} {self.returncode}\n")
        return True

    @property
    def record(self):
        """The run's CPU seconds and exit code, kept for a later --compare."""
        return OUT / self.corner / f"{self.side}.cpu"

    def read(self):
        if not self.record.is_file():
            raise BenchError(f"{self.name}: no {self.record.name}; run make lane-cost first")
        try:
            cpu, code = self.record.read_text().split()
            self.cpu_seconds, self.returncode = float(cpu), int(code)
        except ValueError:
            raise BenchError(f"{self.record} holds no CPU time and exit code") from None


def run_all(jobs, most=JOBS):
    """Every job in order, at most most at once."""
    waiting, running = list(jobs), []
    while waiting or running:
        for job in [one for one in running if one.done()]:
            running.remove(job)
            print(f"  {job.name}: ended with code {job.returncode}, {job.cpu_seconds:.1f} CPU-s", flush=True)
        while waiting and len(running) < most:
            job = waiting.pop(0)
            job.start()
            running.append(job)
            print(f"  {job.name}: started", flush=True)
        time.sleep(2)


# ---------------------------------------------------------------- comparison

def figures_of(log):
    if not log.is_file():
        raise BenchError(f"{log} was not written")
    values = spice.measures(log.read_text())
    if "lane_cpu_s" not in values:
        raise BenchError(f"{log} holds no lane_cpu_s: the run did not end; see it")
    return values


def matched_difference(first, second, start, stop, name):
    """Largest time difference between the crossings of first in [start, stop] and the nearest of second (and the
    other way round), with the counts; any crossing with no partner within 20 ps counts as unmatched."""
    worst, unmatched = 0.0, 0
    for one, other in ((first, second), (second, first)):
        inside = one[(one > start) & (one < stop)]
        if not inside.size or not other.size:
            raise BenchError(f"{name}: no crossings in the compared window")
        index = np.searchsorted(other, inside).clip(1, other.size - 1)
        nearest = np.minimum(np.abs(other[index] - inside), np.abs(other[index - 1] - inside))
        unmatched += int(np.count_nonzero(nearest > 20e-12))
        worst = max(worst, float(nearest[nearest <= 20e-12].max(initial=0.0)))
    count = int(np.count_nonzero((first > start) & (first < stop)))
    return worst, unmatched, count


def lined_up(reference, present, most=8):
    """The shift within +-most bits (present's bit k is reference's bit k + shift) at which the two streams of
    decisions differ least, as (shift, bits compared, bits that differ). A demux that frames its words otherwise
    hands the same decisions over some bits earlier or later; the smallest shift wins a tie."""
    reference, present = np.asarray(reference), np.asarray(present)
    best = None
    for shift in sorted(range(-most, most + 1), key=abs):
        first, second = (reference[shift:], present) if shift >= 0 else (reference, present[-shift:])
        count = min(first.size, second.size)
        if count == 0:
            continue
        differ = int(np.count_nonzero(first[:count] != second[:count]))
        if best is None or differ < best[2]:
            best = (shift, count, differ)
    if best is None:
        raise BenchError("no decisions to compare")
    return best


def compare(corner, cpu):
    """The figures and the criteria of one corner, as (lines, failures); cpu: {side: CPU seconds of its run}."""
    figures = {side: figures_of(run_folder(corner, side) / "command.log") for side in SIDES}
    reference, present = figures["reference"], figures["present"]
    columns = lane.PROBES + ["ivdd"]
    tables = [spice.read_table(run_folder(corner, side) / "lane.txt", columns) for side in SIDES]
    vdd = float(corner_environment(corner)["SIGNOFF_VDD"])
    stop = min(table["time"][-1] for table in tables) - lane.UNIT
    lines, failures = [f"== {corner}"], []

    def judge(text, ok):
        lines.append(f"  {text}: {'met' if ok else 'MISSED'}")
        if not ok:
            failures.append(f"{corner}: {text}")

    if any(cpu.get(side) is None or not cpu[side] > 0 for side in SIDES):
        raise BenchError(f"no CPU time for a run at {corner}")
    lines.append(f"  lane_cpu_s as each lane printed it: {present['lane_cpu_s']:.1f} s present, "
                 f"{reference['lane_cpu_s']:.1f} s reference")
    ratio = cpu["present"] / cpu["reference"]
    judge(f"CPU of the whole run {cpu['present']:.1f} s present against {cpu['reference']:.1f} s reference, ratio "
          f"{ratio:.3f} (at most {CPU_RATIO_MAX})", ratio <= CPU_RATIO_MAX)
    for label, waveform, level in (("clk_e", lambda t: t["xrx.clk_e"], vdd / 2), ("clk_o", lambda t: t["xrx.clk_o"], vdd / 2),
                                   ("data", lambda t: t["xrx.outp"] - t["xrx.outn"], 0.0)):
        found = [{edge: eye.crossings(t["time"], waveform(t), level, edge, label) for edge in ("rise", "fall")}
                 for t in tables]
        worst, unmatched, count = 0.0, 0, 0
        for edge in ("rise", "fall"):
            one = matched_difference(found[0][edge], found[1][edge], lane.FIRST_WORD, stop, label)
            worst, unmatched, count = max(worst, one[0]), unmatched + one[1], count + one[2]
        judge(f"{label} crossings: {count} in the compared window, largest difference {worst * 1e12:.3f} ps "
              f"(at most {CROSSING_MAX * 1e12:g}), {unmatched} without a partner within 20 ps",
              worst <= CROSSING_MAX and unmatched == 0)
    streams = [lane.received_words(table, vdd)[1] for table in tables]
    shift, count, differ = lined_up(*streams)
    same = differ == 0 and count >= lane.LEAST_BITS
    judge(f"bit decisions: {streams[1].size} present, {streams[0].size} reference, {count} compared with the present "
          f"words {shift:+d} bits on the reference's, {differ} differ; every one the same: {'yes' if same else 'no'}",
          same)
    width = 100 * abs(present["eye_width_ui"] - reference["eye_width_ui"]) / reference["eye_width_ui"]
    judge(f"eye width {present['eye_width_ui']:.4f} UI against {reference['eye_width_ui']:.4f} UI, {width:.2f} % "
          f"(at most {EYE_WIDTH_PCT:g} %)", width <= EYE_WIDTH_PCT)
    height = 100 * abs(present["eye_height_mv"] - reference["eye_height_mv"]) / reference["eye_height_mv"]
    judge(f"eye height {present['eye_height_mv']:.2f} mV against {reference['eye_height_mv']:.2f} mV, {height:.2f} % "
          f"(at most {EYE_HEIGHT_PCT:g} %)", height <= EYE_HEIGHT_PCT)
    lines.append(f"  {'figure':28s} {'reference':>12s} {'present':>12s}")
    for name in reference:
        if name in present:
            lines.append(f"  {name:28s} {reference[name]:12.6g} {present[name]:12.6g}")
    return lines, failures


def main(argv):
    """--jobs N: N runs at once; --compare: no runs, the comparison of the last ones again."""
    most, again = JOBS, argv[1:] == ["--compare"]
    if len(argv) == 3 and argv[1] == "--jobs" and argv[2] in ("1", "2", "3"):
        most = int(argv[2])
    elif argv[1:] and not again:
        print("usage: python -m munodt.lane_cost [--jobs 1|2|3 | --compare]", file=sys.stderr)
        return 2
    if again:
        jobs = [Job(corner, side, TREE if side == "reference" else ROOT) for corner in CORNERS for side in SIDES]
        try:
            for job in jobs:
                job.read()
        except BenchError as error:
            print(f"lane cost failed: {error}", file=sys.stderr)
            return 1
        return report(jobs)
    try:
        tree = reference_tree()
        print("lane cost, side by side on this machine (transistor lane)")
        print(f"  reference: commit {git('rev-parse', '--short', 'HEAD', where=tree)}, from {tree}")
        print(f"  present: commit {git('rev-parse', '--short', 'HEAD')}"
              f"{' with uncommitted changes' if git('status', '--porcelain', '--untracked-files=no') else ''}, from {ROOT}")
        for corner in CORNERS:
            subprocess.run(["rm", "-rf", str(OUT / corner)], check=True)
        jobs = [Job(corner, side, tree if side == "reference" else ROOT) for corner in CORNERS for side in SIDES]
        # the references first: they are the longer runs
        jobs.sort(key=lambda job: job.side != "reference")
        run_all(jobs, most)
    except BenchError as error:
        print(f"lane cost failed: {error}", file=sys.stderr)
        return 1
    return report(jobs)


def report(jobs):
    """The comparison at every corner, printed and written to report.txt; 1 if a criterion is missed."""
    lines, failures = [], []
    for corner in CORNERS:
        cpu = {job.side: job.cpu_seconds for job in jobs if job.corner == corner}
        ended = [f"{job.name} ended with code {job.returncode}; see {job.log}" for job in jobs
                 if job.corner == corner and job.returncode]
        try:
            more, missed = compare(corner, cpu)
        except BenchError as error:
            more, missed = [f"== {corner}", f"  no comparison: {error}"], [f"{corner}: {error}"]
        lines += more + [f"  {one}" for one in ended]
        failures += missed
    text = "\n".join(lines)
    print(text)
    (OUT / "report.txt").write_text(text + "\n")
    if failures:
        print(f"lane cost: {len(failures)} criteria missed", file=sys.stderr)
        return 1
    print("lane cost: every criterion met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
