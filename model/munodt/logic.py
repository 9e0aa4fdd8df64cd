"""Logic bench: Yosys reads the RTL, the cocotb bench and the reset test run in Icarus; the held words of the RTL on
replica curves (held_codes: E on the pull-up replica's curve and F on the pull-down node's); and the RTL's read gate
training on a model of the read path (gate_training); and the logic through one turnaround from write to read mode,
as the stimulus of the pin slice's transistor bench (turnaround_trace)."""

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import prbs
from .calibration import CLOCK_NS, FINS
from .corner import ROOT, BenchError, run_folder

TOP = "munodt_logic"
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOOLS = ("iverilog", "vvp", "yosys")

# FAIL cause codes of the sequencer (STATUS[6:3])
CAUSES = {1: "CAL time-out", 2: "HOLD time-out (no idle window)", 3: "LOAD time-out (no transmit clock)",
          4: "ALIGN time-out (the gate's training unfinished)", 5: "CHECK time-out (no PRBS7 lock)",
          6: "CHECK bit errors", 7: "read error (FIFO slip, or a read late or over a running one)",
          8: "PULL_DOWN time-out", 9: "gate training found no burst (no passing position)",
          10: "the training word not read at the trained gate"}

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
    run(["iverilog", "-g2012", f"-I{TB}", "-o", "held_code.vvp", *sources(), TB / "held_code_tb.sv"], folder,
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


# ------------------------------------------------------------------ read gate training

UI_PS = 1333.332 / 16      # the testbench's clk period over 16
SWEEP = 48                 # gate positions of a sweep
# the testbench's geometry at BURST DELAY 8 and LATENCY 7, d 21 ps, strobe 20 ps: a round trip of 21,600 ps puts the
# passing range near the middle of the sweep (the tx_clk phase moves it by up to a clk period)
CENTRE_ROUND_TRIP_PS = 21_600.0
CENTRE_DELAY = 8
GATE_FIGURES = ("gate", "first", "last")
GATE_TIMES = ("time_ps", "launch_ps", "opens_ps")


@dataclasses.dataclass(frozen=True)
class GateTraining:
    gate: int           # trained GATE, UI from the stream's position 0
    first: int          # first and last passing positions
    last: int
    time_ns: float      # the load of the held words to the edge on which GATE takes the trained value
    delay: int          # BURST DELAY, clk cycles, the coarse delay used
    launch_ps: float    # the read command's clk edge to the TX_CLK edge that launches stream positions 0 to 7
    opens_ps: float     # the gate's opening at the DQS receiver's output, from the static cycle's start there


def coarse_delay(round_trip_ps, latency_ui, residual_ps, strobe_ps):
    """BURST DELAY that puts the passing range near the middle of the sweep."""
    shift = round_trip_ps + (strobe_ps - 20.0) - (residual_ps - 21.0) - (latency_ui - 7) * UI_PS \
        - CENTRE_ROUND_TRIP_PS
    delay = CENTRE_DELAY + round(shift / (16 * UI_PS))
    if not 0 <= delay <= 63:
        raise BenchError(f"a round trip of {round_trip_ps} ps needs a coarse delay of {delay} clocks, outside 0..63")
    return delay


def parse_gate_training(output, delay):
    """The testbench's figures: gate, first, last (whole), time_ps, launch_ps, opens_ps, and 'aligned 1'; a FAIL
    cause or a stuck run raises, as does a GATE that is not the middle of the passing range rounded down."""
    if found := re.search(r"^fail (\d+)$", output, re.M):
        cause = int(found[1])
        raise BenchError(f"the gate training failed: {CAUSES.get(cause, f'cause {cause}')}")
    if found := re.search(r"^stuck (\d+)$", output, re.M):
        raise BenchError(f"the gate training did not end in {found[1]} clocks")
    whole = {}
    for name in GATE_FIGURES:
        value = one_figure(output, name)
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} {value!r} is not a position")
        whole[name] = int(value)
    times = {}
    for name in GATE_TIMES:
        found = re.findall(rf"^{name} (-?[0-9.]+)$", output, re.M)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {len(found)} '{name}' lines, not one")
        times[name] = float(found[0])
    if len(re.findall(r"^aligned 1$", output, re.M)) != 1:
        raise BenchError("the check at the trained gate did not pass")
    if not whole["first"] <= whole["last"] < SWEEP or whole["gate"] != (whole["first"] + whole["last"]) // 2:
        raise BenchError(f"GATE {whole['gate']} is not the middle of {whole['first']}..{whole['last']}")
    if not all(np.isfinite(value) for value in times.values()) or times["time_ps"] <= 0 or times["launch_ps"] <= 0:
        raise BenchError(f"unreadable times {times}")
    return GateTraining(whole["gate"], whole["first"], whole["last"], times["time_ps"] * 1e-3, delay,
                        times["launch_ps"], times["opens_ps"])


