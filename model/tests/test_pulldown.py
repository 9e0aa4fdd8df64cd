"""The pull-down calibration in the odt bench: the NMOS replica's stimulus, its resistance, the pins' pull-down, the
RTL on both tables, and the pull-down replica pair in munodt_rx's top."""

from pathlib import Path

import numpy as np
import pytest

from munodt import calibration, comparator, odt, spice
from munodt.corner import BenchError, Corner
from waveforms import pwl_level

ROOT = Path(__file__).resolve().parents[2]
VDD = 0.7


# ------------------------------------------------------------------ stimulus and tables

@pytest.mark.parametrize("count", [1, 2, 5, 30, 32, 63])
def test_pulldown_stimulus_puts_count_bit_k_on_leg_k_plus_1(count):
    deck = odt.pulldown_counts(VDD)
    when = (count + 0.9) * odt.STEP_PS * 1e-12
    levels = [pwl_level(deck, f"vpulldown_f{bit}", when) for bit in range(1, 7)]
    assert sum(2 ** bit for bit, level in enumerate(levels) if level > VDD / 2) == count
    assert all(level in (0.0, VDD) for level in levels)
    assert "vpulldown_f0" not in deck


def test_fin_table_puts_each_count_at_twice_its_fins():
    node = np.linspace(0.7, 0.2, odt.COUNTS)
    table = odt.fin_table(node)
    assert table.shape == (128,)
    assert table[2 * 30] == node[30] and table[2 * 30 + 1] == node[30] and table[2 * 63] == node[63]


@pytest.mark.parametrize("node", [np.zeros(63), np.zeros(128), np.zeros((2, 64))])
def test_fin_table_refuses_a_sweep_of_another_length(node):
    with pytest.raises(BenchError):
        odt.fin_table(node)


# ------------------------------------------------------------------ resistances

def test_pulldown_ohm_known_answer():
    assert odt.pulldown_ohm([0.35, 0.2], [1.75e-3, 0.5e-3]) == pytest.approx([200.0, 400.0])


@pytest.mark.parametrize("node, current", [([0.35], [-1.75e-3]), ([0.0], [1e-3]), ([0.35], [np.nan]),
                                           ([0.35, 0.3], [1e-3]), ([], [])])
def test_pulldown_ohm_refuses(node, current):
    with pytest.raises(BenchError):
        odt.pulldown_ohm(node, current)


def test_pulldown_pin_ohm_known_answer():
    # the array draws 7 mA out of the pad's source at VDD/2: 50 ohm; 3.5 mA at 0.1 V: 28.6 ohm
    assert odt.pulldown_pin_ohm([0.35, 0.1], [-7e-3, -3.5e-3]) == pytest.approx([50.0, 0.1 / 3.5e-3])


@pytest.mark.parametrize("pad, current", [([0.35], [7e-3]), ([0.0005], [-1e-5]), ([0.35], [np.nan]),
                                          ([0.35, 0.3], [-7e-3]), ([], [])])
def test_pulldown_pin_ohm_refuses(pad, current):
    with pytest.raises(BenchError):
        odt.pulldown_pin_ohm(pad, current)


DRIVE_LOG = """pin dq 0.7 0.35 -0.007
pin dqs_t 0.7 0.35 -0.0069
pin dqs_c 0.7 0.35 -0.0071
pin dq_100 0.7 0.35 0.0035
"""


def test_parse_drive_pins_known_answer():
    found = odt.parse_pins(DRIVE_LOG, VDD, odt.DRIVE_PINS)
    assert odt.pulldown_pin_ohm(*[[value] for value in found["dq"]])[0] == pytest.approx(50.0)
    assert odt.large_signal_ohm(*[[value] for value in found["dq_100"]], VDD)[0] == pytest.approx(100.0)


@pytest.mark.parametrize("log", [DRIVE_LOG.replace("pin dq_100 0.7 0.35 0.0035\n", ""),
                                 DRIVE_LOG.replace("-0.0069", "nan"), ""])
def test_parse_drive_pins_refuses(log):
    with pytest.raises(BenchError):
        odt.parse_pins(log, VDD, odt.DRIVE_PINS)


