"""Figures of each bench, from the files its deck wrote: python3 -m kaybiq.post BENCH [FOLDER]."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .data import column, emit, read_devices, read_marks, read_netlist, read_rows, read_scalars, read_table, scale
from .measure import MeasureError

RT_TARGET_OHM = 50e3
LED_AMPLITUDES_A = (1.0e-6, 0.5e-6)
TRIM_CODES = 16

# WAKE, POWER-UP AND START-UP
WAKE_INPUT_A = 1e-6
FINAL_TOLERANCE = 0.2
POWERUP_INPUT_A = 0.5e-6
SUPPLY_LOW_V = 1.14
# VDD counts as in range half a millivolt under its floor, so a ramp that ends exactly there still crosses.
SUPPLY_MARGIN_V = 0.5e-3
SETTLE_TOLERANCE = 0.01
BIAS_LINES = ("ibf1", "ibf2", "ibr", "ibc", "ibt")
BIAS_OP_TOLERANCE = 0.05

# Switches and logic work in triode, so the saturation row leaves out every MOS whose gate sits on
# one of these nets: power-down, hold, test and trim controls, the pin buffers and the HOLD timer's Schmitt trigger.
SWITCH_GATES = frozenset(
    ["pd", "pdn", "pdx", "pdxb", "hold", "holdb", "hs", "capn", "test", "tstn", "tstx", "tstxb"]
    + [f"{net}{bit}" for net in ("trim", "trn", "ten") for bit in range(4)])
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CONDUCTING_MIN_A = 20e-9
DIODE_TOLERANCE_V = 1e-3
# Series stacks in the bias make one long device from several; their lower members work in triode.
STACKED = ("xbias.xmrefh", "xbias.xmch")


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
    # A deck that includes the core's schematic itself leaves it in run.sp.
    core = core_blocks(read_netlist(folder / "cells.spice", folder / "run.sp"))
    shares = block_shares(read_scalars(folder / "noise_total.txt"), core)
    for block, value in sorted(shares.items()):
        emit(f"in_share_{block}_na", value * 1e9)


# BLOCKS OF THE CORE
# Magic names a net inside a block after the block's instance (xcf_a, xota1_sa); the core's pins
# and its own nets (N1, N2, VDDO) keep their names.
CORE_BLOCKS = {"xcf": "cf", "xota1": "ota1", "xota2": "ota2"}
CORE_NETS = ("n1", "n2", "vddo", "0")
CORE_PIN_OWNERS = {"in": "cf", "ibc": "cf", "ibf1": "ota1", "ibf2": "ota2"}
OTA_INPUTS = {"n1": "ota1", "n2": "ota2"}
SHARE_BLOCKS = ("cf", "ota1", "ota2", "otr", "bias")


def core_blocks(circuits, cell="kb_core"):
    """Block of every element of the core, by element name, from the nets of the run's own netlist.

    An extracted element is placed by a net named after its block, by a core pin that only one
    block uses, or through Magic's unnamed nets (net_...) from elements already placed. Elements on
    shared nets alone are placed by what they connect: dummies (a charge dummy on VSG among them),
    C1 and C2, the HOLD clamps on each OTA's input, the OTAs' supply cut and the extraction's ties
    on floating nets. An element that fits none of these fails the bench."""
    if cell not in circuits:
        raise MeasureError(f"the run's netlist has no subcircuit {cell}")
    # Wire capacitances are no devices, and a coupling capacitance joins nets of two blocks.
    ports, elements = circuits[cell]
    elements = [element for element in elements if element.model != "c"]
    named = set(ports) | set(CORE_NETS)
    blocks = {}
    for element in elements:
        if element.model in circuits:
            blocks[element.name] = CORE_BLOCKS.get(element.name, element.name[1:])
            continue
        owners = {_net_owner(net) for net in element.nets} - {None}
        if len(owners) > 1:
            raise MeasureError(f"{cell} element {element.name} joins nets of {' and '.join(sorted(owners))}")
        if owners:
            blocks[element.name] = owners.pop()

    # Unnamed nets
    unnamed = {net for element in elements for net in element.nets if net not in named and _net_owner(net) is None}
    while True:
        owners = {}
        for element in elements:
            for net in element.nets:
                if net in unnamed and element.name in blocks:
                    owners.setdefault(net, set()).add(blocks[element.name])
        for net, found in owners.items():
            if len(found) > 1:
                raise MeasureError(f"{cell} net {net} joins {' and '.join(sorted(found))}")
        placed = 0
        for element in elements:
            if element.name in blocks:
                continue
            found = set().union(*(owners.get(net, set()) for net in element.nets))
            if len(found) > 1:
                raise MeasureError(f"{cell} element {element.name} joins {' and '.join(sorted(found))}")
            if found:
                blocks[element.name] = found.pop()
                placed += 1
        if not placed:
            break

    # Shared nets alone
    devices_on = {}
    for element in elements:
        for net in element.nets:
            devices_on[net] = devices_on.get(net, 0) + 1
    for element in elements:
        if element.name in blocks:
            continue
        block = _shared_block(element, devices_on)
        if block is None:
            raise MeasureError(f"cannot place {cell} element {element.name} ({' '.join(element.nets)}, "
                               f"{element.model}) in a block")
        blocks[element.name] = block
    return blocks


def _net_owner(net):
    if net in CORE_PIN_OWNERS:
        return CORE_PIN_OWNERS[net]
    for instance, block in CORE_BLOCKS.items():
        if net.startswith(instance + "_"):
            return block
    return None


def _shared_block(element, devices_on):
    nets = element.nets
    if element.model == "cparasitic":
        return "wires"
    if len(set(nets)) == 1:
        return "dummies"
    if element.model == "r" and "0" in nets and all(devices_on[net] == 1 for net in nets if net != "0"):
        return "ties"
    if element.model == "cap_cmim" and nets[1] == "vss" and nets[0] in OTA_INPUTS:
        return "capacitors"
    if element.model in MOS_MODELS and len(nets) == 4:
        channel = {nets[0], nets[2]}
        if nets[1] in ("hold", "holdb") and len(channel - {"vsg"}) == 1 and channel - {"vsg"} <= set(OTA_INPUTS):
            return OTA_INPUTS[(channel - {"vsg"}).pop()]
        # Each OTA has a charge dummy on both inputs, so one of them sits on VSG alone.
        if nets[1] in ("hold", "holdb") and channel == {"vsg"}:
            return "dummies"
        if channel == {"vdd", "vddo"} and nets[1] == "pdx":
            return "swo"
    return None


def block_shares(totals, core):
    """Input-referred noise of each block, root sum of its devices' integrated contributions.

    ngspice names a device's contribution inoise_total_<device path>. The instance under the
    bench's own (xdut) names the block, and inside the core the block comes from core_blocks, because
    the extracted core's devices carry no block in their names."""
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
        if block == "xcore":
            if len(path) < 4 or path[3] not in core:
                raise MeasureError(f"{name}: no such element in the core's netlist")
            block = core[path[3]]
        elif block.startswith("xw_"):
            block = "wires"
        else:
            block = block[1:] if block.startswith("x") else block
        shares[block] = shares.get(block, 0.0) + value ** 2
    missing = [block for block in SHARE_BLOCKS if block not in shares]
    if missing:
        raise MeasureError(f"no noise contributions from {', '.join(missing)}")
    return {block: power ** 0.5 for block, power in shares.items()}