def gate_training(round_trip_ps, latency_ui, residual_ps, strobe_ps, folder, delay=None, tx_phase_ps=100.0):
    """The RTL's read gate training in Icarus (tb/gate_train_tb.sv) on a model of the read path: a round trip of
    round_trip_ps from the read command's clk edge to S, the start of the DRAM's static driven cycle at the pads;
    the serializer path's LATENCY (whole UI, also the RTL's parameter) and residual d; the DQS receiver's delay from
    the pads to its output, where the gate acts (strobe_ps); BURST DELAY (coarse_delay's when None) and the first
    TX_CLK rise after time 0. Returns the trained GATE, the passing range, the training's time and where the
    check read's stream and gate fell."""
    output, delay = read_path_run("gate_train", folder, round_trip_ps, latency_ui, residual_ps, strobe_ps, delay,
                                  tx_phase_ps)
    return parse_gate_training(output, delay)


def read_path_run(bench, folder, round_trip_ps, latency_ui, residual_ps, strobe_ps, delay, tx_phase_ps):
    """One Icarus run of tb/BENCH_tb.sv, a bench of the logic on the read path's model (tb/read_path_model.svh), with
    its plusargs: the arguments checked, BURST DELAY coarse_delay's when None. Returns (its output, the delay)."""
    values = (round_trip_ps, residual_ps, strobe_ps, tx_phase_ps)
    if not all(np.isfinite(value) for value in values) or round_trip_ps <= 0 or residual_ps < 0 or strobe_ps < 0:
        raise BenchError(f"round trip, residual and strobe delay must be finite and not negative: {values}")
    if int(latency_ui) != latency_ui or not 0 <= latency_ui <= 15:
        raise BenchError(f"LATENCY {latency_ui} is not a whole number of UI in 0..15")
    delay = coarse_delay(round_trip_ps, latency_ui, residual_ps, strobe_ps) if delay is None else int(delay)
    need_tools(("iverilog", "vvp"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", f"-I{TB}", f"-P{bench}_tb.LATENCY={int(latency_ui)}", "-o", f"{bench}.vvp", *sources(),
         TB / f"{bench}_tb.sv"], folder, f"{bench}_compile")
    output = run(["vvp", "-n", f"{bench}.vvp", f"+round_trip_ps={round_trip_ps}", f"+residual_ps={residual_ps}",
                  f"+strobe_ps={strobe_ps}", f"+tx_phase_ps={tx_phase_ps}", f"+delay={delay}"], folder, bench)
    return output, delay


# ------------------------------------------------------------------ the turnaround's trace

