"""Logic bench: Yosys reads the RTL, the cocotb bench and the reset test run in Icarus; and the held words of the
RTL on replica curves (held_codes: E on the pull-up replica's curve and F on the pull-down node's)."""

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

# FAIL cause codes of the sequencer (STATUS[6:3])
CAUSES = {1: "CAL time-out", 2: "HOLD time-out (no idle window)", 3: "LOAD time-out (no receive clock or read burst)",
          4: "ALIGN time-out (no training word)", 5: "CHECK time-out (no PRBS7 lock)", 6: "CHECK bit errors",
          7: "FIFO slip", 8: "PULL_DOWN time-out"}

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


@dataclasses.dataclass(frozen=True)
class HeldCodes:
    pull_up_word: int               # E; without a pull-down curve, the pull-up loop's first settled word (pd_ref)
    pull_down_word: int | None      # F in NMOS replica fins; None without a pull-down curve
    time_ns: float                  # reset release to the load of both words, or to the first settled pull-up word
    pull_up_trace: list[Step]
    pull_down_trace: list[Step]


TRACE_LINE = re.compile(r"^(decision|pull_down) (\d+) (\d+) ([01]) ([01]) ([01]) (\d+)$")


def parse_traces(text):
    """The pull-up loop's decisions and the pull-down loop's, in order."""
    traces = {"decision": [], "pull_down": []}
    for line in text.splitlines():
        found = TRACE_LINE.match(line)
        if not found:
            raise BenchError(f"unreadable trace line {line!r}")
        clock, count, above, settled, left, word = (int(value) for value in found.groups()[1:])
        traces[found[1]].append(Step(clock, count, bool(above), bool(settled), bool(left), word))
    return traces["decision"], traces["pull_down"]


def one_figure(output, name):
    found = re.findall(rf"^{name} ([0-9.]+)$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"the testbench printed {len(found)} '{name}' lines, not one")
    return found[0]


def parse_outcome(output):
    """A failure of the testbench's run: 'fail CAUSE' or 'stuck CLOCKS'."""
    if found := re.search(r"^fail (\d+)$", output, re.M):
        cause = int(found[1])
        raise BenchError(f"the logic failed in calibration: {CAUSES.get(cause, f'cause {cause}')}")
    if found := re.search(r"^stuck (\d+)$", output, re.M):
        raise BenchError(f"the hold register did not load in {found[1]} clocks")


def parse_held_codes(output, trace_text, with_pull_down):
    """E (pd_ref), F with a pull-down table, the time, and both traces; with a pull-down table the held E must be
    pd_ref."""
    parse_outcome(output)
    up = int(one_figure(output, "pd_ref"))
    time = float(one_figure(output, "time_ps")) * 1e-3
    down = None
    if with_pull_down:
        down = int(one_figure(output, "drive"))
        if int(one_figure(output, "code")) != up:
            raise BenchError("the held E differs from pd_ref, the word that F was calibrated against")
    up_trace, down_trace = parse_traces(trace_text)
    if not up_trace or (with_pull_down and not down_trace):
        raise BenchError("the testbench traced no decision of a loop that ran")
    if up_trace[-1].word != up or not up_trace[-1].settled:
        raise BenchError(f"the pull-up trace ends on word {up_trace[-1].word}, unsettled or not the held {up}")
    if with_pull_down and (down_trace[-1].word != down or not down_trace[-1].settled):
        raise BenchError(f"the pull-down trace ends on word {down_trace[-1].word}, unsettled or not the held {down}")
    return HeldCodes(up, down, time, up_trace, down_trace)


NOISE_SEED = 1          # the comparator's noise in the loop's decisions: one fixed draw
NOISE_ROWS = 1024       # decisions drawn; CAL's default time-out of 2048 clocks holds 512


def above_table(node, vdd, offset=0.0, noise=None):
    """Comparator answers for 0..127 replica fins: node > VDD/2 + offset (for the pull-up replica, too strong;
    for the NMOS replica, too weak). With noise (one value in V for each decision in turn), one row for each
    decision: node > VDD/2 + offset + noise."""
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


def write_table(path, table):
    path.write_text("".join(f"{int(bit)}\n" for bit in table.ravel()))


def run_held_codes(pu_node, pd_node, vdd, folder, offset, noise, timeout_cal, timeout_pull_down):
    """Runs tb/held_code_tb.sv: its printed output and its trace."""
    need_tools(("iverilog", "vvp"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    up = np.atleast_2d(above_table(pu_node, vdd, offset, noise))
    write_table(folder / "replica_above.txt", up)
    arguments = ["+above=replica_above.txt", f"+rows={up.shape[0]}"]
    if pd_node is not None:
        write_table(folder / "pull_down_above.txt", np.atleast_2d(above_table(pd_node, vdd, offset, noise)))
        arguments.append("+pull_down=pull_down_above.txt")
    trace = folder / "held_code_trace.txt"
    trace.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", "held_code.vvp", *sources(), TB / "held_code_tb.sv"], folder,
        "held_code_compile")
    output = run(["vvp", "-n", "held_code.vvp", *arguments, f"+trace={trace.name}", f"+timeout_cal={timeout_cal}",
                  f"+timeout_pull_down={timeout_pull_down}"], folder, "held_code")
    return output, trace.read_text() if trace.is_file() else ""


def held_codes(pu_node, pd_node, vdd, folder, offset=0.0, noise=None, timeout_cal=2048, timeout_pull_down=2048):
    """E and F that the RTL holds, in Icarus, from reset with the idle window open. pu_node: the pull-up replica's
    node for 0..127 fins against RCAL; pd_node: the pull-down node for 0..127 NMOS replica fins with the second
    PMOS replica at the pull-up loop's word (run first with pd_node=None, which returns that word, pd_ref, as
    pull_up_word and the time to it). The comparator answers node > VDD/2 + offset, with noise (V, one value a
    decision, counted over both loops) added to the threshold if given. The pull-up replica is too strong above
    the threshold and the NMOS replica too weak, so the loops step the opposite ways."""
    output, trace = run_held_codes(pu_node, pd_node, vdd, folder, offset, noise, timeout_cal, timeout_pull_down)
    return parse_held_codes(output, trace, pd_node is not None)


def held_code(node, vdd, folder, offset=0.0, timeout_cal=2048, noise=None):
    """The pull-up word that the RTL settles on a replica curve (node voltage for 0..127 fins), in Icarus, with the
    comparator's threshold at VDD/2 + offset and noise (V, one value a decision) added to it if given: a thin
    wrapper of held_codes with no pull-down curve. Its time is from reset release to the edge on which that word
    goes to the pull-down pair, the edge on which the hold register took it before the pull-down loop existed."""
    held = held_codes(node, None, vdd, folder, offset=offset, noise=noise, timeout_cal=timeout_cal)
    return HeldCode(held.pull_up_word, held.time_ns, held.pull_up_trace)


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