def test_drive_sweep_reads_v_over_minus_i(tmp_path):
    pad = np.round(np.arange(0.005, 0.355 + 1e-9, 0.005), 6)
    ohms = 45.0 + 5.0 * pad / 0.35
    np.savetxt(tmp_path / "odt_drive_sweep.txt", np.column_stack([pad, -pad / ohms]))
    found_pad, found_ohms = odt.drive_sweep(tmp_path)
    assert found_ohms == pytest.approx(ohms)
    assert odt.worst_deviation_pct(found_pad, found_ohms, 50.0, odt.DRIVE_SWEEP_START, 0.35) == pytest.approx(
        100 * (45.0 + 5.0 * 0.005 / 0.35 - 50.0) / 50.0)


def test_drive_sweep_refuses_a_missing_or_swapped_sweep(tmp_path):
    with pytest.raises(BenchError):
        odt.drive_sweep(tmp_path)
    pad = np.round(np.arange(0.005, 0.355 + 1e-9, 0.005), 6)
    np.savetxt(tmp_path / "odt_drive_sweep.txt", np.column_stack([pad, pad / 50.0]))
    with pytest.raises(BenchError):
        odt.drive_sweep(tmp_path)


def test_the_decks_defaults_are_the_benchs_constants():
    spice.need_deck_params("odt_pulldown", odt.PULLDOWN_DECK)
    spice.need_deck_params("odt_drive", odt.DRIVE_DECK)


# ------------------------------------------------------------------ both words from the RTL

MATCH_FINS = 61.0  # the NMOS replica matches the PMOS replica at 61 fins: count 30 (60 fins) above VDD/2, 31 below


def pulldown_curve(vdd, match_fins=MATCH_FINS):
    """The node at each count (2 x count NMOS fins), as the pull-down sweep gives it."""
    return calibration.pull_down_node(2 * np.arange(odt.COUNTS), match_fins, vdd)


def calibrate(monkeypatch, tmp_path, offset=0.0, pd_node=None):
    node = calibration.replica_curve(105.0, 0.665)
    pd_node = pulldown_curve(0.665) if pd_node is None else pd_node
    swept_at = []

    def run_pulldown(corner, folder, word):
        swept_at.append(word)
        return pd_node, pd_node / 200.0

    monkeypatch.setattr(odt, "run_replica", lambda corner, folder: node)
    monkeypatch.setattr(odt, "run_pulldown", run_pulldown)
    # a quiet comparator: the static tables, as the model's loop
    monkeypatch.setattr(comparator, "cal_cmp_block",
                        lambda corner, folder: comparator.Comparator(offset, 1e-6, 20e-12, 25e9))
    corner = Corner("ss_cold", "ss", 0.665, 0.0, 1.15, 1.1, 0.665, tmp_path, tmp_path, tmp_path)
    return odt.calibrate(corner, tmp_path), swept_at


def test_both_words_come_from_the_rtl(monkeypatch, tmp_path):
    """E = 105 on the pull-up curve; the pull-down node sits above VDD/2 at count 30 and below at 31, so the loop
    (counting up while the node is above) holds F = 61, and the sweep ran at E."""
    details, swept_at = calibrate(monkeypatch, tmp_path)
    assert (details["pullup"], details["pulldown"]) == (105, 61)
    assert swept_at == [105]
    assert details["noise_margin_sigma"] > odt.NOISE_MARGIN
    # the pull-up alone settled in about 127 ns at ss_cold; the pull-down loop and the load come after it
    assert 130 < details["time_ns"] < 400
    held = details["held"]
    assert held.pull_down_trace[-1].settled and held.pull_down_trace[-1].word == 61
    assert {step.count for step in held.pull_down_trace[-4:]} == {30, 31}


def test_a_comparator_offset_moves_f_the_way_of_a_weaker_pulldown(monkeypatch, tmp_path):
    """A threshold between the pull-down levels of counts 28 and 29: the node must fall further, so the loop
    holds a stronger NMOS replica below it, F = 2 x 28 + 1 = 57 (the pull-up word moves too, and the sweep, stood
    in for here, does not follow it)."""
    pd_node = pulldown_curve(0.665)
    offset = 0.5 * (pd_node[28] + pd_node[29]) - 0.665 / 2
    details, _ = calibrate(monkeypatch, tmp_path, offset=offset)
    assert details["pulldown"] == 57


