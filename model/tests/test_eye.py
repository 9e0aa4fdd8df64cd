import numpy as np
import pytest

from munodt import eye

UNIT = 1 / 12e9


def nrz(bits, amplitude=0.1, rise=20e-12, step=0.25e-12, shifts=None):
    """Differential NRZ with linear edges centred on the bit boundaries; shifts moves chosen edges."""
    time = np.arange(0, len(bits) * UNIT, step)
    level = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    voltage = np.full_like(time, level[0])
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            middle = index * UNIT + (shifts or {}).get(index, 0.0)
            ramp = np.clip((time - middle) / rise + 0.5, 0, 1)
            voltage += ramp * (level[index] - level[index - 1])
    return time, voltage


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-9, 10001)
    voltage = -np.cos(2 * np.pi * 2e9 * time)
    assert np.allclose(eye.crossings(time, voltage, 0.0, edge="rise"), [1.25e-10, 6.25e-10], atol=1e-13)
    assert np.allclose(eye.crossings(time, voltage, 0.0, edge="fall"), [3.75e-10, 8.75e-10], atol=1e-13)
    assert np.allclose(eye.crossings(time, voltage, 0.5, edge="rise"), [1.25e-10 + 1 / 24e9, 6.25e-10 + 1 / 24e9], atol=1e-13)


def test_open_eye_known_answer():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0])
    time, voltage = nrz(bits)
    centres = (np.arange(2, 14) + 0.5) * UNIT
    late = 10e-12
    found = eye.measure(time, voltage, centres + late, bits[2:14], UNIT)
    assert found.width == pytest.approx(UNIT, abs=0.5e-12)
    assert found.centre == pytest.approx(-late, abs=0.5e-12)
    assert found.sample_offset == pytest.approx(late, abs=0.5e-12)
    assert found.height == pytest.approx(0.2, rel=0.01)


def test_jitter_narrows_the_eye_from_both_sides():
    bits = np.array([1, 0, 1, 0, 1, 0, 1, 0, 1, 0])
    time, voltage = nrz(bits, shifts={3: 6e-12, 6: -4e-12})
    centres = (np.arange(1, 9) + 0.5) * UNIT
    found = eye.measure(time, voltage, centres, bits[1:9], UNIT)
    assert found.width == pytest.approx(UNIT - 10e-12, abs=0.5e-12)
    assert found.centre == pytest.approx(1e-12, abs=0.5e-12)


def test_offset_counts_against_height():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    time, voltage = nrz(bits)
    centres = (np.arange(1, 7) + 0.5) * UNIT
    found = eye.measure(time, voltage + 0.03, centres, bits[1:7], UNIT)
    assert found.height == pytest.approx(2 * (0.1 - 0.03), rel=0.02)


def test_wrong_bits_close_the_eye():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    time, voltage = nrz(bits)
    centres = (np.arange(1, 7) + 0.5) * UNIT
    found = eye.measure(time, voltage, centres, 1 - bits[1:7], UNIT)
    assert found.width == 0 and found.height < 0


@pytest.mark.parametrize("case", ["short_bits", "not_binary", "too_near_end", "time_backwards"])
def test_garbled_input_fails(case):
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    time, voltage = nrz(bits)
    centres = (np.arange(1, 7) + 0.5) * UNIT
    with pytest.raises(eye.EyeError):
        if case == "short_bits":
            eye.measure(time, voltage, centres, bits[1:6], UNIT)
        elif case == "not_binary":
            eye.measure(time, voltage, centres, bits[1:7] * 2, UNIT)
        elif case == "too_near_end":
            eye.measure(time, voltage, centres + 2 * UNIT, bits[1:7], UNIT)
        else:
            eye.crossings(time[::-1], voltage, 0.0)


def test_a_constant_signal_has_no_edge():
    time = np.arange(0, 10 * UNIT, 0.25e-12)
    with pytest.raises(eye.EyeError):
        eye.measure(time, np.full_like(time, 0.1), (np.arange(2, 7) + 0.5) * UNIT, np.ones(5, int), UNIT)


def test_energy_per_bit():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 10e-3)
    assert eye.energy_per_bit(time, current, 0.7, 2e-9, 6e-9, 48) == pytest.approx(0.7 * 10e-3 * 4e-9 / 48)
    with pytest.raises(eye.EyeError):
        eye.energy_per_bit(time, current, 0.7, 6e-9, 12e-9, 48)
    with pytest.raises(eye.EyeError):
        eye.energy_per_bit(time, current, 0.7, 2e-9, 6e-9, 0)
