"""Writes doc/function_tt.png from the waveforms of `make sim`."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tidetank import waves

folder = sys.argv[1] if len(sys.argv) > 1 else "build/run/function/spec/function/tt"
figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
for axis, mode, title in zip(axes, ("lb", "hb"), ("mode 0, lb 8, hb 7", "mode 1, hb 4, lb 0")):
    data = waves.read(f"{folder}/function_{mode}.txt")
    time = data["time"]
    keep = time >= time[-1] - 2e-9
    axis.plot(time[keep] * 1e9, data["vtank"][keep], label="tank, active core ports")
    axis.plot(time[keep] * 1e9, data["vdiv"][keep], label="div_p - div_n")
    axis.set_title(f"{title}, vtune 0.55 V, tt (function bench, tank core extracted)", fontsize=9)
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
axes[-1].set_xlabel("time (ns)")
figure.tight_layout()
figure.savefig("doc/function_tt.png", dpi=80)
