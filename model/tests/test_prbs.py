import numpy as np
import pytest

from munodt import prbs


def test_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_longest_runs():
    text = "".join(map(str, prbs.prbs7(254)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_recurrence():
    bits = prbs.prbs7(300)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_align_finds_offset_and_counts_errors():
    sent = prbs.prbs7(600)
    received = sent[41:41 + 264].copy()
    received[[3, 100, 200]] ^= 1
    assert prbs.align(received, sent) == (41, 3)


def test_align_sees_a_swapped_bit_order():
    sent = prbs.prbs7(600)
    received = sent[10:10 + 256].reshape(-1, 8)[:, [1, 0, 2, 3, 4, 5, 6, 7]].reshape(-1)
    assert prbs.align(received, sent)[1] > 20


def test_bad_input():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.align(prbs.prbs7(200), prbs.prbs7(300))
    with pytest.raises(ValueError):
        prbs.align([], prbs.prbs7(300))
