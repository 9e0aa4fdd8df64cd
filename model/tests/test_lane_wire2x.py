import re
from pathlib import Path

import numpy as np
import pytest

from munodt import driver, energy, lane, model, odt, prbs, slicer, spice
from munodt.corner import BenchError

ROOT = Path(__file__).resolve().parents[2]
VDD = 0.7


def instances(text):
    """{instance: its parameters} of the munodt_rx subcircuit."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        if line[:1] in ("X", "x"):
            found[line.split()[0]] = dict(re.findall(r"(\w+)=\{?(\w+)\}?", line))
    return found


def test_wl_path_sits_on_exactly_the_ctle_slicers_and_strobe():
    text = (ROOT / "spice/munodt_rx.spice").read_text()
    found = instances(text.split(".subckt rx_path", 1)[1])
    path = {name for name, params in found.items() if params.get("wl") == "wl_path"}
    assert path == {"Xctle", "Xslicer_e", "Xslicer_o", "Xstrobe"}
    assert all(params.get("wl") == "wl" for name, params in found.items() if name not in path)


def test_wl_path_defaults_to_wl():
    for top in ("munodt_rx", "rx_path"):
        header = (ROOT / "spice/munodt_rx.spice").read_text().split(f".subckt {top}", 1)[1].split("\n*", 1)[0]
        assert "wl=0.15f" in header and "wl_path={wl}" in header


class Stop(Exception):
    pass


class Typical:
    name = "tt"
    process = "tt"
    vdd = VDD
    vddq = VDD
    header = ROOT / "tests/cases/header_tt.spice"
    netlist = ROOT / "tests/cases/header_tt.spice"


def captured_deck(monkeypatch, tmp_path, call):
    """The lane deck that call() writes, with the held code, aperture and ngspice run stood in for."""
    seen = {}
    monkeypatch.setattr(odt, "held_code", lambda corner, folder: (87, None))
    monkeypatch.setattr(driver, "pad_cap", lambda corner, folder, code, pull_down: 29.0)

    def aperture(corner, folder, wl=None, spans=None):
        seen["aperture_wl"], seen["spans"] = wl, spans
        return 3.0

    def run(folder, name, text, minutes=30):
        seen["deck"] = text
        raise Stop

    def no_model(*arguments):
        raise AssertionError("the model part ran")

    monkeypatch.setattr(slicer, "aperture_ps", aperture)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(lane, "refuse_behavioural", lambda corner: None)
    rises = 0.93e-9 + np.arange(80) * lane.read_bursts.TX_PERIOD
    monkeypatch.setattr(lane, "gate_run", lambda corner, folder, code, wl_path, levels: (rises, 7, -29e-12, 12e-12))

    class Training:
        gate, first, last, time_ns, opens_ps = 13, 11, 14, 560.0, 50.0

    monkeypatch.setattr(lane, "trained_gate", lambda *arguments: (Training, 16.4 * lane.UNIT))
    monkeypatch.setattr(energy, "supply_branches", lambda text, top, path="xrx": [
        ("@n.xrx.xctle.nbias_switch[ids]", -1.0, "CTLE") if top == "rx_path" else
        ("@n.xpins.xodt_dq.xup.npull[ids]", -1.0, "ODT, DQ")])
    if call == "wire2x":
        monkeypatch.setattr(model, "blocks", no_model)
    else:
        monkeypatch.setattr(model, "blocks", lambda *arguments: ("front", "kickback"))
    corner = Typical()
    corner.folder = tmp_path
    with pytest.raises(Stop):
        if call == "wire2x":
            lane.simulate(corner, [], lane.CHOSEN, wl_path=lane.WIRE_2X, with_model=False)
        else:
            lane.simulate(corner, [], lane.CHOSEN)
    return seen


def test_wire2x_doubles_the_path_load_and_measures_the_aperture_with_it(monkeypatch, tmp_path):
    seen = captured_deck(monkeypatch, tmp_path, "wire2x")
    assert re.search(r"^\.param wl_lane=1\.5e-16 wl_path_lane=3e-16$", seen["deck"], re.M)
    assert seen["aperture_wl"] == pytest.approx(0.30e-15)


def test_the_lane_keeps_its_loads(monkeypatch, tmp_path):
    seen = captured_deck(monkeypatch, tmp_path, "lane")
    assert re.search(r"^\.param wl_lane=1\.5e-16 wl_path_lane=1\.5e-16$", seen["deck"], re.M)
    assert seen["aperture_wl"] is None and seen["spans"] is None


def test_the_bench_passes_wl_path_to_the_read_path():
    text = (ROOT / "benches/lane.sp").read_text()
    found = instances((ROOT / "benches/lane_bench.spice").read_text() + text)
    assert set(found) == {"Xpad_dq_tx", "Xline_dq", "Xpad_dq_rx", "Xpad_t_tx", "Xline_t", "Xpad_t_rx", "Xpad_c_tx",
                          "Xline_c", "Xpad_c_rx", "Xgate", "Xpins", "Xrx"}
    assert "rx_path wl={wl_lane} wl_path={wl_path_lane}" in text


def test_the_top_passes_its_loads_to_the_read_path_and_holds_the_replica_and_comparator():
    text = (ROOT / "spice/munodt_rx.spice").read_text()
    top = text.split(".subckt munodt_rx", 1)[1].split(".ends", 1)[0]
    assert set(instances(top)) == {"Xpath", "Xreplica", "Xcal_cmp", "Xpd_pullup", "Xpd_pulldown"}
    assert instances(top)["Xpath"] == {"wl": "wl", "wl_path": "wl_path"}
    assert "rx_path wl={wl} wl_path={wl_path}" in top


def test_the_read_path_holds_every_block_that_is_on_after_hold():
    text = (ROOT / "spice/munodt_rx.spice").read_text()
    path = text.split(".subckt rx_path", 1)[1].split(".ends", 1)[0]
    assert set(instances(path)) == {"Xctle", "Xslicer_e", "Xslicer_o", "Xstrobe", "Xdemux"}


def test_the_lane_takes_the_pin_slices_drivers_and_transmit_path_in_read_mode():
    """The lane's pins are the pin slice's (pin_drivers: every slice behind its mode gate, TERM on read mode, EN
    low) and its gate is the transmit path's in read mode (tx_path_read)."""
    found = instances((ROOT / "benches/lane_bench.spice").read_text())
    line = next(line for line in (ROOT / "benches/lane_bench.spice").read_text().replace("\n+", " ").splitlines()
                if line.startswith("Xpins"))
    nodes = line.split()[1:]
    assert nodes[-2] == "pin_drivers" and nodes[:10] == ["dq", "dqs_t", "dqs_c", "ser_out", "ser_post_b", "dqs_rest",
                                                          "0", "enable", "vdd", "0"]
    assert found["Xpins"] == {"wl": "wl_lane"}
    gate = next(line for line in (ROOT / "benches/lane_bench.spice").read_text().replace("\n+", " ").splitlines()
                if line.startswith("Xgate"))
    assert spice.instance_cell(gate) == "tx_path_read"


