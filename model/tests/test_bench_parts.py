import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def elements(path):
    text = path.read_text().replace("\n+", " ")
    return [line for line in text.splitlines() if line.strip() and line.strip()[0] not in "*."]


def test_channel_pads_and_driver_follow_no_corner():
    for path in (ROOT / "benches/channel.spice", ROOT / "benches/lane_bench.spice", ROOT / "benches/lane.sp",
                 ROOT / "benches/lane_burst.sp"):
        text = path.read_text()
        assert not re.search(r"res_scale|cap_scale", text), f"{path.name} scales a bench part with the corner"


def test_the_lane_holds_no_calibration_part():
    """The replica, its RCAL and the comparator are off after hold and stay out of the lane (the odt bench holds
    the 200 ohm RCAL)."""
    text = " ".join(element for deck in ("lane_bench.spice", "lane.sp", "lane_burst.sp")
                    for element in elements(ROOT / "benches" / deck)).lower()
    assert "rcal" not in text and "replica" not in text and "cmp" not in text


def test_driver_is_40_ohm_on_every_pin():
    drivers = {line.split()[0]: line.split()[3] for line in elements(ROOT / "benches/lane_bench.spice")
               if re.match(r"(?i)rdq", line)}
    assert drivers == {"Rdq": "40", "Rdqs_t": "40", "Rdqs_c": "40"}
