import re

import numpy as np
import pytest

from munodt import calibration, logic, prbs, training_trace
from munodt.corner import ROOT, BenchError

VDD = 0.7


# ------------------------------------------------------------------ held code of the RTL

def test_held_code_known_curve(tmp_path):
    held = logic.held_code(calibration.replica_curve(87.0, VDD), VDD, tmp_path)
    assert held.word == 87
    # 32 -> 44 in twelve decisions, then 43, 44: settled on the fourteenth
    assert [step.count for step in held.trace] == list(range(33, 45)) + [43, 44]
    assert [step.clock for step in held.trace[:3]] == [6, 10, 14]
    assert held.trace[-1].settled and not held.trace[-2].settled and held.trace[-1].word == 87
    # reset synchroniser, 14 decisions of four clocks, settle rule, load
    assert held.time_ns == pytest.approx(60 * logic.CLOCK_NS, abs=logic.CLOCK_NS)


@pytest.mark.parametrize("target", [2 * 20 + 0.3, 2 * 37 + 1.7, 2 * 52 + 1.0, 2 * 60 + 0.5, 71.0, 115.0])
def test_rtl_matches_the_model(tmp_path, target):
    node = calibration.replica_curve(target, VDD)
    held = logic.held_code(node, VDD, tmp_path)
    model = calibration.calibrate(calibration.noiseless_above(node, VDD))
    assert held.word == model.word
    assert len(held.trace) == len(model.trace)
    assert [step.count for step in held.trace] == [decision.count for decision in model.trace]
    assert [step.settled for step in held.trace] == [decision.settled for decision in model.trace]


@pytest.mark.parametrize("offset, word", [(4e-3, 89), (-4e-3, 85), (0.0, 87)])
def test_comparator_offset_moves_the_code_its_way(tmp_path, offset, word):
    # about 2 mV a fin at E = 87: a threshold 4 mV up needs two fins more, 4 mV down two fewer
    held = logic.held_code(calibration.replica_curve(87.0, VDD), VDD, tmp_path, offset=offset)
    assert held.word == word


@pytest.mark.parametrize("target", [140.0, 0.5])
def test_out_of_reach_names_the_cal_timeout(tmp_path, target):
    with pytest.raises(BenchError, match="CAL time-out"):
        logic.held_code(calibration.replica_curve(target, VDD), VDD, tmp_path, timeout_cal=300)


@pytest.mark.parametrize("node", [np.full(127, 0.3), np.append(np.linspace(0, 0.6, 127), np.nan)])
def test_held_code_refuses_a_bad_curve(tmp_path, node):
    with pytest.raises(BenchError):
        logic.held_code(node, VDD, tmp_path)


def test_parse_held_codes_alone_refuses_garbled_output():
    good = "decision 58 44 0 1 0 87\n"
    output = "pd_ref 87\ncount 44\ntime_ps 1000.0\n"
    assert logic.parse_held_codes(output, good, False).pull_up_word == 87
    with pytest.raises(BenchError, match="HOLD time-out"):
        logic.parse_held_codes("fail 2\n", good, False)
    with pytest.raises(BenchError):
        logic.parse_held_codes("count 44\ntime_ps 1000.0\n", good, False)
    with pytest.raises(BenchError):
        logic.parse_held_codes(output, "decision 58 44 x 1 0 87\n", False)
    with pytest.raises(BenchError):
        logic.parse_held_codes(output, "", False)
    with pytest.raises(BenchError):
        logic.parse_held_codes("stuck 70000\n", good, False)


# ------------------------------------------------------------------ held codes of both loops

def test_held_codes_known_curves(tmp_path):
    pull_down = calibration.pull_down_curve(2 * 39 + 0.3, VDD)
    held = logic.held_codes(calibration.replica_curve(87.0, VDD), pull_down, VDD, tmp_path)
    assert (held.pull_up_word, held.pull_down_word) == (87, 79)
    # the NMOS replica is too weak at 64 fins, so its count steps up: 32 -> 40 in eight decisions, then 39, 40
    assert [step.count for step in held.pull_down_trace] == list(range(33, 41)) + [39, 40]
    assert all(step.above for step in held.pull_down_trace[:8])
    assert [step.count for step in held.pull_up_trace] == list(range(33, 45)) + [43, 44]
    # the pull-down loop starts 3 clocks after the pull-up word settles (60 clocks), ten decisions, load
    assert held.pull_down_trace[0].clock == held.pull_up_trace[-1].clock + 7
    assert held.time_ns == pytest.approx(103 * logic.CLOCK_NS, abs=logic.CLOCK_NS)


