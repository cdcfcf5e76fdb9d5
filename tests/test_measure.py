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


def test_drifting_frequency_is_not_settled():
    time = np.arange(0, 10e-9, STEP)
    # 0.6% rise over the record, so the two windows differ by about 0.15%
    phase = 2 * np.pi * 4e9 * (time + 0.3e-2 * time**2 / 10e-9)
    assert measure.settled(time, np.sin(phase), cycles=10) is None
    assert measure.settled(time, np.sin(phase), cycles=10, drift=0.01) is not None


def test_steady_frequency_passes_the_drift_test():
    time, signal = sine(6.4e9, 0.6, 10e-9, phase=1.1)
    assert measure.settled(time, signal, cycles=10, drift=1e-4) is not None


def test_slope_of_a_ramp_both_signs():
    time = np.linspace(0, 10e-9, 501)
    assert measure.slope(time, 0.9 + 2e6 * time, 2e-9, 8e-9) == pytest.approx(2e6, rel=1e-9)
    assert measure.slope(time, 0.9 - 5e5 * time, 2e-9, 8e-9) == pytest.approx(-5e5, rel=1e-9)


def test_slope_needs_samples():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.slope(time, time, 3.1e-9, 3.2e-9)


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


def test_largest_between_picks_the_worst_pair_in_any_order():
    time = np.linspace(0, 1, 5)
    waves = {"a": np.zeros(5), "b": time * 1.2, "c": np.full(5, 0.3), "d": -time * 0.5}
    assert measure.largest_between(waves, [("a", "b"), ("c", "d")]) == pytest.approx(1.2)
    assert measure.largest_between(waves, [("c", "d"), ("a", "b")]) == pytest.approx(1.2)
    assert measure.largest_between(waves, [("d", "c")]) == pytest.approx(0.8)
    assert measure.largest_between(waves, [("b", "d")]) == pytest.approx(1.7)
    with pytest.raises(ValueError):
        measure.largest_between(waves, [])


def test_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 2.0])
    signal = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    assert measure.average(time, signal) == pytest.approx((2.0 + 0.2) / 2.0)
    assert signal.mean() != pytest.approx(measure.average(time, signal))
    with pytest.raises(ValueError):
        measure.average(time[:1], signal[:1])


def test_conducting_fraction_of_a_half_sine():
    time, signal = sine(4e9, 2e-3, 5e-9)
    # above 10% of the peak for (pi - 2 asin 0.1) of every 2 pi
    expected = (np.pi - 2 * np.arcsin(0.1)) / (2 * np.pi)
    assert measure.conducting_fraction(time, np.maximum(signal, 0)) == pytest.approx(expected, abs=2e-3)
    assert expected == pytest.approx(0.468, abs=1e-3)


def test_conducting_fraction_of_class_c_pulses():
    # pulses cos(x) - cos(a) over |x| < a, a = 0.4 pi; above 10% of the peak where cos x > cos a + 0.1 (1 - cos a)
    time, signal = sine(3e9, 1.0, 6e-9, phase=np.pi / 2)
    angle = 0.4 * np.pi
    current = 1e-3 * np.maximum(signal - np.cos(angle), 0)
    level = np.cos(angle) + 0.1 * (1 - np.cos(angle))
    expected = np.arccos(level) / np.pi
    assert measure.conducting_fraction(time, current) == pytest.approx(expected, abs=2e-3)
    assert measure.conducting_fraction(time, current, share=0.5) < expected - 0.1


def test_class_a_current_never_cuts_off():
    time, signal = sine(4e9, 1.0, 5e-9)
    assert measure.conducting_fraction(time, 1e-3 * (1 + 0.5 * signal)) == pytest.approx(1.0)


def test_conducting_fraction_refuses_a_reversed_current_or_short_record():
    time, signal = sine(4e9, 1.0, 5e-9)
    with pytest.raises(ValueError):
        measure.conducting_fraction(time, -1e-3 * (1.2 + signal))
    with pytest.raises(ValueError):
        measure.conducting_fraction(time[:1], signal[:1])


def test_least_swing_sees_a_dip_and_a_dead_stretch():
    time, signal = sine(4e9, 0.6, 20e-9)
    dip = np.where((time > 8e-9) & (time < 10e-9), 0.4 / 0.6, 1.0)
    assert measure.least_swing(time, signal * dip, 0.25e-9) == pytest.approx(0.4, abs=0.01)
    assert measure.least_swing(time, signal, 0.25e-9) == pytest.approx(0.6, abs=0.01)
    dead = np.where((time > 8e-9) & (time < 12e-9), 1e-6, 1.0)
    assert measure.least_swing(time, signal * dead, 0.25e-9) < 1e-3
    with pytest.raises(ValueError):
        measure.least_swing(time[:10], signal[:10], 0.25e-9)