def _is_sub_source(name, names):
    """True where the name, cut at one of its underscores, is another entry of names."""
    return any(name[:cut] in names for cut, letter in enumerate(name) if letter == "_")


def idd(folder):
    active, powerdown, signal_ground = idd_currents(folder)
    emit("active_ua", active * 1e6)
    emit("pd_vdd_na", powerdown * 1e9)
    emit("pd_vsg_na", signal_ground * 1e9)
    emit("pd_na", counted_powerdown(powerdown, signal_ground) * 1e9)


def counted_powerdown(from_vdd, from_vsg):
    """The power-down current the rows judge: VDD's and what the IP draws from VSG's source. Current
    that the IP returns into VSG's source came from VDD and is counted there already."""
    return from_vdd + max(from_vsg, 0.0)


def idd_currents(folder):
    """Mean supply current over the last microsecond active and in power-down, and the mean current
    drawn from VSG's source over the same power-down microsecond, from idd.txt and the marks in run.log."""
    table = read_table(folder / "idd.txt")
    time = column(table, "time")
    supply = -column(table, "i(vdd)")
    signal_ground = -column(table, "i(vsg)")
    marks = read_marks(folder / "run.log")
    active_end, pd_end = marks["active_end"], marks["pd_end"]
    active = measure.mean_between(time, supply, active_end - 1e-6, active_end)
    powerdown = measure.mean_between(time, supply, pd_end - 1e-6, pd_end)
    drawn_from_vsg = measure.mean_between(time, signal_ground, pd_end - 1e-6, pd_end)
    # A supply that delivers current has a negative branch current in ngspice; a positive one
    # here means the sign or the source is wrong, and a negative figure would pass a max row.
    if active <= 0 or powerdown <= 0:
        raise MeasureError(f"supply current is not positive ({active:g} A active, {powerdown:g} A in power-down)")
    return active, powerdown, drawn_from_vsg


