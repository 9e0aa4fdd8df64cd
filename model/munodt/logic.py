"""Logic bench: Yosys reads the RTL, the cocotb bench and the reset test run in Icarus; and the held code of the RTL
on a replica curve."""

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .calibration import CLOCK_NS, FINS
from .corner import ROOT, BenchError, run_folder

TOP = "munodt_logic"
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOOLS = ("iverilog", "vvp", "yosys")

# FAIL cause codes of the sequencer (STATUS[5:3])
CAUSES = {1: "CAL time-out", 2: "HOLD time-out (no idle window)", 3: "LOAD time-out (no receive clock or read burst)",
          4: "ALIGN time-out (no training word)", 5: "CHECK time-out (no PRBS7 lock)", 6: "CHECK bit errors",
          7: "FIFO slip"}

BENCH_FIGURES = ("failures", "tests")
RESET_FIGURES = ("reset_unknown_outputs",)


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise BenchError(f"no SystemVerilog in {RTL}")
    return found


def need_tools(names=TOOLS):
    if missing := [name for name in names if shutil.which(name) is None]:
        raise BenchError(f"{', '.join(missing)} not found on PATH")


def run(command, folder, name, cwd=None):
    """Runs a tool in folder (or cwd) with its output in folder/NAME.log; a non-zero exit is a BenchError."""
    result = subprocess.run([str(part) for part in command], cwd=cwd or folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{name} exited with {result.returncode}: {' / '.join(tail)}")
    return result.stdout


def parse_figures(text, names):
    """{name: int} from lines 'name = N'; each name exactly once, as a whole number."""
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"the output has {len(lines)} '{name} = ' lines, not one")
        if not re.fullmatch(r"\d+", lines[0]):
            raise BenchError(f"{name} = {lines[0]!r} is not a count")
        figures[name] = int(lines[0])
    return figures


# ------------------------------------------------------------------ held code on a replica curve

@dataclasses.dataclass(frozen=True)
class Step:
    clock: int      # clk edge of the decision, counted from reset release
    count: int      # count after the decision
    above: bool
    settled: bool
    left: bool
    word: int       # word register of the loop


@dataclasses.dataclass(frozen=True)
class HeldCode:
    word: int
    time_ns: float  # reset release to the load of the hold register
    trace: list[Step]


TRACE_LINE = re.compile(r"^decision (\d+) (\d+) ([01]) ([01]) ([01]) (\d+)$")


def parse_trace(text):
    steps = []
    for line in text.splitlines():
        found = TRACE_LINE.match(line)
        if not found:
            raise BenchError(f"unreadable trace line {line!r}")
        clock, count, above, settled, left, word = (int(value) for value in found.groups())
        steps.append(Step(clock, count, bool(above), bool(settled), bool(left), word))
    return steps


def parse_held(output, trace_text):
    """The testbench's verdict: 'code N' and 'time_ps T', or 'fail CAUSE', or 'stuck CLOCKS'."""
    if found := re.search(r"^fail (\d+)$", output, re.M):
        cause = int(found[1])
        raise BenchError(f"the logic failed in calibration: {CAUSES.get(cause, f'cause {cause}')}")
    if found := re.search(r"^stuck (\d+)$", output, re.M):
        raise BenchError(f"the hold register did not load in {found[1]} clocks")
    code = re.findall(r"^code (\d+)$", output, re.M)
    time = re.findall(r"^time_ps ([0-9.]+)$", output, re.M)
    if len(code) != 1 or len(time) != 1:
        raise BenchError("the testbench printed no held code and time")
    trace = parse_trace(trace_text)
    if not trace:
        raise BenchError("the testbench traced no decision")
    return HeldCode(int(code[0]), float(time[0]) * 1e-3, trace)


NOISE_SEED = 1          # the comparator's noise in the loop's decisions: one fixed draw
NOISE_ROWS = 1024       # decisions drawn; CAL's default time-out of 2048 clocks holds 512


def above_table(node, vdd, offset=0.0, noise=None):
    """Comparator answers for 0..127 replica fins: node > VDD/2 + offset, the replica too strong. With noise
    (one value in V for each decision in turn), one row for each decision: node > VDD/2 + offset + noise."""
    node = np.asarray(node, dtype=float)
    if node.shape != (FINS,) or not np.all(np.isfinite(node)):
        raise BenchError(f"a replica curve has {FINS} finite node voltages, not {node.shape}")
    if noise is None:
        return node > vdd / 2 + offset
    noise = np.asarray(noise, dtype=float)
    if noise.ndim != 1 or not 1 <= noise.size <= NOISE_ROWS or not np.all(np.isfinite(noise)):
        raise BenchError(f"the comparator noise needs 1 to {NOISE_ROWS} finite values, one a decision")
    return node[None, :] > vdd / 2 + offset + noise[:, None]


def decision_noise(sigma, rows=NOISE_ROWS, seed=NOISE_SEED):
    """Input-referred comparator noise of each decision in turn: normal, sigma V rms, from a fixed seed."""
    if not sigma > 0:
        raise BenchError(f"the comparator noise sigma reads {sigma}")
    return np.random.default_rng(seed).normal(0.0, sigma, rows)


def held_code(node, vdd, folder, offset=0.0, timeout_cal=2048, noise=None):
    """The word that the RTL holds on a replica curve (node voltage for 0..127 fins), in Icarus, with the
    comparator's threshold at VDD/2 + offset, and with noise (V, one value a decision) added to it if given."""
    need_tools(("iverilog", "vvp"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = np.atleast_2d(above_table(node, vdd, offset, noise))
    (folder / "replica_above.txt").write_text("".join(f"{int(bit)}\n" for bit in table.ravel()))
    trace = folder / "held_code_trace.txt"
    trace.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", "held_code.vvp", *sources(), TB / "held_code_tb.sv"], folder,
        "held_code_compile")
    output = run(["vvp", "-n", "held_code.vvp", "+above=replica_above.txt", f"+trace={trace.name}",
                  f"+timeout_cal={timeout_cal}", f"+rows={table.shape[0]}"], folder, "held_code")
    return parse_held(output, trace.read_text() if trace.is_file() else "")


# ------------------------------------------------------------------ bench

def elaborate(folder):
    """Yosys reads rtl/ with read_slang and elaborates the top."""
    script = (f"read_slang {' '.join(str(path) for path in sources())} --top {TOP}; "
              f"hierarchy -check -top {TOP}; proc; check -assert")
    run(["yosys", "-q", "-p", script], folder, "yosys")


def measure():
    folder = run_folder()
    need_tools()
    elaborate(folder)

    bench = run([sys.executable, TB / "run_logic.py", folder / "cocotb"], folder, "cocotb", cwd=ROOT)
    figures = parse_figures(bench, BENCH_FIGURES)
    for line in bench.splitlines():
        if line.startswith(("failed case:", "held ", "left ")):
            print(line)

    run(["iverilog", "-g2012", "-o", "reset.vvp", *sources(), TB / "reset_tb.sv"], folder, "reset_compile")
    figures |= parse_figures(run(["vvp", "-n", "reset.vvp"], folder, "reset"), RESET_FIGURES)

    csv = folder / "cocotb" / "training_trace.csv"
    if csv.is_file():
        from . import training_trace
        training_trace.plot(csv, folder / "training_trace.png")
    return figures