def test_held_codes_pull_down_steps_down_when_strong(tmp_path):
    held = logic.held_codes(calibration.replica_curve(87.0, VDD), calibration.pull_down_curve(41.0, VDD), VDD,
                            tmp_path)
    assert held.pull_down_word == 41
    assert [step.count for step in held.pull_down_trace][:3] == [31, 30, 29]
    assert not any(step.above for step in held.pull_down_trace[:3])


def test_held_codes_pull_up_alone(tmp_path):
    held = logic.held_codes(calibration.replica_curve(87.0, VDD), None, VDD, tmp_path)
    assert (held.pull_up_word, held.pull_down_word, held.pull_down_trace) == (87, None, [])
    assert held.time_ns == pytest.approx(60 * logic.CLOCK_NS, abs=logic.CLOCK_NS)


@pytest.mark.parametrize("match", [2 * 20 + 0.3, 2 * 37 + 1.7, 2 * 52 + 1.0, 2 * 60 + 0.5, 65.3, 103.5])
def test_rtl_pull_down_matches_the_model(tmp_path, match):
    node = calibration.pull_down_curve(match, VDD)
    held = logic.held_codes(calibration.replica_curve(87.0, VDD), node, VDD, tmp_path)
    # the model's loop steps down on "too strong": for the NMOS replica, a node at or below the threshold
    model = calibration.calibrate(lambda fins: not node[fins] > VDD / 2)
    assert held.pull_down_word == model.word
    assert [step.count for step in held.pull_down_trace] == [decision.count for decision in model.trace]
    replayed = calibration.pull_down_replay([step.above for step in held.pull_down_trace])
    assert [count for count, *_ in replayed] == [step.count for step in held.pull_down_trace]


@pytest.mark.parametrize("offset, pull_up", [(4e-3, 89), (-4e-3, 85)])
def test_offset_cancels_in_the_pull_down_word(tmp_path, offset, pull_up):
    # E moves two fins its way; the pull-down node at that E, against the same shifted threshold, keeps F at the
    # match to the offset-free E (60.9 NMOS fins for 87 at tt), where F following E would move to 62.3 or 59.5
    match = calibration.pull_down_match("tt", pull_up)
    held = logic.held_codes(calibration.process_curve("tt", VDD), calibration.pull_down_curve(match, VDD), VDD,
                            tmp_path, offset=offset)
    assert held.pull_up_word == pull_up
    assert held.pull_down_word == 61


def test_open_nmos_replica_names_the_pull_down_timeout(tmp_path):
    with pytest.raises(BenchError, match="PULL_DOWN time-out"):
        logic.held_codes(calibration.replica_curve(87.0, VDD), np.full(128, VDD), VDD, tmp_path,
                         timeout_pull_down=300)


def test_held_codes_with_noise(tmp_path):
    noise = logic.decision_noise(0.2e-3)
    held = logic.held_codes(calibration.replica_curve(87.0, VDD), calibration.pull_down_curve(78.3, VDD), VDD,
                            tmp_path, noise=noise)
    assert (held.pull_up_word, held.pull_down_word) == (87, 79)


PULL_UP_LINES = "decision 6 33 0 0 0 65\ndecision 58 44 0 1 0 87\n"
PULL_DOWN_LINES = "pull_down 65 33 1 0 0 65\npull_down 101 40 1 1 0 79\n"
HELD_OUTPUT = "pd_ref 87\ncode 87\ncount 44\ndrive 79\ndrive_count 40\ntime_ps 136566.5\n"


