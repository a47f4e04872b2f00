"""Datasheet plots from the folders of one full sign-off run, at tt, slow and fast."""
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kaybiq.data import column, read_marks, read_table

RUN = Path("build/signoff/kaybiq/spec")
LIMITS = Path("signoff/kaybiq.limits.toml")
OUT = Path("doc/plots")
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class MissingRun(Exception):
    pass


# Each plot names the run it was drawn from under its title.
run_name = ""


def limit(name, key):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    for row in rows:
        if row["name"] == name:
            return row[key]
    raise KeyError(f"no row {name} in {LIMITS}")


def folder(bench, corner):
    path = RUN / bench / corner
    if not path.is_dir():
        raise MissingRun(path)
    return path


def ac_plot():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    low, high = limit("f0", "min") * 1e6, limit("f0", "max") * 1e6
    for corner in CORNERS:
        table = read_table(folder("ac", corner) / "ac.txt")
        freq = column(table, "frequency")
        response = column(table, "v(out).re") + 1j * column(table, "v(out).im")
        top.semilogx(freq, 20 * np.log10(np.abs(response) / np.abs(response[0])), color=COLOURS[corner], label=corner)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(response))), color=COLOURS[corner])
    for axis in (top, bottom):
        axis.axvspan(low, high, color="grey", alpha=0.15)
        axis.grid(True, which="both", linewidth=0.3)
    bottom.axhline(-90, color="grey", linewidth=0.5)
    top.set_ylabel("gain to DC (dB)")
    top.set_ylim(-40, 5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("ac, after trim; band: f0 limits")
    top.legend(fontsize=8)
    save(figure, "ac.png")


def noise_plot():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        table = read_table(folder("noise", corner) / "noise.txt")
        freq = column(table, "frequency")
        density = column(table, "inoise_spectrum")
        cumulative = np.sqrt(np.concatenate(([0.0], np.cumsum(np.diff(freq) * 0.5 * (density[1:] ** 2 + density[:-1] ** 2)))))
        top.loglog(freq, density * 1e12, color=COLOURS[corner], label=corner)
        bottom.semilogx(freq, cumulative * 1e9, color=COLOURS[corner], label=corner)
    bottom.axhline(limit("noise", "max"), color="black", linewidth=0.8, linestyle="--", label="limit")
    top.set_ylabel("input noise (pA/rtHz)")
    top.set_title("noise, .noise estimate: density and integral from 1 kHz")
    top.grid(True, which="both", linewidth=0.3)
    top.legend(fontsize=8)
    bottom.set_ylabel("integrated (nA rms)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    save(figure, "noise.png")


def wake_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        path = folder("wake", corner)
        table = read_table(path / "wake.txt")
        release = read_marks(path / "run.log")["release"]
        time = column(table, "time")
        output = column(table, "v_out_sg")
        axis.plot((time - release) * 1e6, output * 1e3, color=COLOURS[corner], label=corner)
    axis.axvline(limit("wake", "max"), color="black", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xlim(-0.5, 8)
    finish(figure, axis, "time after PD release (us)", "V(OUT) - V(VSG) (mV)", "wake, 1 uA input", "wake.png")


def pulse_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        table = read_table(folder("pulse", corner) / "pulse.txt")
        axis.plot(column(table, "time") * 1e6, column(table, "v_out_sg") * 1e3, color=COLOURS[corner], label=corner)
    finish(figure, axis, "time (us)", "V(OUT) - V(VSG) (mV)", "pulse, two wake cycles", "pulse.png")


def finish(figure, axis, xlabel, ylabel, title, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, name)


def save(figure, name):
    figure.text(0.99, 0.005, run_name, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name, dpi=80)
    plt.close(figure)


def main(argv):
    global run_name
    if len(argv) != 2 or not argv[1].strip():
        print("usage: plots.py 'RUN' (the sign-off run the folders come from, e.g. '.ci/run on a clean clone of 1a2b3c4')")
        return 2
    run_name = f"run: {argv[1].strip()}"
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (ac_plot, noise_plot, wake_plot, pulse_plot):
            plot()
    except MissingRun as missing:
        print(f"plots: no run folder {missing}; run 'make signoff' first, since the plots come from that run")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
