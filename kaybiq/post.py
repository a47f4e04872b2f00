"""Figures of each bench, from the files its deck wrote: python3 -m kaybiq.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .data import column, emit, read_marks, read_rows, read_scalars, read_table, scale
from .measure import MeasureError

# Filter nodes rest at VSG and swing this far each way at full scale (1.25 uA).
SWING_DOWN_V = 0.036
SWING_UP_V = 0.060

# 10-90 % rise constant of the tester's f0 estimate, f0 times rise time. The ideal Q = 0.707 value
# is 0.342. This one comes from the tester bench at tt on the schematic (f0 0.99967 MHz in AC, rise
# 232.82 ns), so it holds the typical outside-loop phase and the row sees only its spread.
RISE_CONSTANT = 0.2327

RT_TARGET_OHM = 50e3
LED_AMPLITUDES_A = (1.0e-6, 0.5e-6)


def ac(folder):
    table = read_table(folder / "ac.txt")
    freq = column(table, "frequency")
    f0 = measure.f0_at_phase(freq, column(table, "v(out).re"), column(table, "v(out).im"))
    emit("f0_mhz", f0 / 1e6)
    gain = measure.magnitude_at(freq, column(table, "v(out).re"), column(table, "v(out).im"), freq[0])
    emit("gain_lf_kohm", gain / 1e3)


def dc(folder):
    table = read_table(folder / "dc.txt")
    current = scale(table)
    output = column(table, "v_out_sg")
    emit("rt_kohm", measure.dc_slope(current, output, 0.25e-6, 1.25e-6) / 1e3)
    emit("vos0_mv", float(np.interp(0.0, current, output)) * 1e3)


def noise(folder):
    table = read_table(folder / "noise.txt")
    freq = column(table, "frequency")
    emit("in_rms_na", measure.integrated_noise(freq, column(table, "inoise_spectrum"), 1e3, 1e6) * 1e9)
    shares = block_shares(read_scalars(folder / "noise_total.txt"))
    for block, value in sorted(shares.items()):
        emit(f"in_share_{block}_na", value * 1e9)


def block_shares(totals):
    """Input-referred noise of each block, root sum of its devices' integrated contributions.

    ngspice names a device's contribution inoise_total_<device path>; the top instance below
    the bench's own (xdut) names the block, and for the core one level deeper."""
    prefix = "inoise_total_"
    names = {name for name in totals if name.startswith(prefix) and " " not in name}
    shares = {}
    for name, value in totals.items():
        # A sub-source is named as its device plus a suffix (_flicker, _idid, ...); only device totals are summed.
        if name not in names or _is_sub_source(name, names):
            continue
        path = name[len(prefix):].split(".")
        if len(path) < 3 or path[1] != "xdut":
            continue
        block = path[2]
        if block == "xcore" and len(path) > 4:
            block = path[3]
        block = block[1:] if block.startswith("x") else block
        if block.startswith(("c1", "c2")):
            block = "capacitors"
        elif block.startswith("w_"):
            block = "wires"
        shares[block] = shares.get(block, 0.0) + value ** 2
    if not shares:
        raise MeasureError("no device contributions found under xdut")
    return {block: power ** 0.5 for block, power in shares.items()}


def _is_sub_source(name, names):
    """True where the name, cut at one of its underscores, is another entry of names."""
    return any(name[:cut] in names for cut, letter in enumerate(name) if letter == "_")


def idd(folder):
    table = read_table(folder / "idd.txt")
    time = column(table, "time")
    supply = -column(table, "i(vdd)")
    marks = read_marks(folder / "run.log")
    active_end, pd_end = marks["active_end"], marks["pd_end"]
    emit("active_ua", measure.mean_between(time, supply, active_end - 1e-6, active_end) * 1e6)
    emit("pd_na", measure.mean_between(time, supply, pd_end - 1e-6, pd_end) * 1e9)


def wake(folder):
    table = read_table(folder / "wake.txt")
    time = column(table, "time")
    output = column(table, "v_out_sg")
    release = read_marks(folder / "run.log")["release"]
    emit("settle_us", measure.settling_time(time, output, release, 0.01) * 1e6)
    emit("final_mv", output[-1] * 1e3)


