"""Frequency, swing and phase noise of tidetank from its blocks, simulated at one corner."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, waves

BOLTZMANN = 1.380649e-23

# settings that the specification names
VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.2, 0.55, 0.9
VTUNE_GRID = (0.2, 0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9)
TARGET_HZ = 4.4e9
OFFSET_HZ = 1e6
# offsets of the phase noise curve, 5 a decade, which holds OFFSET_HZ
OFFSETS_PER_DECADE = 5
OFFSETS_HZ = tuple(1e5 * 10 ** (index / OFFSETS_PER_DECADE) for index in range(2 * OFFSETS_PER_DECADE + 1))
TUNING_RANGE_PCT = 66.7
LB_CODES, HB_CODES = 16, 8

# mode: its core's node (0 for p1, 1 for p3), the codes it sweeps, and the held code of the other bank
MODES = {
    0: {"name": "lb", "port": 0, "codes": LB_CODES, "held": 7},
    1: {"name": "hb", "port": 1, "codes": HB_CODES, "held": 0},
}

# printed where the model has nothing to give
FAILING = {"dbc": 99.0, "pct": 99.0, "ghz": 0.0, "ratio": 99.0}

# large-signal drive: differential peak of each level at the active port, in V
LEVELS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5)
RAMP_S, LEVEL_S, EDGE_S = 0.5e-9, 0.6e-9, 0.15e-9

# agreement transients: each starts at the predicted swing and stops at the first of these
# times at which both frequency and swing have settled
# (mode 1 still drifted by 1.5% in swing at 11 ns at tt)
AGREEMENT_STOPS_S = {0: (11e-9, 22e-9), 1: (22e-9, 44e-9)}
AGREEMENT_CYCLES = 10
# the transients of each mode are shared among this many ngspice runs at once, which keeps
# the bench's wall time within its time-out; the cpu time is the same
AGREEMENT_PROCESSES = 4
# a largest step of 4 ps moved lb 0 at tt by 0.28%
AGREEMENT_STEP_S = 2e-12
START_EDGE_S = 10e-12

# the pushing pair moves the frequency by about 0.06%, so each of its transients settles to
# 0.005% over two windows, with the agreement's fixed largest step and the sign-off's reltol in
# both, since reltol 1e-3 was measured at lb 0 only
PUSHING_STOPS_S = (33e-9, 66e-9)
PUSHING_CYCLES = 20
PUSHING_TOLERANCE = 5e-5
FREQUENCY_TOLERANCE, SWING_TOLERANCE = 1e-3, 1e-2

# the transients run at reltol 1e-3, which takes less cpu time than the sign-off's 1e-4 and
# moved lb 0 at tt by 0.007%
TRANSIENT_OPTIONS = ".options reltol=1e-3"

# step of a bias line's dc value for its tuning sensitivity: small-signal for the cores and
# banks, and large-signal for vvar, whose window the swing sweeps
SENSE_STEP_V = 0.01
VVAR_STEP_V = 0.02

# the active core's tail current is stepped by this fraction of its dc value, up and down, for
# the tail's large-signal sensitivity df/dI; the pushing pair of transients uses the same step
TAIL_STEP_FRACTION = 0.05
TAIL_SUFFIX = {0: "", 1: "_tail_up", -1: "_tail_down"}


# equations

def two_node_resonance(inverse_inductance, capacitance):
    """Lowest resonance of the two-node network: w^2 is an eigenvalue of C^-1 Gamma.

    Returns the frequency in Hz and the eigenvector, scaled to 1 at its larger node."""
    values, vectors = np.linalg.eig(np.linalg.solve(capacitance, inverse_inductance))
    values = np.real(values)
    positive = np.nonzero(values > 0)[0]
    if len(positive) == 0:
        raise ValueError("the two-node network has no resonance")
    lowest = positive[np.argmin(values[positive])]
    vector = np.real(vectors[:, lowest])
    vector = vector / vector[np.argmax(np.abs(vector))]
    return math.sqrt(values[lowest]) / (2 * math.pi), vector


def leeson_dbc(noise_factor, signal_power, f0, q, offset, temperature):
    """Leeson's white phase noise, 10 log10[(2 F k T / Ps) (f0 / (2 Q df))^2]."""
    if signal_power <= 0 or q <= 0 or noise_factor < 1:
        raise ValueError("Leeson needs a positive power and Q and a noise factor of at least 1")
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / signal_power
                           * (f0 / (2 * q * offset)) ** 2)


def fm_dbc(sensitivity, density, offset):
    """Phase noise of a line with noise density S (V/sqrt(Hz)) and tuning sensitivity K (Hz/V)."""
    power = sensitivity ** 2 * density ** 2 / (2 * offset ** 2)
    return 10 * math.log10(power) if power > 0 else -math.inf


def power_sum_dbc(*terms):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms if term != -math.inf))


def fomt_dbc(phase_noise, f0, offset, tuning_range_pct, power_w):
    return (phase_noise - 20 * math.log10(f0 / offset * tuning_range_pct / 10)
            + 10 * math.log10(power_w / 1e-3))


def code_overlap_hz(bottom, top):
    """Least of f(k + 1, top vtune) - f(k, bottom vtune) over adjacent codes.

    bottom and top hold each code's frequency at the ends of vtune, codes in order of
    rising capacitance, so code k + 1 lies below code k."""
    bottom, top = np.asarray(bottom, float), np.asarray(top, float)
    if bottom.shape != top.shape or len(bottom) < 2:
        raise ValueError("two or more codes, with both vtune ends, are needed")
    return float(np.min(top[1:] - bottom[:-1]))


def worse_of_modes(estimates):
    """Worse phase noise of the modes that reach the target; None when no mode does.

    estimates maps a mode to its figure in dBc/Hz, or to None where it does not reach."""
    reached = {mode: value for mode, value in estimates.items() if value is not None}
    if not reached:
        return None
    mode = max(reached, key=reached.get)
    return mode, reached[mode]


def crossing_vtune(vtunes, frequencies, target):
    """vtune at which one code's tuning curve meets target, or None outside its range."""
    vtunes, frequencies = np.asarray(vtunes, float), np.asarray(frequencies, float)
    order = np.argsort(frequencies)
    if not frequencies.min() <= target <= frequencies.max():
        return None
    return float(np.interp(target, frequencies[order], vtunes[order]))


