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


def test_white_term_on_the_tt_figures():
    factor, signal_power, white = model.white_term(13.79e-3, 0.7389, 7.524, 1.465e-11, 300.15)
    assert factor == pytest.approx(2.877, abs=2e-3)
    # P_s = A^2 (G / 2) / 2
    assert signal_power == pytest.approx(0.7389 ** 2 * 13.79e-3 / 4, rel=1e-9)
    assert white == pytest.approx(-119.65, abs=0.01)
    # the white term falls as the square of the offset
    assert model.white_term(13.79e-3, 0.7389, 7.524, 1.465e-11, 300.15, 1e5)[2] == pytest.approx(white + 20, abs=1e-6)


def test_white_term_needs_every_input():
    good = [13.79e-3, 0.7389, 7.524, 1.465e-11, 300.15]
    for index in range(len(good)):
        for bad in (None, math.nan, -1.0, "0.7"):
            given = list(good)
            given[index] = bad
            with pytest.raises(ValueError):
                model.white_term(*given)
    for index in (0, 1, 2, 4):
        given = list(good)
        given[index] = 0.0
        with pytest.raises(ValueError):
            model.white_term(*given)
    # a noiseless core leaves the tank's own loss, F = 1
    assert model.white_term(*good[:3], 0.0, good[4])[0] == 1.0


def rlc_blocks(frequencies, l1, l3, bank, core, p3, spiral_conductance):
    """Blocks of two uncoupled parallel resonators, p1 from l1, the bank and the active core, p3
    from l3 and p3 alone (varactor, buffer and the other core add nothing)."""
    blocks = model.Blocks.__new__(model.Blocks)
    w = 2 * np.pi * frequencies
    zero = np.zeros_like(w, complex)
    blocks.frequency = frequencies
    blocks.y = {"blb0": bank[0] + 1j * w * bank[1], "f0_0_clb": core[0] + 1j * w * core[1],
                "bhb_held": 1j * w * p3, "buf0": zero, "f0_0_chb": zero}
    blocks.y.update({f"var0_{index}": zero for index in range(len(model.VTUNE_GRID))})
    spiral = np.zeros((len(w), 2, 2), complex)
    spiral[:, 0, 0] = spiral_conductance + 1 / (1j * w * l1)
    spiral[:, 1, 1] = 1 / (1j * w * l3)
    blocks.y_spiral = spiral
    blocks.op = {}
    return blocks


def test_parallel_rlc_through_the_two_node_solver():
    frequencies = np.arange(2.5e9, 8.5e9 + 1, 1e6)
    l1, c_bank, c_core, g_bank, g_spiral = 0.5e-9, 2.4e-12, 0.8e-12, 2e-3, 1e-3
    capacitance, conductance = c_bank + c_core, g_bank + g_spiral
    # the active core's negative conductance is the gain, not a part of the loss
    blocks = rlc_blocks(frequencies, l1, 0.3e-9, (g_bank, c_bank), (-5e-3, c_core), 1.0e-12, g_spiral)
    result = model.solve(model.Setting(0, 0, model.VTUNE_MID), blocks)
    expected = 1 / (2 * math.pi * math.sqrt(l1 * capacitance))
    assert result["frequency"] == pytest.approx(expected, rel=1e-6)
    assert result["loss"] == pytest.approx(conductance, rel=1e-4)
    assert result["q"] == pytest.approx(2 * math.pi * expected * capacitance / conductance, rel=1e-3)
    assert abs(result["vector"][1]) < 1e-9


class SwingLoadedTank:
    """Large-signal stand-in whose loss at p3 grows with the swing three times as fast as the
    core's gain falls, so half steps alone swing between 0.6 and -0.1 V for ever."""

    def __init__(self, capacitance):
        self.capacitance = capacitance

    def cores(self, setting, amplitudes, frequency):
        return [0j, 2j * math.pi * frequency * self.capacitance]

    def varactor(self, setting, amplitudes, frequency):
        return complex(2e-3 + 6e-3 * amplitudes[1], 0)

    def swing(self, setting, loss):
        return 2.0 - loss / 2e-3


def test_swing_that_overshoots_still_converges():
    frequencies = np.arange(2.5e9, 8.5e9 + 1, 1e6)
    w = 2 * np.pi * frequencies
    l1, l3, c1, c3, c_core = 0.5e-9, 0.5e-9, 0.2e-12, 1.5e-12, 0.5e-12
    blocks = model.Blocks.__new__(model.Blocks)
    blocks.frequency = frequencies
    blocks.y = {"blb_held": 1j * w * c1, "bhb3": 1j * w * c3, "buf1": np.zeros_like(w, complex)}
    spiral = np.zeros((len(w), 2, 2), complex)
    spiral[:, 0, 0] = 1 / (1j * w * l1)
    spiral[:, 1, 1] = 1 / (1j * w * l3)
    blocks.y_spiral = spiral
    blocks.op = {}
    result = model.solve(model.Setting(1, 3, model.VTUNE_MID), blocks, SwingLoadedTank(c_core))
    # swing = 2 - (2 mS + 6 mS/V * swing) / 2 mS holds at 0.25 V
    assert result["swing"] == pytest.approx(0.25, abs=1e-6)
    assert result["loss"] == pytest.approx(3.5e-3, rel=1e-4)
    assert result["frequency"] == pytest.approx(1 / (2 * math.pi * math.sqrt(l3 * (c3 + c_core))), rel=1e-6)


