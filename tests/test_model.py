import math

import numpy as np
import pytest

from tidetank import model

T = 300.0


def test_two_node_resonance_closed_form():
    # two nodes, each to ground through its own inductor and capacitor, coupled by a third inductor
    l1, l3, lc = 1e-9, 0.5e-9, 2e-9
    c1, c3 = 1e-12, 0.4e-12
    gamma = np.array([[1 / l1 + 1 / lc, -1 / lc], [-1 / lc, 1 / l3 + 1 / lc]])
    capacitance = np.diag([c1, c3])
    a, b = gamma[0, 0] / c1, gamma[1, 1] / c3
    coupling = gamma[0, 1] ** 2 / (c1 * c3)
    lowest = (a + b) / 2 - math.sqrt(((a - b) / 2) ** 2 + coupling)
    frequency, vector = model.two_node_resonance(gamma, capacitance)
    assert frequency == pytest.approx(math.sqrt(lowest) / (2 * math.pi), rel=1e-9)
    # the eigenvector satisfies the first row: (Gamma11 - w^2 C1) v1 + Gamma13 v3 = 0
    assert (gamma[0, 0] - lowest * c1) * vector[0] + gamma[0, 1] * vector[1] == pytest.approx(0, abs=1e-3)
    assert vector[0] * vector[1] > 0


def test_two_node_resonance_uncoupled_picks_the_lower_node():
    gamma = np.diag([1 / 0.8e-9, 1 / 0.8e-9])
    for c1, c3 in ((2e-12, 0.5e-12), (0.5e-12, 2e-12)):
        frequency, vector = model.two_node_resonance(gamma, np.diag([c1, c3]))
        assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(0.8e-9 * max(c1, c3))), rel=1e-9)
        assert np.argmax(np.abs(vector)) == (0 if c1 > c3 else 1)


