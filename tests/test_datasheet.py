import shutil
from pathlib import Path

import pytest

from tidetank import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_values_parse_with_their_corners():
    rows = datasheet.read_values(CASES / "values.csv")
    assert [row["row"] for row in rows][:2] == ["code_overlap_lb", "code_overlap_lb"]
    assert rows[0]["value"] == pytest.approx(39.254)
    assert rows[2]["unit"] == "" and rows[2]["netlist"] == "extracted"
    corners = ["tt", "ss_hot"]
    assert [datasheet.corner_of(row["where"], corners) for row in rows] == ["tt", "ss_hot", "ss_hot", "ss_hot", "ss_hot"]
    with pytest.raises(datasheet.InputError):
        datasheet.corner_of("ff_cold", corners)


def test_mismatch_samples_belong_to_their_corner():
    # signoff writes a mismatch sample's place as "CORNER sample N"
    assert datasheet.corner_of("ss_hot sample 12", ["tt", "ss_hot"]) == "ss_hot"
    with pytest.raises(datasheet.InputError):
        datasheet.corner_of("ss_cold sample 1", ["tt", "ss_hot"])


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncode_overlap_lb,tt,nan?,MHz,extracted\n")
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(path)
    path.write_text("row,value\ncode_overlap_lb,1\n")
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(path)


def test_table_rows_keep_their_status():
    rows = datasheet.read_table(CASES / "table.md")
    assert len(rows) == 4
    assert rows[1]["Row"] == "loop gain of core_lb"
    assert rows[1]["Status"] == "missed on the extracted"
    assert rows[3]["Worst"] == "" and rows[3]["Status"] == "not measured"


def test_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "table.md"
    text = (CASES / "table.md").read_text().replace("| 25.289 | 39.254 |", "| 25.289 |")
    path.write_text(text)
    with pytest.raises(datasheet.InputError):
        datasheet.read_table(path)


def test_printed_power_and_a_missing_figure():
    power = datasheet.read_printed(CASES / "post.log", datasheet.POWER_NAMES)
    assert power == {"lb_power_mw": 8.52, "hb_power_mw": 9.1, "lb_largest_power_mw": 10.2,
                     "hb_largest_power_mw": 11.4}
    with pytest.raises(datasheet.InputError):
        datasheet.read_printed(CASES / "post.log", ["core_power_mw"])


def test_pending_rows_and_reasons():
    rows = datasheet.read_pending(CASES / "pending")
    assert rows[0] == ("tidetank:spec:loop_gain_lb", "1.528 at ss_hot on the extracted core")
    assert rows[1][0] == "datasheet"


def test_pins_cover_every_port(tmp_path):
    ports, pins = datasheet.read_pins(CASES / "README.md", CASES / "cell.spice")
    assert ports == ["vdd", "vss", "lb3", "lb2", "lb1", "lb0", "out"]
    assert pins[1] == ["lb3..lb0", "input", "bank bits"]
    spice = tmp_path / "cell.spice"
    spice.write_text((CASES / "cell.spice").read_text().replace(" out", " out en"))
    with pytest.raises(datasheet.InputError):
        datasheet.read_pins(CASES / "README.md", spice)


def test_pin_ranges_expand():
    assert datasheet.expand_pins("lb3..lb0") == ["lb3", "lb2", "lb1", "lb0"]
    assert datasheet.expand_pins("div_p, div_n") == ["div_p", "div_n"]


def test_config_reads_its_include():
    config = datasheet.load_config(CASES / "config.toml")
    assert config["name"] == "config"
    assert [corner["name"] for corner in config["corners"]] == ["tt", "ss_hot"]
    assert datasheet.limit_text(config["rows"]["code_overlap_lb"]) == "at least 1 MHz"
    assert datasheet.limit_text(config["rows"]["divider_mismatch"]) == "1.999 to 2.001"


