"""Writes doc/datasheet.md and its plots from sign-off run folders."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

DEFAULT_RUNS = ("build/signoff/tidetank", "build/signoff/tankcore", "build/signoff/swing")
POWER_NAMES = ("lb_power_mw", "hb_power_mw", "lb_largest_power_mw", "hb_largest_power_mw")
VOLTAGE_ROWS = ("device_voltage", "junction_voltage")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
POWER_UP_ROW = "tail_power_up"
ENDS = ("lb_low", "lb_high", "hb_low", "hb_high")
CONDUCTION_RUN = Path("build/run/conduction/spec/conduction/tt")
LEFT_OUT = ("the flicker noise of the cores' pair devices, upconverted by the oscillation",
            "the varactor's conversion of the tank's own amplitude noise to phase noise",
            "the noise factor F of the active core linearised at its dc operating point, not weighted "
            "by its conduction over the cycle")
MODE_TITLES = {"lb": "mode 0 (low band, lb code, hb 7)", "hb": "mode 1 (high band, hb code, lb 0)"}


class InputError(Exception):
    pass


# inputs

def read_values(path):
    """Rows of a run's spec/values.csv, each value a float."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != VALUE_COLUMNS:
            raise InputError(f"{path}: columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                row["value"] = float(row["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}:{number}: {row['value']!r} is not a number") from None
            if not row["row"] or not row["where"]:
                raise InputError(f"{path}:{number}: no row or no corner")
            rows.append(row)
    return rows


def read_table(path):
    """Rows of a run's spec/table.md, keyed by the table's own column names."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise InputError(f"{path}: no table")
    header = split_row(lines[0])
    if header != TABLE_COLUMNS:
        raise InputError(f"{path}: columns {header}, not {TABLE_COLUMNS}")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(header):
            raise InputError(f"{path}: a row has {len(cells)} cells, not {len(header)}: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def split_row(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_printed(path, names):
    """Figures printed as 'name = value' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return found


