import math

import pytest

from munodt import logic, prbs
from munodt.corner import BenchError

CLOCK = 1333.332
TX = CLOCK / 2
UI = CLOCK / 16


def clk_at(index):
    return index * CLOCK


def tx_at(index):
    return 100.0 + index * TX


def out(time, td=0xFF, ts=0, ser_rst=1, rx_rst=1, odt_en=1, drive_en=0, dram_read=0):
    return (f"out {time:.3f} {td:02x} {ts} {ser_rst} {rx_rst} 1 {odt_en} {drive_en} {odt_en} {dram_read}")


def trace(changes=None, drop=(), extra=(), words=("1234", "abcd"), read=("1234", "abcd")):
    """A made-up printout: reset released on clk rise 2; write mode on clk rise 4; a write burst of one word
    (preamble 1, postamble 1) launched on tx rises 10 to 14, td 0x01 then 0x80; ser_rst up on tx rise 15; read mode
    on clk rise 9; the gate stream from tx rise 18 (its td 0xFF, then 0xF0 on rise 20); the read on clk rise 12."""
    rows = {
        clk_at(2): out(clk_at(2)),
        clk_at(4): out(clk_at(4), odt_en=0, drive_en=1),
        tx_at(10): out(tx_at(10), ser_rst=0, odt_en=0, drive_en=1),
        tx_at(11): out(tx_at(11), ts=1, ser_rst=0, odt_en=0, drive_en=1),
        tx_at(12): out(tx_at(12), td=0x01, ts=1, ser_rst=0, odt_en=0, drive_en=1),
        tx_at(13): out(tx_at(13), td=0x80, ts=1, ser_rst=0, odt_en=0, drive_en=1),
        tx_at(14): out(tx_at(14), ts=1, ser_rst=0, odt_en=0, drive_en=1),
        tx_at(15): out(tx_at(15), odt_en=0, drive_en=1),
        clk_at(9): out(clk_at(9)),
        tx_at(18): out(tx_at(18), ser_rst=0),
        tx_at(20): out(tx_at(20), td=0xF0, ser_rst=0),
        clk_at(12): out(clk_at(12), td=0xF0, ser_rst=0, dram_read=1),
        clk_at(13): out(clk_at(13), td=0xF0, ser_rst=0),
    }
    rows.update(changes or {})
    lines = []
    events = sorted([(clk_at(index), f"clk {clk_at(index):.3f}") for index in range(16)]
                    + [(tx_at(index), f"tx {tx_at(index):.3f}") for index in range(30)])
    for time, line in events:
        lines.append(line)
        if time in rows and rows[time] is not None:
            lines.append(rows[time])
    lines += ["gate 24", "first 23", "last 26", "delay 8", "write_burst 1 1 1", f"read_command {clk_at(12):.3f}"]
    lines += [f"dram_word {word}" for word in words] + [f"read_word {word}" for word in read]
    lines += [f"end {clk_at(15):.3f}", "../tb/turnaround_tb.sv:300: $finish called at 20000 (1fs)"]
    return "\n".join(line for line in lines + list(extra) if not line.startswith(tuple(drop))) + "\n"


def test_known_trace():
    parsed = logic.parse_turnaround(trace())
    assert len(parsed.tx_rises) == 30 and len(parsed.clk_rises) == 16
    assert parsed.tx_rises[3] == pytest.approx(tx_at(3))
    # td 0x01 then 0x80, td[0] first: a reversed bit order or swapped halves reads otherwise
    assert parsed.write_bits == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
    assert parsed.write_periods == [12, 13]
    assert parsed.last_write_ps == pytest.approx(tx_at(13))
    assert parsed.parked_ps == pytest.approx(tx_at(15))
    assert parsed.odt_on_ps == pytest.approx(clk_at(9))
    # the first stream edge, not a later one
    assert parsed.stream_ps == pytest.approx(tx_at(18))
    assert parsed.read_command_ps == pytest.approx(clk_at(12))
    assert (parsed.gate, parsed.first, parsed.last, parsed.delay) == (24, 23, 26, 8)
    assert parsed.read_words == parsed.dram_words == [0x1234, 0xABCD]
    # odt_en 9 clocks (12 000 ps) less 100 ps and 15 tx periods after time 0: 1899.998 ps, 22.8 UI
    assert parsed.odt_after_parked_ui == pytest.approx((clk_at(9) - tx_at(15)) / UI)
    assert parsed.odt_after_parked_ui == pytest.approx(22.8, abs=1e-3)