def fundamental(time, signal, frequency, start, stop):
    """Complex amplitude of signal at frequency over [start, stop], trapezoidal."""
    keep = (time >= start) & (time <= stop)
    t, x = time[keep], signal[keep]
    if len(t) < 16:
        raise ValueError("too few samples for a fundamental")
    kernel = x * np.exp(-2j * np.pi * frequency * t)
    return 2 * np.sum((kernel[1:] + kernel[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])


def bits(code, count):
    return [(code >> bit) & 1 for bit in reversed(range(count))]


# files

def read_table(stem, names):
    """Columns of the wrdata files stem_0.txt, stem_1.txt and on, failing on a missing file,
    column or number and on parts that disagree on their scale."""
    stem = Path(stem)
    paths = sorted(stem.parent.glob(stem.name + "_*.txt"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not paths:
        raise FileNotFoundError(f"{stem}_0.txt is missing: its deck did not write it")
    data = {}
    for path in paths:
        part = waves.read(path)
        scale = next(iter(part))
        if data and not np.array_equal(part[scale], data[next(iter(data))]):
            raise ValueError(f"{path}: its scale differs from that of {paths[0]}")
        data.update(part)
    for name in names:
        waves.column(data, name)
    return data


RUNNING = set()


def run_deck(deck, folder):
    """Run one ngspice deck in folder; an error in its log fails the model."""
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        RUNNING.add(process)
        try:
            _, status, usage = os.wait4(process.pid, 0)
            code = process.returncode = os.waitstatus_to_exitcode(status)
        finally:
            RUNNING.discard(process)
    text = log.read_text(errors="replace")
    with open(log, "a") as stream:
        stream.write(f"\ncpu time of the deck: {usage.ru_utime + usage.ru_stime:.1f} s\n")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line]
    if code != 0 or errors:
        raise RuntimeError(f"{deck}: ngspice failed ({code}): {'; '.join(errors[:3])}")
    return text


class Corner:
    def __init__(self, environ):
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temperature = float(environ["SIGNOFF_TEMP"]) + 273.15
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.root = Path.cwd()
        self._wiring = None

    @property
    def wiring(self):
        if self._wiring is None:
            self._wiring = Wiring(self.root, self.netlist)
        return self._wiring

    def preamble(self, title):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                 f".include {self.root / 'spice/ind5.spice'}", f"vvdd vdd 0 {self.vdd}"]
        return lines


# decks

class Wiring:
    """How bias, gate_bias and the two cores are joined, read from spice/tidetank.spice,
    spice/vco.spice and the cells' ports in the netlist, so that a change of their ports follows.

    Nets are named as in tidetank where they are ports of the vco, and as in the vco otherwise."""

    PINS = {"vdd", "vss", "en", "mode", "iref", *(f"lb{bit}" for bit in range(4)), *(f"hb{bit}" for bit in range(3))}

    def __init__(self, root, netlist):
        _, top = subcircuit(Path(root) / "spice/tidetank.spice", "tidetank")
        vco_ports, vco = subcircuit(Path(root) / "spice/vco.spice", "vco")
        self.bias = self.one(top, "bias")
        lift = dict(zip(vco_ports, self.one(top, "vco")))
        self.gate = [lift.get(net, net) for net in self.one(vco, "gate_bias")]
        self.cores, self.ports = {}, {}
        for cell in ("core_lb", "core_hb"):
            self.ports[cell], _ = subcircuit(netlist, cell)
            nets = [lift.get(net, net) for net in self.one(vco, cell)]
            if len(nets) != len(self.ports[cell]):
                raise ValueError(f"spice/vco.spice: {cell} has {len(nets)} nodes for {len(self.ports[cell])} ports")
            self.cores[cell] = dict(zip(self.ports[cell], nets))
            for port in ("dp", "dn", "vg", "vb", "tail", "vss"):
                if port not in self.cores[cell]:
                    raise ValueError(f"{cell} has no port {port}")
        gate_ports, _ = subcircuit(netlist, "gate_bias")
        if len(gate_ports) != len(self.gate):
            raise ValueError(f"spice/vco.spice: gate_bias has {len(self.gate)} nodes for {len(gate_ports)} ports")
        self.outputs = [net for net in self.bias if net not in self.PINS]
        tank = {self.cores[cell][port] for cell in self.cores for port in ("dp", "dn")}
        lines = self.outputs + self.gate + [net for cell in self.cores for net in self.cores[cell].values()]
        self.lines = list(dict.fromkeys(net for net in lines if net not in self.PINS and net not in tank))

    @staticmethod
    def one(devices, model):
        found = [nodes for _, nodes, each in devices if each == model]
        if len(found) != 1:
            raise ValueError(f"no single instance of {model}")
        return found[0]

    def net(self, cell, port):
        return self.cores[cell][port]

    def bias_lines(self, name, mode, lb, hb):
        """bias of one setting from its own iref, with en high and its mode and codes at the pins."""
        n = name
        pins = {"vdd": "vdd", "vss": "0", "en": "vdd", "mode": "vdd" if mode else "0", "iref": f"{n}_iref"}
        pins.update({f"lb{bit}": "vdd" if (lb >> bit) & 1 else "0" for bit in range(4)})
        pins.update({f"hb{bit}": "vdd" if (hb >> bit) & 1 else "0" for bit in range(3)})
        nodes = [pins.get(net, f"{n}_{net}") for net in self.bias]
        return [f"i{n}_ref 0 {n}_iref 50u", f"r{n}_ref {n}_iref 0 1meg",
                f"x{n}_bias {' '.join(nodes)} bias"]

    def gate_line(self, name, node):
        """gate_bias as x{name}_gate; node(net) names the node of each net but the supplies."""
        nodes = [{"vdd": "vdd", "vss": "0"}.get(net) or node(net) for net in self.gate]
        return f"x{name}_gate {' '.join(nodes)} gate_bias"

    def core_line(self, instance, cell, dp, dn, node):
        """core_lb or core_hb on the tank ports dp, dn; node(port, net) names every other port's node."""
        nodes = []
        for port, net in self.cores[cell].items():
            nodes.append({"dp": dp, "dn": dn, "vss": "0"}.get(port) or node(port, net))
        return f"{instance} {' '.join(nodes)} {cell}"

    def extra_tails(self, cell):
        """Ports and nets of tail gate lines beyond vb, such as the code segments' vbq."""
        return [(port, net) for port, net in self.cores[cell].items() if port.startswith("vb") and port != "vb"]

    def held(self, cell):
        """The bias block's lines that reach a core other than through its vg and vb, such as
        segment switch gates, held at their operating point wherever a core is measured alone."""
        return [net for port, net in self.cores[cell].items()
                if port not in ("dp", "dn", "vg", "vb", "tail", "vss")]


def fixture(corner, name, mode, lb, hb):
    """bias and gate_bias of one setting, with both cores on their own driven ports."""
    n, wiring = name, corner.wiring
    lines = wiring.bias_lines(n, mode, lb, hb)
    lines.append(wiring.gate_line(n, lambda net: f"{n}_{net}"))
    for core in ("lb", "hb"):
        line = wiring.core_line(f"x{n}_c{core}", f"core_{core}", "{p}", "{n}", lambda port, net: f"{n}_{net}")
        lines += driven(f"{n}_c{core}", line)
    return lines


def driven(name, instance):
    """A block on its own ports, held at vdd and driven differentially by 1 V in ac."""
    p, n = f"{name}_p", f"{name}_n"
    return [f"v{name}_p {p} 0 dc {{vdd}} ac 0.5", f"v{name}_n {n} 0 dc {{vdd}} ac 0.5 180",
            instance.format(p=p, n=n)]


def admittance(name):
    """ngspice lines for the half-circuit admittance of a block from driven()."""
    return [f"let {name}_re = real(i(v{name}_n) - i(v{name}_p))",
            f"let {name}_im = imag(i(v{name}_n) - i(v{name}_p))"]


def settings():
    """(mode, lb code, hb code, index of the swept code) for every code of both modes."""
    for mode, spec in MODES.items():
        for code in range(spec["codes"]):
            if mode == 0:
                yield mode, code, spec["held"], code
            else:
                yield mode, spec["held"], code, code




def blocks_deck(corner):
    """Small-signal deck: operating point of every setting, ind5 and every block in ac."""
    lines = corner.preamble("tidetank model: blocks in ac at every code")
    ac_names, op_names = [], []
    for mode, lb, hb, code in settings():
        name = f"f{mode}_{code}"
        lines += fixture(corner, name, mode, lb, hb)
        ac_names += [f"{name}_clb", f"{name}_chb"]
        op_names.append(name)

    # spiral, current driven at each path with ct on vdd
    lines += ["xinda inda_1 inda_2 inda_3 inda_4 vdd 0 ind5", "iinda inda_2 inda_1 dc 0 ac 1",
              "xindb indb_1 indb_2 indb_3 indb_4 vdd 0 ind5", "iindb indb_4 indb_3 dc 0 ac 1"]
    lines += tank_wiring("inda") + tank_wiring("indb")

    # banks at each code of their own mode, and at the held code of the other
    for code in range(LB_CODES):
        code_bits = " ".join("vdd" if b else "0" for b in bits(code, 4))
        lines += driven(f"blb{code}", f"xblb{code} {{p}} {{n}} {code_bits} f0_{code}_vmid vdd 0 bank_lb")
        ac_names.append(f"blb{code}")
    for code in range(HB_CODES):
        code_bits = " ".join("vdd" if b else "0" for b in bits(code, 3))
        lines += driven(f"bhb{code}", f"xbhb{code} {{p}} {{n}} {code_bits} f1_{code}_vmid vdd 0 bank_hb")
        ac_names.append(f"bhb{code}")
    held_lb = " ".join("vdd" if b else "0" for b in bits(MODES[1]["held"], 4))
    held_hb = " ".join("vdd" if b else "0" for b in bits(MODES[0]["held"], 3))
    lines += driven("blb_held", f"xblb_held {{p}} {{n}} {held_lb} f1_0_vmid vdd 0 bank_lb")
    lines += driven("bhb_held", f"xbhb_held {{p}} {{n}} {held_hb} f0_0_vmid vdd 0 bank_hb")
    ac_names += ["blb_held", "bhb_held"]

    # varactor over vtune and buffer with its divider, in each mode
    for mode in MODES:
        for index, vtune in enumerate(VTUNE_GRID):
            name = f"var{mode}_{index}"
            lines += [f"v{name}_tune {name}_tune 0 {vtune}"]
            lines += driven(name, f"x{name} {{p}} {{n}} {name}_tune f{mode}_0_vvar 0 varactor")
            ac_names.append(name)
        name = f"buf{mode}"
        lines += driven(name, f"x{name} {{p}} {{n}} {name}_ckp {name}_ckn f{mode}_0_vb_buf vdd 0 buffer")
        lines += [f"x{name}_div {name}_ckp {name}_ckn {name}_qp {name}_qn f{mode}_0_vb_div vdd 0 div2"]
        ac_names.append(name)
    lines += div2_lines()

    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    columns = []
    for name in op_names:
        for line in corner.wiring.lines:
            control.append(f"let {name}_{line} = v({name}_{line})")
            columns.append(f"{name}_{line}")
        for core in ("clb", "chb"):
            control.append(f"let {name}_{core}_i = -i(v{name}_{core}_p) - i(v{name}_{core}_n)")
            columns.append(f"{name}_{core}_i")
    control += wrdata("op", columns)
    control += ["ac lin 61 2.5e9 8.5e9"]
    columns = []
    for name in ac_names:
        control += admittance(name)
        columns += [f"{name}_re", f"{name}_im"]
    for copy in ("a", "b"):
        for port in ("12", "34"):
            node = f"v(ind{copy}_{port[0]}) - v(ind{copy}_{port[1]})"
            control += [f"let z{copy}{port}_re = real({node})", f"let z{copy}{port}_im = imag({node})"]
            columns += [f"z{copy}{port}_re", f"z{copy}{port}_im"]
    control += wrdata("ac", columns)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", ac_names, op_names


def tank_wiring(prefix):
    """The tank's estimated routing loads from spice/tank.spice, on the ports of one spiral copy."""
    text = (Path.cwd() / "spice/tank.spice").read_text()
    nodes = {"p1": f"{prefix}_1", "p2": f"{prefix}_2", "p3": f"{prefix}_3", "p4": f"{prefix}_4", "vss": "0"}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[3] == "cparasitic":
            if words[1] not in nodes or words[2] not in nodes:
                raise ValueError(f"spice/tank.spice: routing load {words[0]} is not on a spiral port")
            lines.append(" ".join([f"{words[0]}_{prefix}", nodes[words[1]], nodes[words[2]]] + words[3:]))
    if not lines:
        raise ValueError("spice/tank.spice holds no routing loads")
    return lines


def div2_lines():
    text = (Path.cwd() / "spice/div2.spice").read_text()
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]


def wrdata(stem, columns, size=60):
    """wrdata lines writing columns into stem_0.txt, stem_1.txt and on, size columns a file."""
    parts = [columns[start:start + size] for start in range(0, len(columns), size)]
    return [f"wrdata {stem}_{index}.txt " + " ".join(part) for index, part in enumerate(parts)]


# small-signal tables

