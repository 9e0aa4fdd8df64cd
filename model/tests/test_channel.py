import numpy as np
import pytest

from munodt import channel
from munodt.corner import BenchError

STEP = 0.25e-12
SPAN = 4e-9
TIME = np.arange(int(round(SPAN / STEP))) * STEP
START, WIDTH, EDGE = 100e-12, 83.333e-12, 20e-12


def stimulus():
    return channel.trapezoid(TIME, START, WIDTH, EDGE)


def grid(top=2e12, first=0.0):
    return np.arange(first, top + 1, 1 / SPAN)


def ramp_through_rc(time, tau):
    t = np.maximum(time, 0)
    return t - tau * (1 - np.exp(-t / tau))


def trapezoid_through_rc(time, tau):
    corners = [START - EDGE / 2, START + EDGE / 2, START + WIDTH - EDGE / 2, START + WIDTH + EDGE / 2]
    signs = [1, -1, -1, 1]
    return sum(sign * ramp_through_rc(time - corner, tau) for sign, corner in zip(signs, corners)) / EDGE


# insertion loss

def test_loss_of_half_amplitude_is_6_db():
    frequency = np.array([0, 5e9, 7e9])
    assert channel.insertion_loss_db(frequency, np.full(3, 0.5), 6e9) == pytest.approx(6.0206, abs=1e-4)


def test_loss_is_positive_and_interpolated_in_db():
    frequency = np.array([0, 4e9, 8e9])
    s21 = 10 ** (-np.array([0.0, 6.0, 12.0]) / 20) * np.exp(-1j * frequency * 1e-9)
    assert channel.insertion_loss_db(frequency, s21, 6e9) == pytest.approx(9.0, abs=1e-9)
    assert channel.insertion_loss_db(frequency, s21, 4e9) == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("frequency, s21, at", [
    ([0, 1e9, 2e9], [1, 0.5, 0.25], 3e9),
    ([0, 1e9], [1, 0.5, 0.25], 5e8),
    ([0, 2e9, 1e9], [1, 0.5, 0.25], 5e8),
    ([0, 1e9, 1e9], [1, 0.5, 0.25], 5e8),
    ([0, 1e9, 2e9], [1, np.nan, 0.25], 5e8),
    ([0, 1e9, 2e9], [1, 0, 0.25], 5e8),
    ([0, 1e9, 2e9], ["1", "a", "b"], 5e8),
    ([], [], 0),
    ([[0, 1e9], [2e9, 3e9]], [[1, 1], [1, 1]], 5e8),
])
def test_loss_refuses_bad_data(frequency, s21, at):
    with pytest.raises(BenchError):
        channel.insertion_loss_db(frequency, s21, at)


# the stimulus

def test_trapezoid_is_half_high_at_its_width_and_has_its_area():
    pulse = stimulus()
    assert np.interp(START, TIME, pulse) == pytest.approx(0.5, abs=1e-6)
    assert np.interp(START + WIDTH, TIME, pulse) == pytest.approx(0.5, abs=1e-6)
    assert pulse.max() == pytest.approx(1.0)
    assert np.sum(pulse) * STEP == pytest.approx(WIDTH, rel=1e-4)
    assert np.interp(START - EDGE / 4, TIME, pulse) == pytest.approx(0.25, abs=1e-6)


def test_trapezoid_refuses_edges_longer_than_the_pulse():
    with pytest.raises(BenchError):
        channel.trapezoid(TIME, START, 10e-12, 20e-12)


# response by FFT

def test_pure_delay_shifts_the_pulse_later():
    delay = 150e-12
    frequency = grid()
    response = channel.response_by_fft(frequency, np.exp(-2j * np.pi * frequency * delay), STEP, stimulus())
    expected = channel.trapezoid(TIME, START + delay, WIDTH, EDGE)
    assert np.abs(response - expected).max() < 1e-6
    assert TIME[np.argmax(response)] > START + delay


def test_grid_without_dc_and_an_inverting_transfer():
    delay = 150e-12
    frequency = grid(first=1 / SPAN)
    response = channel.response_by_fft(frequency, -0.5 * np.exp(-2j * np.pi * frequency * delay), STEP, stimulus())
    expected = -0.5 * channel.trapezoid(TIME, START + delay, WIDTH, EDGE)
    assert np.abs(response - expected).max() < 1e-6