def test_wire2x_is_a_bench():
    from munodt import bench
    assert bench.BENCHES["lane_wire2x"] == "munodt.lane_wire2x"
    from munodt import lane_wire2x
    assert lane_wire2x.measure is lane.measure_wire2x


def test_wire2x_still_refuses_fewer_than_254_bits():
    from waveforms import ROUND_TRIP, burst_plan
    plan = burst_plan()
    one = lane.read_bursts.make_plan(plan.rises, lane.COMMAND, plan.latency, plan.delay, plan.gate, ROUND_TRIP, count=1)
    with pytest.raises(BenchError, match="fewer than 254"):
        lane.compare([one.sent[:128]], one)
    assert lane.LEAST_BITS == 254


# ---------------------------------------------------------------- step settings

def test_chosen_settings():
    assert lane.CHOSEN.lines(25.8e-9) == [".tran 1p 2.5800e-08 0 2p uic", ".options method=trap"]
    assert not lane.CHOSEN.breakpoints


def test_the_deck_reads_the_gate_and_the_latches(monkeypatch, tmp_path):
    deck = captured_deck(monkeypatch, tmp_path, "lane")["deck"]
    saved = re.search(r"^wrdata lane.txt (.*)$", deck, re.M)[1].split()
    assert saved == [f"v({probe})" for probe in lane.PROBES] + ["i(vvdd)", "i(vvdd_gate)"]
    stimulus = (tmp_path / "stimulus.spice").read_text()
    assert "bdram_on dram_on 0 v = pwl(time, " in stimulus and "vrx_rst rx_rst_source" in stimulus