def test_parse_held_codes_known_answer():
    held = logic.parse_held_codes(HELD_OUTPUT, PULL_UP_LINES + PULL_DOWN_LINES, True)
    assert (held.pull_up_word, held.pull_down_word) == (87, 79)
    assert held.time_ns == pytest.approx(136.5665)
    assert [step.count for step in held.pull_down_trace] == [33, 40]
    alone = logic.parse_held_codes("pd_ref 87\ncount 44\ntime_ps 79233.3\n", PULL_UP_LINES, False)
    assert (alone.pull_up_word, alone.pull_down_word) == (87, None)


@pytest.mark.parametrize("output, trace", [
    (HELD_OUTPUT.replace("drive 79\n", ""), PULL_UP_LINES + PULL_DOWN_LINES),
    (HELD_OUTPUT.replace("code 87", "code 85"), PULL_UP_LINES + PULL_DOWN_LINES),
    (HELD_OUTPUT + "drive 81\n", PULL_UP_LINES + PULL_DOWN_LINES),
    (HELD_OUTPUT, PULL_UP_LINES),
    (HELD_OUTPUT, PULL_UP_LINES + PULL_DOWN_LINES.replace("40 1 1 0 79", "40 1 0 0 79")),
    (HELD_OUTPUT, PULL_UP_LINES + PULL_DOWN_LINES.replace("pull_down 65", "pulldown 65")),
    (HELD_OUTPUT.replace("time_ps 136566.5", "time_ps"), PULL_UP_LINES + PULL_DOWN_LINES),
    ("fail 8\n", ""),
])
def test_parse_held_codes_refuses(output, trace):
    with pytest.raises(BenchError):
        logic.parse_held_codes(output, trace, True)


# ------------------------------------------------------------------ tools and runs

def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None if name == "yosys" else "/usr/bin/" + name)
    with pytest.raises(BenchError, match="yosys"):
        logic.need_tools()


def test_crashed_run_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        logic.run(["sh", "-c", "echo partial; exit 3"], tmp_path, "crash")
    assert (tmp_path / "crash.log").read_text() == "partial\n"


# ------------------------------------------------------------------ printed figures

BENCH_OUTPUT = """held code at tt: 87 after 79.3 ns
failed case: test_left_latency
failures = 1
tests = 35
"""


def test_parse_figures_known_answer():
    assert logic.parse_figures(BENCH_OUTPUT, logic.BENCH_FIGURES) == {"failures": 1, "tests": 35}
    assert logic.parse_figures("reset_unknown_outputs = 0\n", logic.RESET_FIGURES) == {"reset_unknown_outputs": 0}


@pytest.mark.parametrize("output", [
    BENCH_OUTPUT.replace("tests = 35\n", ""),
    BENCH_OUTPUT.replace("failures = 1", "failures = one"),
    BENCH_OUTPUT.replace("failures = 1", "failures = -1"),
    BENCH_OUTPUT.replace("failures = 1", "failures = 1.5"),
    BENCH_OUTPUT + "failures = 0\n",
    "",
])
def test_parse_figures_refuses(output):
    with pytest.raises(BenchError):
        logic.parse_figures(output, logic.BENCH_FIGURES)


# ------------------------------------------------------------------ training word

def training_word():
    text = (ROOT / "rtl" / "munodt_logic.sv").read_text()
    return int(re.search(r"parameter logic \[15:0\] TRAINING = 16'h([0-9A-Fa-f]{4})", text)[1], 16)


def test_training_word_differs_from_every_rotation():
    word = training_word()
    rotations = [((word >> shift) | (word << (16 - shift))) & 0xFFFF for shift in range(16)]
    assert len(set(rotations)) == 16
    assert min(bin(word ^ other).count("1") for other in rotations[1:]) >= 8


def test_training_stream_never_passes_for_prbs7():
    # a repeated training word breaks x^7 + x^6 + 1 somewhere in every word, so the checker can't lock on it
    word = training_word()
    stream = [(word >> (index % 16)) & 1 for index in range(64)]
    broken = [index for index in range(7, 64) if stream[index] != stream[index - 7] ^ stream[index - 6]]
    assert all(any(start <= index < start + 16 for index in broken) for start in range(16, 48, 16))
    sequence = prbs.prbs7(64)
    assert all(sequence[index] == sequence[index - 7] ^ sequence[index - 6] for index in range(7, 64))