def test_tail_terms_against_hand_figures():
    # -8.4 MHz/mA, gm 65 mS, 32.4 nV/sqrt(Hz): K = 546 MHz/V, K^2 S^2 / (2 df^2) = 1.565e-10
    line, device = model.tail_terms(-8.4e9, 65e-3, 32.4e-9, 20e-12)
    assert line == pytest.approx(-98.06, abs=0.01)
    # 8.4e9 Hz/A times 20 pA/sqrt(Hz): 1.41e-14
    assert device == pytest.approx(-138.50, abs=0.01)
    assert model.tail_terms(-16.8e9, 65e-3, 32.4e-9, 20e-12)[0] == pytest.approx(line + 6.02, abs=0.01)
    assert model.tail_terms(-8.4e9, 65e-3, 32.4e-9, 40e-12)[1] == pytest.approx(device + 6.02, abs=0.01)
    for bad in ((None, 65e-3, 32.4e-9, 20e-12), (-8.4e9, 0.0, 32.4e-9, 20e-12),
                (-8.4e9, 65e-3, math.nan, 20e-12), (-8.4e9, 65e-3, 32.4e-9, -1.0)):
        with pytest.raises(ValueError):
            model.tail_terms(*bad)


def test_tail_sensitivity_keeps_its_sign():
    # 300 uA more current lowers the frequency by 2.58 MHz, 300 uA less raises it by 2.47 MHz
    dfdi = model.tail_sensitivity(4.4e9 - 2.58e6, 4.4e9 + 2.47e6, 300e-6)
    assert dfdi == pytest.approx(-8.417e9, rel=1e-3)
    assert model.tail_sensitivity(4.4e9 + 2.47e6, 4.4e9 - 2.58e6, 300e-6) == pytest.approx(-dfdi)
    for bad in ((4.4e9, 4.4e9, 0.0), (None, 4.4e9, 1e-4), (4.4e9, math.inf, 1e-4)):
        with pytest.raises(ValueError):
            model.tail_sensitivity(*bad)


def large_tables(names, frequency=4.4e9):
    large = model.Large.__new__(model.Large)
    large.plan = {name: (frequency, 1.0) for name in names}
    large.levels = {name: np.array(model.LEVELS) for name in names}
    large.tables = {name: np.full(len(model.LEVELS), 1j * 2 * np.pi * frequency * (1 + index) * 1e-12)
                    for index, name in enumerate(names)}
    return large


def test_stepped_varactor_reads_only_its_bracket():
    assert model.bracket(model.VTUNE_GRID, 0.689) == [5, 6]
    assert model.bracket(model.VTUNE_GRID, 0.55) == [4]
    assert model.bracket(model.VTUNE_GRID, 0.2) == [0]
    with pytest.raises(ValueError):
        model.bracket(model.VTUNE_GRID, 0.95)
    # 1 pF at 0.6 V and 2 pF at 0.7 V
    large = large_tables(["var1_5_stepped", "var1_6_stepped"])
    setting = model.Setting(1, 6, 0.65, vvar_stepped=True)
    capacitance = large.varactor(setting, (0.5, 0.7), 4.4e9).imag / (2 * np.pi * 4.4e9)
    assert capacitance == pytest.approx(1.5e-12, rel=1e-9)
    with pytest.raises(ValueError):
        large.varactor(model.Setting(1, 6, 0.75, vvar_stepped=True), (0.5, 0.7), 4.4e9)
    with pytest.raises(ValueError):
        large.add(large_tables(["var1_6_stepped"]))


def test_stepped_tail_reads_its_own_core_table():
    large = large_tables(["core1_6", "core1_6_tail_up", "core1_6_tail_down", "idle1"])
    for step, picofarad in ((0, 1), (1, 2), (-1, 3)):
        cores = large.cores(model.Setting(1, 6, 0.689, tail_step=step), (0.5, 0.7), 4.4e9)
        assert cores[1].imag / (2 * np.pi * 4.4e9) == pytest.approx(picofarad * 1e-12, rel=1e-9)
        assert cores[0].imag / (2 * np.pi * 4.4e9) == pytest.approx(4e-12, rel=1e-9)