def test_rows_by_corner_with_judged_figure_and_status(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec/values.csv")
    shutil.copy(CASES / "table.md", run / "spec/table.md")
    [table] = datasheet.figure_rows([datasheet.Run(f"{run}={CASES / 'config.toml'}")])
    rows = {entry["name"]: entry for entry in table["rows"]}
    assert rows["code_overlap_lb"]["met"]
    assert rows["code_overlap_lb"]["by_corner"] == {"tt": [39.254], "ss_hot": [25.289]}
    assert datasheet.source_text(rows["code_overlap_lb"]["row"], rows["code_overlap_lb"]["netlists"]) \
        == "model (tank core extracted)"
    assert not rows["loop_gain_lb"]["met"]
    assert datasheet.status_cell(rows["loop_gain_lb"]).startswith("**unmet**, 1.528 at ss_hot")
    assert rows["divider_mismatch"]["judged"] == (1.998, "ss_hot")
    assert datasheet.corner_cell(rows["divider_mismatch"]["by_corner"]["ss_hot"]) == "1.998 to 2 (2 runs)"
    assert datasheet.status_cell(rows["model_agreement"]).startswith("**unmet**, not measured")


def test_a_run_without_its_table_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec/values.csv")
    with pytest.raises(datasheet.InputError):
        datasheet.Run(f"{run}={CASES / 'config.toml'}")
    assert datasheet.main([str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1


def test_a_row_that_no_table_holds_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec/values.csv")
    lines = (CASES / "table.md").read_text().splitlines()
    (run / "spec/table.md").write_text("\n".join(line for line in lines if "model agreement" not in line) + "\n")
    with pytest.raises(datasheet.InputError):
        datasheet.figure_rows([datasheet.Run(f"{run}={CASES / 'config.toml'}")])


def test_extracted_cells_name_the_source():
    assert datasheet.source_text({}, {"schematic"}, ["core_lb"]) == "tank core extracted"
    assert datasheet.source_text({"figure": "model.x"}, {"schematic"}, ["core_lb"]) == "model (tank core extracted)"
    assert datasheet.source_text({}, {"schematic"}) == "schematic"


def phase_noise_curve(**changes):
    noise = {"mode": "hb", "code": 6, "vtune_v": 0.689, "offset_hz": [1e5, 1e6, 1e7],
             "total_dbc": [-80.0, -100.0, -120.0], "terms_dbc": {"white": [-100.0, -120.0, -140.0]},
             "core_power_mw": 9.7, "white_dbc": -119.65, "noise_factor": 2.877, "q": 7.524, "swing_v": 0.7389,
             "conductance_ms": 13.79, "tail_dfdi_mhz_per_ma": -8.4}
    noise.update(changes)
    return {"phase_noise": noise}


def test_phase_noise_table_gives_what_fomt_needs():
    [row] = datasheet.phase_noise_rows({"tt": phase_noise_curve()})
    assert row[:4] == ["tt", "hb 6", "0.689", "-100"]
    assert row[4:] == ["9.7", "-119.7", "2.877", "7.524", "0.7389", "13.79", "-8.4"]
    # -100 - 20 log10(4400 x 6.67) + 10 log10(9.7)
    assert datasheet.fomt(-100.0, 9.7) == pytest.approx(-179.48, abs=0.01)


def test_phase_noise_table_without_a_figure_fails():
    with pytest.raises(datasheet.InputError):
        datasheet.phase_noise_rows({"tt": phase_noise_curve(noise_factor=None)})
    with pytest.raises(datasheet.InputError):
        datasheet.phase_noise_rows({"tt": phase_noise_curve(offset_hz=[1e5, 2e6, 1e7])})


def test_each_phase_noise_curve_has_its_own_colour():
    names = ["tt: total", "ss_hot: total", "tt: white", "tt: vvar", "tt: varactor_rp", "tt: tail_hb",
             "tt: tail_device_hb", "tt: core_hb_rp", "tt: core_hb_rn"]
    styles = datasheet.term_styles(names)
    assert len({style["color"] for style in styles.values()}) == len(names)
    assert styles["tt: tail_device_hb"]["linestyle"] != styles["tt: vvar"]["linestyle"]
    with pytest.raises(datasheet.InputError):
        datasheet.term_styles([f"tt: term{index}" for index in range(21)])


def test_power_up_time_is_not_invented():
    text = datasheet.power_up_text([])
    assert text.startswith("Not stated yet") and datasheet.POWER_UP_ROW in text


class EndsRun:
    """A run folder that holds the ends bench's post.log at each corner given."""

    def __init__(self, folder, printed):
        self.folder = folder
        for corner, text in printed.items():
            (folder / "spec/ends" / corner).mkdir(parents=True)
            (folder / "spec/ends" / corner / "post.log").write_text(text)

    def bench(self, name, corner):
        path = self.folder / "spec" / name / corner
        if not path.is_dir():
            raise datasheet.InputError(f"{path} is missing")
        return path


def gate_over_drain(values):
    return "".join(f"{end}_gate_over_drain_v = {value}\n" for end, value in zip(datasheet.ENDS, values))


def test_class_c_rows_keep_each_corner_and_end(tmp_path):
    run = EndsRun(tmp_path, {"tt": gate_over_drain([0.818, 0.771, 0.493, 0.411]),
                             "ff_cold": gate_over_drain([0.729, 0.582, 0.12, 0.1225])})
    rows = datasheet.class_c_rows(run, ["ff_cold", "tt"])
    assert rows == [["ff_cold", "0.729", "0.582", "0.120", "0.122"], ["tt", "0.818", "0.771", "0.493", "0.411"]]


def test_class_c_rows_without_a_corner_or_an_end_fail(tmp_path):
    run = EndsRun(tmp_path, {"tt": gate_over_drain([0.818, 0.771, 0.493])})
    with pytest.raises(datasheet.InputError):
        datasheet.class_c_rows(run, ["tt"])
    with pytest.raises(datasheet.InputError):
        datasheet.class_c_rows(run, ["ss_hot"])


def test_conduction_is_stated_only_from_a_run(tmp_path):
    text = datasheet.conduction_text(tmp_path)
    assert "was not run" in text
    shares = {"lb_low": (0.548, 0.549), "lb_high": (0.577, 0.579), "hb_low": (0.579, 0.58), "hb_high": (0.418, 0.415)}
    (tmp_path / "post.log").write_text("".join(f"{end}_m1_fraction = {m1}\n{end}_m2_fraction = {m2}\n"
                                               for end, (m1, m2) in shares.items()))
    text = datasheet.conduction_text(tmp_path)
    assert "0.418 and 0.415 at hb_high" in text and "0.548 and 0.549 at lb_low" in text
    (tmp_path / "post.log").write_text("lb_low_m1_fraction = 0.5\n")
    with pytest.raises(datasheet.InputError):
        datasheet.conduction_text(tmp_path)


def test_further_corners_once_each_and_a_clash_fails():
    class Stub:
        def __init__(self, path, corners):
            self.config = {"path": path, "corners": corners}

    tt = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    hot = {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 125, "res": "bcs", "cap": "bcs"}
    low = {"name": "ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs"}
    runs = [Stub("signoff/tidetank.toml", [tt]), Stub("signoff/swing.toml", [tt, low, hot]),
            Stub("crossings/swing.toml", [hot])]
    further = datasheet.further_corners(runs, ["tt"])
    assert [(corner["name"], path) for corner, path in further] == \
        [("ff_hot_low", "signoff/swing.toml"), ("ff_hot", "signoff/swing.toml")]
    assert datasheet.corner_cells(low) == ["ff_hot_low", "ff", "1.08", "125", "bcs", "bcs"]
    assert datasheet.corner_cells(tt)[4:] == ["typical", "typical"]
    runs.append(Stub("crossings/other.toml", [{**hot, "vdd": 1.2}]))
    with pytest.raises(datasheet.InputError):
        datasheet.further_corners(runs, ["tt"])
