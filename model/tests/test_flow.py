"""flow/run: its stage rule, the readers of the flow's stage reports and of the kit's Liberty, and its output.

The stage reports are cut from runs of the stock flow on this block: synthesis with the clock periods in ns (the
planted slip), and clock tree synthesis with the product's constraints."""

import importlib.machinery
import importlib.util
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/flow"

loader = importlib.machinery.SourceFileLoader("flow_run", str(ROOT / "flow/run"))
flow_run = importlib.util.module_from_spec(importlib.util.spec_from_loader("flow_run", loader))
loader.exec_module(flow_run)

# the kit's slow-corner minima (asap7 SEQ RVT SS library): DFFHQNx1 clock-to-Q, DFFLQx4 setup
SLOW_FLOOR = (65.306, -66.4188)


def test_periods_in_ns_stop_at_synthesis():
    slack, paths = flow_run.stage_report((CASES / "synthesis_periods_in_ns.rpt").read_text())
    assert slack == -2711.33
    assert len(paths) == 4
    bound, path = flow_run.tightest(paths, {"slow": SLOW_FLOOR})
    # a reset register into a set pin: the kind of the long names is on the next line
    assert path["start"] == "clk_reset.reset_out_n$_DFF_PN0_"
    assert path["from_register"] and not path["to_register"]
    assert (path["launch"], path["corner"]) == (0.0, "slow")
    # 1.333 ps less 20 ps of uncertainty; the recovery time (-639.25) is added back to the required time
    assert path["capture"] == pytest.approx(-18.67, abs=0.005)
    assert bound == pytest.approx(-18.67 - 65.306, abs=0.01)
    # the crossing's max_delay of 0.667 ps alone could still be met
    crossing = [path for path in paths if path["end"] == "receiver.fifo.read_data[1]$_DFFE_PN0P_"]
    assert flow_run.slack_bound(crossing[0], SLOW_FLOOR) == pytest.approx(0.67 + 1.1128, abs=0.01)


def test_product_goes_on_after_clock_tree():
    slack, paths = flow_run.stage_report((CASES / "clock_tree.rpt").read_text())
    assert slack == 189.92
    # the register-to-register section, one path a group, not the worst path of all
    assert len(paths) == 4 and all(path["from_register"] for path in paths)
    bound, path = flow_run.tightest(paths, {"slow": SLOW_FLOOR})
    # the receive reset's recovery in RX_CLK: launched 83.09 ps into the tree, captured at 666.67 + 55.65 ps
    assert (path["launch"], path["capture"]) == pytest.approx((83.09, 722.32), abs=0.005)
    assert bound == pytest.approx(722.32 - 83.09 - 65.306, abs=0.01)
    with pytest.raises(flow_run.Unreadable):
        flow_run.tightest(paths, {"fast": SLOW_FLOOR})


def test_bound_needs_a_register_only_where_one_is():
    path = {"launch": 100.0, "capture": 150.0, "from_register": True, "to_register": True}
    assert flow_run.slack_bound(path, (30.0, 10.0)) == 10.0
    assert flow_run.slack_bound(dict(path, from_register=False), (30.0, 10.0)) == 40.0
    assert flow_run.slack_bound(dict(path, to_register=False), (30.0, 10.0)) == 20.0


@pytest.mark.parametrize("garble", [
    ("worst slack max", "worst slack maximum"),
    ("slack (VIOLATED)", "slack"),
    ("data required time", "data needed time"),
    ("Startpoint:", "Start:"),
    ("library recovery time", "library removal time"),
    ("Corner: slow", ""),
    ("^ clk_reset.reset_out_n$_DFF_PN0_/CLK", "^ clk_reset/CLK"),
])
def test_garbled_report_fails(garble):
    text = (CASES / "synthesis_periods_in_ns.rpt").read_text()
    assert garble[0] in text
    with pytest.raises(flow_run.Unreadable):
        flow_run.stage_report(text.replace(garble[0], garble[1]))


def test_empty_report_fails():
    with pytest.raises(flow_run.Unreadable):
        flow_run.stage_report("")