LAUNCHED = ("td", "ts", "ser_rst", "rx_rst")                          # registers on the rising tx_clk
CLK_OUTPUTS = ("tck_en", "odt_en", "drive_en", "ctle_en", "dram_read")  # registers on the rising clk
LEAD_PERIODS = 1        # a write burst's lead-in: ser_rst low, ts low, td parked
PARK = 0xFF
TIME = r"(-?[0-9]+\.[0-9]+)"
TURNAROUND_LINES = {
    "clk": re.compile(rf"^clk {TIME}$"),
    "tx": re.compile(rf"^tx {TIME}$"),
    "out": re.compile(rf"^out {TIME} ([0-9a-f]{{2}})" + r" ([01])" * 8 + "$"),
    "gate": re.compile(r"^gate (\d+)$"),
    "first": re.compile(r"^first (\d+)$"),
    "last": re.compile(r"^last (\d+)$"),
    "delay": re.compile(r"^delay (\d+)$"),
    "write_burst": re.compile(r"^write_burst (\d+) (\d+) (\d+)$"),
    "read_command": re.compile(rf"^read_command {TIME}$"),
    "dram_word": re.compile(r"^dram_word ([0-9a-f]{4})$"),
    "read_word": re.compile(r"^read_word ([0-9a-f]{4})$"),
    "end": re.compile(rf"^end {TIME}$"),
    "finish": re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$"),
}
ONCE = ("gate", "first", "last", "delay", "write_burst", "read_command", "end")


@dataclasses.dataclass(frozen=True)
class Launch:
    """What one rising tx_clk edge launched to the serializer and the demux."""
    time_ps: float
    td: int
    ts: int
    ser_rst: int
    rx_rst: int


@dataclasses.dataclass(frozen=True)
class TurnaroundTrace:
    tx_rises: np.ndarray        # ps, every rising tx_clk edge
    clk_rises: np.ndarray       # ps, every rising clk edge
    launched: list              # Launch of each tx_clk rise, by its index
    changes: dict               # name: [(ps, level)] of each clk output, from reset release's level
    write_bits: list            # the write burst's bits in send order: td[0] of each data period first
    write_periods: list         # tx_clk rise indices of the write burst's data periods
    read_command_ps: float      # the clk edge that took the read (dram_read rises on it)
    gate: int
    first: int
    last: int
    delay: int
    dram_words: list            # the read's words as the bench DRAM sent them
    read_words: list            # and as the logic read them
    end_ps: float
    last_write_ps: float        # the tx_clk edge that launched the write's last data period
    parked_ps: float            # the edge after the write on which ser_rst rose
    odt_on_ps: float            # odt_en's rise after the write
    stream_ps: float            # the gate stream's start: the first edge after odt_on that launched ser_rst low

    @property
    def odt_after_parked_ui(self):
        """UI from the edge that parked the serializer after the write to odt_en's rise."""
        return (self.odt_on_ps - self.parked_ps) / UI_PS


def turnaround_lines(output):
    """{kind: [fields of each line]}; a line of no known kind, or a time that is not finite, raises."""
    found = {kind: [] for kind in TURNAROUND_LINES}
    for line in output.splitlines():
        if re.fullmatch(r"fail (\d+)", line):
            cause = int(line.split()[1])
            raise BenchError(f"the turnaround trace failed: {CAUSES.get(cause, f'cause {cause}')}")
        if re.fullmatch(r"stuck (\d+)", line):
            raise BenchError(f"the turnaround trace did not end in {line.split()[1]} clocks")
        for kind, pattern in TURNAROUND_LINES.items():
            if matched := pattern.match(line):
                found[kind].append(matched.groups())
                break
        else:
            raise BenchError(f"unparsed turnaround trace line {line!r}")
    for kind in ONCE:
        if len(found[kind]) != 1:
            raise BenchError(f"the turnaround trace has {len(found[kind])} '{kind}' lines, not one")
    for kind in ("clk", "tx", "out", "dram_word", "read_word"):
        if not found[kind]:
            raise BenchError(f"the turnaround trace has no '{kind}' line")
    return found


def rising_times(rows, name):
    times = np.array([float(row[0]) for row in rows])
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise BenchError(f"the {name} rises are not finite and increasing")
    return times


