"""Datasheet plots from the runs' saved results."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def tuning(folder, target):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    found = 0
    for corner in CORNERS:
        path = Path(folder) / corner / "blocks.json"
        if not path.exists():
            continue
        found += 1
        data = json.loads(path.read_text())
        axes.plot(data["vctrl_points"], np.array(data["f_by_vctrl"]) / 1e9, "o-", label=f"{corner}, band {data['band']}")
    if not found:
        raise SystemExit(f"plots: no blocks.json under {folder}")
    axes.axhspan(3.0, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk0 (GHz)")
    axes.set_title("Tuning at N = 14, band chosen at vmid (loop bench)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def lock(folder, target):
    path = Path(folder) / "lock_errors.txt"
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    cycles = np.arange(data.shape[0])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot(cycles, data[:, 0] * 1e12, ".-")
    top.axhspan(-50, 50, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title("Whole loop on transistors, tt, from preset codes")
    bottom.plot(cycles, data[:, 1], ".-")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(target)


def settling(folder, target):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    found = 0
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        path = Path(folder) / corner / "settle_errors.txt"
        if not path.exists():
            continue
        found += 1
        data = np.loadtxt(path, ndmin=2)
        cycles = np.arange(data.shape[0])
        axes.plot(cycles, data[:, 0] * 1e12, "-", color=colour, label=f"{corner}, settling run")
        axes.plot(cycles, data[:, 1] * 1e12, ":", color=colour, label=f"{corner}, model")
    if not found:
        raise SystemExit(f"plots: no settle_errors.txt under {folder}")
    axes.axhspan(-50, 50, color="0.93", zorder=0)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error at the PFD (ps)")
    axes.set_title("Loop bench, N = 14, from a 100 ps phase error")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock, "settling": settling}[sys.argv[1]](*sys.argv[2:4])
