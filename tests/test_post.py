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


def tone(frequency, amplitude, duration=12e-9, divided=True, supply=-0.012, device=1.0):
    time = np.arange(0, duration, STEP)
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    columns = {"time": time, "vtank": tank, "pvdd": np.full(time.shape, supply) * 1.2,
               "dev_m1_d": 1.2 + tank / 2, "dev_m1_g": 1.2 - device + tank / 2}
    if divided:
        columns["vdiv"] = 0.3 * np.sin(np.pi * frequency * time + 0.4)
    return columns


def ends_folder(folder, lb_high=4.55e9, hb_low=4.33e9, device=1.0):
    write(folder / "ends_lb_low.txt", tone(3.0e9, 0.8))
    write(folder / "ends_lb_high.txt", tone(lb_high, 0.7))
    write(folder / "ends_hb_low.txt", tone(hb_low, 0.6, device=device))
    write(folder / "ends_hb_high.txt", tone(7.0e9, 0.55))


def test_ends_figures(tmp_path):
    ends_folder(tmp_path)
    figures = post.ends(tmp_path)
    assert figures["lb_low_ghz"] == pytest.approx(3.0, rel=1e-4)
    assert figures["hb_high_ghz"] == pytest.approx(7.0, rel=1e-4)
    assert figures["lb_low_swing_v"] == pytest.approx(0.8, rel=3e-3)
    assert figures["hb_high_swing_v"] == pytest.approx(0.55, rel=3e-3)
    assert figures["band_overlap_mhz"] == pytest.approx(220, abs=1)
    assert figures["hb_high_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_band_overlap_keeps_its_sign(tmp_path):
    ends_folder(tmp_path, lb_high=4.33e9, hb_low=4.55e9)
    assert post.ends(tmp_path)["band_overlap_mhz"] == pytest.approx(-220, abs=1)


def test_device_voltage_is_the_worst_run(tmp_path):
    ends_folder(tmp_path, device=1.4)
    assert post.ends(tmp_path)["device_max_v"] == pytest.approx(1.4, abs=0.01)


def test_dead_tank_prints_failing_figures(tmp_path):
    ends_folder(tmp_path)
    write(tmp_path / "ends_hb_low.txt", tone(4.33e9, 0.0))
    figures = post.ends(tmp_path)
    assert figures["hb_low_swing_v"] == 0.0
    assert figures["band_overlap_mhz"] < -1000


def test_missing_or_garbled_waveforms_fail(tmp_path):
    ends_folder(tmp_path)
    (tmp_path / "ends_hb_high.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.ends(tmp_path)
    (tmp_path / "ends_hb_high.txt").write_text("time vtank\n0 1 2\n")
    with pytest.raises(ValueError):
        post.ends(tmp_path)


def test_power_is_the_larger_mode_in_either_order(tmp_path):
    for first, second in ((-0.010, -0.013), (-0.013, -0.010)):
        write(tmp_path / "function_lb.txt", tone(3.7e9, 0.8, supply=first))
        write(tmp_path / "function_hb.txt", tone(5.0e9, 0.6, supply=second))
        write(tmp_path / "power_lb.txt", tone(3.0e9, 0.8, supply=first * 0.9))
        write(tmp_path / "power_hb.txt", tone(4.3e9, 0.6, supply=second * 0.9))
        figures = post.function(tmp_path)
        assert figures["power_mw"] == pytest.approx(13 * 1.2, rel=1e-6)
        assert figures["lb_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_startup_from_the_enable_edge(tmp_path):
    time = np.arange(0, 30e-9, STEP)
    enable = np.where(time > 2e-9, 1.2, 0.0)
    envelope = np.minimum(0.001 * np.exp(np.maximum(time - 2e-9, 0) / 1e-9), 0.7)
    tank = envelope * np.sin(2 * np.pi * 4e9 * time)
    for mode in ("lb", "hb"):
        write(tmp_path / f"startup_{mode}.txt", {"time": time, "vtank": tank, "ven": enable})
    figures = post.startup(tmp_path)
    assert figures["lb_ns"] == pytest.approx(np.log(400), abs=0.15)
    assert figures["lb_end_v"] == pytest.approx(0.7, rel=1e-3)


def test_startup_that_never_reaches_the_level_fails(tmp_path):
    time = np.arange(0, 30e-9, STEP)
    enable = np.where(time > 2e-9, 1.2, 0.0)
    tank = 0.3 * np.sin(2 * np.pi * 4e9 * time)
    for mode in ("lb", "hb"):
        write(tmp_path / f"startup_{mode}.txt", {"time": time, "vtank": tank, "ven": enable})
    assert post.startup(tmp_path)["hb_ns"] == 999.0


def test_divider_figures(tmp_path):
    time = np.arange(0, 8e-9, STEP)
    write(tmp_path / "divider.txt", {"time": time, "vin": 0.5 * np.sin(2 * np.pi * 6.4e9 * time),
                                      "vclk": 0.33 * np.sin(2 * np.pi * 6.4e9 * time + 0.5),
                                      "vdiv": 0.35 * np.sin(2 * np.pi * 3.2e9 * time + 1)})
    figures = post.divider(tmp_path)
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["swing_v"] == pytest.approx(0.35, rel=3e-3)
    assert figures["drive_v"] == pytest.approx(0.5, rel=3e-3)
    assert figures["clock_v"] == pytest.approx(0.33, rel=3e-3)
