"""Figures of each bench, from the files its deck wrote: python3 -m kaybiq.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .data import column, emit, read_devices, read_marks, read_rows, read_scalars, read_table, scale
from .measure import MeasureError

RT_TARGET_OHM = 50e3
LED_AMPLITUDES_A = (1.0e-6, 0.5e-6)
TRIM_CODES = 16

# Devices that are meant to be saturated: every conducting MOS of at least this length. Shorter
# ones are switches and gates, which work in triode.
SATURATED_MIN_LENGTH_M = 0.6e-6
CONDUCTING_MIN_A = 20e-9
DIODE_TOLERANCE_V = 1e-3
# Series stacks in the bias make one long device from several; their lower members work in triode.
STACKED = ("xbias.xmte", "xbias.xmrefh", "xbias.xmch")


def check_trim(folder):
    """Fail the bench unless its trim search found a code from 0 to 15 with a measured f0."""
    values = read_scalars(folder / "run.log")
    for name in ("trim_code", "trim_f0_mhz"):
        if name not in values:
            raise MeasureError(f"the trim search printed no {name}")
    code, f0 = values["trim_code"], values["trim_f0_mhz"]
    if code != int(code) or not 0 <= code < TRIM_CODES:
        raise MeasureError(f"the trim search found no code (trim_code = {code:g})")
    if not f0 > 0:
        raise MeasureError(f"the trim search measured no f0 at code {int(code)}")
    return int(code)


def ac_response(path):
    """f0, the gain at f0 as a share of the gain at the first point, and that gain, from a wrdata of v(OUT)."""
    table = read_table(path)
    freq = column(table, "frequency")
    real, imag = column(table, "v(out).re"), column(table, "v(out).im")
    f0 = measure.f0_at_phase(freq, real, imag)
    gain = measure.magnitude_at(freq, real, imag, freq[0])
    return f0, measure.magnitude_at(freq, real, imag, f0) / gain, gain


def ac(folder):
    check_trim(folder)
    f0, gain_f0, gain = ac_response(folder / "ac.txt")
    emit("f0_mhz", f0 / 1e6)
    emit("gain_lf_kohm", gain / 1e3)
    emit("gain_f0", gain_f0)
    table = read_table(folder / "ac.txt")
    emit("f3db_mhz", measure.corner_frequency(column(table, "frequency"), column(table, "v(out).re"),
                                              column(table, "v(out).im")) / 1e6)


def dc(folder):
    check_trim(folder)
    table = read_table(folder / "dc.txt")
    current = scale(table)
    output = column(table, "v_out_sg")
    emit("rt_kohm", measure.dc_slope(current, output, 0.25e-6, 1.25e-6) / 1e3)
    emit("vos0_mv", float(np.interp(0.0, current, output)) * 1e3)


def noise(folder):
    check_trim(folder)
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
            # The extracted core renumbers its devices, so they count as one block.
            block = path[3] if path[3].startswith("x") else "core"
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
    active, powerdown = idd_currents(folder)
    emit("active_ua", active * 1e6)
    emit("pd_na", powerdown * 1e9)


def idd_currents(folder):
    """Mean supply current over the last microsecond active and in power-down, from idd.txt and the marks in run.log."""
    table = read_table(folder / "idd.txt")
    time = column(table, "time")
    supply = -column(table, "i(vdd)")
    marks = read_marks(folder / "run.log")
    active_end, pd_end = marks["active_end"], marks["pd_end"]
    active = measure.mean_between(time, supply, active_end - 1e-6, active_end)
    powerdown = measure.mean_between(time, supply, pd_end - 1e-6, pd_end)
    # A supply that delivers current has a negative branch current in ngspice; a positive one
    # here means the sign or the source is wrong, and a negative figure would pass a max row.
    if active <= 0 or powerdown <= 0:
        raise MeasureError(f"supply current is not positive ({active:g} A active, {powerdown:g} A in power-down)")
    return active, powerdown


def wake(folder):
    check_trim(folder)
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
    check_trim(folder)
    table = read_table(folder / "ac.txt")
    freq, real, imag = column(table, "frequency"), column(table, "v(out).re"), column(table, "v(out).im")
    f0 = measure.f0_at_phase(freq, real, imag)
    step = read_table(folder / "step.txt")
    start = read_marks(folder / "run.log")["step"]
    rise = measure.rise_time(column(step, "time"), column(step, "v_out_sg"), start)
    estimate = measure.tester_f0(rise, measure.RISE_CONSTANT_TYPICAL)
    emit("rise_constant_ac", measure.rise_constant_from_ac(freq, real, imag))
    emit("f0_ac_mhz", f0 / 1e6)
    emit("rise_ns", rise * 1e9)
    emit("f0_step_mhz", estimate / 1e6)
    emit("f0_error_pct", measure.percent_error(estimate, f0))


def pulse(folder):
    check_trim(folder)
    table = read_table(folder / "pulse.txt")
    time = column(table, "time")
    output = column(table, "v_out_sg")
    marks = read_marks(folder / "run.log")
    errors = []
    for cycle, amplitude in enumerate(LED_AMPLITUDES_A, start=1):
        ambient = measure.sample(time, output, marks[f"ambient{cycle}"], 50e-9)
        led = measure.sample(time, output, marks[f"led{cycle}"], 50e-9)
        expected = RT_TARGET_OHM * amplitude
        emit(f"led_input{cycle}_ua", amplitude * 1e6)
        emit(f"expected{cycle}_mv", expected * 1e3)
        emit(f"ambient{cycle}_mv", ambient * 1e3)
        emit(f"led{cycle}_mv", led * 1e3)
        errors.append(100 * ((led - ambient) - expected) / expected)
        emit(f"error{cycle}_pct", errors[-1])
    emit("error_pct", abs(measure.worst(errors)))


def thd(folder):
    check_trim(folder)
    table = read_table(folder / "thd.txt")
    marks = read_marks(folder / "run.log")
    emit("thd_db", measure.thd_db(column(table, "time"), column(table, "v_out_sg"), marks["frequency"],
                                  marks["start"], int(marks["periods"])))


def window(folder):
    """Window of signal ground over which the gains hold, and the room left at each edge.

    The nodes rest at their measured zero-input levels at the nominal VSG, and the step to full
    scale and back takes each node through its measured excursion from rest. A shift of VSG moves
    every rest level with it, so the margin at an edge is the edge's distance from the nominal
    VSG less the largest excursion towards it."""
    check_trim(folder)
    rows = read_rows(folder / "run.log", "window")
    if rows.shape[1] != 3:
        raise MeasureError("window rows need a level and two gains")
    nominal = read_marks(folder / "run.log")["nominal"]
    edges = [measure.window(rows[:, 0], rows[:, k], nominal, 0.02) for k in (1, 2)]
    low, high = max(edge[0] for edge in edges), min(edge[1] for edge in edges)
    table = read_table(folder / "swing.txt")
    time = column(table, "time")
    step = read_marks(folder / "run.log")["step"]
    lowest, highest = 0.0, 0.0
    for node in ("n1", "n2", "out"):
        level = column(table, f"{node}_sg")
        rest = measure.sample(time, level, step)
        down, up = measure.excursion(time, level, step, rest)
        emit(f"rest_{node}_mv", rest * 1e3)
        emit(f"swing_{node}_mv", (up - down) * 1e3)
        lowest, highest = min(lowest, down), max(highest, up)
    emit("window_low_v", low)
    emit("window_high_v", high)
    emit("window_mv", (high - low) * 1e3)
    emit("margin_low_mv", (nominal - low + lowest) * 1e3)
    emit("margin_high_mv", (high - nominal - highest) * 1e3)


def op(folder):
    """Least saturation margin, Vds - Vdsat, over the conducting MOS meant to be saturated,
    at rest and at full scale."""
    check_trim(folder)
    least = {}
    for state in ("rest", "full"):
        devices = read_devices(folder / "run.log", f"op: {state}")
        margins = saturation_margins(devices)
        name, margin = min(margins.items(), key=lambda item: item[1])
        print(f"op {state}: least margin {margin * 1e3:.1f} mV at {name}", file=sys.stderr)
        emit(f"margin_{state}_mv", margin * 1e3)
        emit(f"counted_{state}", len(margins))
        least[state] = margin
    emit("margin_mv", min(least.values()) * 1e3)


def saturation_margins(devices):
    """Vds - Vdsat of every device that conducts and is long enough to be a current source."""
    margins = {}
    for device in devices:
        values = [device.get(key) for key in ("vds", "vdss", "ids", "l")]
        if any(value is None for value in values):
            continue
        vds, vdss, ids, length = values
        if length < SATURATED_MIN_LENGTH_M or abs(ids) < CONDUCTING_MIN_A:
            continue
        if any(part in device["name"] for part in STACKED):
            continue
        # A diode-connected device is saturated by its connection, whatever PSP's vdss says in weak inversion.
        vgs = device.get("vgs")
        if vgs is not None and abs(vds - vgs) < DIODE_TOLERANCE_V:
            continue
        margins[device["name"]] = abs(vds) - abs(vdss)
    if not margins:
        raise MeasureError("no conducting MOS long enough to be a current source")
    return margins


def supply(folder):
    """OUT's response to a step on VDD: the peak deviation and the shift that stays."""
    check_trim(folder)
    table = read_table(folder / "supply.txt")
    time = column(table, "time")
    output = column(table, "v_out_sg")
    marks = read_marks(folder / "run.log")
    before = measure.sample(time, output, marks["step"], 100e-9)
    down, up = measure.excursion(time, output, marks["step"], before)
    emit("out_peak_mv", measure.worst([down, up]) * 1e3)
    emit("out_shift_mv", (measure.sample(time, output, marks["end"], 100e-9) - before) * 1e3)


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


BENCHES = {function.__name__: function for function in
           (ac, dc, noise, idd, wake, startup, tester, pulse, thd, window, op, supply, cfloop)}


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