def write_run(launched, changes, words, preamble, postamble):
    """The write burst: the one run of tx_clk rises that launched ser_rst low with drive_en high; its lead-in,
    preamble, data and postamble checked. Returns the indices of its data periods and the index after the run."""
    drive = changes["drive_en"]

    def driving(time):
        levels = [level for at, level in drive if at <= time]
        return bool(levels and levels[-1])

    runs, index = [], 0
    while index < len(launched):
        if launched[index].ser_rst or not driving(launched[index].time_ps):
            index += 1
            continue
        end = index
        while end < len(launched) and not launched[end].ser_rst:
            end += 1
        runs.append((index, end))
        index = end
    if len(runs) != 1:
        raise BenchError(f"the turnaround trace has {len(runs)} write bursts, not one")
    start, end = runs[0]
    if end == len(launched):
        raise BenchError("the write burst does not end in the trace")
    periods = launched[start:end]
    data = 2 * words
    if len(periods) != LEAD_PERIODS + preamble + data + postamble:
        raise BenchError(f"the write burst has {len(periods)} periods, not {LEAD_PERIODS} + {preamble} + {data} + "
                         f"{postamble}")
    lead, rest = periods[:LEAD_PERIODS], periods[LEAD_PERIODS:]
    if any(period.ts or period.td != PARK for period in lead) or not all(period.ts for period in rest):
        raise BenchError("the write burst's lead-in or strobe is not as sent")
    if any(period.td != PARK for period in rest[:preamble] + rest[len(rest) - postamble:]):
        raise BenchError("the write burst's preamble or postamble is not parked")
    first = start + LEAD_PERIODS + preamble
    return list(range(first, first + data)), end


def parse_turnaround(output):
    """The turnaround testbench's printout as a TurnaroundTrace. Raises on a FAIL or a stuck run, an unparsed line,
    a missing or repeated line, a time that is not finite or out of order, a read word that differs from the DRAM's,
    or a write burst, turnaround or read that is not in the trace as the testbench makes it."""
    found = turnaround_lines(output)
    clk_rises = rising_times(found["clk"], "clk")
    tx_rises = rising_times(found["tx"], "tx_clk")
    rows = []
    for row in found["out"]:
        time = float(row[0])
        rows.append((time, int(row[1], 16), *(int(bit) for bit in row[2:])))
    times = np.array([row[0] for row in rows])
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise BenchError("the output lines are not finite and in order")
    # from the first tx_clk rise to reset release the transmit registers hold their reset values, the first line's
    launched, at = [], 0
    for time in tx_rises:
        while at + 1 < len(rows) and rows[at + 1][0] <= time:
            at += 1
        row = rows[at]
        launched.append(Launch(float(time), *row[1:1 + len(LAUNCHED)]))
    changes = {}
    for index, name in enumerate(CLK_OUTPUTS, start=1 + len(LAUNCHED)):
        levels = [(rows[0][0], rows[0][index])]
        for row in rows[1:]:
            if row[index] != levels[-1][1]:
                levels.append((row[0], row[index]))
        changes[name] = levels

    words, preamble, postamble = (int(value) for value in found["write_burst"][0])
    periods, after = write_run(launched, changes, words, preamble, postamble)
    bits = [(launched[index].td >> bit) & 1 for index in periods for bit in range(8)]
    parked = launched[after].time_ps
    odt = [time for time, level in changes["odt_en"][1:] if level and time > parked]
    if not odt:
        raise BenchError("odt_en does not rise after the write burst")
    stream = [launch.time_ps for launch in launched if launch.time_ps > odt[0] and not launch.ser_rst]
    if not stream:
        raise BenchError("the gate stream does not start after odt_en rises")
    read_command = float(found["read_command"][0][0])
    if (read_command, 1) not in changes["dram_read"] or read_command <= stream[0]:
        raise BenchError(f"no dram_read rises at the read command's edge {read_command} ps after the stream's start")
    dram_words = [int(row[0], 16) for row in found["dram_word"]]
    read_words = [int(row[0], 16) for row in found["read_word"]]
    if read_words != dram_words:
        raise BenchError(f"the read words {[hex(word) for word in read_words]} are not the DRAM's "
                         f"{[hex(word) for word in dram_words]}")
    return TurnaroundTrace(tx_rises, clk_rises, launched, changes, bits, periods, read_command,
                           *(int(found[name][0][0]) for name in ("gate", "first", "last", "delay")),
                           dram_words, read_words, float(found["end"][0][0]), launched[periods[-1]].time_ps, parked,
                           odt[0], stream[0])


