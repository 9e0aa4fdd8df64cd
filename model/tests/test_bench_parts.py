import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def elements(path):
    text = path.read_text().replace("\n+", " ")
    return [line for line in text.splitlines() if line.strip() and line.strip()[0] not in "*."]


def test_channel_pads_and_driver_follow_no_corner():
    for path in (ROOT / "benches/channel.spice", ROOT / "benches/lane_bench.spice", ROOT / "benches/lane.sp",
                 ROOT / "benches/lane_gate.sp"):
        text = path.read_text()
        assert not re.search(r"res_scale|cap_scale", text), f"{path.name} scales a bench part with the corner"


def test_the_lane_holds_no_calibration_part():
    """The replica, its RCAL and the comparator are off after hold and stay out of the lane (the odt bench holds
    the 200 ohm RCAL)."""
    text = " ".join(element for deck in ("lane_bench.spice", "lane.sp", "lane_gate.sp")
                    for element in elements(ROOT / "benches" / deck)).lower()
    assert "rcal" not in text and "replica" not in text and "cmp" not in text


def test_driver_is_40_ohm_on_every_pin_and_released_by_dram_on():
    """Each pin's DRAM driver: 40 ohm to its drive level, scaled by dram_on (0 released, 1 driving), into the
    channel's DRAM end."""
    drivers = {line.split()[0]: line.split(None, 3)[1:] for line in elements(ROOT / "benches/lane_bench.spice")
               if re.match(r"(?i)bdrive", line)}
    assert drivers == {f"Bdrive_{pin}": ["0", f"{node}_tx", f"i = v(dram_on) * (v({node}_drive) - v({node}_tx)) / 40"]
                       for pin, node in (("dq", "dq"), ("t", "dqs_t"), ("c", "dqs_c"))}
