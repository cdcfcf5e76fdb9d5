"""Figures of the oscillating benches, from the waveforms that each deck writes."""

import argparse
import os
import sys
from pathlib import Path

from . import measure, waves

# printed where the circuit gave nothing to measure
FAILING = {
    "ghz_max": 99.0, "ghz_min": 0.0, "swing_v": 0.0, "overlap_mhz": -99999.0, "ratio": 0.0,
    "power_mw": 999.0, "ns": 999.0, "device_v": 99.0, "tail_v": 0.0, "fraction": 1.0,
}

TYPICAL_VDD = 1.2

# a divider output below this is tank feedthrough, not a toggling latch
LEAST_DIVIDED_V = 0.1

# terminal pairs of one nmos: oxide and channel, then the junctions to its body
OXIDE = (("g", "d"), ("g", "s"), ("g", "b"), ("d", "s"))
JUNCTION = (("s", "b"), ("d", "b"))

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


def tank(data, cycles, column="vtank"):
    """Frequency in GHz, differential peak and settled span of the tank; None if not settled."""
    found = measure.settled(data["time"], waves.column(data, column), cycles)
    if found is None:
        return None
    frequency, amplitude, span = found
    return frequency / 1e9, amplitude, span


# bias lines that each oscillating deck writes beside the tank
BIAS_LINES = ("vvar", "vmid", "vgate", "vbias")


def bias_slopes(data, span, prefix):
    """Slope of each bias line over the judged window, in mV/ns, so a figure taken on a drifting bias shows."""
    return {f"{prefix}_{line}_mv_per_ns": measure.slope(data["time"], waves.column(data, line), *span) * 1e-6
            for line in BIAS_LINES}