def startup(folder):
    table = read_table(folder / "startup.txt")
    time = column(table, "time")
    release = read_marks(folder / "run.log")["release"]
    names = [name for name in table if name.startswith("i(vprobe_")]
    if not names:
        raise MeasureError("no bias probe currents in startup.txt")
    times = {}
    for name in names:
        times[name[len("i(vprobe_"):-1]] = measure.settling_time(time, column(table, name), release, 0.01)
    for name, value in sorted(times.items()):
        emit(f"settle_{name}_us", value * 1e6)
    emit("bias_us", measure.worst(times.values()) * 1e6)


def tester(folder):
    table = read_table(folder / "ac.txt")
    f0 = measure.f0_at_phase(column(table, "frequency"), column(table, "v(out).re"), column(table, "v(out).im"))
    step = read_table(folder / "step.txt")
    start = read_marks(folder / "run.log")["step"]
    rise = measure.rise_time(column(step, "time"), column(step, "v_out_sg"), start)
    estimate = measure.tester_f0(rise, RISE_CONSTANT)
    emit("f0_ac_mhz", f0 / 1e6)
    emit("rise_ns", rise * 1e9)
    emit("f0_step_mhz", estimate / 1e6)
    emit("f0_error_pct", measure.percent_error(estimate, f0))


def pulse(folder):
    table = read_table(folder / "pulse.txt")
    time = column(table, "time")
    output = column(table, "v_out_sg")
    marks = read_marks(folder / "run.log")
    errors = []
    for cycle, amplitude in enumerate(LED_AMPLITUDES_A, start=1):
        ambient = measure.sample(time, output, marks[f"ambient{cycle}"], 50e-9)
        led = measure.sample(time, output, marks[f"led{cycle}"], 50e-9)
        expected = RT_TARGET_OHM * amplitude
        emit(f"ambient{cycle}_mv", ambient * 1e3)
        emit(f"led{cycle}_mv", led * 1e3)
        errors.append(100 * ((led - ambient) - expected) / expected)
        emit(f"error{cycle}_pct", errors[-1])
    emit("error_pct", abs(measure.worst(errors)))


def thd(folder):
    table = read_table(folder / "thd.txt")
    marks = read_marks(folder / "run.log")
    emit("thd_db", measure.thd_db(column(table, "time"), column(table, "v_out_sg"), marks["frequency"],
                                  marks["start"], int(marks["periods"])))


def window(folder):
    rows = read_rows(folder / "run.log", "window")
    if rows.shape[1] != 3:
        raise MeasureError("window rows need a level and two gains")
    nominal = read_marks(folder / "run.log")["nominal"]
    edges = [measure.window(rows[:, 0], rows[:, k], nominal, 0.02) for k in (1, 2)]
    low, high = max(edge[0] for edge in edges), min(edge[1] for edge in edges)
    emit("window_low_v", low)
    emit("window_high_v", high)
    emit("margin_low_mv", (nominal - SWING_DOWN_V - low) * 1e3)
    emit("margin_high_mv", (high - nominal - SWING_UP_V) * 1e3)


def cfloop(folder):
    voltage = read_table(folder / "loop_voltage.txt")
    current = read_table(folder / "loop_current.txt")
    freq = scale(voltage)
    if not np.array_equal(freq, scale(current)):
        raise MeasureError("the two injection runs have different frequencies")
    t_voltage = column(voltage, "t_voltage.re") + 1j * column(voltage, "t_voltage.im")
    t_current = column(current, "t_current.re") + 1j * column(current, "t_current.im")
    loop = measure.loop_gain(t_voltage, t_current)
    margin, unity = measure.phase_margin(freq, loop.real, loop.imag)
    emit("pm_deg", margin)
    emit("unity_mhz", unity / 1e6)
    gain = read_table(folder / "follower_gain.txt")
    real, imag = column(gain, "gain.re"), column(gain, "gain.im")
    emit("gain_1mhz", measure.magnitude_at(scale(gain), real, imag, 1e6))
    emit("phase_1mhz_deg", float(np.interp(6.0, np.log10(scale(gain)), measure.phase_deg(real, imag))))


BENCHES = {function.__name__: function for function in (ac, dc, noise, idd, wake, startup, tester, pulse, thd, window, cfloop)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m kaybiq.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