def test_settled_frequency_holds_to_its_tolerance():
    time = np.arange(0, 12e-9, 0.5e-12)
    steady = 0.7 * np.sin(2 * np.pi * 4.4e9 * time)
    assert model.settled_frequency(time, steady, 20, 5e-5) == pytest.approx(4.4e9, rel=1e-6)
    # a drift of 0.02% over the record passes the agreement's 0.1% but not this
    chirp = 0.7 * np.sin(2 * np.pi * 4.4e9 * (time + 1e-4 * time ** 2 / 12e-9))
    assert model.settled_frequency(time, chirp, 20, 1e-3) is not None
    assert model.settled_frequency(time, chirp, 20, 5e-5) is None
    assert model.settled_frequency(time[:2000], steady[:2000], 20, 5e-5) is None


def test_tail_node_follows_the_netlists(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/tidetank.spice").write_text(
        "* top\n.subckt tidetank vdd vss en iref div_p div_n\n"
        "xvco p1 p2 p3 p4 vdd vss vco\nxdiv ck_p ck_n div_p div_n vb_div vdd vss div2\n.ends tidetank\n")
    (tmp_path / "spice/vco.spice").write_text(
        ".subckt vco p1 p2 p3 p4 vdd vss\nxcore_lb p1 p2 vg_lb vb_lb tail_lb vss core_lb\n"
        "xcore_hb p3 p4 vg_hb vb_hb vbq_hb tail_hb on_hb s2 s1 s0 vss core_hb\n.ends vco\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core_lb dp dn vg vb tail vss\n.ends\n"
                       ".subckt core_hb dp dn vg vb vbq tail on s2 s1 s0 vss\n.ends\n")
    monkeypatch.chdir(tmp_path)
    corner = model.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                           "SIGNOFF_NETLIST": str(netlist)})
    assert model.tail_node(corner, 0) == "xdut.xvco.tail_lb"
    assert model.tail_node(corner, 1) == "xdut.xvco.tail_hb"
    netlist.write_text(".subckt core_lb dp dn vg vb vss\n.ends\n")
    with pytest.raises(ValueError):
        model.tail_node(corner, 0)


SEGMENTED = {
    "spice/tidetank.spice": "* top\n.subckt tidetank vdd vss en mode lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune iref div_p div_n\n"
                            "xbias vdd vss iref en mode vb_lb vb_hb vbq_hb vbp on_lb sl1 sl0 on_hb sh0\n"
                            "+ lb3 lb2 lb1 lb0 hb2 hb1 hb0 bias\n"
                            "xvco p1 p2 p3 p4 vb_lb vb_hb vbq_hb vbp on_lb sl1 sl0 on_hb sh0 vdd vss vco\n"
                            ".ends tidetank\n",
    "spice/vco.spice": ".subckt vco p1 p2 p3 p4 vb_lb vb_hb vbq_hb vbp on_lb sl1 sl0 on_hb sh0 vdd vss\n"
                       "xcore_lb p1 p2 vg_lb vb_lb tail_lb on_lb sl1 sl0 vss core_lb\n"
                       "xcore_hb p3 p4 vg_hb vb_hb vbq_hb tail_hb on_hb sh0 vss core_hb\n"
                       "xgate vdd vss vbp on_hb vg_lb vg_hb tail_lb tail_hb vmid vvar gate_bias\n.ends vco\n",
    "cells.spice": ".subckt core_lb dp dn vg vb tail on s1 s0 vss\n.ends\n"
                   ".subckt core_hb dp dn vg vb vbq tail on s0 vss\n.ends\n"
                   ".subckt gate_bias vdd vss vbp hb_on vg_lb vg_hb tail_lb tail_hb vmid vvar\n.ends\n",
}


def test_wiring_follows_segmented_cores(tmp_path):
    for name, text in SEGMENTED.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    wiring = model.Wiring(tmp_path, tmp_path / "cells.spice")
    assert wiring.held("core_hb") == ["vbq_hb", "on_hb", "sh0"]
    assert wiring.net("core_lb", "tail") == "tail_lb"
    assert "on_lb" in wiring.lines and "p1" not in wiring.lines and "en" not in wiring.lines
    [_, _, bias] = wiring.bias_lines("f1_6", 1, 0, 6)
    assert bias.split()[1:6] == ["vdd", "0", "f1_6_iref", "vdd", "vdd"]
    assert bias.split()[-8:] == ["0", "0", "0", "0", "vdd", "vdd", "0", "bias"]
    line = wiring.core_line("xc", "core_hb", "a", "b", lambda port, net: f"k_{net}")
    assert line == "xc a b k_vg_hb k_vb_hb k_vbq_hb k_tail_hb k_on_hb k_sh0 0 core_hb"
    assert wiring.gate_line("k", lambda net: f"k_{net}").split()[1:5] == ["vdd", "0", "k_vbp", "k_on_hb"]
    # a core instance with a node short of its cell's ports fails
    (tmp_path / "cells.spice").write_text(SEGMENTED["cells.spice"].replace("tail on s0 vss", "tail on s0 s9 vss"))
    with pytest.raises(ValueError):
        model.Wiring(tmp_path, tmp_path / "cells.spice")