def wake(folder):
    check_trim(folder)
    table = read_table(folder / "wake.txt")
    time = column(table, "time")
    output = column(table, "v_out_sg")
    release = read_marks(folder / "run.log")["release"]
    check_final(output, WAKE_INPUT_A)
    emit("settle_us", woken(time, output, release, "V(OUT) - V(VSG)") * 1e6)


def powerup(folder):
    """Settling of V(OUT) - V(VSG) after VDD first reaches the bottom of its range on a power-up ramp."""
    check_trim(folder)
    table = read_table(folder / "powerup.txt")
    time = column(table, "time")
    output = column(table, "v_out_sg")
    supply = column(table, "v_supply")
    in_range = measure.crossing_time(time, supply, SUPPLY_LOW_V - SUPPLY_MARGIN_V)
    emit("supply_in_range_us", in_range * 1e6)
    check_final(output, POWERUP_INPUT_A)
    emit("settle_us", woken(time, output, in_range, "V(OUT) - V(VSG)") * 1e6)


def startup(folder):
    table = read_table(folder / "startup.txt")
    time = column(table, "time")
    release = read_marks(folder / "run.log")["release"]
    reference = read_marks(folder / "run.log", "bias_op")
    times = {}
    for line in BIAS_LINES:
        current = column(table, f"i_{line}")
        expected = reference[line]
        if not expected > 0:
            raise MeasureError(f"{line} is {expected:g} A in the operating point")
        error = current[-1] / expected - 1
        emit(f"final_{line}_pct", 100 * error)
        if abs(error) > BIAS_OP_TOLERANCE:
            raise MeasureError(f"{line} ends at {current[-1]:g} A, {100 * error:+.1f}% from "
                               f"{expected:g} A in the operating point")
        times[line] = woken(time, current, release, line)
        emit(f"settle_{line}_us", times[line] * 1e6)
    emit("bias_us", measure.worst(times.values()) * 1e6)


def check_final(output, input_current):
    """Print the record's final V(OUT) - V(VSG) and fail it unless it lies near 50 kohm times the input."""
    final = output[-1]
    emit("final_mv", final * 1e3)
    expected = RT_TARGET_OHM * input_current
    if abs(final / expected - 1) > FINAL_TOLERANCE:
        raise MeasureError(f"V(OUT) - V(VSG) ends at {final * 1e3:.4g} mV, not within "
                           f"{FINAL_TOLERANCE:.0%} of {expected * 1e3:g} mV")


def woken(time, value, release, what):
    """Settling time after the release, which fails a record already at its final value at the release."""
    settle = measure.settling_time(time, value, release, SETTLE_TOLERANCE)
    if settle == 0:
        raise MeasureError(f"{what} is at its final value from the release on, so nothing woke")
    return settle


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
    circuits = read_netlist(folder / "cells.spice", folder / "run.sp")
    least = {}
    for state in ("rest", "full"):
        devices = read_devices(folder / "run.log", f"op: {state}")
        # show lists the kit's resistors with the MOS, with no vds
        nets = mos_nets(circuits, [device["name"] for device in devices if device.get("vds") is not None])
        margins = saturation_margins(devices, {name: terminals[1] for name, terminals in nets.items()})
        name, margin = min(margins.items(), key=lambda item: item[1])
        print(f"op {state}: least margin {margin * 1e3:.1f} mV at {name} ({' '.join(nets[name])})", file=sys.stderr)
        emit(f"margin_{state}_mv", margin * 1e3)
        emit(f"counted_{state}", len(margins))
        least[state] = margin
    emit("margin_mv", min(least.values()) * 1e3)


def mos_nets(circuits, names, top="xdut"):
    """Nets (drain, gate, source, bulk) of each MOS named as ngspice's show prints it
    (n.xdut.xcore.x305.nsg), from the run's netlist.

    The path is followed down from the bench's instance of the top cell, and a port's net is named
    as in the level above it. show cuts names at 21 characters, so a path that ends inside a
    subcircuit cannot be followed and fails."""
    instances = {element.name: element for element in circuits[""][1]}
    if top not in instances or instances[top].model not in circuits:
        raise MeasureError(f"the run's netlist has no instance {top} of a subcircuit")
    found_nets = {}
    for name in names:
        if name in found_nets:
            raise MeasureError(f"two devices print as {name}")
        path = name.split(".")
        if len(path) < 3 or path[0] != "n" or path[1] != top:
            raise MeasureError(f"{name}: not a MOS under {top}")
        element = instances[top]
        outer = element.nets
        for part in path[2:]:
            ports, elements = circuits[element.model]
            nets = dict(zip(ports, outer))
            found = [inner for inner in elements if inner.name == part]
            if not found:
                raise MeasureError(f"{name}: no {part} in {element.model} (show cuts names at 21 characters)")
            element = found[0]
            outer = [nets.get(net, net) for net in element.nets]
            if element.model not in circuits:
                break
        if element.model not in MOS_MODELS or len(outer) != 4:
            raise MeasureError(f"{name}: {element.name} is a {element.model}, not a MOS")
        found_nets[name] = outer
    return found_nets