def test_an_open_nmos_replica_fails_the_bench_with_its_own_cause(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="PULL_DOWN"):
        calibrate(monkeypatch, tmp_path, pd_node=np.full(odt.COUNTS, 0.665))


def test_a_missing_pulldown_sweep_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(odt.spice, "run_deck", lambda *arguments, **keywords: "")
    corner = Corner("tt", "tt", VDD, 25.0, 1.0, 1.0, VDD, tmp_path, tmp_path, tmp_path)
    with pytest.raises(BenchError, match="odt_pulldown.txt"):
        odt.run_pulldown(corner, tmp_path, 87)


# ------------------------------------------------------------------ the pull-down replica pair in the top

def top_instances():
    text = (ROOT / "spice/munodt_rx.spice").read_text().replace("\n+", " ")
    top = text.split(".subckt munodt_rx", 1)[1].split(".ends", 1)[0]
    found = {}
    for line in top.splitlines():
        if line[:1] and line[0] in "Xx":
            words = [word for word in line.split() if "=" not in word]
            found[words[0]] = words[1:]
    return found


def test_the_pulldown_pair_sits_on_its_own_node_with_the_half_lsb_leg_driven():
    found = top_instances()
    # odt_array PAD VDD VSS EN C0..C6; nmos_array PAD VSS DN F0..F6; cal_cmp IN PD SEL CLK EN OUT VDD VSS
    assert found["Xpd_pullup"] == ["pd_node", "VDD", "VSS", "PD_EN", "PR0", "PR1", "PR2", "PR3", "PR4", "PR5", "PR6",
                                   "odt_array"]
    assert found["Xpd_pulldown"] == ["pd_node", "VSS", "PD_EN", "VSS", "PC1", "PC2", "PC3", "PC4", "PC5", "PC6",
                                     "nmos_array"]
    assert found["Xcal_cmp"][:3] == ["RCAL", "pd_node", "CMP_SEL"]
    assert found["Xreplica"][0] == "RCAL" and "pd_node" not in found["Xreplica"]
    assert [name for name, pins in found.items() if "pd_node" in pins] == ["Xpd_pullup", "Xpd_pulldown", "Xcal_cmp"]


# ------------------------------------------------------------------ the comparator's offset cancels in F

def test_the_comparator_offset_moves_the_odt_but_cancels_in_the_pulldown(monkeypatch, tmp_path):
    """Ideal replicas: 17.4 kohm a PMOS fin, 12.2 kohm an NMOS fin, RCAL 200 ohm, the pins four slices. At a
    comparator offset of -15 and +15 mV the ODT moves to about 54.5 and 45.9 ohm, while F, calibrated through the
    same comparator against the PMOS replica at each E, keeps the pull-down at 50 ohm within a fin or two."""
    from munodt import offset as offset_bench
    per_fin_up, per_fin_down = 87 * 200.0, 61 * 200.0
    node = calibration.replica_curve(87.0, VDD)
    monkeypatch.setattr(odt, "run_replica", lambda corner, folder: node)

    def run_pins(corner, folder, word, name):
        ohm = per_fin_up / word / 4
        return {"dq": (VDD / 2, (VDD / 2) / ohm)}

    def run_pulldown(corner, folder, word, name):
        # the NMOS replica matches the PMOS replica at word where its fins have the same resistance
        level = calibration.pull_down_node(2 * np.arange(odt.COUNTS), word * per_fin_down / per_fin_up, VDD)
        return level, level / 200.0

    def run_drive(corner, folder, pullup, pulldown, name):
        return {"dq": (VDD / 2, -(VDD / 2) / (per_fin_down / pulldown / 4))}

    monkeypatch.setattr(odt, "run_pins", run_pins)
    monkeypatch.setattr(odt, "run_pulldown", run_pulldown)
    monkeypatch.setattr(odt, "run_drive", run_drive)
    corner = Corner("tt", "tt", VDD, 25.0, 1.0, 1.0, VDD, tmp_path, tmp_path, tmp_path)
    odts, pulldowns = offset_bench.odt_at_offsets(corner, tmp_path, [-0.015, 0.015])
    assert odts[0] > 53.0 and odts[1] < 47.0
    assert pulldowns == pytest.approx([50.0, 50.0], abs=2.0)
