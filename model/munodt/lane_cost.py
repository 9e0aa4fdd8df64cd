"""The lane's cost, side by side (design review V5): the lane at the settings it ran with before (REFERENCE) and at
the chosen ones (lane.CHOSEN), on the same machine at tt and at ff_cold, and whether the answers are the same.

    make lane-cost        (python -m munodt.lane_cost; results in build/lane_cost)

Each corner's chosen lane is the lane bench itself, run by the sign-off command (signoff sim); its reference runs
the same lane code with REFERENCE, at the same corner, on the header and cells of that run. Both print lane_cpu_s,
the CPU time of the whole lane (held code, aperture, model part, transient) with every child process. The script
prints the ratio of the CPU times, the largest difference of the clock (CLK_E, CLK_O at VDD/2) and data (slicer
input through zero) crossings, whether every bit decision is the same, and the eye width and height agreement,
and exits non-zero when a criterion is missed or a run fails.
"""

import os
import subprocess
import sys
import time
import tomllib

import numpy as np

from . import bench, eye, lane, spice
from .corner import ROOT, BenchError

# The lane as it ran before design review V5: .tran 1p STOP 0 2p uic with method=trap from power-up on, and
# the slicer's aperture searched for within a whole UI either side of the CLK crossing. 2.5 CPU s a bit.
REFERENCE = lane.Settings("reference", max_step=2e-12, method="trap", breakpoints=True, aperture_bracket=lane.UNIT)

CORNERS = ("tt", "ff_cold")
OUT = ROOT / "build" / "lane_cost"
JOBS = 3                      # simulations at once
CPU_RATIO_MAX = 0.5           # chosen / reference
CROSSING_MAX = 0.5e-12        # s, clock and data crossings
EYE_WIDTH_PCT = 1.0
EYE_HEIGHT_PCT = 3.0          # it sits on the slope of the slicers' kickback (design review V7)
CONFIG = "signoff/munodt.toml"
LIMITS = ROOT / "signoff" / "munodt.limits.toml"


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


def chosen_folder(corner):
    return OUT / corner / "chosen" / "spec" / "lane" / corner


def reference_folder(corner):
    return OUT / corner / "reference"


class Job:
    """One lane run in the background: its command, its environment, when it may start, and its log."""

    def __init__(self, name, command, log, ready=lambda: True, environment=None):
        self.name, self.command, self.log, self.ready, self.environment = name, command, log, ready, environment
        self.process = None

    def start(self):
        self.log.parent.mkdir(parents=True, exist_ok=True)
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(self.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                            env=self.environment)

    def done(self):
        return self.process is not None and self.process.poll() is not None


def jobs_for(corner):
    folder = OUT / corner
    chosen = Job(f"chosen at {corner}", ["signoff", "sim", CONFIG, "lane", "--corner", corner, "--out",
                                         str(folder / "chosen")], folder / "chosen.log")
    header, cells = chosen_folder(corner) / "header.spice", chosen_folder(corner) / "cells.spice"
    init = folder / "chosen" / "spice" / ".spiceinit"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "model"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(cells), SPICE_USERINIT_DIR=str(init.parent),
                       SIGNOFF_DIR=str(reference_folder(corner)), **corner_environment(corner))
    reference = Job(f"reference at {corner}", [sys.executable, "-m", "munodt.lane_cost", "reference"],
                    folder / "reference.log", lambda: header.is_file() and cells.is_file() and init.is_file(),
                    environment)
    return chosen, reference


def run_all(jobs, most=JOBS):
    """Every job in order, at most most at once, each when it is ready."""
    waiting, running = list(jobs), []
    while waiting or running:
        for job in [one for one in running if one.done()]:
            running.remove(job)
            print(f"  {job.name}: ended with code {job.process.returncode}", flush=True)
        while waiting and len(running) < most and waiting[0].ready():
            job = waiting.pop(0)
            job.start()
            running.append(job)
            print(f"  {job.name}: started", flush=True)
        if waiting and not running:
            raise BenchError(f"{waiting[0].name} can't start: the chosen run wrote no header, cells or .spiceinit")
        time.sleep(2)


def run_reference():
    """The lane with REFERENCE, at the corner that the environment names; prints its figures as the bench does."""
    return bench.report("lane (reference settings)", lambda: lane.measure("none", REFERENCE))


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