def saturation_margins(devices, gates):
    """Vds - Vdsat of every device that conducts and is not a switch, a series stack member or a diode."""
    margins = {}
    for device in devices:
        values = [device.get(key) for key in ("vds", "vdss", "ids")]
        if any(value is None for value in values):
            continue
        vds, vdss, ids = values
        if abs(ids) < CONDUCTING_MIN_A:
            continue
        if device["name"] not in gates:
            raise MeasureError(f"no gate net for {device['name']}")
        if gates[device["name"]] in SWITCH_GATES:
            continue
        if any(part in device["name"] for part in STACKED):
            continue
        # A diode-connected device is saturated by its connection, whatever PSP's vdss says in weak inversion.
        vgs = device.get("vgs")
        if vgs is not None and abs(vds - vgs) < DIODE_TOLERANCE_V:
            continue
        margins[device["name"]] = abs(vds) - abs(vdss)
    if not margins:
        raise MeasureError("no conducting MOS outside the switches")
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


def injected_loop(voltage_path, current_path):
    """Frequencies and loop gain from the voltage- and current-injection runs at one break."""
    voltage = read_table(voltage_path)
    current = read_table(current_path)
    freq = scale(voltage)
    if not np.array_equal(freq, scale(current)):
        raise MeasureError("the two injection runs have different frequencies")
    t_voltage = column(voltage, "t_voltage.re") + 1j * column(voltage, "t_voltage.im")
    t_current = column(current, "t_current.re") + 1j * column(current, "t_current.im")
    return freq, measure.loop_gain(t_voltage, t_current)


def cfloop(folder):
    freq, loop = injected_loop(folder / "loop_voltage.txt", folder / "loop_current.txt")
    margin, unity = measure.phase_margin(freq, loop.real, loop.imag)
    emit("pm_deg", margin)
    emit("unity_mhz", unity / 1e6)
    gain = read_table(folder / "follower_gain.txt")
    real, imag = column(gain, "gain.re"), column(gain, "gain.im")
    emit("gain_1mhz", measure.magnitude_at(scale(gain), real, imag, 1e6))
    emit("phase_1mhz_deg", float(np.interp(6.0, np.log10(scale(gain)), measure.phase_deg(real, imag))))


# TRANSCONDUCTOR LOOP
# Opened at the gate of kb_otr's XMB, dark and at full scale; the worse of the two is the figure.
OTR_INPUTS = ("dark", "full")


def otrloop(folder):
    check_trim(folder)
    margins, gain_margins, peaks = [], [], []
    for name in OTR_INPUTS:
        freq, loop = injected_loop(folder / f"loop_voltage_{name}.txt", folder / f"loop_current_{name}.txt")
        margin, unity = measure.phase_margin(freq, loop.real, loop.imag)
        gain_margin, crossing = measure.gain_margin(freq, loop.real, loop.imag)
        impedance = read_table(folder / f"out_impedance_{name}.txt")
        real, imag = column(impedance, "v(out).re"), column(impedance, "v(out).im")
        peak, peak_at = measure.peaking(scale(impedance), real, imag)
        emit(f"pm_{name}_deg", margin)
        emit(f"unity_{name}_mhz", unity / 1e6)
        emit(f"gm_{name}_db", gain_margin)
        emit(f"f180_{name}_mhz", crossing / 1e6)
        emit(f"zout_lf_{name}_kohm", float(np.hypot(real[0], imag[0])) / 1e3)
        emit(f"zout_peak_{name}", peak)
        emit(f"zout_peak_{name}_mhz", peak_at / 1e6)
        margins.append(margin)
        gain_margins.append(gain_margin)
        peaks.append(peak)
    emit("pm_deg", measure.worst(margins, key=lambda value: -value))
    emit("gm_db", measure.worst(gain_margins, key=lambda value: -value))
    emit("zout_peak", measure.worst(peaks, key=lambda value: value))


BENCHES = {function.__name__: function for function in
           (ac, dc, noise, idd, wake, powerup, startup, tester, pulse, thd, window, op, supply, cfloop, otrloop)}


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
