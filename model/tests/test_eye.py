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
    """A steady current, and one that rises 1 mA a ns, so that a window moved or stretched shows; the tolerance is
    relative, as pytest's default absolute 1e-12 is larger than the 5.8e-13 J answer."""
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 10e-3)
    assert eye.energy_per_bit(time, current, 0.7, 2e-9, 6e-9, 48) == pytest.approx(0.7 * 10e-3 * 4e-9 / 48, rel=1e-9)
    rising = 1e-3 + 1e-3 * time / 1e-9
    # 0.7 V * (1 mA * 4 ns + 1 mA/ns * (6^2 - 2^2) ns^2 / 2) / 48
    assert eye.energy_per_bit(time, rising, 0.7, 2e-9, 6e-9, 48) == pytest.approx(0.7 * 20e-12 / 48, rel=1e-9)
    assert eye.energy_per_bit(time, rising, 0.7, 2.05e-9, 6.05e-9, 48) == pytest.approx(0.7 * 20.2e-12 / 48, rel=1e-9)
    with pytest.raises(eye.EyeError):
        eye.energy_per_bit(time, current, 0.7, 6e-9, 12e-9, 48)
    with pytest.raises(eye.EyeError):
        eye.energy_per_bit(time, current, 0.7, 2e-9, 6e-9, 0)


def test_height_at_sample_is_read_at_the_instant():
    """A slicer sampling 10 ps early, with a 25 mV dip at its instant: 200 mV at the centre, 150 at the instant."""
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0])
    time, voltage = nrz(bits)
    instants = (np.arange(2, 14) + 0.5) * UNIT - 10e-12
    dip = np.zeros_like(time)
    for instant in instants:
        dip = np.maximum(dip, np.clip((1.5e-12 - np.abs(time - instant)) / 1e-12, 0, 1))
    found = eye.measure(time, voltage * (1 - 0.25 * dip), instants, bits[2:14], UNIT)
    assert found.centre == pytest.approx(10e-12, abs=0.01e-12)
    assert found.height == pytest.approx(0.2, abs=1e-9)
    assert found.height_at_sample == pytest.approx(0.15, abs=1e-9)


def broken(values, where=None):
    values = np.array(values, float)
    values[values.size // 2 if where is None else where] = np.nan
    return values


@pytest.mark.parametrize("what", ["time", "voltage", "instants", "delay"])
def test_a_nan_is_refused_at_every_level(what):
    """crossings, fold, measure, data_delay and slicer_eyes each refuse a NaN in what they read, rather than
    return a NaN or a figure from a partly missing waveform."""
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0])
    time, voltage = nrz(bits)
    instants, delay = (np.arange(2, 14) + 0.5) * UNIT, 0.0
    if what == "time":
        time = broken(time)
    elif what == "voltage":
        voltage = broken(voltage)
    elif what == "instants":
        instants = broken(instants)
    else:
        delay = np.nan
    calls = [lambda: eye.slicer_eyes(time, voltage, bits, {"clk_e": instants}, delay, UNIT)]
    if what in ("time", "voltage"):
        calls += [lambda: eye.crossings(time, voltage, 0.0), lambda: eye.data_delay(time, voltage, bits, 0.0, UNIT)]
    if what != "delay":
        calls += [lambda: eye.fold(time, voltage, instants, bits[2:14], UNIT),
                  lambda: eye.measure(time, voltage, instants, bits[2:14], UNIT)]
    for call in calls:
        with pytest.raises(eye.EyeError, match="not finite"):
            call()


@pytest.mark.parametrize("what", ["time", "current", "supply", "start", "stop"])
def test_energy_refuses_a_nan(what):
    numbers = {"time": np.linspace(0, 10e-9, 1001), "current": np.full(1001, 10e-3), "supply": 0.7,
               "start": 2e-9, "stop": 6e-9}
    numbers[what] = broken(numbers[what]) if what in ("time", "current") else np.nan
    with pytest.raises(eye.EyeError, match="not finite"):
        eye.energy_per_bit(numbers["time"], numbers["current"], numbers["supply"], numbers["start"],
                           numbers["stop"], 48)


def test_a_sampling_instant_outside_the_sent_bits_is_refused():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    time, voltage = nrz(bits)
    with pytest.raises(eye.EyeError, match="outside"):
        eye.slicer_eyes(time, voltage, bits[:4], {"clk_e": (np.arange(1, 7) + 0.5) * UNIT}, 0.0, UNIT)