class Blocks:
    """Admittances of every block over frequency and the operating point of every setting."""

    def __init__(self, folder, ac_names, op_names, op_lines):
        columns = [f"{name}_{part}" for name in ac_names for part in ("re", "im")]
        columns += [f"z{c}{p}_{part}" for c in "ab" for p in ("12", "34") for part in ("re", "im")]
        ac = read_table(Path(folder) / "ac", columns)
        self.frequency = waves.column(ac, "frequency")
        self.y = {name: ac[f"{name}_re"] + 1j * ac[f"{name}_im"] for name in ac_names}
        z11 = ac["za12_re"] + 1j * ac["za12_im"]
        z31 = ac["za34_re"] + 1j * ac["za34_im"]
        z13 = ac["zb12_re"] + 1j * ac["zb12_im"]
        z33 = ac["zb34_re"] + 1j * ac["zb34_im"]
        differential = np.stack([np.stack([z11, z13], -1), np.stack([z31, z33], -1)], -2)
        # half-circuit admittance of the spiral is twice the inverse of its differential impedance
        self.y_spiral = 2 * np.linalg.inv(differential)
        columns = [f"{name}_{line}" for name in op_names for line in op_lines]
        columns += [f"{name}_{core}_i" for name in op_names for core in ("clb", "chb")]
        op = read_table(Path(folder) / "op", columns)
        self.op = {name: float(values[0]) for name, values in op.items()}

    def at(self, name, frequency):
        self.check(frequency)
        y = self.y[name]
        return complex(np.interp(frequency, self.frequency, y.real),
                       np.interp(frequency, self.frequency, y.imag))

    def spiral(self, frequency):
        self.check(frequency)
        y = self.y_spiral
        out = np.empty((2, 2), complex)
        for row in range(2):
            for column in range(2):
                out[row, column] = complex(np.interp(frequency, self.frequency, y[:, row, column].real),
                                           np.interp(frequency, self.frequency, y[:, row, column].imag))
        return out

    def check(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ValueError(f"{frequency / 1e9:.3f} GHz lies outside the ac sweep of the blocks")


# the network at one setting

class Setting:
    """One mode, code and vtune: block admittances at p1 and p3 and the resonance they give."""

    def __init__(self, mode, code, vtune, vvar_stepped=False, tail_step=0):
        self.mode, self.code, self.vtune = mode, code, vtune
        self.vvar_stepped = vvar_stepped
        self.tail_step = tail_step
        self.lb = code if mode == 0 else MODES[mode]["held"]
        self.hb = MODES[mode]["held"] if mode == 0 else code
        self.active = MODES[mode]["port"]

    @property
    def fixture(self):
        return f"f{self.mode}_{self.code}"

    def label(self):
        return f"{MODES[self.mode]['name']} {self.code}, vtune {self.vtune:.2f} V"


# the least fraction of the swing error that one step of the frequency solve takes
MIN_SWING_STEP = 1 / 64


def solve(setting, blocks, large=None, tolerance=1e-6):
    """Frequency, swing and loss of one setting.

    Every block is read at the setting's own frequency, and the cores and the varactor at
    the predicted swing when large-signal tables are given, until the frequency holds."""
    frequency, swing, amplitudes = 4.5e9, 0.6, (0.6, 0.6)
    step, last = 0.5, 0.0
    for _ in range(200):
        admittances = port_admittances(setting, blocks, large, frequency, amplitudes)
        gamma = -2 * math.pi * frequency * blocks.spiral(frequency).imag
        capacitance = np.diag([y.imag for y in admittances]) / (2 * math.pi * frequency)
        new, vector = two_node_resonance(gamma, capacitance)
        blocks.check(new)
        loss, q = modal_loss(setting, blocks, large, new, amplitudes, vector)
        moved = abs(new - frequency) / frequency
        if large is not None:
            error = large.swing(setting, loss) - swing
            moved = max(moved, abs(error))
            # half steps, because the swing and the large-signal capacitance pull against each
            # other; a step that overshoots is halved again, or a swing that sits near a level
            # of the large-signal table can swing about it for longer than the loop allows
            if error * last < 0:
                step = max(step / 2, MIN_SWING_STEP)
            last = error
            swing += step * error
            amplitudes = tuple(swing * np.abs(vector / vector[setting.active]))
        frequency = new
        if moved < tolerance:
            break
    else:
        raise RuntimeError(f"{setting.label()}: the frequency does not converge")
    return {"frequency": frequency, "vector": vector, "loss": loss, "q": q, "swing": swing,
            "amplitudes": amplitudes}


def port_admittances(setting, blocks, large, frequency, amplitudes, exclude_active=False):
    """Half-circuit admittance at p1 and p3 of every block but the spiral."""
    mode, name = setting.mode, setting.fixture
    p1 = blocks.at(f"blb{setting.lb}" if mode == 0 else "blb_held", frequency)
    p3 = blocks.at(f"bhb{setting.hb}" if mode == 1 else "bhb_held", frequency)
    p3 += blocks.at(f"buf{mode}", frequency)
    if large is None:
        cores = [blocks.at(f"{name}_clb", frequency), blocks.at(f"{name}_chb", frequency)]
        varactor = small_varactor(blocks, mode, setting.vtune, frequency)
    else:
        cores = large.cores(setting, amplitudes, frequency)
        varactor = large.varactor(setting, amplitudes, frequency)
    if exclude_active:
        cores[setting.active] = 1j * cores[setting.active].imag
    return [p1 + cores[0], p3 + cores[1] + varactor]


def small_varactor(blocks, mode, vtune, frequency):
    values = [blocks.at(f"var{mode}_{index}", frequency) for index in range(len(VTUNE_GRID))]
    return complex(np.interp(vtune, VTUNE_GRID, np.real(values)), np.interp(vtune, VTUNE_GRID, np.imag(values)))


def modal_loss(setting, blocks, large, frequency, amplitudes, vector):
    """Parallel conductance at the active port and loaded Q of the tank without the active core.

    Q = (w / 2 G) dB/dw of the modal susceptance, so the spiral's own dispersion counts."""
    def modal(f):
        y = blocks.spiral(f) + np.diag(port_admittances(setting, blocks, large, f, amplitudes, exclude_active=True))
        return vector @ y @ vector / vector[setting.active] ** 2
    step = 1e-3 * frequency
    y0 = modal(frequency)
    slope = (modal(frequency + step).imag - modal(frequency - step).imag) / (2 * step)
    conductance = y0.real
    if conductance <= 0:
        raise ValueError(f"{setting.label()}: the tank shows no loss")
    return conductance, frequency * slope / (2 * conductance)


# large-signal tables

class Large:
    """Cores and varactor driven by sines that step through LEVELS, read level by level."""

    def __init__(self, plan, folder, stem="large"):
        self.plan = dict(plan)
        data = read_table(Path(folder) / stem, ["amp"] + list(plan))
        time = waves.column(data, "time")
        self.levels, self.tables = {}, {}
        for name, (frequency, scale) in plan.items():
            cycles = max(1, int((LEVEL_S - 2 * EDGE_S) * frequency))
            rows = []
            for index, level in enumerate(LEVELS):
                stop = RAMP_S + (index + 1) * LEVEL_S - EDGE_S
                current = fundamental(time, data[name], frequency, stop - cycles / frequency, stop)
                # the drive is a sine, whose phasor is -j times its peak
                rows.append(current / (-1j * level * scale))
            self.levels[name] = np.array(LEVELS) * scale
            self.tables[name] = np.array(rows)

    def add(self, other):
        """Take in the tables of another large-signal run, such as the stepped copies."""
        clash = set(self.plan) & set(other.plan)
        if clash:
            raise ValueError(f"large-signal tables {', '.join(sorted(clash))} were measured twice")
        self.plan.update(other.plan)
        self.levels.update(other.levels)
        self.tables.update(other.tables)

    def admittance(self, name, amplitude, frequency):
        """Half-circuit admittance at a differential peak, interpolated over the levels.

        The conductance and the capacitance are taken as they were at the drive frequency."""
        levels, values = self.levels[name], self.tables[name]
        amplitude = min(max(amplitude, levels[0]), levels[-1])
        conductance = np.interp(amplitude, levels, values.real)
        capacitance = np.interp(amplitude, levels, values.imag) / (2 * math.pi * self.plan[name][0])
        return complex(conductance, 2 * math.pi * frequency * capacitance)

    def cores(self, setting, amplitudes, frequency):
        """core_lb at p1 and core_hb at p3."""
        active = f"core{setting.mode}_{setting.code}" + TAIL_SUFFIX[setting.tail_step]
        idle = f"idle{setting.mode}"
        if setting.mode == 0:
            return [self.admittance(active, amplitudes[0], frequency), self.admittance(idle, amplitudes[1], frequency)]
        return [self.admittance(idle, amplitudes[0], frequency), self.admittance(active, amplitudes[1], frequency)]

    def varactor(self, setting, amplitudes, frequency):
        """The varactor at the setting's vtune, from the grid points that were measured.

        The stepped copies exist only at the grid points on either side of a judged vtune."""
        suffix = "_stepped" if setting.vvar_stepped else ""
        grid, values = [], []
        for index, vtune in enumerate(VTUNE_GRID):
            name = f"var{setting.mode}_{index}{suffix}"
            if name in self.tables:
                grid.append(vtune)
                values.append(self.admittance(name, amplitudes[1], frequency))
        if not grid or not grid[0] <= setting.vtune <= grid[-1]:
            raise ValueError(f"{setting.label()}: no large-signal varactor{suffix} on both sides of its vtune")
        return complex(np.interp(setting.vtune, grid, np.real(values)),
                       np.interp(setting.vtune, grid, np.imag(values)))

    def swing(self, setting, loss):
        """Swing at which the active core's large-signal conductance meets the tank's loss.

        0 where the core cannot start, the top level where it still gains there."""
        name = f"core{setting.mode}_{setting.code}" + TAIL_SUFFIX[setting.tail_step]
        levels, gain = self.levels[name], -self.tables[name].real
        if gain[0] < loss:
            return 0.0
        below = np.nonzero(gain < loss)[0]
        if len(below) == 0:
            return float(levels[-1])
        upper = below[0]
        lower = upper - 1
        fraction = (gain[lower] - loss) / (gain[lower] - gain[upper])
        return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


def large_ramp():
    amp = ["0 0", f"{RAMP_S:.4e} {LEVELS[0]}"]
    for index, level in enumerate(LEVELS[:-1]):
        end = RAMP_S + (index + 1) * LEVEL_S
        amp += [f"{end - EDGE_S:.4e} {level}", f"{end:.4e} {LEVELS[index + 1]}"]
    return "vamp amp 0 pwl(" + " ".join(amp) + ")"


def large_core(corner, op, name, fixture, cell, frequency, scale, draw=0.0):
    """One core with its own gate_bias, whose other tail port is held at its operating point.

    draw is a dc current taken from the core's tail node to vss, which adds to the pair's current."""
    wiring = corner.wiring
    other = "core_hb" if cell == "core_lb" else "core_lb"
    held = [net for net in wiring.gate + list(wiring.cores[cell].values()) if net in wiring.outputs]
    held = list(dict.fromkeys(held + [wiring.net(other, "tail")]))
    lines = [f"v{name}_{net} {name}_{net} 0 {op[f'{fixture}_{net}']:.6g}" for net in held]
    lines.append(wiring.gate_line(name, lambda net: f"{name}_{net}"))
    lines += sine(name, frequency, scale, corner.vdd)
    lines.append(wiring.core_line(f"x{name}", cell, f"{name}_p", f"{name}_n", lambda port, net: f"{name}_{net}"))
    if draw:
        lines.append(f"i{name}_draw {name}_{wiring.net(cell, 'tail')} 0 dc {draw:.6e}")
    return lines


def large_varactor(corner, name, vtune, vvar, frequency, scale):
    lines = [f"v{name}_tune {name}_tune 0 {vtune}", f"v{name}_ref {name}_ref 0 {vvar:.6g}"]
    lines += sine(name, frequency, scale, corner.vdd)
    lines.append(f"x{name} {name}_p {name}_n {name}_tune {name}_ref 0 varactor")
    return lines


def large_control(plan, stem):
    stop = RAMP_S + len(LEVELS) * LEVEL_S
    control = [TRANSIENT_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4e} 0 2p"]
    control += [f"let {name} = i(vm{name}_p) - i(vm{name}_n)" for name in plan]
    control.append("let amp = v(amp)")
    control += wrdata(stem, ["amp"] + list(plan))
    return control + [".endc", ".end"]


def mode_drive(mode, small):
    """Mean swing ratio of the idle port to the active one, and mean frequency, over a mode's codes."""
    codes = [small[(mode, code)] for code in range(MODES[mode]["codes"])]
    active = MODES[mode]["port"]
    ratio = float(np.mean([abs(r["vector"][1 - active] / r["vector"][active]) for r in codes]))
    middle = float(np.mean([r["frequency"] for r in codes]))
    return ratio, middle


def active_cell(mode):
    return "core_lb" if MODES[mode]["port"] == 0 else "core_hb"


def large_deck(corner, blocks, small):
    """Transient deck of the active core of every code, each idle core and the varactor at every
    vtune, each driven at its setting's frequency by a sine stepping through LEVELS."""
    lines = corner.preamble("tidetank model: large-signal capacitance and core current")
    lines.append(large_ramp())
    op = blocks.op
    plan = {}
    for mode, spec in MODES.items():
        ratio, middle = mode_drive(mode, small)
        cell = active_cell(mode)
        idle = "core_hb" if cell == "core_lb" else "core_lb"
        for code in range(spec["codes"]):
            name = f"core{mode}_{code}"
            lines += large_core(corner, op, name, f"f{mode}_{code}", cell, small[(mode, code)]["frequency"], 1.0)
            plan[name] = (small[(mode, code)]["frequency"], 1.0)
        lines += large_core(corner, op, f"idle{mode}", f"f{mode}_0", idle, middle, ratio)
        plan[f"idle{mode}"] = (middle, ratio)
        p3 = ratio if mode == 0 else 1.0
        for index, vtune in enumerate(VTUNE_GRID):
            name = f"var{mode}_{index}"
            lines += large_varactor(corner, name, vtune, op[f"f{mode}_0_vvar"], middle, p3)
            plan[name] = (middle, p3)
    return "\n".join(lines + large_control(plan, "large")) + "\n", plan


def tail_step_current(blocks, setting):
    """Step of the active core's tail current for its sensitivity: a fraction of its dc current."""
    core = "clb" if setting.active == 0 else "chb"
    return TAIL_STEP_FRACTION * blocks.op[f"{setting.fixture}_{core}_i"]


def stepped_deck(corner, blocks, large, candidates):
    """Large-signal copies for the judged settings: the active core with its tail current stepped
    up and down, and the varactor with vvar stepped at the grid points on either side of vtune.

    Each copy is driven as its unstepped table was, so a difference holds only the step."""
    lines = corner.preamble("tidetank model: large-signal copies with a bias stepped")
    lines.append(large_ramp())
    op = blocks.op
    plan = {}
    for setting, _ in candidates:
        mode, code = setting.mode, setting.code
        base = f"core{mode}_{code}"
        step = tail_step_current(blocks, setting)
        for sign, suffix in ((1, TAIL_SUFFIX[1]), (-1, TAIL_SUFFIX[-1])):
            lines += large_core(corner, op, base + suffix, setting.fixture, active_cell(mode),
                                *large.plan[base], draw=sign * step)
            plan[base + suffix] = large.plan[base]
        for index in bracket(VTUNE_GRID, setting.vtune):
            name = f"var{mode}_{index}_stepped"
            if name not in plan:
                lines += large_varactor(corner, name, VTUNE_GRID[index], op[f"f{mode}_0_vvar"] + VVAR_STEP_V,
                                        *large.plan[f"var{mode}_{index}"])
                plan[name] = large.plan[f"var{mode}_{index}"]
    return "\n".join(lines + large_control(plan, "stepped")) + "\n", plan


def bracket(grid, value):
    """Indices of the grid points on either side of value, or the one it falls on."""
    grid = list(grid)
    if not grid[0] <= value <= grid[-1]:
        raise ValueError(f"{value} lies outside the grid {grid[0]} to {grid[-1]}")
    upper = next(index for index, point in enumerate(grid) if point >= value)
    if grid[upper] == value or upper == 0:
        return [upper]
    return [upper - 1, upper]


def sine(name, frequency, scale, vdd):
    """Differential sine of peak scale * v(amp) around vdd, each side through an ammeter."""
    return [
        f"b{name}_p {name}_dp 0 v = {vdd} + {0.5 * scale:.6g} * v(amp) * sin({2 * math.pi * frequency:.8e} * time)",
        f"b{name}_n {name}_dn 0 v = {vdd} - {0.5 * scale:.6g} * v(amp) * sin({2 * math.pi * frequency:.8e} * time)",
        f"vm{name}_p {name}_dp {name}_p 0",
        f"vm{name}_n {name}_dn {name}_n 0",
    ]


# netlist

def subcircuit(netlist, cell):
    """Instances of one subcircuit of the netlist as (name, nodes, model)."""
    text = Path(netlist).read_text().lower()
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    if not found:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    ports = found.group(1).split()
    devices = []
    for line in found.group(2).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("x") and len(words) > 2:
            devices.append((words[0], words[1:-1], words[-1]))
    return ports, devices


def gate_resistors(netlist, cell):
    """Gates that face the tank through a coupling capacitor, each with the resistors that bias it.

    A gate faces the tank when a cap_cmim joins it to one of the cell's tank ports."""
    ports, devices = subcircuit(netlist, cell)
    tank = {"p", "n", "dp", "dn"} & set(ports)
    gates = {nodes[1] for _, nodes, model in devices if model.startswith("sg13_lv_") and nodes[1] not in ports}
    facing = {}
    for gate in sorted(gates):
        coupled = any(model.startswith("cap_cmim") and gate in nodes and set(nodes) & tank
                      for _, nodes, model in devices)
        if coupled:
            facing[gate] = [name for name, nodes, model in devices if model.startswith("rppd") and gate in nodes[:2]]
    return facing


# noise and tuning sensitivity at the settings nearest the target

def noise_points(path):
    """Every point of an ngspice ascii noise file: (frequency, total, each device's own), in V/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: its deck did not write it")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + count]]
        values_at = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[values_at:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ngspice noise file ({error})") from None
    if points < 1 or len(values) != count * points or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: garbled values")
    found = []
    for point in range(points):
        density = dict(zip(names, values[point * count:(point + 1) * count]))
        found.append((density[names[0]], *device_noise(path, density)))
    return found


def device_noise(path, density):
    if "onoise_spectrum" not in density:
        raise ValueError(f"{path}: no onoise_spectrum")
    contributions = {name[len("onoise_"):]: value for name, value in density.items()
                     if name.startswith("onoise_") and name != "onoise_spectrum"}
    # a device's figure, whose parts extend its name
    def part(name):
        return any(name[:index] in contributions for index, letter in enumerate(name) if letter == "_")
    devices = {name: value for name, value in contributions.items() if not part(name)}
    total = density["onoise_spectrum"]
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if total > 0 and abs(summed - total) > 0.02 * total:
        raise ValueError(f"{path}: device contributions sum to {summed:.3g}, not {total:.3g}")
    return total, devices


def noise_file(path, at=None):
    """Total noise density and each device's own at frequency at, or at the file's one point."""
    points = noise_points(path)
    if at is None:
        if len(points) != 1:
            raise ValueError(f"{path}: {len(points)} points, and no frequency was asked for")
        return points[0][1:]
    frequency, total, devices = min(points, key=lambda point: abs(point[0] / at - 1))
    if abs(frequency / at - 1) > 1e-3:
        raise ValueError(f"{path}: no point at {at:g} Hz")
    return total, devices


def split_noise(path, resistors, at=None):
    """Density at a gate from its own resistors, and from everything else (the line).

    resistors are instance paths, such as xn0_var.x14."""
    total, devices = noise_file(path, at)
    own = sum(value ** 2 for name, value in devices.items()
              if any(f".{resistor}." in name for resistor in resistors))
    return math.sqrt(max(total ** 2 - own, 0.0)), math.sqrt(own)


SENSED = ("vg_lb", "vg_hb", "vb_lb", "vb_hb", "vmid_lb", "vmid_hb")


def noise_deck(corner, blocks, candidates, facing):
    """.noise of every bias line and gate at the offset, the active core's noise current at the
    carrier, and ac runs of the blocks with each line's dc value stepped."""
    lines = corner.preamble("tidetank model: bias-line noise, core noise and tuning sensitivity")
    lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    lines += div2_lines()
    head = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii", "op"]
    control, op_control, op_columns = [], [], []
    step = SENSE_STEP_V
    for index, (setting, result) in enumerate(candidates):
        n = f"n{index}"
        lines += fixture(corner, n, setting.mode, setting.lb, setting.hb)
        lb_bits = " ".join("vdd" if b else "0" for b in bits(setting.lb, 4))
        hb_bits = " ".join("vdd" if b else "0" for b in bits(setting.hb, 3))
        lines += driven(f"{n}_blb", f"x{n}_blb {{p}} {{n}} {lb_bits} {n}_vmid vdd 0 bank_lb")
        lines += driven(f"{n}_bhb", f"x{n}_bhb {{p}} {{n}} {hb_bits} {n}_vmid vdd 0 bank_hb")
        lines += [f"v{n}_tune {n}_tune 0 {setting.vtune:.6g}"]
        lines += driven(f"{n}_var", f"x{n}_var {{p}} {{n}} {n}_tune {n}_vvar 0 varactor")
        lines += driven(f"{n}_buf", f"x{n}_buf {{p}} {{n}} {n}_ckp {n}_ckn {n}_vb_buf vdd 0 buffer")
        lines += [f"x{n}_div {n}_ckp {n}_ckn {n}_qp {n}_qn {n}_vb_div vdd 0 div2"]
        own = "clb" if setting.mode == 0 else "chb"
        lines += [f"b{n}_sense {n}_sense 0 v = (i(v{n}_{own}_p) - i(v{n}_{own}_n)) / 2"]

        # copies on dc sources at the operating point, each line stepped up and down
        wiring = corner.wiring
        op = {line: blocks.op[f"{setting.fixture}_{line}"] for line in wiring.lines}
        quiet = set()

        def held(prefix, cell):
            """dc sources at the operating point for the lines that the cell's copy holds"""
            found = []
            for net in wiring.held(cell):
                if (prefix, net) not in quiet:
                    quiet.add((prefix, net))
                    found.append(f"v{prefix}_{net} {prefix}_{net} 0 {op[net]:.6g}")
            return found

        for sign, delta in (("up", step), ("down", -step)):
            s = f"{n}_{sign}"
            for core in ("lb", "hb"):
                cell = f"core_{core}"
                vg, vb = op[wiring.net(cell, "vg")], op[wiring.net(cell, "vb")]
                lines += [f"v{s}_vg_{core} {s}_vg_{core} 0 {vg + delta:.6g}",
                          f"v{s}_vg0_{core} {s}_vg0_{core} 0 {vg:.6g}",
                          f"v{s}_vb_{core} {s}_vb_{core} 0 {vb + delta:.6g}",
                          f"v{s}_vb0_{core} {s}_vb0_{core} 0 {vb:.6g}"]
                lines += held(s, cell)
                for moved, still in (("vg", "vb"), ("vb", "vg")):
                    nodes = {moved: f"{s}_{moved}_{core}", still: f"{s}_{still}0_{core}",
                             "tail": f"{s}_tail_{moved}_{core}"}
                    line = wiring.core_line(f"x{s}_{moved}_{core}", cell, "{p}", "{n}",
                                            lambda port, net, nodes=nodes, s=s: nodes.get(port, f"{s}_{net}"))
                    lines += driven(f"{s}_{moved}_{core}", line)
                op_columns.append(f"{s}_vb_{core}_i")
                op_control.append(f"let {s}_vb_{core}_i = -i(v{s}_vb_{core}_p) - i(v{s}_vb_{core}_n)")

            # each further tail line of the active core, stepped alone for its gm
            cell = active_cell(setting.mode)
            core = MODES[setting.mode]["name"]
            for port, net in wiring.extra_tails(cell):
                x = f"{s}_moved_{port}_{core}"
                lines.append(f"v{x} {x} 0 {op[net] + delta:.6g}")
                nodes = {"vg": f"{s}_vg0_{core}", "vb": f"{s}_vb0_{core}", port: x, "tail": f"{x}_tail"}
                line = wiring.core_line(f"x{x}", cell, "{p}", "{n}",
                                        lambda port, net, nodes=nodes, s=s: nodes.get(port, f"{s}_{net}"))
                lines += driven(x, line)
                op_columns.append(f"{x}_i")
                op_control.append(f"let {x}_i = -i(v{x}_p) - i(v{x}_n)")
            lines += [f"v{s}_vmid {s}_vmid 0 {op['vmid'] + delta:.6g}"]
            lines += driven(f"{s}_vmid_lb", f"x{s}_vmid_lb {{p}} {{n}} {lb_bits} {s}_vmid vdd 0 bank_lb")
            lines += driven(f"{s}_vmid_hb", f"x{s}_vmid_hb {{p}} {{n}} {hb_bits} {s}_vmid vdd 0 bank_hb")

        outputs = {"vvar": f"{n}_vvar", "vg_lb": f"{n}_vg_lb", "vg_hb": f"{n}_vg_hb", "vmid": f"{n}_vmid",
                   "vb_lb": f"{n}_vb_lb", "vb_hb": f"{n}_vb_hb"}
        for _, net in wiring.extra_tails(active_cell(setting.mode)):
            outputs[net] = f"{n}_{net}"
        for cell, instance in (("varactor", f"x{n}_var"), ("core_lb", f"x{n}_clb"), ("core_hb", f"x{n}_chb")):
            for gate in facing[cell]:
                outputs[f"{cell}_{gate}"] = f"{instance}.{gate}"
        for label, node in outputs.items():
            # a sweep leaves its integrated noise as the current plot, so the densities are the one before
            control += [f"noise v({node}) vnoise_in dec {OFFSETS_PER_DECADE} {OFFSETS_HZ[0]:g} {OFFSETS_HZ[-1]:g} 1",
                        "setplot previous", f"write {n}_{label}.raw"]
        control += [f"noise v({n}_sense) vnoise_in lin 1 {TARGET_HZ:g} {TARGET_HZ:g} 1", f"write {n}_core.raw"]

        # the active core with its gate and tail gate on quiet sources: the current that its
        # ports take in common is the tail device's drain noise, which the pair passes on
        cell = active_cell(setting.mode)
        t = f"{n}_tn"
        lines += [f"v{t}_vg {t}_vg 0 {op[wiring.net(cell, 'vg')]:.6g}",
                  f"v{t}_vb {t}_vb 0 {op[wiring.net(cell, 'vb')]:.6g}"]
        lines += held(t, cell)
        nodes = {"vg": f"{t}_vg", "vb": f"{t}_vb", "tail": f"{t}_tail"}
        line = wiring.core_line(f"x{t}", cell, "{p}", "{n}", lambda port, net: nodes.get(port, f"{t}_{net}"))
        lines += driven(t, line)
        lines += [f"b{t}_sense {t}_sense 0 v = i(v{t}_p) + i(v{t}_n)"]
        control += [f"noise v({t}_sense) vnoise_in dec {OFFSETS_PER_DECADE} {OFFSETS_HZ[0]:g} {OFFSETS_HZ[-1]:g} 1",
                    "setplot previous", f"write {n}_tail_device.raw"]

    control.append("ac lin 3 {0:g} {1:g}".format(0.99 * TARGET_HZ, 1.01 * TARGET_HZ))
    columns = []
    for index, _ in enumerate(candidates):
        for sign in ("up", "down"):
            for what in SENSED:
                name = f"n{index}_{sign}_{what}"
                control.append(f"let {name}_c = imag(i(v{name}_n) - i(v{name}_p)) / (2 * pi * real(frequency))")
                columns.append(f"{name}_c")
    control += wrdata("sense", columns)
    control += [".endc", ".end"]
    # the tails' dc currents are read from the operating point, before any noise run
    head += op_control + wrdata("tailop", op_columns)
    return "\n".join(lines + head + control) + "\n"


def port_sensitivity(setting, blocks, large, result, step=1e-15):
    """df/dC at p1 and at p3 of the solved network, in Hz/F."""
    frequency, amplitudes = result["frequency"], result["amplitudes"]
    admittances = port_admittances(setting, blocks, large, frequency, amplitudes)
    gamma = -2 * math.pi * frequency * blocks.spiral(frequency).imag
    capacitance = np.diag([y.imag for y in admittances]) / (2 * math.pi * frequency)
    base, _ = two_node_resonance(gamma, capacitance)
    slopes = []
    for port in range(2):
        moved = capacitance.copy()
        moved[port, port] += step
        slopes.append((two_node_resonance(gamma, moved)[0] - base) / step)
    return slopes


def white_term(conductance, swing, q, core_density, temperature, offset=OFFSET_HZ, f0=TARGET_HZ):
    """Leeson's white term of the tank at the active port.

    conductance is the half-circuit parallel conductance G, so the differential one is G_d = G / 2,
    swing the differential peak A, and core_density the active core's differential short-circuit
    noise current in A/sqrt(Hz). P_s = A^2 G_d / 2 and F = 1 + S^2 / (4 k T G_d).
    Returns F, P_s in W and the term in dBc/Hz."""
    values = {"conductance": conductance, "swing": swing, "q": q, "core density": core_density,
              "temperature": temperature, "offset": offset, "carrier": f0}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"white term: the {name} is {value!r}, not a number of at least 0")
        if value == 0 and name != "core density":
            raise ValueError(f"white term: the {name} is 0")
    differential = conductance / 2
    factor = 1 + core_density ** 2 / (4 * BOLTZMANN * temperature * differential)
    signal_power = swing ** 2 * differential / 2
    return factor, signal_power, leeson_dbc(factor, signal_power, f0, q, offset, temperature)


