"""Datasheet plots from the last sign-off run's tt folders (schematic)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kaybiq.data import column, read_table

RUNS = Path("build/signoff/kaybiq/spec")
OUT = Path("doc/plots")


def ac_plot():
    table = read_table(RUNS / "ac/tt/ac.txt")
    freq = column(table, "frequency")
    response = column(table, "v(out).re") + 1j * column(table, "v(out).im")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.semilogx(freq, 20 * np.log10(np.abs(response) / 1e3))
    top.set_ylabel("|V(OUT)/I(IN)| (dB kohm)")
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(response))))
    bottom.axhline(-90, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("ac bench, tt, schematic, after trim")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "ac_tt.png", dpi=80)


def pulse_plot():
    table = read_table(RUNS / "pulse/tt/pulse.txt")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(column(table, "time") * 1e6, column(table, "v_out_sg") * 1e3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V(OUT) - V(VSG) (mV)")
    axis.set_title("pulse bench, tt, schematic: two wake cycles")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "pulse_tt.png", dpi=80)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    ac_plot()
    pulse_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
