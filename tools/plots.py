"""Datasheet plots from the runs' saved results."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss", "ff")
VCTRL = (0.30, 0.42, 0.55)        # vlow, vmid and vhigh of the ring bench


def ring_values(path):
    """name = number lines of a ring bench's log."""
    values = {}
    for line in path.read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    return values


def tuning(folder, target):
    """Every band over the control window, from the ring bench at the drawn wire load, at 0 and 105 C."""
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9, 3.4), dpi=110, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for corner, axes in zip(CORNERS, panels):
        for temp, style in ((0, "-"), (105, "--")):
            path = Path(folder) / f"{corner}_temp_{temp}" / "command.log"
            if not path.exists():
                raise SystemExit(f"plots: {path} is missing")
            values = ring_values(path)
            for band in range(8):
                try:
                    points = [values[f"f_vlow_ghz_b{band}"], values[f"f_mid_ghz_b{band}"], values[f"f_vhigh_ghz_b{band}"]]
                except KeyError as missing:
                    raise SystemExit(f"plots: {path} has no {missing.args[0]}") from None
                axes.plot(VCTRL, points, style, color=colours[band], marker=".",
                          label=f"band {band}" if temp == 0 else None)
        axes.axhspan(3.0, 4.0, color="0.9", zorder=0)
        axes.set_title(f"{corner}, 0 C solid, 105 C dashed", fontsize=9)
        axes.set_xlabel("vctrl (V)")
    panels[0].set_ylabel("clk0 (GHz)")
    panels[-1].legend(fontsize=7, ncol=2)
    figure.suptitle("Band plan: ring, phase buffers and regulator on transistors (ring bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


def lock(folder, target, name="lock_errors.txt", title="Whole loop on transistors, tt, from preset codes"):
    """Phase error and vctrl at each reference edge."""
    path = Path(folder) / name
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise SystemExit(f"plots: {path} holds {data.shape} values, not two columns of cycles")
    cycles = np.arange(data.shape[0])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    style = ".-" if data.shape[0] <= 60 else "-"
    top.plot(cycles, data[:, 0] * 1e12, style)
    top.axhspan(-50, 50, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(cycles, data[:, 1], style)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(target)


def lock_settling(folder, target):
    """The loop bench's settling run alone (make lock)."""
    lock(folder, target, "settle_transient.txt", "Settling run at tt, ring and divider behavioural")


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


def noise(folder, target):
    path = Path(folder) / "phase_noise.txt"
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing")
    with open(path) as file:
        names = file.readline().lstrip("#").split()
    data = np.loadtxt(path, ndmin=2)
    if len(names) != data.shape[1] or names[0] != "offset_hz":
        raise SystemExit(f"plots: {path} has {data.shape[1]} columns for {len(names)} names")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for index, name in enumerate(names[1:], start=1):
        source = name.removesuffix("_dbc")
        label = "ring, free-running" if source == "ring_free" else source
        style = {"ring_free": dict(color="0.6", linestyle=":"), "total": dict(color="k", linewidth=2)}.get(source, {})
        axes.semilogx(data[:, 0], data[:, index], label=label, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Phase noise by source at 4 GHz, tt (estimate)", fontsize=10)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock, "lock_settling": lock_settling, "settling": settling, "noise": noise}[sys.argv[1]](*sys.argv[2:4])