def aperture_search(flip, monkeypatch, tmp_path):
    """aperture_ps on a slicer whose rising and falling steps both flip at flip after the CLK crossing: its answer
    and the step times it simulated, first runs left out."""
    steps = []

    def run(corner, folder, name, step_time, before, after, first_edge, test_edge, wl):
        steps.append((name, step_time))
        return {"step": step_time, "sign": 1 if after > 0 else -1, "test_edge": test_edge}

    monkeypatch.setattr(slicer, "crossings", lambda time, values, level, edge="rise", name="": values)
    monkeypatch.setattr(slicer, "pin_crossings", lambda time, difference, after, name: difference)

    class Table(dict):
        def __getitem__(self, key):
            if key == "time":
                return None
            if key == "clk":
                return np.array([self["test_edge"] - 2 * lane.UNIT, self["test_edge"]])
            if key == "inp":
                return np.array([self["step"] + 1e-12])
            if key == "inn":
                return np.array([0.0])
            return dict.__getitem__(self, key)

    monkeypatch.setattr(slicer, "aperture_run", lambda *arguments: Table(run(*arguments)))

    def decision(table, vdd, at, name):
        if at < table["test_edge"]:
            return table["sign"] < 0
        new = table["step"] + 1e-12 < table["test_edge"] + flip
        return (table["sign"] > 0) == new

    monkeypatch.setattr(slicer, "decision", decision)

    class Corner:
        vdd = VDD

    found = slicer.aperture_ps(Corner, tmp_path) * 1e-12
    return found, [(name.split("_")[1], step) for name, step in steps if not name.endswith("_0")]


@pytest.mark.parametrize("flip", [0.1e-12, 0.4e-12, 2.05e-12, 2.8e-12, 3.41e-12, 4.4e-12, 5.3e-12, 7.7e-12, 10.3e-12])
def test_the_spans_give_the_answer_of_the_whole_and_the_quarter_ui_brackets(flip, monkeypatch, tmp_path):
    def decide(offset):
        return offset < flip
    whole = slicer.find_flip(decide, -lane.UNIT, lane.UNIT, slicer.APERTURE_RESOLUTION)
    quarter = slicer.find_flip(decide, -lane.UNIT / 4, lane.UNIT / 4, slicer.APERTURE_RESOLUTION)
    found, steps = aperture_search(flip, monkeypatch, tmp_path)
    assert found == pytest.approx(whole, abs=1e-18) and whole == quarter
    assert abs(found - flip) < slicer.APERTURE_RESOLUTION
    assert len(steps) == len(set(steps))                 # no step time twice in a direction


@pytest.mark.parametrize("flip, runs", [(3.41e-12, 4), (4.4e-12, 4), (0.1e-12, 5), (7.7e-12, 9)])
def test_the_spans_take_four_runs_a_direction_for_a_flip_inside_the_first(flip, runs, monkeypatch, tmp_path):
    _, steps = aperture_search(flip, monkeypatch, tmp_path)
    assert len(steps) == 2 * runs