FLOP = """library (test) {
  time_unit : "1ps";
  cell (LATCH) {
    latch (IQ,IQN) { }
    pin (Q) { timing () { timing_type : rising_edge;
      cell_rise (t) { values ("1, 2", "3, 4"); } } }
  }
  cell (FLOP) {
    ff (IQN,IQNN) { }
    pin (QN) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) { index_1 ("5, 10"); values ( \\
            "40.5, 52", \\
            "47, 60" \\
          ); }
        rise_transition (delay_template) { values ("3, 4", "5, 6"); }
        cell_fall (delay_template) { values ("44, 50", "46, 61"); }
      }
    }
    pin (D) {
      timing () { timing_type : hold_rising; rise_constraint (c) { values ("-90, 1", "2, 3"); } }
      timing () {
        timing_type : setup_rising;
        rise_constraint (c) { values ("20, 15", "-8.5, 1"); }
        fall_constraint (c) { values ("5, 3", "-12.25, 0"); }
      }
    }
  }
}
"""


def test_register_floor_takes_each_table_minimum():
    # the latch's 1 ps, the transition's 3 ps and the hold's -90 ps do not count
    assert flow_run.register_floor([FLOP]) == (40.5, -12.25)


@pytest.mark.parametrize("garble", [
    ('"1ps"', '"1ns"'),
    ('values ("44, 50", "46, 61")', 'values ()'),
    ("timing_type : setup_rising", "timing_type : skew_rising"),
    ("ff (IQN,IQNN)", "latch (IQN,IQNN)"),
])
def test_garbled_library_fails(garble):
    assert garble[0] in FLOP
    with pytest.raises(flow_run.Unreadable):
        flow_run.register_floor([FLOP.replace(garble[0], garble[1])])


def test_register_floor_of_the_kit():
    library = Path(os.environ.get("FLOW_HOME", "/nonexistent"),
                   "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib")
    assert library.is_file(), "the stock flow's asap7 libraries are needed (FLOW_HOME)"
    floor = flow_run.register_floor([flow_run.read_library(library)])
    assert floor == pytest.approx(SLOW_FLOOR, abs=0.001)


class RoutedOn(Exception):
    """The flow went on past the five stages."""


def fake_flow(monkeypatch, tmp_path, reports):
    """flow/run with the stock flow replaced: each stage writes its report from the cases given."""
    def flow(work, log, target=None):
        for stage, made, name in flow_run.STAGES:
            if made == target:
                where = work / "reports" / flow_run.WHERE
                where.mkdir(parents=True, exist_ok=True)
                shutil.copy(reports[stage], where / name)
                return
        raise RoutedOn(target)

    monkeypatch.setattr(flow_run, "flow", flow)
    monkeypatch.setattr(flow_run, "corner_libraries", lambda work: {"slow": [], "fast": []})
    monkeypatch.setattr(flow_run, "register_floor", lambda texts: SLOW_FLOOR)
    monkeypatch.setattr("sys.argv", ["flow/run", str(tmp_path / "work")])


def test_run_stops_and_prints_the_stage(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, {"synthesis": CASES / "synthesis_periods_in_ns.rpt"})
    flow_run.main()
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_stage = synthesis" in out
    assert "setup_slack_ps = -2711.3" in out
    assert not [line for line in out if line.startswith(("hold_slack_ps", "route_violations"))]


def test_run_fails_on_a_garbled_stage_report(monkeypatch, tmp_path):
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text((CASES / "clock_tree.rpt").read_text().replace("slack (", "margin ("))
    reports = {stage: CASES / "clock_tree.rpt" for stage, _, _ in flow_run.STAGES}
    reports["placement"] = garbled
    fake_flow(monkeypatch, tmp_path, reports)
    with pytest.raises(SystemExit) as stopped:
        flow_run.main()
    assert stopped.value.code == 1


def test_run_goes_on_to_the_route(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, {stage: CASES / "clock_tree.rpt" for stage, _, _ in flow_run.STAGES})
    with pytest.raises(RoutedOn) as went:
        flow_run.main()
    assert went.value.args == (None,)
    out = capsys.readouterr().out
    assert "setup_slack_stage" not in out and "setup_slack_ps" not in out
