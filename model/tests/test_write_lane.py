import numpy as np
import pytest

from munodt import prbs, write_lane
from munodt.corner import BenchError

VDD = 0.7
UNIT = write_lane.UNIT
START = 1.0e-9                 # the first bit at the DRAM pad
EDGE = 20e-12


def nrz(time, bits, start, low, high, edge=EDGE, first=1):
    """Levels of bits, bit k from start + k UI, each change an edge-long ramp centred on the bit's start; level
    first before them."""
    level = first
    points = [(0.0, high if level else low)]
    for index, bit in enumerate(bits):
        if bit != level:
            at = start + index * UNIT
            points += [(at - edge / 2, high if level else low), (at + edge / 2, high if bit else low)]
            level = bit
    return np.interp(time, *zip(*points))


def table(bits=None, shift=0.0, strobe_swing=0.1):
    """A write lane's waveforms: DQ at the DRAM pad between VDD/2 and VDD carrying bits from START, DQS toggling
    from START on with its crossings shift after each bit's centre; both DQS pads high (drivers off) before
    START - 8 UI, DQS parked low from there to START."""
    bits = prbs.prbs7(300) if bits is None else np.asarray(bits)
    time = np.arange(0, START + (bits.size + 1) * UNIT, 0.25e-12)
    toggling = 1 - np.arange(bits.size) % 2
    strobe = nrz(time, toggling, START + UNIT / 2 + shift, -strobe_swing, strobe_swing, first=0)
    strobe = np.where(time < START - 8 * UNIT, 0.0, strobe)
    # a first pulse that hardly crosses, as a DQS coming out of park does
    first = (time > START - UNIT / 2 + shift) & (time < START + UNIT / 2 + shift)
    strobe = np.where(first, np.minimum(strobe, 0.01), strobe)
    result = {name: np.zeros(time.size) for name in write_lane.COLUMNS}
    result.update({"time": time, "dq": nrz(time, bits, START, VDD / 2, VDD), "dqs_t": VDD * 0.75 + strobe / 2,
                   "dqs_c": VDD * 0.75 - strobe / 2, "dq_ip": nrz(time, bits, START - 150e-12, 0.33, VDD),
                   "ivdd": np.full(time.size, -2e-3), "ivddq": np.full(time.size, -3e-3)})
    return result


class Corner:
    vdd = VDD
    vddq = VDD
    name = "tt"


def test_strobe_crossings_skip_the_quiet_pads_and_the_first_word():
    """Before write mode both pads sit at the same level; the first word's crossings settle."""
    found = write_lane.strobe_crossings(table())
    assert found[0] == pytest.approx(START + 8.5 * UNIT, abs=0.1e-12)
    assert np.allclose(np.diff(found), UNIT, atol=0.1e-12)


def test_a_strobe_parked_high_counts_the_same():
    lane = table()
    lane["dqs_t"], lane["dqs_c"] = lane["dqs_c"], lane["dqs_t"]
    found = write_lane.strobe_crossings(lane)
    assert found[0] == pytest.approx(START + 8.5 * UNIT, abs=0.1e-12)


def test_a_strobe_never_driven_fails():
    lane = table()
    lane["dqs_c"] = lane["dqs_t"]
    with pytest.raises(BenchError, match="never driven"):
        write_lane.strobe_crossings(lane)


def test_a_strobe_that_skips_a_crossing_fails():
    broken = table()
    time = broken["time"]
    hold = (time > START + 20 * UNIT) & (time < START + 22 * UNIT)
    broken["dqs_t"] = np.where(hold, VDD, broken["dqs_t"])
    with pytest.raises(BenchError, match="not one UI"):
        write_lane.strobe_crossings(broken)


@pytest.mark.parametrize("shift", [6e-12, -6e-12])
def test_the_strobe_offset_from_a_known_eye_centre(shift):
    figures, instants, bits, one = write_lane.judge(table(shift=shift), Corner)
    assert figures["prbs_errors"] == 0
    assert figures["dqs_offset_signed_ps"] == pytest.approx(shift * 1e12, abs=0.2)
    assert figures["dqs_offset_ps"] == pytest.approx(abs(shift) * 1e12, abs=0.2)
    # a trapezoid NRZ between VDD/2 and VDD: 350 mV about 0.75 VDD, its edges through it at the bit boundaries
    assert figures["eye_height_mv"] == pytest.approx(350, abs=1)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)


def test_a_strobe_on_the_data_edges_is_half_a_ui_off():
    figures, *_ = write_lane.judge(table(shift=UNIT / 2 - 1e-12), Corner)
    assert figures["dqs_offset_ps"] == pytest.approx(UNIT / 2 * 1e12 - 1, abs=0.2)


def test_decisions_find_a_wrong_bit():
    lane = table()
    time = lane["time"]
    flipped = (time > START + 100 * UNIT) & (time < START + 101 * UNIT)
    lane["dq"] = np.where(flipped, 1.5 * VDD - lane["dq"], lane["dq"])
    figures, *_ = write_lane.judge(lane, Corner)
    assert figures["prbs_errors"] == 1


def test_a_closed_eye_has_no_strobe_offset():
    lane = table()
    instants = write_lane.strobe_crossings(lane)
    # folded on bits three places off the ones on the pad: half of them disagree
    one = write_lane.dram_eye(lane["time"], lane["dq"], instants, prbs.prbs7(400)[11:11 + instants.size], VDD)
    assert one.width == 0 and one.height < 0
    with pytest.raises(BenchError, match="closed"):
        write_lane.strobe_offset(one)


def test_too_few_bits_fail():
    with pytest.raises(BenchError, match="fewer than 254"):
        write_lane.judge(table(prbs.prbs7(250)), Corner)


def test_a_missing_column_fails():
    lane = table()
    del lane["dqs_c"]
    with pytest.raises(BenchError, match="no column dqs_c"):
        write_lane.judge(lane, Corner)


def test_energy_per_bit_of_steady_currents():
    lane = table()
    instants = write_lane.strobe_crossings(lane)
    ip, dram = write_lane.energies(lane, instants, 150e-12, VDD, VDD)
    assert ip == pytest.approx(VDD * 2e-3 * UNIT * 1e12)
    assert dram == pytest.approx(VDD * 3e-3 * UNIT * 1e12)


def test_pad_delay_of_a_shifted_copy():
    lane = table()
    assert write_lane.pad_delay(lane, VDD, VDD, START) == pytest.approx(150e-12, abs=1e-12)


def test_instances_are_counted_through_the_levels():
    text = """
.subckt leaf a b
N1 a b b b nmos_lvt nfin=2 l=20n
N2 a b b b pmos_lvt nfin=2 l=20n
R1 a b 1k
.ends
.subckt middle a b
X1 a b leaf
X2 a b leaf wl=1f
N3 a a b b nmos_lvt nfin=1 l=20n
.ends
.subckt top a b
Xm a b middle
.ends
"""
    assert write_lane.instances(text, ["top", "leaf"]) == 7
    with pytest.raises(BenchError, match="no .subckt"):
        write_lane.instances(text, ["nowhere"])