def test_leeson_against_hand_figure():
    # F = 2, Ps = 0.5 mW, f0 = 4.4 GHz, Q = 7.5, 1 MHz: 2FkT/Ps = 3.313e-17, (f0/(2 Q df))^2 = 8.604e4
    value = model.leeson_dbc(2, 0.5e-3, 4.4e9, 7.5, 1e6, T)
    assert value == pytest.approx(-115.45, abs=0.02)
    assert model.leeson_dbc(4, 0.5e-3, 4.4e9, 7.5, 1e6, T) == pytest.approx(value + 3.0103, abs=1e-3)
    assert model.leeson_dbc(2, 0.5e-3, 4.4e9, 15, 1e6, T) == pytest.approx(value - 6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        model.leeson_dbc(0.5, 0.5e-3, 4.4e9, 7.5, 1e6, T)


def test_fm_term_against_hand_figure():
    # K = 0.57 GHz/V, S = 164 nV/sqrt(Hz), 1 MHz: K^2 S^2 / (2 df^2) = 4.37e-9, -83.6 dBc/Hz
    assert model.fm_dbc(0.57e9, 164e-9, 1e6) == pytest.approx(-83.60, abs=0.02)
    assert model.fm_dbc(-0.57e9, 164e-9, 1e6) == pytest.approx(-83.60, abs=0.02)
    assert model.fm_dbc(0.57e9, 82e-9, 1e6) == pytest.approx(-89.62, abs=0.02)
    assert model.fm_dbc(0.0, 164e-9, 1e6) == -math.inf


def test_power_sum():
    assert model.power_sum_dbc(-110, -110) == pytest.approx(-106.99, abs=0.01)
    assert model.power_sum_dbc(-110, -math.inf) == pytest.approx(-110)


def test_fomt_against_hand_figure():
    # -115 - 20 log10(4400 x 6.67) + 10 log10(7.2) = -115 - 89.35 + 8.57
    assert model.fomt_dbc(-115, 4.4e9, 1e6, 66.7, 7.2e-3) == pytest.approx(-195.78, abs=0.02)


def test_worse_of_modes_one_band_above_target():
    assert model.worse_of_modes({0: None, 1: -117.0}) == (1, -117.0)
    assert model.worse_of_modes({0: -117.0, 1: None}) == (0, -117.0)


def test_worse_of_modes_both_reach_in_either_order():
    assert model.worse_of_modes({0: -112.0, 1: -117.0}) == (0, -112.0)
    assert model.worse_of_modes({0: -117.0, 1: -112.0}) == (1, -112.0)


def test_worse_of_modes_none_reaches():
    assert model.worse_of_modes({0: None, 1: None}) is None


def test_crossing_vtune():
    vtunes = [0.2, 0.55, 0.9]
    assert model.crossing_vtune(vtunes, [4.2e9, 4.4e9, 4.7e9], 4.4e9) == pytest.approx(0.55)
    assert model.crossing_vtune(vtunes, [4.2e9, 4.3e9, 4.5e9], 4.4e9) == pytest.approx(0.725)
    assert model.crossing_vtune(vtunes, [4.5e9, 4.6e9, 4.7e9], 4.4e9) is None
    assert model.crossing_vtune(vtunes, [4.0e9, 4.2e9, 4.3e9], 4.4e9) is None


def ladder(gap_at=None, gap=0.0, codes=16):
    """Codes in rising capacitance, each 100 MHz below the last and 130 MHz wide."""
    top = 4.5e9 - 100e6 * np.arange(codes)
    if gap_at is not None:
        top[gap_at:] -= gap
    return top - 130e6, top


def test_overlap_of_an_even_ladder():
    bottom, top = ladder()
    assert model.code_overlap_hz(bottom, top) == pytest.approx(30e6, rel=1e-9)


def test_overlap_gaps_at_a_carry():
    # a heavy msb pushes code 8 and up 60 MHz lower, so the 7 to 8 carry gaps by 30 MHz
    bottom, top = ladder(gap_at=8, gap=60e6)
    assert model.code_overlap_hz(bottom, top) == pytest.approx(-30e6, rel=1e-9)
    # the same gap at the first pair, and a smaller one elsewhere, in both orders
    bottom, top = ladder(gap_at=1, gap=45e6)
    assert model.code_overlap_hz(bottom, top) == pytest.approx(-15e6, rel=1e-9)
    bottom, top = ladder(gap_at=15, gap=45e6)
    assert model.code_overlap_hz(bottom, top) == pytest.approx(-15e6, rel=1e-9)


def test_overlap_needs_two_codes_and_both_ends():
    with pytest.raises(ValueError):
        model.code_overlap_hz([4.0e9], [4.1e9])
    with pytest.raises(ValueError):
        model.code_overlap_hz([4.0e9, 3.9e9], [4.1e9])


def test_fundamental_of_a_capacitor_current():
    time = np.arange(0, 2e-9, 1e-13)
    frequency, capacitance, peak = 5e9, 300e-15, 0.8
    current = capacitance * peak * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    admittance = model.fundamental(time, current, frequency, 0.4e-9, 1.4e-9) / (-1j * peak)
    assert admittance.imag / (2 * np.pi * frequency) == pytest.approx(capacitance, rel=1e-3)
    assert abs(admittance.real) < 1e-3 * admittance.imag


def test_fundamental_of_a_negative_conductance():
    time = np.arange(0, 2e-9, 1e-13)
    frequency, conductance, peak = 4e9, -12e-3, 1.0
    current = conductance * peak * np.sin(2 * np.pi * frequency * time)
    admittance = model.fundamental(time, current, frequency, 0.5e-9, 1.5e-9) / (-1j * peak)
    assert admittance.real == pytest.approx(conductance, rel=1e-3)


def test_settled_tank_needs_frequency_and_swing_to_hold():
    time = np.arange(0, 12e-9, 1e-12)
    steady = 0.7 * np.sin(2 * np.pi * 4e9 * time)
    frequency, swing = model.settled_tank(time, steady)
    assert frequency == pytest.approx(4e9, rel=1e-5)
    assert swing == pytest.approx(0.7, rel=1e-3)
    # a chirp of 0.5% over the record holds its swing but not its frequency
    chirp = 0.7 * np.sin(2 * np.pi * 4e9 * (time + 0.0025 * time ** 2 / 12e-9))
    assert model.settled_tank(time, chirp) is None


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_table(tmp_path / "ac", ["x"])


def test_garbled_table_fails(tmp_path):
    (tmp_path / "ac_0.txt").write_text(" frequency  x_re  x_im\n 1e9 1e-3\n")
    with pytest.raises(ValueError):
        model.read_table(tmp_path / "ac", ["x_re"])
    (tmp_path / "ac_0.txt").write_text(" frequency  x_re  x_im\n 1e9 1e-3 nan\n")
    with pytest.raises(ValueError):
        model.read_table(tmp_path / "ac", ["x_re"])


def test_table_without_a_column_fails(tmp_path):
    (tmp_path / "ac_0.txt").write_text(" frequency  x_re\n 1e9 1e-3\n")
    with pytest.raises(KeyError):
        model.read_table(tmp_path / "ac", ["y_re"])


def test_table_parts_join(tmp_path):
    (tmp_path / "ac_0.txt").write_text(" frequency  a\n 1e9 1\n 2e9 2\n")
    (tmp_path / "ac_1.txt").write_text(" frequency  b\n 1e9 3\n 2e9 4\n")
    data = model.read_table(tmp_path / "ac", ["a", "b"])
    assert list(data["b"]) == [3, 4]
    (tmp_path / "ac_1.txt").write_text(" frequency  b\n 1e9 3\n 3e9 4\n")
    with pytest.raises(ValueError):
        model.read_table(tmp_path / "ac", ["a", "b"])


NOISE = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xv.x14.nr1\tvoltage-density
\t3\tonoise_n.xv.x14.nr1_body thermal noise\tvoltage-density
\t4\tonoise_n.xb.xm2.nsg13_lv_pmos\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+06
\t1.0e+00
\t3.0e-08
\t3.0e-08
\t4.0e-08
\t{total}
"""


def test_noise_split_between_own_resistor_and_line(tmp_path):
    path = tmp_path / "gate.raw"
    path.write_text(NOISE.format(total="5.0e-08"))
    line, own = model.split_noise(path, ["xv.x14"])
    assert own == pytest.approx(3e-8)
    assert line == pytest.approx(4e-8)


def test_noise_file_that_does_not_add_up_fails(tmp_path):
    path = tmp_path / "gate.raw"
    path.write_text(NOISE.format(total="9.0e-08"))
    with pytest.raises(ValueError):
        model.noise_file(path)


def test_missing_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.noise_file(tmp_path / "none.raw")
    path = tmp_path / "gate.raw"
    path.write_text(NOISE.format(total="5.0e-08").replace("Values:", "Values"))
    with pytest.raises(ValueError):
        model.noise_file(path)


CELLS = """* cells
.subckt varactor p n vtune vref vss
X0 vtune gp vtune vss sg13_lv_nmos w=5u l=1.5u m=10
X2 gn vref vss rppd l=20u w=0.5u
X3 vtune gn vtune vss sg13_lv_nmos w=5u l=1.5u m=10
X5 n gn cap_cmim l=36.5u w=36.5u
X7 p gp cap_cmim l=36.5u w=36.5u
X14 gp vref vss rppd l=20u w=0.5u
.ends varactor
.subckt core_lb dp dn vg vb tail vss
X0 tail vb vss vss sg13_lv_nmos w=5u l=0.5u m=110
X2 tail gn dn vss sg13_lv_nmos w=2u l=0.13u m=40
X3 dp gp tail vss sg13_lv_nmos w=2u l=0.13u m=40
X18 vg gp vss rppd l=19u w=0.5u
X55 dp gn cap_cmim l=20u w=20u
X94 vg gn vss rppd l=19u w=0.5u
X158 dn gp cap_cmim l=20u w=20u
.ends
"""


def test_gates_facing_the_tank_and_their_resistors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    assert model.gate_resistors(netlist, "varactor") == {"gn": ["x2"], "gp": ["x14"]}
    # the tail device's gate is a port and faces no tank
    assert model.gate_resistors(netlist, "core_lb") == {"gn": ["x94"], "gp": ["x18"]}
    with pytest.raises(ValueError):
        model.gate_resistors(netlist, "core_hb")


def test_noise_sweep_picks_its_offset(tmp_path):
    lines = NOISE.replace("No. Points: 1", "No. Points: 2").splitlines()
    values = lines.index("Values:")
    second = [" 1\t1.000000e+07", "\t1.0e+00", "\t3.0e-09", "\t3.0e-09", "\t4.0e-09", "\t5.0e-09"]
    path = tmp_path / "gate.raw"
    path.write_text("\n".join(lines[:values + 7] + [""] + second).format(total="5.0e-08") + "\n")
    assert [point[0] for point in model.noise_points(path)] == [1e6, 1e7]
    assert model.noise_file(path, 1e7)[0] == pytest.approx(5e-9)
    assert model.split_noise(path, ["xv.x14"], 1e6)[1] == pytest.approx(3e-8)
    with pytest.raises(ValueError):
        model.noise_file(path)
    with pytest.raises(ValueError):
        model.noise_file(path, 3e6)


def test_offsets_hold_the_judged_offset():
    assert model.OFFSET_HZ in model.OFFSETS_HZ
    assert model.OFFSETS_HZ[0] == pytest.approx(1e5) and model.OFFSETS_HZ[-1] == pytest.approx(1e7)


def test_agreement_top_loads_the_buffer_with_the_divider_input(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/tidetank.spice").write_text(
        "* top\n.subckt tidetank vdd vss en iref div_p div_n\n"
        "xbuf p3 p4 ck_p ck_n vb_buf vdd vss buffer\nxdiv ck_p ck_n div_p div_n vb_div vdd vss div2\n"
        ".ends tidetank\n")
    lines = model.agreement_top(tmp_path)
    assert lines[0] == ".subckt tidetank_vco vdd vss en iref"
    assert not any(line.endswith(" div2") for line in lines)
    assert "xload_m vdd vss ck_p ck_n load_mp load_mn vb_div vdd vss latch" in lines
    assert "xload_s vdd vss ck_n ck_p load_sp load_sn vb_div vdd vss latch" in lines


def test_tuning_gain_between_grid_points():
    curve = {vtune: {"frequency": 4e9 + 500e6 * vtune} for vtune in model.VTUNE_GRID}
    vtunes, gains = model.tuning_gain(curve)
    assert len(vtunes) == len(model.VTUNE_GRID) - 1
    assert vtunes[0] == pytest.approx(0.25)
    assert gains == pytest.approx([500.0] * len(gains))