def test_launched_values_by_rise():
    parsed = logic.parse_turnaround(trace())
    # before reset release, the reset values of the first line; between lines, the earlier one's
    assert parsed.launched[0] == logic.Launch(pytest.approx(tx_at(0)), 0xFF, 0, 1, 1)
    assert parsed.launched[12].td == 0x01 and parsed.launched[13].td == 0x80
    assert parsed.launched[16].ser_rst == 1 and parsed.launched[17].ser_rst == 1
    assert parsed.launched[19].td == 0xFF and parsed.launched[20].td == 0xF0 and parsed.launched[25].td == 0xF0
    assert parsed.changes["odt_en"] == [(pytest.approx(clk_at(2)), 1), (pytest.approx(clk_at(4)), 0),
                                        (pytest.approx(clk_at(9)), 1)]
    assert parsed.changes["dram_read"][1:] == [(pytest.approx(clk_at(12)), 1), (pytest.approx(clk_at(13)), 0)]


@pytest.mark.parametrize("drop", ["gate", "end", "write_burst", "read_command", "tx ", "out ", "dram_word"])
def test_missing_line_raises(drop):
    with pytest.raises(BenchError):
        logic.parse_turnaround(trace(drop=(drop,)))


@pytest.mark.parametrize("line", ["tx nan", "out 100.000 ff 0 1 x 1 1 0 1 0", "clk 12.5 ps", "gate -1", "gate 24",
                                  "out nan ff 0 1 1 1 1 0 1 0", "warning: something"])
def test_unparsed_or_repeated_line_raises(line):
    with pytest.raises(BenchError):
        logic.parse_turnaround(trace(extra=(line,)))


def test_nan_time_raises():
    text = trace().replace(f"tx {tx_at(5):.3f}", "tx nan")
    with pytest.raises(BenchError, match="unparsed"):
        logic.parse_turnaround(text)


def test_fail_and_stuck_raise():
    with pytest.raises(BenchError, match="no passing position"):
        logic.parse_turnaround("fail 9\n")
    with pytest.raises(BenchError, match="did not end"):
        logic.parse_turnaround("stuck 8000\n")


def test_read_words_differ_raises():
    with pytest.raises(BenchError, match="not the DRAM's"):
        logic.parse_turnaround(trace(read=("1234", "abce")))
    with pytest.raises(BenchError, match="not the DRAM's"):
        logic.parse_turnaround(trace(read=("abcd", "1234")))


def test_turnaround_out_of_order_raises():
    # odt_en never comes back: no read mode after the write
    with pytest.raises(BenchError, match="odt_en"):
        logic.parse_turnaround(trace({clk_at(9): out(clk_at(9), odt_en=0, drive_en=1),
                                      tx_at(18): out(tx_at(18), odt_en=0, drive_en=1),
                                      tx_at(20): out(tx_at(20), odt_en=0, drive_en=1),
                                      clk_at(12): out(clk_at(12), odt_en=0, drive_en=1, dram_read=1),
                                      clk_at(13): out(clk_at(13), odt_en=0, drive_en=1)}))
    # a second write burst, and a burst with its postamble not parked
    with pytest.raises(BenchError, match="2 write bursts"):
        logic.parse_turnaround(trace({tx_at(16): out(tx_at(16), ser_rst=0, odt_en=0, drive_en=1),
                                      tx_at(17): out(tx_at(17), odt_en=0, drive_en=1)}))
    with pytest.raises(BenchError, match="parked"):
        logic.parse_turnaround(trace({tx_at(14): out(tx_at(14), td=0x0F, ts=1, ser_rst=0, odt_en=0, drive_en=1)}))
    # the read before the stream
    with pytest.raises(BenchError, match="dram_read"):
        logic.parse_turnaround(trace(extra=()).replace(f"read_command {clk_at(12):.3f}",
                                                       f"read_command {clk_at(11):.3f}"))


def test_rtl_turnaround(tmp_path):
    trained = logic.turnaround_trace(tmp_path, logic.CENTRE_ROUND_TRIP_PS, 7, 21.0, 20.0)
    assert trained.write_bits == [int(bit) for bit in prbs.prbs7(80)]
    assert trained.last_write_ps < trained.parked_ps < trained.odt_on_ps < trained.stream_ps \
        < trained.read_command_ps < trained.end_ps
    # the ODT at least two TX_CLK periods after the serializer's reset
    assert trained.odt_after_parked_ui >= 16
    assert trained.first <= trained.gate <= trained.last and len(trained.read_words) == 4
    assert math.isclose(trained.parked_ps - trained.last_write_ps, 2 * TX, abs_tol=0.01)
