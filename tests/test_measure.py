import numpy as np
import pytest

from tidetank import measure

STEP = 2e-12


def sine(frequency, amplitude, duration, phase=0.0):
    time = np.arange(0, duration, STEP)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_crossings_rise_and_fall():
    time, signal = sine(1e9, 1.0, 5e-9)
    rises = measure.crossings(time, signal)
    falls = measure.crossings(time, signal, edge="fall")
    assert rises[:3] == pytest.approx([0, 1e-9, 2e-9], abs=1e-13)
    assert falls[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)
    with pytest.raises(ValueError):
        measure.crossings(time, signal, edge="both")


def test_settled_frequency_and_amplitude():
    time, signal = sine(4.4e9, 0.5, 10e-9, phase=0.3)
    frequency, amplitude, (start, stop) = measure.settled(time, signal, cycles=10)
    assert frequency == pytest.approx(4.4e9, rel=1e-4)
    assert amplitude == pytest.approx(0.5, rel=2e-3)
    assert stop - start == pytest.approx(20 / 4.4e9, rel=1e-4)


def test_growing_envelope_is_not_settled():
    time, signal = sine(4e9, 1.0, 10e-9)
    assert measure.settled(time, signal * (1 + time / 20e-9), cycles=10) is None


def test_short_record_is_not_settled():
    time, signal = sine(4e9, 1.0, 3e-9)
    assert measure.settled(time, signal, cycles=10) is None


def test_dead_tank_is_not_settled():
    time = np.arange(0, 10e-9, STEP)
    residue = 1e-6 * np.random.default_rng(5).normal(size=time.shape)
    assert measure.settled(time, residue, cycles=10) is None


def test_coarse_sampling_is_refused():
    time = np.arange(0, 5e-9, 100e-12)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(time, np.sin(2 * np.pi * 4e9 * time))


def test_ratio_both_ways():
    time, fast = sine(6.4e9, 0.5, 8e-9, phase=0.2)
    _, slow = sine(3.2e9, 0.3, 8e-9, phase=1.0)
    assert measure.ratio(time, fast, slow) == pytest.approx(2.0, abs=1e-4)
    assert measure.ratio(time, slow, fast) == pytest.approx(0.5, abs=1e-3)
    _, third = sine(6.4e9 / 3, 0.3, 8e-9)
    assert measure.ratio(time, fast, third) == pytest.approx(3.0, abs=1e-3)


def test_ratio_sees_a_missed_cycle():
    time, fast = sine(6.4e9, 0.5, 8e-9)
    _, slow = sine(3.1e9, 0.3, 8e-9)
    assert abs(measure.ratio(time, fast, slow) - 2.0) > 0.01


def test_first_reach_of_a_growing_tone():
    time, signal = sine(4e9, 1.0, 20e-9)
    envelope = 0.01 * np.exp(time / 2e-9)
    reached = measure.first_reach(time, signal * envelope, 0.4, after=1e-9)
    expected = 2e-9 * np.log(0.4 / 0.01)
    assert expected - 0.01e-9 <= reached <= expected + 0.13e-9
    assert measure.first_reach(time, signal * 0.1, 0.4) is None


def test_largest_difference_picks_the_worst_device_in_any_order():
    time = np.linspace(0, 1, 5)
    waves = {"a": np.zeros(5), "b": time * 1.2, "c": np.full(5, 0.3), "d": -time * 0.5}
    assert measure.largest_difference(waves, [["a", "b"], ["c", "d"]]) == pytest.approx(1.2)
    assert measure.largest_difference(waves, [["c", "d"], ["a", "b"]]) == pytest.approx(1.2)
    assert measure.largest_difference(waves, [["d", "c"]]) == pytest.approx(0.8)


def test_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 2.0])
    signal = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    assert measure.average(time, signal) == pytest.approx((2.0 + 0.2) / 2.0)
    assert signal.mean() != pytest.approx(measure.average(time, signal))
    with pytest.raises(ValueError):
        measure.average(time[:1], signal[:1])