@pytest.mark.parametrize("flip", [-1e-12, 11e-12])
def test_a_flip_outside_the_spans_fails(flip, monkeypatch, tmp_path):
    with pytest.raises(BenchError):
        aperture_search(flip, monkeypatch, tmp_path)


# ---------------------------------------------------------------- pad-to-clock delays and the signed offset

FIRST = 3.5e-9


class FirstBit:
    """Stands in for a plan whose first burst's first bit leaves the DRAM at FIRST."""
    class Burst:
        @staticmethod
        def bit_edge(index):
            return FIRST + index * lane.UNIT
    bursts = [Burst]


def pads_table(strobe_delay=35e-12, data_delay=-4e-12, pad_delay=160e-12, step=0.25e-12):
    """DQS pads toggling every UI, CLK_E/CLK_O rising strobe_delay after them, a DQ pad pad_delay behind the sent
    bits and a slicer input data_delay behind the pad; and the sent bits."""
    stop = FIRST + 22e-9
    time = np.arange(0, stop, step)
    strobe = np.sin(np.pi * time / lane.UNIT)
    sent = prbs.prbs7(int(np.ceil(stop / lane.UNIT)) + 2)
    level = np.where(sent == 1, 1.0, -1.0)

    def nrz(delay):
        shifted = np.clip((time - delay) / lane.UNIT, 0, None)
        index = np.floor(shifted).astype(int)
        fraction = shifted - index
        ramp = np.clip(fraction / 0.2, 0, 1)    # an edge 0.2 UI wide, its middle 0.1 UI after the bit boundary
        return level[index - 1] + (level[index] - level[index - 1]) * ramp * (index > 0)

    table = {"time": time, "dqs_t": 0.5 + 0.2 * strobe, "dqs_c": 0.5 - 0.2 * strobe,
             "xrx.clk_e": VDD / 2 + VDD * np.sin(np.pi * (time - strobe_delay) / lane.UNIT),
             "xrx.clk_o": VDD / 2 - VDD * np.sin(np.pi * (time - strobe_delay) / lane.UNIT),
             "dq": 0.55 + 0.1 * nrz(pad_delay), "vref": np.full_like(time, 0.55)}
    table["xrx.outp"], table["xrx.outn"] = 0.05 * nrz(pad_delay + data_delay), -0.05 * nrz(pad_delay + data_delay)
    return table, sent


def test_strobe_delay_pairs_each_clock_with_its_pad_crossing():
    table, _ = pads_table(strobe_delay=35e-12)
    assert lane.strobe_delay(table, VDD, [(FIRST, FIRST + 20e-9)]) == pytest.approx(35e-12, abs=0.3e-12)


@pytest.mark.parametrize("delay", [-42.3e-12, -4e-12, 12.6e-12])
def test_data_delay_by_correlation_may_be_negative_and_past_half_a_ui(delay):
    table, sent = pads_table(data_delay=delay)
    coarse = lane.eye.data_delay(table["time"], table["xrx.outp"] - table["xrx.outn"], sent, FIRST - 1e-9, lane.UNIT)
    assert lane.pad_to_slicer_delay(table, FirstBit, sent, coarse) == pytest.approx(delay, abs=0.3e-12)


def test_signed_offset_keeps_the_sign_of_the_larger():
    from munodt.eye import Eye
    empty = np.zeros(1)
    eyes = {"clk_e": Eye(1e-12, 2e-12, 0.1, empty, empty, empty), "clk_o": Eye(1e-12, -3e-12, 0.1, empty, empty, empty)}
    assert lane.signed_offset(eyes) == -3e-12
    assert max(one.sample_offset for one in eyes.values()) == 3e-12


# ---------------------------------------------------------------- the comparison

def test_matched_difference():
    from munodt import lane_cost
    first = np.array([1e-9, 2e-9, 3e-9])
    worst, unmatched, count = lane_cost.matched_difference(first, first + 0.3e-12, 0.5e-9, 4e-9, "x")
    assert worst == pytest.approx(0.3e-12) and unmatched == 0 and count == 3
    worst, unmatched, _ = lane_cost.matched_difference(first, np.array([1e-9, 3e-9]), 0.5e-9, 4e-9, "x")
    assert unmatched == 1