# ------------------------------------------------------------------ training trace

def test_training_trace_read(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("# run\ntime_ns,state,count,code,pull_down_count,drive_code\n0.0,0,32,65,32,65\n"
                    "5.3,0,33,65,32,65\n80.0,7,44,65,33,65\n150.0,2,44,87,39,79\n")
    trace = training_trace.read(path)
    assert list(trace["code"]) == [65, 65, 65, 87]
    assert list(trace["drive_code"]) == [65, 65, 65, 79]
    training_trace.plot(path, tmp_path / "trace.png")
    assert (tmp_path / "trace.png").stat().st_size > 1000


HEADER = "time_ns,state,count,code,pull_down_count,drive_code\n"


@pytest.mark.parametrize("text", [
    "time_ns,state,count,code\n0.0,0,32,65\n1.0,0,33,65\n",
    HEADER + "0.0,0,32,65,32,65\n0.0,0,33,65,32,65\n",
    HEADER + "0.0,0,32,65,32,65\n1.0,8,33,65,32,65\n",
    HEADER + "0.0,0,32,65,32,65\n1.0,0,x,65,32,65\n",
    HEADER + "0.0,0,32,65,32,65\n1.0,0,33,65,32\n",
    HEADER + "0.0,0,32,65,32,65\n",
])
def test_training_trace_refuses(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        training_trace.read(path)


# ------------------------------------------------------------------ read gate training

def gate_word():
    text = (ROOT / "rtl" / "munodt_logic.sv").read_text()
    return int(re.search(r"parameter logic \[15:0\] GATE_WORD = 16'h([0-9A-Fa-f]{4})", text)[1], 16)


def test_gate_word_is_the_training_word_rotated_with_two_last_zeros():
    word, training = gate_word(), training_word()
    assert word == ((training >> 2) | (training << 14)) & 0xFFFF
    # b14 and b15 overwrite the preamble's 1s in slot 0
    assert (word >> 14) == 0


GATE_OUTPUT = "gate 27\nfirst 26\nlast 29\ntime_ps 558666.108\nlaunch_ps 17766.649\nopens_ps 0.980\naligned 1\n"


def test_parse_gate_training_known_answer():
    trained = logic.parse_gate_training(GATE_OUTPUT, 7)
    assert (trained.gate, trained.first, trained.last, trained.delay) == (27, 26, 29, 7)
    assert trained.time_ns == pytest.approx(558.666108)
    assert trained.launch_ps == pytest.approx(17766.649) and trained.opens_ps == pytest.approx(0.98)


@pytest.mark.parametrize("output, match", [
    ("", "0 'gate"),
    (GATE_OUTPUT.replace("gate 27\n", ""), "0 'gate"),
    (GATE_OUTPUT.replace("first 26", "first x"), "'first"),
    (GATE_OUTPUT.replace("last 29", "last 2.5"), "not a position"),
    (GATE_OUTPUT.replace("time_ps 558666.108", "time_ps nan"), "time_ps"),
    (GATE_OUTPUT + "gate 27\n", "2 'gate"),
    (GATE_OUTPUT.replace("aligned 1\n", ""), "did not pass"),
    (GATE_OUTPUT.replace("gate 27", "gate 28"), "middle"),
    (GATE_OUTPUT.replace("first 26", "first 30"), "middle"),
    (GATE_OUTPUT.replace("time_ps 558666.108", "time_ps 0"), "unreadable"),
    ("fail 9\n", "no burst"),
    ("fail 10\n", "trained gate"),
    ("stuck 4000\n", "did not end"),
])
def test_parse_gate_training_refuses(output, match):
    with pytest.raises(BenchError, match=match):
        logic.parse_gate_training(output, 8)


def test_gate_middle_rounds_toward_the_earlier_position():
    # four passing positions, 26 to 29: the middle 27.5 goes to 27, not 28
    assert logic.parse_gate_training(GATE_OUTPUT, 7).gate == 27
    with pytest.raises(BenchError):
        logic.parse_gate_training(GATE_OUTPUT.replace("gate 27", "gate 28"), 7)


def test_coarse_delay_known_answers():
    assert logic.coarse_delay(21_600.0, 7, 21.0, 20.0) == 8
    # a clk period more round trip is one clock more; a UI more latency is a UI less
    assert logic.coarse_delay(21_600.0 + 1333.332, 7, 21.0, 20.0) == 9
    assert logic.coarse_delay(21_600.0 - 1333.332, 7, 21.0, 20.0) == 7
    assert logic.coarse_delay(21_600.0 + 10 * logic.UI_PS, 7, 21.0, 20.0) == 9
    assert logic.coarse_delay(21_600.0 + 10 * logic.UI_PS, 10, 21.0, 20.0) == 8
    assert logic.coarse_delay(21_600.0 + 10 * logic.UI_PS, 7, 21.0 + 3 * logic.UI_PS, 20.0) == 8
    with pytest.raises(BenchError):
        logic.coarse_delay(2_000.0, 7, 21.0, 20.0)


def test_gate_training_on_the_rtl(tmp_path):
    trained = logic.gate_training(21_000.0, 7, 21.0, 20.0, tmp_path)
    # the model's passing range is four positions wide: the gate opening from 1 UI before the static cycle to
    # 3 UI after its start (a closing on DQS_T high makes the odd slicer's edge, which b14 = b15 = 0 hides)
    assert trained.last - trained.first == 3
    assert trained.gate == (trained.first + trained.last) // 2
    # the trained opening lies in the static cycle's first UI
    assert 0.0 < trained.opens_ps <= logic.UI_PS
    assert trained.time_ns <= 1000.0


@pytest.mark.parametrize("arguments", [(float("nan"), 7, 21.0, 20.0), (21_000.0, 7.5, 21.0, 20.0),
                                       (21_000.0, 7, -1.0, 20.0), (21_000.0, 16, 21.0, 20.0)])
def test_gate_training_refuses_bad_input(tmp_path, arguments):
    with pytest.raises(BenchError):
        logic.gate_training(*arguments, tmp_path)


def test_gate_training_without_a_burst_names_its_cause(tmp_path):
    # a coarse delay of 20 clocks sweeps the gates between two reads' bursts, 8 clocks apart
    with pytest.raises(BenchError, match="no burst"):
        logic.gate_training(21_000.0, 7, 21.0, 20.0, tmp_path, delay=20)


def test_gate_training_on_another_reads_burst_fails_its_check(tmp_path):
    # 40 clocks more coarse delay than the round trip needs: the sweep passes on the burst of the read five places
    # later, and the first check read, with no read before it, finds no burst at the trained gate
    with pytest.raises(BenchError, match="trained gate"):
        logic.gate_training(21_000.0, 7, 21.0, 20.0, tmp_path, delay=40)


def sweep_text(rows):
    return "# run\nposition,word,mark,passed\n" + "".join(f"{row}\n" for row in rows)


def test_read_sweep_and_plot(tmp_path):
    rows = [f"{position},{0x3B45 if 14 <= position <= 17 else 0xC000},{int(position >= 10)},{int(14 <= position <= 17)}"
            for position in range(logic.SWEEP)]
    path = tmp_path / "sweep.csv"
    path.write_text(sweep_text(rows))
    positions, words, marks, passed = logic.read_sweep(path)
    assert list(np.flatnonzero(passed)) == [14, 15, 16, 17] and words[15] == 0x3B45 and marks[9] == 0
    logic.plot_sweep(path, tmp_path / "sweep.png")
    assert (tmp_path / "sweep.png").stat().st_size > 1000


@pytest.mark.parametrize("change", ["drop", "garble", "range", "order"])
def test_read_sweep_refuses(tmp_path, change):
    rows = [f"{position},0,0,0" for position in range(logic.SWEEP)]
    if change == "drop":
        rows = rows[1:]
    elif change == "garble":
        rows[3] = "3,x,0,0"
    elif change == "range":
        rows[3] = "3,0,2,0"
    else:
        rows[3], rows[4] = rows[4], rows[3]
    path = tmp_path / "sweep.csv"
    path.write_text(sweep_text(rows))
    with pytest.raises(BenchError):
        logic.read_sweep(path)