def read_pending(path):
    """(key, reason) of every row of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise InputError(f"{path}: a row without a reason: {line}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def read_pins(readme, spice, cell="tidetank"):
    """The README's pin table, checked against the ports of the cell in its SPICE file."""
    text = Path(readme).read_text()
    section = re.search(r"^## Pins\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not section:
        raise InputError(f"{readme}: no Pins section")
    rows = [split_row(line) for line in section.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3 or [cell.lower() for cell in rows[0]] != ["pin", "direction", "description"]:
        raise InputError(f"{readme}: the Pins table has no pin, direction and description columns")
    pins = rows[2:]
    subckt = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(spice).read_text(), re.M)
    if not subckt:
        raise InputError(f"{spice}: no subcircuit {cell}")
    ports = subckt.group(1).split()
    named = set()
    for pin in pins:
        named.update(expand_pins(pin[0]))
    missing = [port for port in ports if port not in named]
    if missing:
        raise InputError(f"{readme}: the Pins table leaves out {', '.join(missing)}")
    return ports, pins


def expand_pins(text):
    """Pin names of a table cell: 'vdd, vss' and ranges such as 'lb3..lb0'."""
    names = []
    for part in re.split(r"[,\s]+", text.strip()):
        match = re.fullmatch(r"([a-z_]+)(\d+)\.\.([a-z_]+)(\d+)", part)
        if match and match.group(1) == match.group(3):
            first, last = int(match.group(2)), int(match.group(4))
            step = 1 if last >= first else -1
            names += [f"{match.group(1)}{index}" for index in range(first, last + step, step)]
        elif part:
            names.append(part)
    return names


def load_config(path):
    """Name, corners and rows of a sign-off configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    merged, seen = {"corner": [], "spec": [], "cell": []}, []
    queue = [path]
    while queue:
        current = queue.pop(0)
        seen.append(current)
        data = tomllib.loads(current.read_text())
        merged["corner"] += data.get("corner", [])
        merged["spec"] += data.get("spec", [])
        merged["cell"] += data.get("cell", [])
        merged.setdefault("name", data.get("name"))
        if "include" in data:
            includes = data["include"] if isinstance(data["include"], list) else [data["include"]]
            queue += [Path(include) for include in includes]
    return {"name": merged["name"] or path.stem, "path": path, "corners": merged["corner"],
            "rows": {row["name"]: row for row in merged["spec"]},
            "extracted": sorted(cell["name"] for cell in merged["cell"] if "extracted" in cell)}


# figures

def corner_of(where, corners):
    """The corner a values.csv place belongs to (a sample or a parameter run of it included)."""
    matches = [corner for corner in corners
               if where == corner or where.startswith(corner + "_") or where.startswith(corner + " ")]
    if not matches:
        raise InputError(f"{where} is at no corner of the limits file")
    return max(matches, key=len)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return ""


def judged_figure(row, placed):
    """The judged (worst) value and its corner: the least against a minimum, the largest
    against a maximum, the farthest from the middle of a range."""
    if not placed:
        return None
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(placed, key=lambda item: abs(item[0] - middle))
    if "min" in row:
        return min(placed)
    return max(placed)


def number(value):
    if value is None:
        return ""
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


def source_text(row, netlists, extracted=()):
    """Whether a figure is from the model, the schematic or the extracted core. signoff labels a
    run "schematic" when any cell is, so a configuration that lists extracted cells names them."""
    drawn = ("schematic", "layout", "extracted") if extracted else ("layout", "extracted")
    netlists = {"tank core extracted" if kind in drawn else kind for kind in netlists}
    kinds = ", ".join(sorted(netlists)) or "no run"
    if row.get("figure", "").startswith("model."):
        return f"model ({kinds})"
    return kinds


class Run:
    """One sign-off run folder and the configuration it was run from."""

    def __init__(self, argument):
        folder, _, config = argument.partition("=")
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise InputError(f"{self.folder} is missing: run signoff first")
        self.config = load_config(config or f"signoff/{self.folder.name}.toml")
        self.values = read_values(self.folder / "spec/values.csv")
        self.table = read_table(self.folder / "spec/table.md")

    def bench(self, name, corner):
        path = self.folder / "spec" / name / corner
        if not path.is_dir():
            raise InputError(f"{path} is missing")
        return path


def figure_rows(runs):
    """Every row of every configuration, with its figures by corner, source, run and status."""
    configs = {}
    for run in runs:
        configs.setdefault(run.config["name"], []).append(run)
    tables = []
    for name, group in configs.items():
        config = group[0].config
        corners = [corner["name"] for corner in config["corners"]]
        rows = []
        for row_name, row in config["rows"].items():
            by_corner, netlists, statuses, places, placed = {}, set(), [], [], []
            for run in group:
                for value in run.values:
                    if value["row"] == row_name:
                        corner = corner_of(value["where"], corners)
                        by_corner.setdefault(corner, []).append(value["value"])
                        placed.append((value["value"], corner))
                        netlists.add(value["netlist"])
                        places.append(str(run.folder))
                # a run of some benches only (signoff sim) tables only their rows
                entry = next((entry for entry in run.table if entry["Row"] == row.get("about", row_name)), None)
                if entry is not None and (entry["Status"] != "not measured" or not statuses):
                    statuses.append((entry["Status"], str(run.folder)))
            if not statuses:
                raise InputError(f"no spec/table.md of the runs of {name} holds {row_name}")
            measured = [status for status in statuses if status[0] != "not measured"]
            statuses = measured or statuses[:1]
            met = bool(measured) and all(status.startswith("met") for status, _ in measured)
            rows.append({"name": row_name, "row": row, "by_corner": by_corner, "netlists": netlists,
                         "runs": sorted(set(places)), "statuses": statuses, "met": met,
                         "judged": judged_figure(row, placed), "extracted": config["extracted"]})
        tables.append({"name": name, "corners": corners, "rows": rows, "config": config})
    return tables


def corner_cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))} ({len(values)} runs)"


def status_cell(entry):
    statuses = [(status.replace(" on the schematic", "") if entry.get("extracted") else status, place)
                for status, place in entry["statuses"]]
    text = "; ".join(status if len(statuses) == 1 else f"{status} ({place})" for status, place in statuses)
    if entry["met"]:
        return text
    if entry["judged"] is None:
        return f"**unmet**, not measured ({text})"
    value, corner = entry["judged"]
    unit = entry["row"].get("unit", "")
    return f"**unmet**, {number(value)} {unit} at {corner} ({text})".replace("  ", " ")


# curves

def model_curves(run, corners):
    curves = {}
    for corner in corners:
        path = run.bench("model", corner) / "curves.json"
        if not path.is_file():
            raise InputError(f"{path} is missing")
        data = json.loads(path.read_text())
        for key in ("vtune_v", "modes", "tuning_gain", "phase_noise"):
            if data.get(key) is None:
                raise InputError(f"{path}: no {key}")
        curves[corner] = data
    if "tt" in curves and curves["tt"].get("transients") is None:
        raise InputError(f"{run.bench('model', 'tt') / 'curves.json'}: no transients at tt")
    return curves


def function_power(run):
    folder = run.bench("function", "tt")
    for name in ("post.log", "run.log"):
        if (folder / name).is_file():
            try:
                return read_printed(folder / name, POWER_NAMES)
            except InputError:
                if name == "run.log":
                    raise
    raise InputError(f"{folder}: neither post.log nor run.log prints {', '.join(POWER_NAMES)}")


def plot_frequency(curves, path, quantity, label):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for axis, mode in zip(axes, ("lb", "hb")):
        for corner, data in curves.items():
            vtunes = data["vtune_v"]
            middle = vtunes.index(0.55)
            table = data["modes"][mode][quantity]
            codes = range(len(table))
            line, = axis.plot(codes, [row[middle] for row in table], marker=".", label=f"{corner}, model")
            if quantity == "frequency_ghz":
                axis.fill_between(codes, [row[0] for row in table], [row[-1] for row in table],
                                  color=line.get_color(), alpha=0.12)
        points = (curves.get("tt") or {}).get("transients")
        if points:
            shown = [(code, point[quantity]) for code, point in enumerate(points[mode]) if point]
            axis.plot([code for code, _ in shown], [value for _, value in shown], "kx",
                      label="tt, transistors")
        axis.set_title(MODE_TITLES[mode], fontsize=9)
        axis.set_xlabel("code")
        axis.xaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def term_styles(names):
    """A colour and a line style of its own for each curve of the phase-noise plot."""
    # the dark half of tab20 first, so neighbouring curves differ in hue
    palette = [plt.get_cmap("tab20")(index) for index in (*range(0, 20, 2), *range(1, 20, 2))]
    if len(names) > len(palette):
        raise InputError(f"{len(names)} phase-noise curves, more than the {len(palette)} colours")
    styles = {}
    for index, name in enumerate(names):
        term = name.split(": ", 1)[-1]
        if term.startswith("total"):
            style, width = "-", 2.2
        elif term == "white":
            style, width = "-", 1.2
        elif term.startswith("tail"):
            style, width = "-.", 1.2
        elif "_r" in term:
            style, width = ":", 1.4
        else:
            style, width = "--", 1.2
        styles[name] = {"color": palette[index], "linestyle": style, "linewidth": width}
    return styles


def plot_phase_noise(curves, path):
    figure, axis = plt.subplots(figsize=(7.5, 4.2))
    shown = {}
    for corner, data in curves.items():
        noise = data["phase_noise"]
        label = f"{corner}: total, {noise['mode']} {noise['code']}, vtune {noise['vtune_v']:.2f} V"
        shown[label] = (noise["offset_hz"], noise["total_dbc"])
    for corner, data in curves.items():
        if corner == "tt" or len(curves) == 1:
            noise = data["phase_noise"]
            for term, values in sorted(noise["terms_dbc"].items(), key=lambda item: item[0] != "white"):
                points = [(offset, value) for offset, value in zip(noise["offset_hz"], values) if value is not None]
                if points:
                    shown[f"{corner}: {term}"] = tuple(zip(*points))
    styles = term_styles(list(shown))
    for label, (offsets, values) in shown.items():
        axis.semilogx(offsets, values, label=label, **styles[label])
    axis.set_xlabel("offset from 4.4 GHz (Hz)")
    axis.set_ylabel("dBc/Hz")
    axis.set_title("phase noise, model estimate (Leeson and FM terms)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    figure.savefig(path, dpi=150, bbox_inches="tight")
    plt.close(figure)


PHASE_NOISE_COLUMNS = (("core_power_mw", "core power (mW)"), ("white_dbc", "white term (dBc/Hz)"),
                       ("noise_factor", "F"), ("q", "Q"), ("swing_v", "swing (V)"),
                       ("conductance_ms", "G (mS)"), ("tail_dfdi_mhz_per_ma", "tail df/dI (MHz/mA)"))


def phase_noise_rows(curves):
    """The phase-noise table: per corner the judged setting, the total at 1 MHz and the figures
    that the white term and FoM_T are made from."""
    table = []
    for corner, data in curves.items():
        estimate = data["phase_noise"]
        offsets = estimate["offset_hz"]
        nearest = offsets.index(min(offsets, key=lambda offset: abs(offset - 1e6)))
        if abs(offsets[nearest] / 1e6 - 1) > 1e-3:
            raise InputError(f"{corner}: the phase-noise curve has no point at 1 MHz")
        missing = [key for key, _ in PHASE_NOISE_COLUMNS if not isinstance(estimate.get(key), (int, float))]
        if missing:
            raise InputError(f"{corner}: the phase-noise curve lacks {', '.join(missing)}")
        table.append([corner, f"{estimate['mode']} {estimate['code']}", f"{estimate['vtune_v']:.3f}",
                      number(estimate["total_dbc"][nearest]),
                      *(number(estimate[key]) for key, _ in PHASE_NOISE_COLUMNS)])
    return table


def fomt(total_dbc, power_mw, carrier_hz=4.4e9, offset_hz=1e6, tuning_range_pct=66.7):
    return total_dbc - 20 * math.log10(carrier_hz / offset_hz * tuning_range_pct / 10) + 10 * math.log10(power_mw)


def power_up_text(tables):
    """The power-up time of the filtered tail lines, from the row POWER_UP_ROW of a run."""
    for table in tables:
        for entry in table["rows"]:
            if entry["name"] == POWER_UP_ROW and entry["judged"] is not None:
                value, corner = entry["judged"]
                unit = entry["row"].get("unit", "")
                return (f"The filtered tail lines settle {number(value)} {unit} after en rises at {corner} "
                        f"({source_text(entry['row'], entry['netlists'], entry['extracted'])}, "
                        f"{', '.join(entry['runs'])}; {status_cell(entry)}).").replace("  ", " ")
    return (f"Not stated yet: no run holds the row {POWER_UP_ROW}, the time from en rising until the "
            "filtered tail lines hold their operating point.")


def class_c_rows(run, corners):
    """The active pair's largest gate-over-drain voltage at each end and corner, from the ends bench."""
    names = [f"{end}_gate_over_drain_v" for end in ENDS]
    rows = []
    for corner in corners:
        printed = read_printed(run.bench("ends", corner) / "post.log", names)
        rows.append([corner, *(f"{printed[name]:.3f}" for name in names)])
    return rows


def conduction_text(folder=CONDUCTION_RUN):
    """The conduction fraction of each pair device at tt, or a plain statement that it was not run."""
    names = [f"{end}_{device}_fraction" for end in ENDS for device in ("m1", "m2")]
    if not (folder / "post.log").is_file():
        return (f"The conduction block bench was not run for this datasheet ({folder} is missing; "
                "`make conduction` runs it on the schematic at tt).")
    printed = read_printed(folder / "post.log", names)
    shares = ", ".join(f"{printed[f'{end}_m1_fraction']:.3f} and {printed[f'{end}_m2_fraction']:.3f} at {end}"
                       for end in ENDS)
    return (f"The conduction block bench at tt (schematic, {folder}) gives each pair device conducting "
            f"over more than a tenth of its peak current for {shares} of the period.")


def plot_tuning_gain(curves, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, data in curves.items():
        for mode, gain in data["tuning_gain"].items():
            axis.plot(gain["vtune_v"], gain["gain_mhz_per_v"], marker=".",
                      linestyle="-" if mode == "lb" else "--", label=f"{corner}, {mode} {gain['code']}")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("tuning gain (MHz/V)")
    axis.set_title("tuning gain of the code nearest 4.4 GHz in each mode, model", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_power(power, path):
    figure, axis = plt.subplots(figsize=(5, 3))
    names = ["lb", "hb"]
    typical = [power["lb_power_mw"], power["hb_power_mw"]]
    largest = [power["lb_largest_power_mw"], power["hb_largest_power_mw"]]
    axis.bar([0, 2], typical, width=0.8, label="setting of the function bench")
    axis.bar([0.8, 2.8], largest, width=0.8, label="largest setting")
    axis.set_xticks([0.4, 2.4], [f"mode {index} ({name})" for index, name in enumerate(names)])
    axis.set_ylabel("supply power (mW)")
    axis.set_title("power by mode at tt, function bench, transistors", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# document

def further_corners(runs, known):
    """Corners that some run's configuration adds to the sign-off ones, each once, with the first
    configuration that holds it; a name that two configurations define differently fails."""
    found = {}
    for run in runs:
        for corner in run.config["corners"]:
            name = corner["name"]
            if name in known:
                continue
            if name in found and found[name][0] != corner:
                raise InputError(f"corner {name} differs between {found[name][1]} and {run.config['path']}")
            found.setdefault(name, (corner, run.config["path"]))
    return list(found.values())


def corner_cells(corner):
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
            corner.get("res", "typical"), corner.get("cap", "typical")]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return lines


def write(runs, out, corners, command):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    main = next((run for run in runs if run.config["name"] == "tidetank"), None)
    if main is None:
        raise InputError("no run of signoff/tidetank.toml among the runs")
    limits = main.config["corners"]
    known = [corner["name"] for corner in limits]
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        raise InputError(f"{', '.join(unknown)}: no corner of the limits file")
    model_run = next((run for run in runs if run.config["name"] == "tidetank"
                      and (run.folder / "spec/model").is_dir()), None)
    if model_run is None:
        raise InputError("no tidetank run holds spec/model")
    curves = {}
    for run in runs:
        if run.config["name"] == "tidetank" and (run.folder / "spec/model").is_dir():
            for corner in corners:
                if (run.folder / "spec/model" / corner).is_dir() and corner not in curves:
                    curves.update(model_curves(run, [corner]))
    missing = [corner for corner in corners if corner not in curves]
    if missing:
        raise InputError(f"no model run at {', '.join(missing)}")
    curves = {corner: curves[corner] for corner in corners}
    power_run = next((run for run in runs if (run.folder / "spec/function/tt").is_dir()), None)
    if power_run is None:
        raise InputError("no run holds spec/function/tt")
    power = function_power(power_run)
    ports, pins = read_pins("README.md", "spice/tidetank.spice")
    pending = read_pending("signoff/pending")
    tables = figure_rows(runs)

    plots = {"frequency": "datasheet_frequency.png", "swing": "datasheet_swing.png",
             "noise": "datasheet_phase_noise.png", "gain": "datasheet_tuning_gain.png",
             "power": "datasheet_power.png"}
    plot_frequency(curves, out / plots["frequency"], "frequency_ghz", "frequency (GHz)")
    plot_frequency(curves, out / plots["swing"], "swing_v", "differential peak swing (V)")
    plot_phase_noise(curves, out / plots["noise"])
    plot_tuning_gain(curves, out / plots["gain"])
    plot_power(power, out / plots["power"])

    names = ", ".join(f"{run.folder} ({run.config['path']})" for run in runs)
    lines = ["# tidetank datasheet", "",
             f"This datasheet is generated by `{command}` from the sign-off runs {names}. "
             "Edit the generator (tidetank/datasheet.py) or rerun the sign-off, never this file.", "",
             "tidetank is a switch-less dual-mode LC VCO with a CML divide-by-2 in IHP SG13G2 (sg13_lv devices, "
             "1.2 V). One tapped inductor carries both modes: mode 0 (low band) runs core_lb on the outer path "
             "with the 4-bit bank lb, mode 1 (high band) runs core_hb on the inner path with the 3-bit bank hb, "
             "and vtune sets a MOS varactor on the inner path. The divider output div_p, div_n runs at half "
             "the tank frequency. The two modes are specified to cover 3.2 to 6.4 GHz with no gap at every "
             "corner.", "",
             "Each figure below names its run and whether it comes from the model (tidetank/model.py, a "
             "two-node network of block simulations), from transistors on the schematic, or from transistors "
             "with the tank core extracted. signoff's own tables label a run \"schematic\" when any cell in it is; "
             "where the configuration lists the five tank-core cells as extracted, each run's cells.spice holds "
             "them from their extraction, and this datasheet says so.", ""]

    lines += ["## Pins", ""]
    lines += markdown_table(["pin", "direction", "description"], pins)
    lines += ["", f"Port order of the subcircuit tidetank (spice/tidetank.spice): {' '.join(ports)}.", ""]

    lines += ["## Operating conditions", "",
              "The sign-off corners of signoff/tidetank.limits.toml. Figures are given at each.", ""]
    columns = ["corner", "devices", "vdd (V)", "temperature (C)", "resistors", "capacitors"]
    lines += markdown_table(columns, [corner_cells(corner) for corner in limits])
    lines += [""]
    further = further_corners(runs, known)
    if further:
        lines += ["Further corners, each judged only by the rows of the configuration named:", ""]
        lines += markdown_table([*columns, "configuration"],
                                [[*corner_cells(corner), str(path)] for corner, path in further])
        lines += [""]

    lines += ["## Largest device voltages", ""]
    voltage_rows = []
    for table in tables:
        for entry in table["rows"]:
            if entry["name"] in VOLTAGE_ROWS:
                values = [value for each in entry["by_corner"].values() for value in each]
                worst = max(values) if values else None
                where = ", ".join(corner for corner, each in entry["by_corner"].items() if worst in each)
                voltage_rows.append([entry["name"], entry["row"].get("about", ""), limit_text(entry["row"]),
                                     number(worst), where,
                                     source_text(entry["row"], entry["netlists"], entry["extracted"]),
                                     ", ".join(entry["runs"]), status_cell(entry)])
    if len(voltage_rows) != len(VOLTAGE_ROWS):
        raise InputError(f"the runs hold {len(voltage_rows)} of the rows {', '.join(VOLTAGE_ROWS)}")
    lines += markdown_table(["row", "what", "limit", "largest", "corner", "from", "run", "status"], voltage_rows)
    lines += [""]

    lines += ["## Figures by corner", ""]
    for table in tables:
        config = table["config"]
        lines += [f"### {table['name']} ({config['path']})", ""]
        header = ["row", "limit", *table["corners"], "unit", "from", "run", "status"]
        body = []
        for entry in table["rows"]:
            row = entry["row"]
            body.append([entry["name"], limit_text(row),
                         *(corner_cell(entry["by_corner"].get(corner, [])) for corner in table["corners"]),
                         row.get("unit", ""), source_text(row, entry["netlists"], entry["extracted"]),
                         ", ".join(entry["runs"]),
                         status_cell(entry) + (" (stretch)" if row.get("stretch") and "stretch" not in
                                               status_cell(entry) else "")])
        lines += markdown_table(header, body)
        lines += ["", "What each row measures:", ""]
        lines += [f"- {entry['name']}: {entry['row'].get('about', '')}" for entry in table["rows"]]
        lines += [""]

    lines += ["## Open rows", "",
              "These rows of signoff/pending are not met yet, or stand for work that is not done, with the "
              "reason recorded there.", ""]
    lines += markdown_table(["row", "reason"], pending)
    lines += [""]

    tt = curves.get("tt")
    lines += ["## Curves", "",
              f"Model curves at {', '.join(corners)} from {model_run.folder}/spec/model/CORNER/curves.json.", ""]
    lines += ["### Frequency against code", "",
              "The model's frequency at vtune 0.55 V, with the band from vtune 0.2 to 0.9 V shaded"
              + (", and the transistor transients at tt (tank core extracted) as crosses." if tt else "."), "",
              f"![frequency against code]({plots['frequency']})", ""]
    lines += ["### Swing against code", "",
              "The model's differential peak swing at the active core's ports at vtune 0.55 V"
              + (", and the transistor transients at tt as crosses." if tt else "."), "",
              f"![swing against code]({plots['swing']})", ""]
    lines += ["### Phase noise", "",
              "The model's estimate, not a simulation of phase noise: Leeson's white term with the noise factor "
              "of the active core, the FM term of each bias line and gate resistor, and the active tail's two "
              "terms through the swing (its gate line and its own drain noise), at the setting that the "
              "phase_noise row judges.", "",
              f"![phase noise against offset]({plots['noise']})", ""]
    header = ["corner", "setting", "vtune (V)", "at 1 MHz (dBc/Hz)", *(label for _, label in PHASE_NOISE_COLUMNS)]
    lines += markdown_table(header, phase_noise_rows(curves))
    lines += ["", "The white term is Leeson's with P_s = A² G / 4 from the swing A and the half-circuit "
              "parallel conductance G at the active port. FoM_T is the total at 1 MHz minus "
              "20 log10(f0 / df × 66.7 / 10) plus 10 log10 of the core power in mW."]
    if tt:
        noise = tt["phase_noise"]
        at = noise["offset_hz"].index(min(noise["offset_hz"], key=lambda offset: abs(offset - 1e6)))
        lines[-1] += f" At tt that gives {fomt(noise['total_dbc'][at], noise['core_power_mw']):.1f} dBc/Hz."
    lines += ["", "The estimate leaves out:", ""]
    lines += [f"- {item}" for item in LEFT_OUT]
    lines += ["", "#### Power-up time of the filtered tail lines", "", power_up_text(tables), ""]
    lines += ["### Class C", "",
              "Each core is built for class C, with its gates coupled through capacitors and biased below "
              "its drains and a tail capacitor on its common source. At 1.08 V neither a conduction of 0.40 "
              "of the period nor a pair saturated at its current peak can be had beside the start-up and "
              "swing rows, so both figures are printed and not judged. The conducting device stays "
              "saturated at its peak while its gate sits less than a threshold (about 0.4 V) above its "
              "drain.", "",
              f"Largest gate-over-drain voltage of the active pair over the settled window, in V (ends bench, "
              f"{main.folder}):", ""]
    lines += markdown_table(["corner", *ENDS], class_c_rows(main, [corner["name"] for corner in limits]))
    lines += ["", conduction_text(), ""]
    lines += ["", "### Tuning gain", "",
              "The model's tuning gain between adjacent points of its vtune grid, for the code that reaches "
              "4.4 GHz nearest vtune 0.55 V in each mode.", "",
              f"![tuning gain against vtune]({plots['gain']})", ""]
    lines += ["### Power", "",
              f"Supply power of the whole IP at tt from the function bench (transistors, {power_run.folder}).", "",
              f"![power by mode]({plots['power']})", ""]
    lines += markdown_table(["figure", "mW"], [[name, number(value)] for name, value in power.items()])
    layout = Path("doc/layout.png")
    if not layout.is_file():
        raise InputError(f"{layout} is missing")
    lines += ["", "## Layout", "", "The drawn tank core (Magic scripts under layout/).", "",
              f"![tank core layout]({os.path.relpath(layout.resolve(), out.resolve())})", ""]
    (out / "datasheet.md").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidetank.datasheet")
    parser.add_argument("runs", nargs="*", metavar="RUN",
                        help="a sign-off run folder, or FOLDER=CONFIG where its name is not the configuration's")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--corners", default=None, help="the corners of the curves, by default every corner")
    args = parser.parse_args(argv)
    runs_given = args.runs or list(DEFAULT_RUNS)
    command = "python3 -m tidetank.datasheet " + " ".join(runs_given) + f" --out {args.out}"
    try:
        runs = [Run(argument) for argument in runs_given]
        main_run = next((run for run in runs if run.config["name"] == "tidetank"), None)
        if main_run is None:
            raise InputError("no run of signoff/tidetank.toml among the runs")
        corners = (args.corners.split(",") if args.corners
                   else [corner["name"] for corner in main_run.config["corners"]])
        if args.corners:
            command += f" --corners {args.corners}"
        write(runs, args.out, corners, command)
    except (InputError, OSError, json.JSONDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
