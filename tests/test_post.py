import numpy as np
import pytest

from tidetank import post

STEP = 2e-12


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data, fmt="%.9e")


def device(name, tank, gate=0.4, drain=1.2, source=0.3, body=0.0):
    """Terminals of one nmos whose drain swings with half the tank."""
    return {f"dev_{name}_g": np.full(tank.shape, gate), f"dev_{name}_d": drain + tank / 2,
            f"dev_{name}_s": np.full(tank.shape, source), f"dev_{name}_b": np.full(tank.shape, body)}


def tone(frequency, amplitude, duration=12e-9, divided=0.3, supply=-0.012, tail=0.3, devices=None, drift=None):
    """drift maps a bias line to its slope in V/s; the others hold still."""
    time = np.arange(0, duration, STEP)
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    columns = {"time": time, "vtank": tank, "pvdd": np.full(time.shape, supply) * 1.2,
               "vtail": tail + 0.05 * np.cos(4 * np.pi * frequency * time)}
    for line, level in (("vvar", 0.88), ("vmid", 0.6), ("vgate", 0.95), ("vbias", 0.5)):
        columns[line] = level + (drift or {}).get(line, 0.0) * time
    if divided is not None:
        columns["vdiv"] = divided * np.sin(np.pi * frequency * time + 0.4)
    for name, terminals in {**PAIRS, **(devices or {"m1": {}})}.items():
        columns.update(device(name, tank, **terminals))
    return columns


# both cores' pair devices, which the gate-over-drain figure reads
PAIRS = {"lb1": {}, "lb2": {}, "hb1": {}, "hb2": {}}


END_TONES = {"lb_low": (3.0e9, 0.8), "lb_high": (4.55e9, 0.7), "hb_low": (4.33e9, 0.6), "hb_high": (7.0e9, 0.55)}


def ends_folder(folder, changes=None):
    """Four end files; changes maps an end to keyword arguments of its tone."""
    for end, (frequency, amplitude) in END_TONES.items():
        arguments = {"frequency": frequency, "amplitude": amplitude, **(changes or {}).get(end, {})}
        write(folder / f"ends_{end}.txt", tone(**arguments))