def tail_sensitivity(higher, lower, step):
    """df/dI of the tail in Hz/A from the frequencies solved with the pair's current step higher
    and step lower."""
    for name, value in (("higher", higher), ("lower", lower), ("step", step)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"tail sensitivity: {name} is {value!r}, not a number")
    if step <= 0:
        raise ValueError("tail sensitivity: the current step must be positive")
    return (higher - lower) / (2 * step)


def tail_terms(dfdi, gm, line_density, device_density, offset=OFFSET_HZ):
    """FM terms of the active tail in dBc/Hz: its gate line (V/sqrt(Hz)) through the tail's gm,
    and the tail device's own drain noise current (A/sqrt(Hz))."""
    for name, value in (("df/dI", dfdi), ("gm", gm), ("line density", line_density),
                        ("device density", device_density)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"tail terms: {name} is {value!r}, not a number")
    if gm <= 0 or line_density < 0 or device_density < 0:
        raise ValueError("tail terms: gm must be positive and the densities at least 0")
    return fm_dbc(dfdi * gm, line_density, offset), fm_dbc(dfdi, device_density, offset)


def phase_noise(corner, blocks, large, candidates, facing):
    """Phase noise of each candidate setting: the white Leeson term and each line's FM term."""
    folder = corner.folder
    sense = read_table(folder / "sense", [f"n{index}_{sign}_{what}_c" for index in range(len(candidates))
                                          for sign in ("up", "down") for what in SENSED])
    wiring = corner.wiring
    columns = [f"n{index}_{sign}_vb_{core}_i" for index in range(len(candidates))
               for sign in ("up", "down") for core in ("lb", "hb")]
    columns += [f"n{index}_{sign}_moved_{port}_{MODES[setting.mode]['name']}_i"
                for index, (setting, _) in enumerate(candidates) for sign in ("up", "down")
                for port, _ in wiring.extra_tails(active_cell(setting.mode))]
    tail_op = read_table(folder / "tailop", columns)
    estimates = []
    for index, (setting, result) in enumerate(candidates):
        n = f"n{index}"
        name = MODES[setting.mode]["name"]

        def slope(what):
            up, down = sense[f"{n}_up_{what}_c"], sense[f"{n}_down_{what}_c"]
            return float(np.interp(TARGET_HZ, sense["frequency"], (up - down) / (2 * SENSE_STEP_V)))

        df_dc = port_sensitivity(setting, blocks, large, result)
        stepped = solve(Setting(setting.mode, setting.code, setting.vtune, vvar_stepped=True), blocks, large)
        sensitivity = {
            "vvar": (stepped["frequency"] - result["frequency"]) / VVAR_STEP_V,
            "vg_lb": df_dc[0] * slope("vg_lb"),
            "vg_hb": df_dc[1] * slope("vg_hb"),
            "vb_lb": df_dc[0] * slope("vb_lb"),
            "vb_hb": df_dc[1] * slope("vb_hb"),
            "vmid": df_dc[0] * slope("vmid_lb") + df_dc[1] * slope("vmid_hb"),
        }

        # the active tail moves the frequency through the swing: solved with its current stepped,
        # and carried to its gate line by the tail's gm at the operating point
        step = tail_step_current(blocks, setting)
        higher = solve(Setting(setting.mode, setting.code, setting.vtune, tail_step=1), blocks, large)
        lower = solve(Setting(setting.mode, setting.code, setting.vtune, tail_step=-1), blocks, large)
        dfdi = tail_sensitivity(higher["frequency"], lower["frequency"], step)
        currents = [float(tail_op[f"{n}_{sign}_vb_{name}_i"][0]) for sign in ("up", "down")]
        gm = (currents[0] - currents[1]) / (2 * SENSE_STEP_V)
        sensitivity[f"vb_{name}"] = dfdi * gm
        tail = {"dfdi": dfdi, "gm": gm, "step": step, "swing_up": higher["swing"], "swing_down": lower["swing"]}
        extra = {}
        for port, net in wiring.extra_tails(active_cell(setting.mode)):
            currents = [float(tail_op[f"{n}_{sign}_moved_{port}_{name}_i"][0]) for sign in ("up", "down")]
            extra[net] = (currents[0] - currents[1]) / (2 * SENSE_STEP_V)
            sensitivity[net] = dfdi * extra[net]

        # a line is read at the gates it feeds, after their own filter, and its gates' own
        # resistors are terms of their own
        spectrum = {}
        for offset in OFFSETS_HZ:
            densities, gains = {}, {}
            gated = {"vvar": ("varactor", f"x{n}_var"), "vg_lb": ("core_lb", f"x{n}_clb"),
                     "vg_hb": ("core_hb", f"x{n}_chb")}
            for line in ("vvar", "vg_lb", "vg_hb", "vmid", "vb_lb", "vb_hb"):
                label = {"vb_lb": "tail_lb", "vb_hb": "tail_hb"}.get(line, line)
                cell, instance = gated.get(line, (None, None))
                if cell is None or not facing[cell]:
                    density, _ = noise_file(folder / f"{n}_{line}.raw", offset)
                else:
                    at_gates = []
                    for gate, resistors in facing[cell].items():
                        paths = [f"{instance}.{resistor}" for resistor in resistors]
                        line_part, own = split_noise(folder / f"{n}_{cell}_{gate}.raw", paths, offset)
                        at_gates.append(line_part)
                        # one gate of the pair moves half as much capacitance as the line that feeds both
                        gains[f"{cell}_r{gate[-1]}"] = sensitivity[line] / 2
                        densities[f"{cell}_r{gate[-1]}"] = own
                    density = math.sqrt(sum(value ** 2 for value in at_gates) / len(at_gates))
                gains[label] = sensitivity[line]
                densities[label] = density
            device, _ = noise_file(folder / f"{n}_tail_device.raw", offset)
            terms = {term: fm_dbc(gains[term], densities[term], offset) for term in densities}
            terms[f"tail_{name}"], terms[f"tail_device_{name}"] = tail_terms(dfdi, gm, densities[f"tail_{name}"],
                                                                             device, offset)
            densities[f"tail_device_{name}"] = device
            for net, line_gm in extra.items():
                densities[f"tail_{net}"], _ = noise_file(folder / f"{n}_{net}.raw", offset)
                terms[f"tail_{net}"] = tail_terms(dfdi, line_gm, densities[f"tail_{net}"], 0.0, offset)[0]
            spectrum[offset] = terms
            if offset == OFFSET_HZ:
                judged_terms, judged = dict(terms), densities

        core_density, _ = noise_file(folder / f"{n}_core.raw")
        factor, signal_power, white = white_term(result["loss"], result["swing"], result["q"], core_density,
                                                 corner.temperature)
        total = power_sum_dbc(white, *judged_terms.values())
        for offset, fm in spectrum.items():
            fm["white"] = white_term(result["loss"], result["swing"], result["q"], core_density,
                                     corner.temperature, offset)[2]
            fm["total"] = power_sum_dbc(*fm.values())
        estimates.append({"setting": setting, "result": result, "white": white, "terms": judged_terms,
                          "total": total, "factor": factor, "signal_power": signal_power,
                          "densities": judged, "spectrum": spectrum, "tail": tail,
                          "sensitivity": {{"vb_lb": "tail_lb", "vb_hb": "tail_hb"}.get(line, line if line not in extra
                                                                                       else f"tail_{line}"): value
                                          for line, value in sensitivity.items()}})
    return estimates


