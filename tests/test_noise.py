import re
from pathlib import Path

import numpy as np
import pytest

from tidetank import noise


def test_density_scales_the_samples():
    time, current = noise.samples(1e-11, 5e-12, 200e-9, seed=3)
    assert time[1] - time[0] == pytest.approx(5e-12)
    expected = 1e-11 / np.sqrt(2 * 5e-12)
    assert current.std() == pytest.approx(expected, rel=0.03)
    _, doubled = noise.samples(2e-11, 5e-12, 200e-9, seed=3)
    assert doubled.std() == pytest.approx(2 * current.std(), rel=1e-9)


def test_seed_repeats_and_differs():
    _, first = noise.samples(1e-11, 5e-12, 1e-9, seed=1)
    _, again = noise.samples(1e-11, 5e-12, 1e-9, seed=1)
    _, other = noise.samples(1e-11, 5e-12, 1e-9, seed=2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_subcircuit_is_a_pwl_current():
    time, current = noise.samples(1e-11, 5e-12, 1e-10, seed=1)
    text = noise.subcircuit(time, current, 1e-11, 1)
    assert ".subckt kick p n" in text and text.rstrip().endswith(".ends kick")
    assert text.count("\n+ ") == len(time) + 1


def test_density_from_log():
    assert noise.density_from_log("x\nkick_density = 7.5e-12\n") == pytest.approx(7.5e-12)
    for text in ("", "kick_density = nan\n", "kick_density = 3\n", "kick_density = 1e-12\nkick_density = 2e-12\n"):
        with pytest.raises(ValueError):
            noise.density_from_log(text)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        noise.samples(0, 5e-12, 1e-9, seed=1)
    with pytest.raises(ValueError):
        noise.samples(1e-11, 5e-12, 1e-12, seed=1)


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.lower())
    if match is None:
        raise ValueError(f"not a time: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def test_kick_lasts_every_oscillating_transient():
    root = Path(__file__).resolve().parents[1]
    found = re.search(r"^KICK_DURATION\s*:=\s*(\S+)", (root / "Makefile").read_text(), re.M)
    assert found, "the Makefile sets no KICK_DURATION"
    duration = float(found.group(1))
    stops = {}
    for deck in root.glob("benches/**/*.sp"):
        text = deck.read_text()
        if "build/noise/kick.spice" in text:
            stops[deck.name] = [seconds(stop) for stop in re.findall(r"^\s*tran\s+\S+\s+(\S+)", text, re.M | re.I)]
    assert stops and all(stops.values()), "an oscillating bench has no transient"
    assert max(max(times) for times in stops.values()) <= duration, stops


def test_seconds_reads_spice_times():
    assert seconds("80n") == pytest.approx(80e-9)
    assert seconds("1.5e-8") == pytest.approx(15e-9)
    assert seconds("2ps") == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        seconds("{stop}")
