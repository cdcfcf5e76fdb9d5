"""Figures of the oscillating benches, from the waveforms that each deck writes."""

import argparse
import os
import sys
from pathlib import Path

from . import measure, waves

# printed where the circuit gave nothing to measure
FAILING = {
    "ghz_max": 99.0, "ghz_min": 0.0, "swing_v": 0.0, "overlap_mhz": -99999.0, "ratio": 0.0,
    "power_mw": 999.0, "ns": 999.0, "device_v": 99.0,
}

ENDS = {
    "lb_low": ("ends_lb_low.txt", "ghz_max"),
    "lb_high": ("ends_lb_high.txt", "ghz_min"),
    "hb_low": ("ends_hb_low.txt", "ghz_max"),
    "hb_high": ("ends_hb_high.txt", "ghz_min"),
}


def load(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the deck did not write it")
    return waves.read(path)


def tank(data, cycles):
    """Frequency in GHz, differential peak and settled span of the tank; None if not settled."""
    found = measure.settled(data["time"], waves.column(data, "vtank"), cycles)
    if found is None:
        return None
    frequency, amplitude, span = found
    return frequency / 1e9, amplitude, span


def divide(data, span):
    time, tank_volts, divided = measure.window(data["time"], waves.column(data, "vtank"),
                                               waves.column(data, "vdiv"), start=span[0], stop=span[1])
    return measure.ratio(time, tank_volts, divided)


def power(data, span):
    time, supply = measure.window(data["time"], waves.column(data, "pvdd"), start=span[0], stop=span[1])
    return abs(measure.average(time, supply)) * 1e3


def stress(data, span):
    """Largest voltage across any two terminals of one device, over the settled window."""
    keep = (data["time"] >= span[0]) & (data["time"] <= span[1])
    groups = {}
    for name in data:
        if name.startswith("dev_"):
            device = name.rsplit("_", 1)[0]
            groups.setdefault(device, []).append(name)
    if not groups:
        raise KeyError("no dev_ columns to judge device voltage")
    return measure.largest_difference({name: data[name][keep] for name in data}, groups.values())


def ends(folder, cycles=10):
    figures, found = {}, {}
    largest = 0.0
    for end, (file, kind) in ENDS.items():
        data = load(folder, file)
        result = tank(data, cycles)
        if result is None:
            figures[f"{end}_swing_v"] = FAILING["swing_v"]
            if end in ("lb_low", "hb_high"):
                figures[f"{end}_ghz"] = FAILING[kind]
            largest = FAILING["device_v"]
            continue
        found[end], figures[f"{end}_swing_v"], span = result
        if end in ("lb_low", "hb_high"):
            figures[f"{end}_ghz"] = found[end]
        largest = max(largest, stress(data, span))
        if end == "hb_high":
            figures["hb_high_ratio"] = divide(data, span)
    if "lb_high" in found and "hb_low" in found:
        figures["band_overlap_mhz"] = (found["lb_high"] - found["hb_low"]) * 1e3
    else:
        figures["band_overlap_mhz"] = FAILING["overlap_mhz"]
    figures.setdefault("hb_high_ratio", FAILING["ratio"])
    figures["device_max_v"] = largest
    return figures


def function(folder, cycles=10):
    figures, powers = {}, []
    for mode in ("lb", "hb"):
        data = load(folder, f"function_{mode}.txt")
        result = tank(data, cycles)
        if result is None:
            figures[f"{mode}_ratio"] = FAILING["ratio"]
            powers.append(FAILING["power_mw"])
            continue
        figures[f"{mode}_ghz"], figures[f"{mode}_swing_v"], span = result
        figures[f"{mode}_ratio"] = divide(data, span)
        powers.append(power(data, span))
    for mode in ("lb", "hb"):
        data = load(folder, f"power_{mode}.txt")
        result = tank(data, cycles)
        powers.append(FAILING["power_mw"] if result is None else power(data, result[2]))
    figures["power_mw"] = max(powers)
    return figures


def startup(folder, threshold=0.4, cycles=10):
    figures = {}
    for mode in ("lb", "hb"):
        data = load(folder, f"startup_{mode}.txt")
        time, tank_volts, enable = data["time"], waves.column(data, "vtank"), waves.column(data, "ven")
        edge = measure.crossings(time, enable - enable.max() / 2)
        reached = measure.first_reach(time, tank_volts, threshold, after=edge[0]) if len(edge) else None
        late = tank(data, cycles)
        if reached is None or late is None or late[1] < threshold:
            figures[f"{mode}_ns"] = FAILING["ns"]
        else:
            figures[f"{mode}_ns"] = (reached - edge[0]) * 1e9
        # the last peak, an analog figure that shows each mismatch sample apart
        figures[f"{mode}_end_v"] = float(abs(tank_volts[time >= time[-1] - 1e-9]).max())
    return figures


def divider(folder, cycles=10):
    data = load(folder, "divider.txt")
    time, drive, divided = data["time"], waves.column(data, "vin"), waves.column(data, "vdiv")
    found = measure.settled(time, divided, cycles)
    if found is None:
        return {"ratio": FAILING["ratio"], "swing_v": FAILING["swing_v"]}
    _, swing, span = found
    drive_found = measure.settled(time, drive, cycles)
    time, drive, divided = measure.window(time, drive, divided, start=span[0], stop=span[1])
    figures = {"ratio": measure.ratio(time, drive, divided), "swing_v": swing}
    if drive_found is not None:
        figures["drive_v"] = drive_found[1]
    clock_found = measure.settled(data["time"], waves.column(data, "vclk"), cycles)
    if clock_found is not None:
        figures["clock_v"] = clock_found[1]
    return figures


BENCHES = {"ends": ends, "function": function, "startup": startup, "divider": divider}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidetank.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    for name, value in BENCHES[args.bench](args.folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