def turnaround_trace(folder, round_trip_ps, latency_ui, residual_ps, strobe_ps, delay=None, tx_phase_ps=100.0):
    """The RTL in Icarus through one turnaround (tb/turnaround_tb.sv) on the read-path model of gate_training, with
    the same arguments: bring-up, a write burst of 5 PRBS7 words, read mode, a read of 4 words at the trained GATE.
    Returns its parsed trace; the write burst's bits must be the model's PRBS7 from its seed."""
    output, _ = read_path_run("turnaround", folder, round_trip_ps, latency_ui, residual_ps, strobe_ps, delay,
                              tx_phase_ps)
    trace = parse_turnaround(output)
    if trace.write_bits != [int(bit) for bit in prbs.prbs7(len(trace.write_bits))]:
        raise BenchError("the write burst's bits are not the model's PRBS7 from its seed")
    return trace


def read_sweep(path):
    """The logic bench's gate sweep: (positions, words, marks, passed) from its CSV, each row checked."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or line == "position,word,mark,passed":
            continue
        fields = line.split(",")
        if len(fields) != 4 or not all(re.fullmatch(r"\d+", field) for field in fields):
            raise BenchError(f"unreadable sweep row {line!r}")
        rows.append([int(field) for field in fields])
    if len(rows) != SWEEP or [row[0] for row in rows] != list(range(SWEEP)):
        raise BenchError(f"the sweep has {len(rows)} rows, not positions 0 to {SWEEP - 1}")
    if any(row[1] > 0xFFFF or row[2] > 1 or row[3] > 1 for row in rows):
        raise BenchError("a sweep row out of range")
    return [np.array(column) for column in zip(*rows)]


def plot_sweep(path, png):
    """Passing positions of the gate training, the word read at each, and GATE."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    positions, words, marks, passed = read_sweep(path)
    title = Path(path).read_text().splitlines()[0].lstrip("# ")
    figure, axis = plt.subplots(figsize=(7.0, 2.6))
    axis.bar(positions, passed, color="tab:green", label="training word and preamble mark")
    axis.bar(positions, (1 - passed) * marks * 0.5, color="tab:orange", label="preamble mark, other word")
    found = np.flatnonzero(passed)
    if found.size:
        gate = (found[0] + found[-1]) // 2
        axis.axvline(gate, color="black", linestyle="--", label=f"GATE {gate} UI")
    axis.set_xlabel("gate position P (UI)")
    axis.set_yticks([0, 0.5, 1])
    axis.set_yticklabels(["fail", "mark", "pass"])
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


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
        if line.startswith(("failed case:", "held ", "left ", "gate training", "round trip")):
            print(line)

    run(["iverilog", "-g2012", "-o", "reset.vvp", *sources(), TB / "reset_tb.sv"], folder, "reset_compile")
    figures |= parse_figures(run(["vvp", "-n", "reset.vvp"], folder, "reset"), RESET_FIGURES)

    sweep = folder / "cocotb" / "gate_sweep.csv"
    if sweep.is_file():
        plot_sweep(sweep, folder / "gate_sweep.png")
    csv = folder / "cocotb" / "training_trace.csv"
    if csv.is_file():
        from . import training_trace
        training_trace.plot(csv, folder / "training_trace.png")
    return figures