@pytest.mark.parametrize("shift", [0, 2, -3, 8])
def test_streams_line_up_by_their_shift(shift):
    from munodt import lane_cost
    bits = prbs.prbs7(300)
    reference = bits[20:284]
    present = bits[20 + shift:284 + shift]
    assert lane_cost.lined_up(reference, present) == (shift, 264 - abs(shift), 0)


def test_a_wrong_decision_shows_after_lining_up():
    from munodt import lane_cost
    bits = prbs.prbs7(300)
    reference, present = bits[20:284], bits[22:286].copy()
    present[100] ^= 1
    assert lane_cost.lined_up(reference, present) == (2, 262, 1)


def test_streams_beyond_the_shift_do_not_line_up():
    from munodt import lane_cost
    bits = prbs.prbs7(300)
    shift, _, differ = lane_cost.lined_up(bits[20:284], bits[40:304])
    assert differ > 50


def test_a_job_counts_the_cpu_of_its_children(tmp_path, monkeypatch):
    """A run whose grandchild burns about 0.4 CPU-s: the job's CPU time holds it, and its exit code is kept."""
    import sys
    import time
    from munodt import lane_cost
    monkeypatch.setattr(lane_cost, "OUT", tmp_path / "lane_cost")
    job = lane_cost.Job("tt", "present", tmp_path)
    job.log = tmp_path / "job.log"
    burn = "import time; t = time.process_time(); [0 for _ in iter(lambda: time.process_time() - t > 0.4, True)]"
    job.command = ["sh", "-c", f"{sys.executable} -c '{burn}'; exit 3"]
    job.start()
    while not job.done():
        time.sleep(0.05)
    assert job.returncode == 3 and 0.35 < job.cpu_seconds < 2.0


def test_a_missing_cpu_time_fails_the_comparison(monkeypatch):
    from munodt import lane_cost
    monkeypatch.setattr(lane_cost, "figures_of", lambda log: {"lane_cpu_s": 1.0})
    monkeypatch.setattr(lane_cost.spice, "read_table", lambda path, columns: {"time": np.arange(3.0)})
    with pytest.raises(BenchError, match="no CPU time"):
        lane_cost.compare("tt", {"reference": 10.0, "present": None})


def test_compare_refuses_a_garbled_cpu_record(tmp_path, monkeypatch):
    from munodt import lane_cost
    monkeypatch.setattr(lane_cost, "OUT", tmp_path)
    job = lane_cost.Job("tt", "present", tmp_path)
    with pytest.raises(BenchError, match="no present.cpu"):
        job.read()
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "present.cpu").write_text("none\n")
    with pytest.raises(BenchError, match="holds no CPU time"):
        job.read()
    (tmp_path / "tt" / "present.cpu").write_text("286.7 0\n")
    job.read()
    assert job.cpu_seconds == 286.7 and job.returncode == 0


def test_corner_environment_reads_the_corner_table():
    from munodt import lane_cost
    environment = lane_cost.corner_environment("ff_cold")
    assert environment["SIGNOFF_PROCESS"] == "ff" and float(environment["SIGNOFF_TEMP"]) == 0
    with pytest.raises(BenchError):
        lane_cost.corner_environment("nokit")


def test_the_lane_splits_its_energy_and_wire2x_does_not(monkeypatch, tmp_path):
    plain = captured_deck(monkeypatch, tmp_path, "lane")["deck"]
    doubled = captured_deck(monkeypatch, tmp_path, "wire2x")["deck"]
    assert ".save @n.xpins.xodt_dq.xup.npull[ids] @n.xrx.xctle.nbias_switch[ids]" in plain
    assert "wrdata blocks.txt blk_ctle blk_odt_dq" in plain
    assert "blocks.txt" not in doubled