def test_coarse_grid_is_interpolated():
    delay = 150e-12
    frequency = np.arange(0, 2e12 + 1, 0.5e9)
    response = channel.response_by_fft(frequency, np.exp(-2j * np.pi * frequency * delay), STEP, stimulus())
    assert np.abs(response - channel.trapezoid(TIME, START + delay, WIDTH, EDGE)).max() < 1e-6


def test_rc_low_pass_matches_its_analytic_response():
    tau = 15e-12
    frequency = grid()
    response = channel.response_by_fft(frequency, 1 / (1 + 2j * np.pi * frequency * tau), STEP, stimulus())
    expected = trapezoid_through_rc(TIME, tau)
    assert np.abs(response - expected).max() < 2e-3 * expected.max()
    twice = trapezoid_through_rc(TIME, 2 * tau)
    assert np.abs(response - twice).max() > 0.05 * expected.max()


def test_transfer_is_zero_above_its_last_frequency():
    frequency = grid(top=1e9)
    response = channel.response_by_fft(frequency, np.ones(frequency.size), STEP, stimulus())
    assert response.max() < 0.2


@pytest.mark.parametrize("frequency, transfer, step, pulse", [
    (grid(), np.ones(grid().size - 1), STEP, stimulus()),
    (grid(), np.ones(grid().size), 0.0, stimulus()),
    (grid(), np.ones(grid().size), STEP, np.r_[stimulus()[:-1], np.inf]),
    (grid()[::-1], np.ones(grid().size), STEP, stimulus()),
    (grid(), np.ones(grid().size), STEP, np.array([1.0])),
])
def test_fft_refuses_bad_data(frequency, transfer, step, pulse):
    with pytest.raises(BenchError):
        channel.response_by_fft(frequency, transfer, step, pulse)


# comparison over the pulse peak

def triangle():
    return np.interp(np.arange(101), [0, 20, 50, 80, 100], [0, 0, 2.0, 0, 0])


@pytest.mark.parametrize("first, second", [(0.06, 0.02), (0.02, 0.06)])
def test_worst_error_is_taken_in_either_order(first, second):
    reference = triangle()
    response = reference.copy()
    response[40] += first
    response[60] -= second
    assert channel.pulse_error_pct(reference, response) == pytest.approx(3.0)


def test_error_outside_the_peak_is_ignored():
    reference = triangle()
    response = reference.copy()
    response[22] += 1.0
    response[45] += 0.01
    assert channel.pulse_error_pct(reference, response) == pytest.approx(0.5)


def test_error_counts_against_the_reference_peak():
    reference = triangle()
    assert channel.pulse_error_pct(reference, 1.1 * reference) == pytest.approx(10.0)
    assert channel.pulse_error_pct(1.1 * reference, reference) == pytest.approx(100 * 0.1 / 1.1)


@pytest.mark.parametrize("reference, response", [
    (triangle(), triangle()[:-1]),
    (-triangle(), -triangle()),
    (triangle(), np.where(np.arange(101) == 50, np.nan, triangle())),
    (np.zeros(101), np.zeros(101)),
    ("pulse", "pulse"),
])
def test_comparison_refuses_bad_data(reference, response):
    with pytest.raises(BenchError):
        channel.pulse_error_pct(reference, response)


# the bench's own inputs

def test_garbled_table_fails(tmp_path):
    path = tmp_path / "s21.txt"
    path.write_text("0 0.5 0 0\n1e9 half 1e9 0\n")
    with pytest.raises(BenchError):
        channel.table(path, ["real", "imaginary"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        channel.table(tmp_path / "s21.txt", ["real", "imaginary"])


def test_table_of_the_wrong_width_fails(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(BenchError):
        channel.table(path, ["out"])


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        channel.measure()


def test_line_has_no_net_named_eq():
    words = {word.lower() for line in channel.LINE.read_text().splitlines() if not line.startswith("*")
             for word in line.split()}
    assert "eq" not in words
    assert ".subckt stripline in out" in channel.LINE.read_text()
    assert ".subckt pad p" in channel.LINE.read_text()