def test_ends_figures(tmp_path):
    ends_folder(tmp_path, {"hb_low": {"tail": 0.2}, "lb_low": {"tail": 0.4}})
    figures = post.ends(tmp_path)
    assert figures["lb_low_ghz"] == pytest.approx(3.0, rel=1e-4)
    assert figures["hb_high_ghz"] == pytest.approx(7.0, rel=1e-4)
    assert figures["lb_low_swing_v"] == pytest.approx(0.8, rel=3e-3)
    assert figures["hb_high_swing_v"] == pytest.approx(0.55, rel=3e-3)
    assert figures["band_overlap_mhz"] == pytest.approx(220, abs=1)
    for end in END_TONES:
        assert figures[f"{end}_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["lb_low_tail_v"] == pytest.approx(0.35, abs=1e-3)
    assert figures["hb_low_tail_v"] == pytest.approx(0.15, abs=1e-3)
    assert figures["lb_high_tail_v"] == pytest.approx(0.25, abs=1e-3)


def test_bias_slopes_land_under_their_own_end_and_line(tmp_path):
    ends_folder(tmp_path, {"hb_high": {"drift": {"vvar": 2e6}}, "lb_low": {"drift": {"vgate": -5e5}}})
    figures = post.ends(tmp_path)
    assert figures["hb_high_vvar_mv_per_ns"] == pytest.approx(2.0, rel=1e-6)
    assert figures["lb_low_vgate_mv_per_ns"] == pytest.approx(-0.5, rel=1e-6)
    assert figures["hb_high_vgate_mv_per_ns"] == pytest.approx(0, abs=1e-9)
    assert figures["lb_low_vvar_mv_per_ns"] == pytest.approx(0, abs=1e-9)


def test_ends_without_a_bias_line_fails(tmp_path):
    ends_folder(tmp_path)
    columns = tone(4.33e9, 0.6)
    del columns["vmid"]
    write(tmp_path / "ends_hb_low.txt", columns)
    with pytest.raises(KeyError):
        post.ends(tmp_path)


def test_band_overlap_keeps_its_sign(tmp_path):
    ends_folder(tmp_path, {"lb_high": {"frequency": 4.33e9}, "hb_low": {"frequency": 4.55e9}})
    assert post.ends(tmp_path)["band_overlap_mhz"] == pytest.approx(-220, abs=1)


def test_gate_to_body_counts(tmp_path):
    # gate 1.45 V over a body at 0 V, while gate to drain, gate to source and drain to source stay lower
    quiet = {"gate": 1.45, "drain": 1.2, "source": 0.9}
    ends_folder(tmp_path, {end: {"amplitude": 0.1, "devices": {"m1": quiet}} for end in END_TONES})
    figures = post.ends(tmp_path)
    assert figures["device_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["junction_max_v"] == pytest.approx(1.2 + 0.05, abs=2e-3)


def test_worst_device_in_any_position_and_order(tmp_path):
    # one device is worst on a different pair each time, and it is written first or last
    cases = [
        ({"gate": -0.5}, 1.2 + 0.55 / 2 + 0.5),
        ({"source": -0.4}, 1.2 + 0.55 / 2 + 0.4),
        ({"gate": 1.6, "drain": 1.0, "source": 1.0}, 1.6),
        ({"drain": 1.45, "source": 0.0}, 1.45 + 0.55 / 2),
    ]
    for worst, expected in cases:
        for order in ("first", "last"):
            devices = {"tail": {}, "pair": worst} if order == "last" else {"pair": worst, "tail": {}}
            ends_folder(tmp_path, {"hb_high": {"devices": devices}})
            figures = post.ends(tmp_path)
            assert figures["device_max_v"] == pytest.approx(expected, abs=2e-3), (worst, order)


def test_junction_is_judged_apart(tmp_path):
    # a drain 3 V over its body with the gate halfway: 3.35 V of junction, 1.85 V of oxide
    for order in ("first", "last"):
        devices = {"m1": {}, "junction": {"gate": 1.5, "drain": 3.0, "source": 3.0}}
        if order == "first":
            devices = dict(reversed(list(devices.items())))
        ends_folder(tmp_path, {"lb_high": {"devices": devices}})
        figures = post.ends(tmp_path)
        assert figures["junction_max_v"] == pytest.approx(3.0 + 0.7 / 2, abs=2e-3)
        assert figures["device_max_v"] == pytest.approx(1.5 + 0.7 / 2, abs=2e-3)


def test_gate_over_drain_reads_the_active_pair_only(tmp_path):
    # hb1's gate sits 1.3 V high at every end: only the high-band ends see it
    for order in ("first", "last"):
        devices = {"hb1": {"gate": 1.3}, "lb2": {"gate": 0.9}}
        if order == "last":
            devices = dict(reversed(list(devices.items())))
        ends_folder(tmp_path, {end: {"devices": devices} for end in END_TONES})
        figures = post.ends(tmp_path)
        assert figures["hb_high_gate_over_drain_v"] == pytest.approx(1.3 - 1.2 + 0.55 / 2, abs=2e-3)
        assert figures["hb_low_gate_over_drain_v"] == pytest.approx(1.3 - 1.2 + 0.6 / 2, abs=2e-3)
        assert figures["lb_low_gate_over_drain_v"] == pytest.approx(0.9 - 1.2 + 0.8 / 2, abs=2e-3)
        assert figures["lb_high_gate_over_drain_v"] == pytest.approx(0.9 - 1.2 + 0.7 / 2, abs=2e-3)


def test_gate_over_drain_needs_the_pair(tmp_path):
    ends_folder(tmp_path)
    columns = tone(4.33e9, 0.6)
    for terminal in "gdsb":
        del columns[f"dev_hb2_{terminal}"]
    write(tmp_path / "ends_hb_low.txt", columns)
    with pytest.raises(KeyError):
        post.ends(tmp_path)


def test_device_without_body_fails(tmp_path):
    ends_folder(tmp_path)
    columns = tone(3.0e9, 0.8)
    del columns["dev_m1_b"]
    write(tmp_path / "ends_lb_low.txt", columns)
    with pytest.raises(KeyError):
        post.ends(tmp_path)


def test_dead_tank_prints_failing_figures(tmp_path):
    ends_folder(tmp_path, {"hb_low": {"amplitude": 0.0}})
    figures = post.ends(tmp_path)
    assert figures["hb_low_swing_v"] == 0.0
    assert figures["hb_low_ratio"] == 0.0
    assert figures["hb_low_tail_v"] == 0.0
    assert figures["band_overlap_mhz"] < -1000
    assert figures["device_max_v"] == 99.0
    assert figures["junction_max_v"] == 99.0


def test_dead_divider_at_one_end_reads_zero(tmp_path):
    ends_folder(tmp_path, {"lb_high": {"divided": 1e-6}})
    figures = post.ends(tmp_path)
    assert figures["lb_high_ratio"] == 0.0
    assert figures["hb_high_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    ends_folder(tmp_path)
    (tmp_path / "ends_hb_high.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.ends(tmp_path)
    (tmp_path / "ends_hb_high.txt").write_text("time vtank\n0 1 2\n")
    with pytest.raises(ValueError):
        post.ends(tmp_path)


def test_core_figures(tmp_path):
    write(tmp_path / "core_hb_high.txt", tone(6.8e9, 0.62))
    figures = post.core(tmp_path)
    assert figures["hb_high_ghz"] == pytest.approx(6.8, rel=1e-4)
    assert figures["hb_high_swing_v"] == pytest.approx(0.62, rel=3e-3)
    assert figures["hb_high_vvar_mv_per_ns"] == pytest.approx(0, abs=1e-9)


def test_core_that_has_not_settled_fails(tmp_path):
    columns = tone(6.8e9, 0.62)
    columns["vtank"] = columns["vtank"] * columns["time"] / columns["time"][-1]
    write(tmp_path / "core_hb_high.txt", columns)
    assert post.core(tmp_path) == {"hb_high_ghz": 0.0, "hb_high_swing_v": 0.0}
    (tmp_path / "core_hb_high.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.core(tmp_path)


def function_folder(folder, lb_supply=-0.010, hb_supply=-0.013, lb_divided=0.3, hb_divided=0.3):
    write(folder / "function_lb.txt", tone(3.7e9, 0.8, supply=lb_supply, divided=lb_divided))
    write(folder / "function_hb.txt", tone(5.0e9, 0.6, supply=hb_supply, divided=hb_divided))
    write(folder / "power_lb.txt", tone(3.0e9, 0.8, supply=lb_supply * 0.9))
    write(folder / "power_hb.txt", tone(4.3e9, 0.6, supply=hb_supply * 0.9))


def test_power_is_the_larger_mode_in_either_order(tmp_path):
    for first, second in ((-0.010, -0.013), (-0.013, -0.010)):
        function_folder(tmp_path, first, second)
        figures = post.function(tmp_path)
        assert figures["power_mw"] == pytest.approx(13 * 1.2, rel=1e-6)
        assert figures["lb_power_mw"] == pytest.approx(-first * 1.2e3, rel=1e-6)
        assert figures["hb_largest_power_mw"] == pytest.approx(-second * 0.9 * 1.2e3, rel=1e-6)
        assert figures["lb_ratio"] == pytest.approx(2.0, abs=1e-3)
        assert figures["hb_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_power_codes_are_needed_at_the_typical_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    function_folder(tmp_path)
    (tmp_path / "power_hb.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.function(tmp_path)


def test_power_away_from_the_typical_supply_comes_from_the_mid_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    function_folder(tmp_path, -0.010, -0.013)
    for mode in ("lb", "hb"):
        (tmp_path / f"power_{mode}.txt").unlink()
    assert post.function(tmp_path)["power_mw"] == pytest.approx(13 * 1.2, rel=1e-6)


def test_dead_divider_does_not_read_two(tmp_path):
    # a 0.8 V tank and a 1 uV divider output at half its frequency
    function_folder(tmp_path, lb_divided=1e-6)
    figures = post.function(tmp_path)
    assert figures["lb_ratio"] == 0.0
    assert figures["hb_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_divider_below_its_least_swing_or_unsettled_reads_zero(tmp_path):
    function_folder(tmp_path, hb_divided=0.08)
    assert post.function(tmp_path)["hb_ratio"] == 0.0
    function_folder(tmp_path)
    columns = tone(5.0e9, 0.6)
    columns["vdiv"] = columns["vdiv"] * columns["time"] / columns["time"][-1]
    write(tmp_path / "function_hb.txt", columns)
    assert post.function(tmp_path)["hb_ratio"] == 0.0


def startup_record(edge, rate, final, frequency, duration=40e-9):
    time = np.arange(0, duration, STEP)
    enable = np.where(time > edge, 1.2, 0.0)
    envelope = np.minimum(0.001 * np.exp(np.maximum(time - edge, 0) / rate), final)
    return {"time": time, "vtank": envelope * np.sin(2 * np.pi * frequency * time), "ven": enable}


def test_startup_figures_land_under_their_own_mode(tmp_path):
    # the modes differ in edge, growth, swing and frequency, so a swap shows
    write(tmp_path / "startup_lb.txt", startup_record(2e-9, 1e-9, 0.7, 3.0e9))
    write(tmp_path / "startup_hb.txt", startup_record(1e-9, 2e-9, 0.55, 4.3e9))
    figures = post.startup(tmp_path)
    assert figures["lb_ns"] == pytest.approx(np.log(400), abs=0.15)
    assert figures["hb_ns"] == pytest.approx(2 * np.log(400), abs=0.15)


def test_startup_that_never_reaches_the_level_fails(tmp_path):
    write(tmp_path / "startup_lb.txt", startup_record(2e-9, 1e-9, 0.7, 3.0e9))
    write(tmp_path / "startup_hb.txt", startup_record(1e-9, 2e-9, 0.3, 4.3e9))
    figures = post.startup(tmp_path)
    assert figures["hb_ns"] == 999.0
    assert figures["lb_ns"] < 10


def test_startup_counts_from_the_en_edge_not_from_zero(tmp_path):
    # the same growth 5 ns later gives the same figure
    write(tmp_path / "startup_lb.txt", startup_record(7e-9, 1e-9, 0.7, 3.0e9))
    write(tmp_path / "startup_hb.txt", startup_record(1e-9, 1e-9, 0.7, 4.3e9))
    figures = post.startup(tmp_path)
    assert figures["lb_ns"] == pytest.approx(figures["hb_ns"], abs=0.05)


def test_startup_without_an_en_edge_fails(tmp_path):
    record = startup_record(2e-9, 1e-9, 0.7, 3.0e9)
    record["ven"] = np.zeros_like(record["time"])
    write(tmp_path / "startup_lb.txt", record)
    write(tmp_path / "startup_hb.txt", startup_record(1e-9, 2e-9, 0.55, 4.3e9))
    assert post.startup(tmp_path)["lb_ns"] == 999.0


def divider_record(folder, divided):
    time = np.arange(0, 8e-9, STEP)
    write(folder / "divider.txt", {"time": time, "vin": 0.5 * np.sin(2 * np.pi * 6.4e9 * time),
                                   "vclk": 0.33 * np.sin(2 * np.pi * 6.4e9 * time + 0.5),
                                   "vdiv": divided * np.sin(2 * np.pi * 3.2e9 * time + 1)})


def test_divider_figures(tmp_path):
    divider_record(tmp_path, 0.35)
    figures = post.divider(tmp_path)
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["swing_v"] == pytest.approx(0.35, rel=3e-3)
    assert figures["drive_v"] == pytest.approx(0.5, rel=3e-3)
    assert figures["clock_v"] == pytest.approx(0.33, rel=3e-3)


def test_divider_below_its_least_swing_reads_zero(tmp_path):
    divider_record(tmp_path, 0.05)
    figures = post.divider(tmp_path)
    assert figures["ratio"] == 0.0
    assert figures["swing_v"] == pytest.approx(0.05, rel=3e-3)


def conduction_record(frequency, first, second, amplitude=0.8, duration=12e-9):
    """Tank tone and two pulse trains in antiphase, conducting for first and second of the period."""
    time = np.arange(0, duration, STEP)
    phase = 2 * np.pi * frequency * time
    columns = {"time": time, "vtank": amplitude * np.sin(phase)}
    for name, share, shift in (("id1", first, 0.0), ("id2", second, np.pi)):
        # a pulse cos(x) - cos(a) is above 10% of its peak for arccos(cos a + 0.1 (1 - cos a)) / pi
        angle = np.linspace(0.01, np.pi - 0.01, 20001)
        ratio = np.arccos(np.cos(angle) + 0.1 * (1 - np.cos(angle))) / np.pi
        half = np.interp(share, ratio, angle)
        columns[name] = 2e-3 * np.maximum(np.cos(phase - shift) - np.cos(half), 0)
    return columns


def test_conduction_figures_land_under_their_own_device_and_end(tmp_path):
    shares = {"lb_low": (0.30, 0.36), "lb_high": (0.25, 0.22), "hb_low": (0.47, 0.38), "hb_high": (0.33, 0.28)}
    frequencies = {"lb_low": 3.0e9, "lb_high": 4.5e9, "hb_low": 4.3e9, "hb_high": 6.8e9}
    for end, (first, second) in shares.items():
        write(tmp_path / f"conduction_{end}.txt", conduction_record(frequencies[end], first, second))
    figures = post.conduction(tmp_path)
    for end, (first, second) in shares.items():
        assert figures[f"{end}_m1_fraction"] == pytest.approx(first, abs=3e-3)
        assert figures[f"{end}_m2_fraction"] == pytest.approx(second, abs=3e-3)


def test_conduction_needs_a_settled_tank_and_both_currents(tmp_path):
    for end in ("lb_low", "lb_high", "hb_low", "hb_high"):
        write(tmp_path / f"conduction_{end}.txt", conduction_record(4e9, 0.3, 0.3))
    columns = conduction_record(4e9, 0.3, 0.3)
    columns["vtank"] = columns["vtank"] * columns["time"] / columns["time"][-1]
    write(tmp_path / "conduction_hb_low.txt", columns)
    figures = post.conduction(tmp_path)
    assert figures["hb_low_m1_fraction"] == 1.0 and figures["hb_low_m2_fraction"] == 1.0
    assert figures["hb_high_m2_fraction"] == pytest.approx(0.3, abs=3e-3)
    del columns["id2"]
    write(tmp_path / "conduction_hb_low.txt", columns)
    with pytest.raises(KeyError):
        post.conduction(tmp_path)


def stepped_record(times, frequencies, envelope, divided=0.3, ratio=2.0, step=2e-12):
    """Tank whose frequency steps at times and whose peak follows envelope(time); divider at 1/ratio of its phase."""
    time = np.arange(0, times[-1], step)
    frequency = np.select([time < edge for edge in times[1:-1]] + [True], frequencies)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    ratio = np.broadcast_to(ratio(time) if callable(ratio) else ratio, time.shape)
    return time, envelope(time) * np.sin(phase), divided * np.sin(phase / ratio + 0.4)


def codestep_record(folder, mode, dip, recovered, dead_divider=False, growing=False):
    # steps at 15 and 30 ns; the swing dips to dip for 2 ns after the first step
    edges = (0.0, 15e-9, 30e-9, 45e-9)

    def envelope(time):
        value = np.where((time > 15.5e-9) & (time < 17.5e-9), dip, np.where(time > 15e-9, recovered, 0.6))
        if growing:
            value = value * np.where(time > 30e-9, (time - 15e-9) / 30e-9, 1.0)
        return value

    ratio = (lambda time: np.where(time > 30e-9, 1.37, 2.0)) if dead_divider else 2.0
    time, tank, divided = stepped_record(edges, (4.0e9, 3.8e9, 4.0e9), envelope, ratio=ratio)
    pin = np.where((time > 15e-9) & (time < 30e-9), 1.08, 0.0)
    write(folder / f"codestep_{mode}.txt", {"time": time, "vtank": tank, "vdiv": divided, "vpin": pin})


def test_codestep_figures_land_under_their_own_mode(tmp_path):
    codestep_record(tmp_path, "lb", 0.45, 0.62)
    codestep_record(tmp_path, "hb", 0.52, 0.66)
    figures = post.codestep(tmp_path)
    assert figures["lb_min_v"] == pytest.approx(0.45, abs=0.01)
    assert figures["hb_min_v"] == pytest.approx(0.52, abs=0.01)
    for name in ("lb_up_ratio", "lb_down_ratio", "hb_up_ratio", "hb_down_ratio"):
        assert figures[name] == pytest.approx(2.0, abs=1e-3)


def test_codestep_sees_a_divider_that_slips_and_a_tank_that_never_settles(tmp_path):
    codestep_record(tmp_path, "lb", 0.45, 0.62, dead_divider=True)
    codestep_record(tmp_path, "hb", 0.52, 0.66, growing=True)
    figures = post.codestep(tmp_path)
    assert figures["lb_up_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert abs(figures["lb_down_ratio"] - 2.0) > 0.1
    assert figures["lb_min_v"] == pytest.approx(0.45, abs=0.01)
    assert figures["hb_min_v"] == 0.0
    assert figures["hb_down_ratio"] == 0.0


def test_codestep_needs_one_step_up_and_back(tmp_path):
    codestep_record(tmp_path, "lb", 0.45, 0.62)
    codestep_record(tmp_path, "hb", 0.52, 0.66)
    data = np.loadtxt(tmp_path / "codestep_hb.txt", skiprows=1)
    data[:, 3] = 0.0
    write(tmp_path / "codestep_hb.txt", {"time": data[:, 0], "vtank": data[:, 1], "vdiv": data[:, 2], "vpin": data[:, 3]})
    with pytest.raises(ValueError):
        post.codestep(tmp_path)


def modestep_record(folder, hb_swing_at, hb_divide_at, lb_swing_at, lb_divide_at):
    """Mode edges at 20 and 50 ns; each new mode passes 0.5 V and starts dividing at the given delays."""
    edges = (0.0, 20e-9, 50e-9, 80e-9)

    def ramp(time, edge, reach):
        # from 0.3 V at the edge through 0.5 V at edge + reach to 0.6 V
        return np.clip(0.3 + 0.2 * (time - edge) / reach, 0.3, 0.6)

    def envelope(time):
        return np.select([time < 20e-9, time < 50e-9], [0.8, ramp(time, 20e-9, hb_swing_at)],
                         ramp(time, 50e-9, lb_swing_at))

    def ratio(time):
        late = ((time > 20e-9 + hb_divide_at) & (time < 50e-9)) | (time < 20e-9) | (time > 50e-9 + lb_divide_at)
        return np.where(late, 2.0, 1.6)

    time, tank, divided = stepped_record(edges, (3.7e9, 5.0e9, 3.7e9), envelope, ratio=ratio)
    high = (time > 20e-9) & (time < 50e-9)
    write(folder / "modestep.txt", {"time": time, "vlb": np.where(high, 0.3, 1.0) * tank,
                                    "vhb": np.where(high, 1.0, 0.6) * tank, "vdiv": divided,
                                    "vmode": np.where(high, 1.2, 0.0)})


def test_modestep_times_from_each_edge(tmp_path):
    # the later of swing and division counts, and each edge has its own delays
    modestep_record(tmp_path, hb_swing_at=6e-9, hb_divide_at=3e-9, lb_swing_at=2e-9, lb_divide_at=9e-9)
    figures = post.modestep(tmp_path)
    assert figures["hb_ns"] == pytest.approx(6.0, abs=0.5)
    assert figures["lb_ns"] == pytest.approx(9.0, abs=0.6)


def test_modestep_that_never_divides_fails(tmp_path):
    modestep_record(tmp_path, hb_swing_at=6e-9, hb_divide_at=40e-9, lb_swing_at=2e-9, lb_divide_at=9e-9)
    figures = post.modestep(tmp_path)
    assert figures["hb_ns"] == 999.0
    assert figures["lb_ns"] == pytest.approx(9.0, abs=0.6)


def test_codestep_tank_that_dies_and_restarts_reads_near_zero(tmp_path):
    codestep_record(tmp_path, "lb", 1e-5, 0.62)
    codestep_record(tmp_path, "hb", 0.52, 0.66)
    figures = post.codestep(tmp_path)
    assert figures["lb_min_v"] < 1e-3
    assert figures["lb_up_ratio"] == pytest.approx(2.0, abs=1e-3)