def divide(data, span, cycles, column="vtank"):
    """Tank cycles per divider cycle over span, or the failing value unless the divider settled above its least swing."""
    found = measure.settled(data["time"], waves.column(data, "vdiv"), cycles // 2)
    if found is None or found[1] < LEAST_DIVIDED_V:
        return FAILING["ratio"]
    time, tank_volts, divided = measure.window(data["time"], waves.column(data, column),
                                               waves.column(data, "vdiv"), start=span[0], stop=span[1])
    return measure.ratio(time, tank_volts, divided)


def part(data, start, stop):
    keep = (data["time"] >= start) & (data["time"] <= stop)
    return {name: values[keep] for name, values in data.items()}


def steps(data, column):
    """Times at which a logic pin steps up and back down, at half its swing."""
    pin = waves.column(data, column)
    middle = (pin.max() + pin.min()) / 2
    up = measure.crossings(data["time"], pin, level=middle)
    down = measure.crossings(data["time"], pin, "fall", level=middle)
    if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
        raise ValueError(f"{column} does not step up once and back down once")
    return up[0], down[0]


def power(data, span):
    time, supply = measure.window(data["time"], waves.column(data, "pvdd"), start=span[0], stop=span[1])
    return abs(measure.average(time, supply)) * 1e3


def terminals(data):
    """Columns dev_DEVICE_T of each device, T being g, d, s and b."""
    devices = {}
    for name in data:
        if name.startswith("dev_"):
            device, terminal = name[4:].rsplit("_", 1)
            devices.setdefault(device, {})[terminal] = name
    if not devices:
        raise KeyError("no dev_ columns to judge device voltage")
    for device, found in devices.items():
        if sorted(found) != ["b", "d", "g", "s"]:
            raise KeyError(f"device {device} has terminals {', '.join(sorted(found))}, not g, d, s and b")
    return devices


# pair devices of the core that each end runs
ACTIVE_PAIR = {"lb_low": ("lb1", "lb2"), "lb_high": ("lb1", "lb2"), "hb_low": ("hb1", "hb2"), "hb_high": ("hb1", "hb2")}


def gate_over_drain(data, span, pair):
    """Largest v(g) - v(d) of the pair over span: below Vth the conducting device stays saturated at its peak."""
    keep = (data["time"] >= span[0]) & (data["time"] <= span[1])
    devices = terminals(data)
    missing = [name for name in pair if name not in devices]
    if missing:
        raise KeyError(f"no terminals for pair device {', '.join(missing)}")
    return max(float((data[devices[name]["g"]][keep] - data[devices[name]["d"]][keep]).max()) for name in pair)


def stress(data, span):
    """Largest oxide or drain-source voltage and largest junction voltage of any device over span."""
    keep = (data["time"] >= span[0]) & (data["time"] <= span[1])
    devices = terminals(data)
    windowed = {name: data[name][keep] for name in data}
    oxide = [(names[a], names[b]) for names in devices.values() for a, b in OXIDE]
    junction = [(names[a], names[b]) for names in devices.values() for a, b in JUNCTION]
    return measure.largest_between(windowed, oxide), measure.largest_between(windowed, junction)


def ends(folder, cycles=10):
    figures, found = {}, {}
    device, junction = 0.0, 0.0
    for end, (file, kind) in ENDS.items():
        data = load(folder, file)
        result = tank(data, cycles)
        if result is None:
            figures[f"{end}_swing_v"] = FAILING["swing_v"]
            if end in ("lb_low", "hb_high"):
                figures[f"{end}_ghz"] = FAILING[kind]
            figures[f"{end}_ratio"] = FAILING["ratio"]
            figures[f"{end}_tail_v"] = FAILING["tail_v"]
            figures[f"{end}_gate_over_drain_v"] = FAILING["device_v"]
            device = junction = FAILING["device_v"]
            continue
        found[end], figures[f"{end}_swing_v"], span = result
        if end in ("lb_low", "hb_high"):
            figures[f"{end}_ghz"] = found[end]
        figures[f"{end}_ratio"] = divide(data, span, cycles)
        _, tail = measure.window(data["time"], waves.column(data, "vtail"), start=span[0], stop=span[1])
        figures[f"{end}_tail_v"] = float(tail.min())
        figures[f"{end}_gate_over_drain_v"] = gate_over_drain(data, span, ACTIVE_PAIR[end])
        figures.update(bias_slopes(data, span, end))
        end_device, end_junction = stress(data, span)
        device, junction = max(device, end_device), max(junction, end_junction)
    if "lb_high" in found and "hb_low" in found:
        figures["band_overlap_mhz"] = (found["lb_high"] - found["hb_low"]) * 1e3
    else:
        figures["band_overlap_mhz"] = FAILING["overlap_mhz"]
    figures["device_max_v"] = device
    figures["junction_max_v"] = junction
    return figures


def core(folder, cycles=10):
    data = load(folder, "core_hb_high.txt")
    result = tank(data, cycles)
    if result is None:
        return {"hb_high_ghz": FAILING["ghz_min"], "hb_high_swing_v": FAILING["swing_v"]}
    return {"hb_high_ghz": result[0], "hb_high_swing_v": result[1], **bias_slopes(data, result[2], "hb_high")}


def typical_supply():
    """True unless the run names another supply: the deck simulates the power codes at 1.2 V alone."""
    return abs(float(os.environ.get("SIGNOFF_VDD", TYPICAL_VDD)) - TYPICAL_VDD) < 1e-6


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
        figures[f"{mode}_ratio"] = divide(data, span, cycles)
        figures.update(bias_slopes(data, span, mode))
        figures[f"{mode}_power_mw"] = power(data, span)
        powers.append(figures[f"{mode}_power_mw"])
    if not typical_supply():
        figures["power_mw"] = max(powers)
        return figures
    for mode in ("lb", "hb"):
        data = load(folder, f"power_{mode}.txt")
        result = tank(data, cycles)
        figures[f"{mode}_largest_power_mw"] = FAILING["power_mw"] if result is None else power(data, result[2])
        powers.append(figures[f"{mode}_largest_power_mw"])
    figures["power_mw"] = max(powers)
    return figures


def startup(folder, threshold=0.4):
    """Nanoseconds from the en edge until the tank first reaches threshold; the deck stops just after."""
    figures = {}
    for mode in ("lb", "hb"):
        data = load(folder, f"startup_{mode}.txt")
        time, tank_volts, enable = data["time"], waves.column(data, "vtank"), waves.column(data, "ven")
        edge = measure.crossings(time, enable - enable.max() / 2)
        reached = measure.first_reach(time, tank_volts, threshold, after=edge[0]) if len(edge) else None
        figures[f"{mode}_ns"] = FAILING["ns"] if reached is None else (reached - edge[0]) * 1e9
    return figures


def divider(folder, cycles=10):
    data = load(folder, "divider.txt")
    time, drive, divided = data["time"], waves.column(data, "vin"), waves.column(data, "vdiv")
    found = measure.settled(time, divided, cycles)
    if found is None:
        return {"ratio": FAILING["ratio"], "swing_v": FAILING["swing_v"]}
    _, swing, span = found
    if swing < LEAST_DIVIDED_V:
        return {"ratio": FAILING["ratio"], "swing_v": swing}
    drive_found = measure.settled(time, drive, cycles)
    time, drive, divided = measure.window(time, drive, divided, start=span[0], stop=span[1])
    figures = {"ratio": measure.ratio(time, drive, divided), "swing_v": swing}
    if drive_found is not None:
        figures["drive_v"] = drive_found[1]
    clock_found = measure.settled(data["time"], waves.column(data, "vclk"), cycles)
    if clock_found is not None:
        figures["clock_v"] = clock_found[1]
    return figures


def conduction(folder, cycles=10):
    """Share of the period in which each device of the active core conducts, over the settled cycles."""
    figures = {}
    for end in ENDS:
        data = load(folder, f"conduction_{end}.txt")
        result = tank(data, cycles)
        for device in ("m1", "m2"):
            current = waves.column(data, f"id{device[1]}")
            if result is None:
                figures[f"{end}_{device}_fraction"] = FAILING["fraction"]
                continue
            time, current = measure.window(data["time"], current, start=result[2][0], stop=result[2][1])
            figures[f"{end}_{device}_fraction"] = measure.conducting_fraction(time, current)
    return figures


def codestep(folder, cycles=10):
    """Smallest swing after a code step while oscillating, and the divider ratio after each step."""
    figures = {}
    for mode in ("lb", "hb"):
        data = load(folder, f"codestep_{mode}.txt")
        up, down = steps(data, "vpin")
        segments = {"before": part(data, 0.0, up), "up": part(data, up, down),
                    "down": part(data, down, data["time"][-1])}
        found = {name: tank(segment, cycles) for name, segment in segments.items()}
        for name in ("up", "down"):
            result = found[name]
            ratio = FAILING["ratio"] if result is None else divide(segments[name], result[2], cycles)
            figures[f"{mode}_{name}_ratio"] = ratio
        if None in found.values():
            figures[f"{mode}_min_v"] = FAILING["swing_v"]
            continue
        after = part(data, up, data["time"][-1])
        period = 1e-9 / min(result[0] for result in found.values())
        figures[f"{mode}_min_v"] = measure.least_swing(after["time"], waves.column(after, "vtank"), period)
    return figures


def arrival(segment, column, level, cycles):
    """Nanoseconds from the start of segment until the tank holds level and the divider halves it."""
    result = tank(segment, cycles, column)
    if result is None or result[1] < level:
        return FAILING["ns"]
    if abs(divide(segment, result[2], cycles, column) - 2) > 1e-3:
        return FAILING["ns"]
    time, tank_volts = segment["time"], waves.column(segment, column)
    ends, amplitudes = measure.cycle_amplitudes(time, tank_volts)
    low = ends[amplitudes < level]
    swinging = low[-1] if len(low) else time[0]
    dividing = measure.halving_since(time, tank_volts, waves.column(segment, "vdiv"), LEAST_DIVIDED_V)
    return (max(swinging, dividing) - time[0]) * 1e9


def modestep(folder, cycles=10, level=0.5):
    """Time from each mode edge until the new mode swings level and divides."""
    data = load(folder, "modestep.txt")
    to_hb, to_lb = steps(data, "vmode")
    if tank(part(data, 0.0, to_hb), cycles, "vlb") is None:
        return {"hb_ns": FAILING["ns"], "lb_ns": FAILING["ns"]}
    return {"hb_ns": arrival(part(data, to_hb, to_lb), "vhb", level, cycles),
            "lb_ns": arrival(part(data, to_lb, data["time"][-1]), "vlb", level, cycles)}


BENCHES = {"ends": ends, "core": core, "function": function, "startup": startup, "divider": divider,
           "conduction": conduction, "codestep": codestep, "modestep": modestep}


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