# transistor transients for the agreement

def agreement_deck(corner, mode, starts, stop, vtune=VTUNE_MID, stem=None, cycles=AGREEMENT_CYCLES, draw=None,
                   options=TRANSIENT_OPTIONS):
    """VCO with its buffer, the buffer loaded by the clock inputs of two latches as in div2.

    Each code of starts (code: start current in A, predicted frequency in Hz) runs to stop
    and writes its last two windows of cycles with a margin to stem_code. draw, a node and a
    current, takes that dc current from the node to vss. options replace the sign-off's own."""
    root = corner.root
    stem = stem or f"agree{mode}"
    lines = corner.preamble(f"tidetank model: vco and buffer at vtune {vtune:.4g} V, mode {mode}")
    for name in ("tank", "vco"):
        lines.append(f".include {root / 'spice' / (name + '.spice')}")
    lines += [line for line in agreement_top(root) if line]
    lines += [".param code=0 start=0", ".func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}",
              "iref 0 iref 50u", "rref iref 0 1meg",
              "ven en_s 0 {vdd}", "ren en_s en 1k",
              f"vmode mode_s 0 {{vdd*{mode}}}", "rmode mode_s mode 1k"]
    for bit in range(4):
        level = f"{{vdd*bit(code, {bit})}}" if mode == 0 else "0"
        lines += [f"vlb{bit} lb{bit}_s 0 {level}", f"rlb{bit} lb{bit}_s lb{bit} 1k"]
    for bit in range(3):
        level = "{vdd}" if mode == 0 else f"{{vdd*bit(code, {bit})}}"
        lines += [f"vhb{bit} hb{bit}_s 0 {level}", f"rhb{bit} hb{bit}_s hb{bit} 1k"]
    ports = ("p1", "p2") if mode == 0 else ("p3", "p4")

    # the start current flows through the spiral at the operating point and steps off, which
    # leaves the tank at its peak current with the bias lines at their operating point
    lines += [f"vvt vtune_s 0 {vtune:.6g}", "rvt vtune_s vtune 1k",
              "xdut vdd 0 en mode lb3 lb2 lb1 lb0 hb2 hb1 hb0 vtune iref tidetank_vco",
              f"istart xdut.{ports[0]} xdut.{ports[1]} pwl(0 {{start}} {START_EDGE_S:.3e} 0)",
              f".save v(xdut.{ports[0]}) v(xdut.{ports[1]})", options]
    if draw is not None:
        lines.append(f"idraw {draw[0]} 0 dc {draw[1]:.6e}")
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code, (current, frequency) in starts.items():
        begin = max(0.0, stop - (2 * cycles + 2) / (0.9 * frequency))
        control += [f"alterparam code={code}", f"alterparam start={current:.6e}", "reset",
                    f"tran 1p {stop:.4e} {begin:.4e} {AGREEMENT_STEP_S:.1e}",
                    f"let vtank = v(xdut.{ports[0]}) - v(xdut.{ports[1]})",
                    f"wrdata {stem}_{code} vtank"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tail_node(corner, mode):
    """Node of the active core's tail inside the agreement's xdut, found from the netlists."""
    cell = active_cell(mode)
    ports, _ = subcircuit(corner.netlist, cell)
    if "tail" not in ports:
        raise ValueError(f"{cell} has no port tail")
    _, top = subcircuit(corner.root / "spice/tidetank.spice", "tidetank")
    _, vco = subcircuit(corner.root / "spice/vco.spice", "vco")
    tops = [name for name, _, model in top if model == "vco"]
    cores = [nodes for _, nodes, model in vco if model == cell]
    if len(tops) != 1 or len(cores) != 1 or len(cores[0]) != len(ports):
        raise ValueError(f"spice/tidetank.spice and spice/vco.spice hold no single vco with one {cell} "
                         f"on its {len(ports)} ports")
    return f"xdut.{tops[0]}.{cores[0][ports.index('tail')]}"


def settled_frequency(time, signal, cycles, tolerance):
    """Frequency over the last window of cycles once it holds within tolerance of the window
    before; None otherwise, or for a record of fewer than two windows."""
    edges = measure.crossings(time, signal)
    if len(edges) < 2 * cycles + 1 or np.abs(signal).max() < 0.01:
        return None
    late = cycles / (edges[-1] - edges[-1 - cycles])
    early = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    return late if abs(late - early) <= tolerance * late else None


def pushing_pair(corner, blocks, large, estimate):
    """df/dI of the transistors at the judged setting, in Hz/A: two transients started at the
    predicted swing, one with the tail current step drawn from the active tail node and one with
    it pushed in, each rerun for twice as long until its frequency settles; None if one never does."""
    setting, result = estimate["setting"], estimate["result"]
    step = estimate["tail"]["step"]
    node = tail_node(corner, setting.mode)
    start = {setting.code: (start_current(setting, blocks, large, result), result["frequency"])}
    names = {1: "push_draw", -1: "push_feed"}
    found, waiting = {}, [1, -1]
    for stop in PUSHING_STOPS_S:
        runs = []
        for sign in waiting:
            deck = corner.folder / f"{names[sign]}_{stop * 1e9:.0f}ns.sp"
            deck.write_text(agreement_deck(corner, setting.mode, start, stop, setting.vtune, names[sign],
                                           PUSHING_CYCLES, (node, sign * step), options=""))
            runs.append((sign, deck))
        with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
            for future in [pool.submit(run_deck, deck, corner.folder) for _, deck in runs]:
                future.result()
        for sign, _ in runs:
            path = corner.folder / f"{names[sign]}_{setting.code}"
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing: the pushing deck did not write it")
            data = waves.read(path)
            frequency = settled_frequency(data["time"], waves.column(data, "vtank"), PUSHING_CYCLES,
                                          PUSHING_TOLERANCE)
            if frequency is not None:
                found[sign] = frequency
        waiting = [sign for sign in waiting if sign not in found]
        if not waiting:
            return (found[1] - found[-1]) / (2 * step)
    return None


def agreement_top(root):
    """The tidetank subcircuit without its divider, whose clock inputs are loaded by two latches
    holding static data, so the buffer drives the divider's input and nothing toggles."""
    text = (root / "spice/tidetank.spice").read_text()
    body = re.search(r"^\.subckt tidetank (.*?)\n(.*?)^\.ends tidetank", text, re.M | re.S)
    if not body:
        raise ValueError("spice/tidetank.spice holds no subcircuit tidetank")
    ports = body.group(1).split()
    lines, dividers = [], []
    for line in body.group(2).splitlines():
        words = line.split()
        if words and words[-1] == "div2":
            dividers.append(words)
        else:
            lines.append(line)
    if len(dividers) != 1 or len(dividers[0]) != 9:
        raise ValueError("spice/tidetank.spice: tidetank holds no single div2 instance")
    _, clock_p, clock_n, out_p, out_n, bias, vdd, vss, _ = dividers[0]
    lines += [f"xload_m {vdd} {vss} {clock_p} {clock_n} load_mp load_mn {bias} {vdd} {vss} latch",
              f"xload_s {vdd} {vss} {clock_n} {clock_p} load_sp load_sn {bias} {vdd} {vss} latch"]
    kept = [port for port in ports if port not in (out_p, out_n)]
    return [f".subckt tidetank_vco {' '.join(kept)}", *lines, ".ends tidetank_vco"]


def settled_tank(time, signal, cycles=AGREEMENT_CYCLES):
    """Frequency and swing once both hold over two windows of cycles; None otherwise."""
    found = measure.settled(time, signal, cycles, tolerance=SWING_TOLERANCE)
    if found is None:
        return None
    edges = measure.crossings(time, signal)
    late = cycles / (edges[-1] - edges[-1 - cycles])
    early = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    if abs(late - early) > FREQUENCY_TOLERANCE * late:
        return None
    return found[0], found[1]


def start_current(setting, blocks, large, result):
    """Differential current through the spiral whose energy is that of the tank at the predicted
    swing: I = w C A / 2, with C the half-circuit capacitance of the mode at the active port."""
    frequency, amplitudes = result["frequency"], result["amplitudes"]
    admittances = port_admittances(setting, blocks, large, frequency, amplitudes)
    vector = result["vector"] / result["vector"][setting.active]
    capacitance = sum(y.imag / (2 * math.pi * frequency) * v ** 2 for y, v in zip(admittances, vector))
    return 2 * math.pi * frequency * capacitance * result["swing"] / 2


def run_agreement(corner, starts):
    """Transients of every code, each rerun to the next stop time until it settles.

    starts maps (mode, code) to its start current and predicted frequency; returns each
    setting's settled frequency and swing, or None where it never settled."""
    found, waiting = {}, dict(starts)
    for attempt in range(2):
        runs = []
        for mode in MODES:
            codes = sorted(code for (each, code) in waiting if each == mode)
            stop = AGREEMENT_STOPS_S[mode][attempt]
            for part in range(AGREEMENT_PROCESSES):
                share = {code: waiting[(mode, code)] for code in codes[part::AGREEMENT_PROCESSES]}
                if share:
                    deck = corner.folder / f"agree{mode}_{stop * 1e9:.0f}ns_{part}.sp"
                    deck.write_text(agreement_deck(corner, mode, share, stop))
                    runs.append((mode, stop, deck, share))
        with concurrent.futures.ThreadPoolExecutor(AGREEMENT_PROCESSES) as pool:
            for future in [pool.submit(run_deck, deck, corner.folder) for _, _, deck, _ in runs]:
                future.result()
        for mode, stop, deck, share in runs:
            for code in share:
                path = corner.folder / f"agree{mode}_{code}"
                if not path.is_file():
                    raise FileNotFoundError(f"{path} is missing: the agreement deck did not write it")
                data = waves.read(path)
                result = settled_tank(data["time"], waves.column(data, "vtank"))
                if result is not None:
                    found[(mode, code)] = (*result, stop)
                    del waiting[(mode, code)]
        if not waiting:
            break
    for setting in waiting:
        found[setting] = None
    return found


# flow

def small_signal(blocks):
    results = {}
    for mode, spec in MODES.items():
        for code in range(spec["codes"]):
            results[(mode, code)] = solve(Setting(mode, code, VTUNE_MID), blocks)
    return results


def agreement(found, curves):
    """Largest frequency error of the model against the transients, and of its swing, in percent."""
    frequency_error, swing_error, figures = 0.0, 0.0, {}
    for mode, spec in MODES.items():
        for code in range(spec["codes"]):
            name = f"{spec['name']}{code}"
            result = found[(mode, code)]
            if result is None:
                figures[f"tran_{name}_ghz"] = FAILING["ghz"]
                frequency_error = swing_error = FAILING["pct"]
                continue
            model = curves[(mode, code)][VTUNE_MID]
            figures[f"tran_{name}_ghz"] = result[0] / 1e9
            if frequency_error != FAILING["pct"]:
                frequency_error = max(frequency_error, abs(model["frequency"] / result[0] - 1) * 100)
                swing_error = max(swing_error, abs(model["swing"] / result[1] - 1) * 100)
    return frequency_error, swing_error, figures


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m tidetank.model").parse_args(argv)
    try:
        return predict(Corner(os.environ))
    finally:
        # a failure leaves no transient running behind it
        for process in list(RUNNING):
            process.kill()


def predict(corner):
    folder = corner.folder
    figures = {}

    # small-signal blocks, then the cores and the varactor at the predicted swing
    deck, ac_names, op_names = blocks_deck(corner)
    (folder / "blocks.sp").write_text(deck)
    run_deck(folder / "blocks.sp", folder)
    blocks = Blocks(folder, ac_names, op_names, corner.wiring.lines)
    small = small_signal(blocks)
    figures["hb_top_small_signal_ghz"] = solve(Setting(1, 0, VTUNE_HIGH), blocks)["frequency"] / 1e9

    deck, plan = large_deck(corner, blocks, small)
    (folder / "large.sp").write_text(deck)
    run_deck(folder / "large.sp", folder)
    large = Large(plan, folder)

    # every code over vtune
    curves = {}
    for mode, spec in MODES.items():
        for code in range(spec["codes"]):
            curves[(mode, code)] = {vtune: solve(Setting(mode, code, vtune), blocks, large) for vtune in VTUNE_GRID}

    for mode, spec in MODES.items():
        name = spec["name"]
        codes = range(spec["codes"])
        bottom = [curves[(mode, code)][VTUNE_LOW]["frequency"] for code in codes]
        top = [curves[(mode, code)][VTUNE_HIGH]["frequency"] for code in codes]
        figures[f"{name}_code_overlap_mhz"] = code_overlap_hz(bottom, top) / 1e6
        last = spec["codes"] - 1
        figures[f"{name}_low_ghz"] = curves[(mode, last)][VTUNE_LOW]["frequency"] / 1e9
        figures[f"{name}_high_ghz"] = curves[(mode, 0)][VTUNE_HIGH]["frequency"] / 1e9
        figures[f"{name}_low_swing_v"] = curves[(mode, last)][VTUNE_LOW]["swing"]
        figures[f"{name}_high_swing_v"] = curves[(mode, 0)][VTUNE_HIGH]["swing"]

    # in each mode that reaches the target, the code that meets it nearest mid-vtune
    candidates, tuning = [], {}
    for mode, spec in MODES.items():
        reach = {}
        for code in range(spec["codes"]):
            frequencies = [curves[(mode, code)][vtune]["frequency"] for vtune in VTUNE_GRID]
            vtune = crossing_vtune(VTUNE_GRID, frequencies, TARGET_HZ)
            if vtune is not None:
                reach[code] = vtune
        if reach:
            code = min(reach, key=lambda code: abs(reach[code] - VTUNE_MID))
            vtune = reach[code]
            setting = Setting(mode, code, vtune)
            candidates.append((setting, solve(setting, blocks, large)))
            step = 0.02
            higher = solve(Setting(mode, code, min(vtune + step, VTUNE_HIGH)), blocks, large)["frequency"]
            lower = solve(Setting(mode, code, max(vtune - step, VTUNE_LOW)), blocks, large)["frequency"]
            tuning[(mode, code)] = (higher - lower) / (min(vtune + step, VTUNE_HIGH) - max(vtune - step, VTUNE_LOW))

    estimates = []
    if candidates:
        deck, plan = stepped_deck(corner, blocks, large, candidates)
        (folder / "stepped.sp").write_text(deck)
        run_deck(folder / "stepped.sp", folder)
        large.add(Large(plan, folder, "stepped"))
        facing = {cell: gate_resistors(corner.netlist, cell) for cell in ("varactor", "core_lb", "core_hb")}
        (folder / "noise.sp").write_text(noise_deck(corner, blocks, candidates, facing))
        run_deck(folder / "noise.sp", folder)
        estimates = phase_noise(corner, blocks, large, candidates, facing)

    by_mode = {mode: None for mode in MODES}
    worst = {}
    for estimate in estimates:
        mode = estimate["setting"].mode
        if by_mode[mode] is None or estimate["total"] > by_mode[mode]:
            by_mode[mode], worst[mode] = estimate["total"], estimate
    for mode, spec in MODES.items():
        figures[f"pn_{spec['name']}_4g4_dbc"] = FAILING["dbc"] if by_mode[mode] is None else by_mode[mode]
    chosen = worse_of_modes(by_mode)
    if chosen is None:
        figures["pn_4g4_dbc"] = FAILING["dbc"]
    else:
        estimate = worst[chosen[0]]
        setting, result = estimate["setting"], estimate["result"]
        figures["pn_4g4_dbc"] = estimate["total"]
        figures["pn_white_dbc"] = estimate["white"]
        for term, value in estimate["terms"].items():
            figures[f"pn_fm_{term}_dbc"] = value
        for line, value in estimate["sensitivity"].items():
            figures[f"pn_k_{line}_mhz_per_v"] = value / 1e6
        for term, value in estimate["densities"].items():
            if term.startswith("tail_device"):
                figures[f"pn_s_{term}_pa"] = value * 1e12
            else:
                figures[f"pn_s_{term}_nv"] = value * 1e9
        tail = estimate["tail"]
        figures["pn_tail_dfdi_mhz_per_ma"] = tail["dfdi"] / 1e9
        figures["pn_tail_gm_ms"] = tail["gm"] * 1e3
        figures["pn_tail_swing_mv_per_ma"] = (tail["swing_up"] - tail["swing_down"]) / (2 * tail["step"])
        figures["pn_noise_factor"] = estimate["factor"]
        figures["pn_signal_power_mw"] = estimate["signal_power"] * 1e3
        figures["pn_conductance_ms"] = result["loss"] * 1e3
        figures["pn_q"] = result["q"]
        figures["pn_swing_v"] = result["swing"]
        figures["pn_code"] = setting.code
        figures["pn_mode"] = setting.mode
        figures["pn_vtune_v"] = setting.vtune
        figures["pn_tuning_gain_mhz_per_v"] = tuning[(setting.mode, setting.code)] / 1e6
        core = "clb" if setting.mode == 0 else "chb"
        power = corner.vdd * blocks.op[f"{setting.fixture}_{core}_i"]
        estimate["core_power"] = power
        figures["core_power_mw"] = power * 1e3
        if corner.name == "tt":
            figures["fomt_dbc"] = fomt_dbc(estimate["total"], TARGET_HZ, OFFSET_HZ, TUNING_RANGE_PCT, power)

            # the pushing pair: transistors with the same tail current step, against the model's df/dI
            pushed = pushing_pair(corner, blocks, large, estimate)
            figures["pushing_dfdi_mhz_per_ma"] = FAILING["ratio"] if pushed is None else pushed / 1e9
            figures["pushing_ratio"] = FAILING["ratio"] if not pushed else tail["dfdi"] / pushed

    # transients start at the predicted swing, so they follow the curves
    transients = None
    if corner.name == "tt":
        starts = {}
        for (mode, code), curve in curves.items():
            result = curve[VTUNE_MID]
            starts[(mode, code)] = (start_current(Setting(mode, code, VTUNE_MID), blocks, large, result),
                                    result["frequency"])
        transients = run_agreement(corner, starts)
        error, swing_error, extra = agreement(transients, curves)
        figures["freq_error_pct"] = error
        figures["swing_error_pct"] = swing_error
        figures.update(extra)
        for mode, spec in MODES.items():
            for code in range(spec["codes"]):
                figures[f"model_{spec['name']}{code}_ghz"] = curves[(mode, code)][VTUNE_MID]["frequency"] / 1e9

    chosen_estimate = None if chosen is None else worst[chosen[0]]
    write_curves(corner, curves, transients, chosen_estimate, candidates)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


CURVES_FILE = "curves.json"


def tuning_gain(curve):
    """Tuning gain between adjacent points of the vtune grid, at their midpoints, in MHz/V."""
    frequencies = [curve[vtune]["frequency"] for vtune in VTUNE_GRID]
    return ([round((a + b) / 2, 4) for a, b in zip(VTUNE_GRID[:-1], VTUNE_GRID[1:])],
            [(f1 - f0) / (v1 - v0) / 1e6 for v0, v1, f0, f1
             in zip(VTUNE_GRID[:-1], VTUNE_GRID[1:], frequencies[:-1], frequencies[1:])])


def write_curves(corner, curves, transients, estimate, candidates):
    """The datasheet's curves, in curves.json in the run folder."""
    data = {"corner": corner.name, "vdd_v": corner.vdd, "temperature_c": round(corner.temperature - 273.15, 2),
            "vtune_v": list(VTUNE_GRID), "modes": {}, "transients": None, "phase_noise": None,
            "tuning_gain": {}}
    reaching = {setting.mode: setting.code for setting, _ in candidates}
    for mode, spec in MODES.items():
        codes = range(spec["codes"])
        data["modes"][spec["name"]] = {
            "held": spec["held"],
            "frequency_ghz": [[curves[(mode, code)][v]["frequency"] / 1e9 for v in VTUNE_GRID] for code in codes],
            "swing_v": [[curves[(mode, code)][v]["swing"] for v in VTUNE_GRID] for code in codes]}

        # the code that reaches the target nearest mid-vtune, else the one nearest it at mid-vtune
        code = reaching.get(mode)
        if code is None:
            code = min(codes, key=lambda code: abs(curves[(mode, code)][VTUNE_MID]["frequency"] - TARGET_HZ))
        vtunes, gains = tuning_gain(curves[(mode, code)])
        data["tuning_gain"][spec["name"]] = {"code": code, "reaches_target": mode in reaching,
                                             "vtune_v": vtunes, "gain_mhz_per_v": gains}

    if transients is not None:
        data["transients"] = {"vtune_v": VTUNE_MID}
        for mode, spec in MODES.items():
            rows = []
            for code in range(spec["codes"]):
                found = transients[(mode, code)]
                rows.append(None if found is None else {"frequency_ghz": found[0] / 1e9, "swing_v": found[1],
                                                        "stop_ns": found[2] * 1e9})
            data["transients"][spec["name"]] = rows

    if estimate is not None:
        setting = estimate["setting"]
        spectrum = estimate["spectrum"]
        terms = sorted({term for values in spectrum.values() for term in values} - {"total"})
        result = estimate["result"]
        data["phase_noise"] = {"mode": MODES[setting.mode]["name"], "code": setting.code,
                               "vtune_v": setting.vtune, "carrier_ghz": TARGET_HZ / 1e9,
                               "core_power_mw": estimate["core_power"] * 1e3, "white_dbc": estimate["white"],
                               "noise_factor": estimate["factor"], "q": result["q"], "swing_v": result["swing"],
                               "conductance_ms": result["loss"] * 1e3,
                               "signal_power_mw": estimate["signal_power"] * 1e3,
                               "tail_dfdi_mhz_per_ma": estimate["tail"]["dfdi"] / 1e9,
                               "offset_hz": list(spectrum), "total_dbc": [values["total"] for values in spectrum.values()],
                               "terms_dbc": {term: [None if values[term] == -math.inf else values[term]
                                                             for values in spectrum.values()] for term in terms}}

    # a term with no sensitivity is null, and any other value that is not a number fails
    if not all_finite(data):
        raise ValueError(f"{CURVES_FILE}: a curve holds a value that is not a number")
    (corner.folder / CURVES_FILE).write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")


def all_finite(value):
    if isinstance(value, float):
        return math.isfinite(value)
    if isinstance(value, dict):
        return all(all_finite(item) for item in value.values())
    if isinstance(value, (list, tuple)):
        return all(all_finite(item) for item in value)
    return True


if __name__ == "__main__":
    sys.exit(main())