def compare(corner):
    """The figures and the criteria of one corner, as (lines, failures)."""
    reference = figures_of(OUT / corner / "reference.log")
    chosen = figures_of(chosen_folder(corner) / "command.log")
    columns = lane.PROBES + ["ivdd"]
    tables = [spice.read_table(folder / "lane.txt", columns) for folder in (reference_folder(corner), chosen_folder(corner))]
    vdd = float(corner_environment(corner)["SIGNOFF_VDD"])
    stop = min(table["time"][-1] for table in tables) - lane.UNIT
    lines, failures = [f"== {corner}"], []

    def judge(text, ok):
        lines.append(f"  {text}: {'met' if ok else 'MISSED'}")
        if not ok:
            failures.append(f"{corner}: {text}")

    ratio = chosen["lane_cpu_s"] / reference["lane_cpu_s"]
    judge(f"CPU {chosen['lane_cpu_s']:.1f} s chosen against {reference['lane_cpu_s']:.1f} s reference, ratio "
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
    same = streams[0].size == streams[1].size and bool(np.array_equal(streams[0], streams[1]))
    differ = int(np.count_nonzero(streams[0] != streams[1])) if streams[0].size == streams[1].size else -1
    judge(f"bit decisions: {streams[1].size} chosen, {streams[0].size} reference, {differ} differ; "
          f"every one the same: {'yes' if same else 'no'}", same)
    width = 100 * abs(chosen["eye_width_ui"] - reference["eye_width_ui"]) / reference["eye_width_ui"]
    judge(f"eye width {chosen['eye_width_ui']:.4f} UI against {reference['eye_width_ui']:.4f} UI, {width:.2f} % "
          f"(at most {EYE_WIDTH_PCT:g} %)", width <= EYE_WIDTH_PCT)
    height = 100 * abs(chosen["eye_height_mv"] - reference["eye_height_mv"]) / reference["eye_height_mv"]
    judge(f"eye height {chosen['eye_height_mv']:.2f} mV against {reference['eye_height_mv']:.2f} mV, {height:.2f} % "
          f"(at most {EYE_HEIGHT_PCT:g} %)", height <= EYE_HEIGHT_PCT)
    lines.append(f"  {'figure':28s} {'reference':>12s} {'chosen':>12s}")
    for name in reference:
        if name in chosen:
            lines.append(f"  {name:28s} {reference[name]:12.6g} {chosen[name]:12.6g}")
    return lines, failures


def describe(settings):
    sources = "PWL sources" if settings.breakpoints else "B-source PWL of time"
    return (f"{settings.name}: .tran 1p STOP 0 {settings.max_step * 1e12:g}p uic, method={settings.method}, "
            f"drivers as {sources}, aperture searched within {settings.aperture_bracket * 1e12:.2f} ps of CLK")


def main(argv):
    if argv[1:] == ["reference"]:
        return run_reference()
    most = JOBS
    if len(argv) == 3 and argv[1] == "--jobs" and argv[2] in ("1", "2", "3"):
        most = int(argv[2])
    elif argv[1:]:
        print("usage: python -m munodt.lane_cost [--jobs 1|2|3] | reference", file=sys.stderr)
        return 2
    print("lane cost, side by side on this machine (transistor lane, both settings)")
    print("  " + describe(REFERENCE))
    print("  " + describe(lane.CHOSEN))
    try:
        jobs = [job for corner in CORNERS for job in jobs_for(corner)]
        for corner in CORNERS:
            subprocess.run(["rm", "-rf", str(OUT / corner)], check=True)
        run_all(jobs, most)
        lines, failures = [], []
        for corner in CORNERS:
            try:
                more, missed = compare(corner)
            except BenchError as error:
                more, missed = [f"== {corner}", f"  no comparison: {error}"], [f"{corner}: {error}"]
            lines += more
            failures += missed
    except BenchError as error:
        print(f"lane cost failed: {error}", file=sys.stderr)
        return 1
    report = "\n".join(lines)
    print(report)
    (OUT / "report.txt").write_text(report + "\n")
    if failures:
        print(f"lane cost: {len(failures)} criteria missed", file=sys.stderr)
        return 1
    print("lane cost: every criterion met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
