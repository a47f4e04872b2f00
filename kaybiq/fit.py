"""Model parameters from block measurements: lags, admittances, tanh curves and node capacitances."""

import math
import re

import numpy as np
from scipy.optimize import least_squares

from .measure import MeasureError

# Least lag that a pole can be fitted to.
LAG_MIN_DEG = 0.01


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise MeasureError("a measured value is not finite")


def pole_zero(low, high, freq):
    """Gain, zero share and pole time of H = g (alpha + (1 - alpha) / (1 + s tau)) through two points.

    low and high are the complex transfer at a low frequency and at freq. The form holds a lag
    (alpha = 0), a lag with a zero (alpha between 0 and 1) and the doublet of a fast and a slow
    path. It fails where the high point has no lagging phase or gains in magnitude."""
    _finite(low, high, freq)
    if freq <= 0:
        raise MeasureError("frequency must be positive")
    if low.real == 0:
        raise MeasureError("no transfer at low frequency")
    ratio = complex(high) / complex(low.real)
    phase = math.degrees(math.atan2(ratio.imag, ratio.real))
    if abs(phase) > 60:
        raise MeasureError(f"phase of {phase:.1f} deg at {freq:g} Hz is beyond a single pole")
    if phase > -LAG_MIN_DEG:
        raise MeasureError(f"the transfer does not lag at {freq:g} Hz ({phase:.3f} deg)")
    if ratio.real >= 1:
        raise MeasureError(f"the transfer grows to {abs(ratio):.4f} of its low-frequency value at {freq:g} Hz")
    # alpha + (1 - alpha) / (1 + j x) = ratio, solved for x = omega tau and alpha
    x = (ratio.real - 1) / ratio.imag
    alpha = 1 - (1 - ratio.real) * (1 + x * x) / (x * x)
    return float(low.real), alpha, x / (2 * math.pi * freq)


def lag(low, high, freq):
    """Gain and the time constant of a single lag that gives the phase at freq.

    For transfers that lag by a few degrees, whose magnitude at freq cannot be told from that of
    a lag."""
    gain, _, _ = pole_zero(low, high, freq)
    ratio = complex(high) / complex(low.real)
    return gain, -ratio.imag / ratio.real / (2 * math.pi * freq)


def pole_zero_response(gain, alpha, tau, freq):
    """The same form evaluated at freq, for checks."""
    return gain * (alpha + (1 - alpha) / (1 + 2j * math.pi * freq * tau))


def lagged_admittance(low, high, freq):
    """Conductance, lag and capacitance of Y = g / (1 + s tau) + s c through both points.

    The real part at freq fixes the lag, the imaginary part what is left as capacitance."""
    _finite(low, high, freq)
    g = float(low.real)
    if g <= 0:
        raise MeasureError(f"conductance {g:g} S is not positive")
    omega = 2 * math.pi * freq
    share = high.real / g
    if share > 1:
        x = 0.0
    elif share <= 0:
        raise MeasureError("the conductance vanishes at the upper frequency")
    else:
        x = math.sqrt(1 / share - 1)
    capacitance = (high.imag + g * x / (1 + x * x)) / omega
    return g, x / omega, capacitance


def follower(current_in, voltage_in, current_out, freqs, sensor_c, sensor_r):
    """Input branch and copy of the current follower, driven by a current source beside its sensor.

    current_in is the current drawn out of IN by the source, voltage_in the voltage it leaves at
    IN and current_out the current delivered at the output, each a pair of complex values at the
    two frequencies of freqs (low, high). The sensor's admittance is taken off to leave the
    follower's own input impedance, which is fitted as rin in series with lin parallel rpar: rin
    from the low point, lin and rpar from the high one. The copy's gain against the branch current
    takes the pole-zero form."""
    low_freq, high_freq = freqs
    if not 0 < low_freq < high_freq:
        raise MeasureError("the two frequencies must rise")
    branches, impedances = [], []
    for freq, drive, voltage, output in zip(freqs, current_in, voltage_in, current_out):
        _finite(drive, voltage, output)
        if voltage == 0:
            raise MeasureError("no voltage at the follower's input")
        sensor = 1 / sensor_r + 2j * math.pi * freq * sensor_c
        admittance = -drive / voltage - sensor
        branches.append(output / (-admittance * voltage))
        impedances.append(1 / admittance)
    rin = impedances[0].real
    if rin <= 0:
        raise MeasureError(f"input resistance {rin:g} ohm is not positive")
    rest = 1 / (impedances[1] - rin)
    if rest.real <= 0 or rest.imag >= 0:
        raise MeasureError("the follower's input is not inductive above its low-frequency resistance")
    result = {"rin": rin, "rpar": 1 / rest.real, "lin": -1 / (rest.imag * 2 * math.pi * high_freq)}
    result["k0"], result["alphak"], result["tauk"] = pole_zero(branches[0], branches[1], high_freq)
    return result


def follower_impedance(rin, lin, rpar, freq):
    """rin in series with lin parallel rpar, for checks."""
    inductor = 2j * math.pi * freq * lin
    return rin + inductor * rpar / (inductor + rpar)


def tanh_curve(x, current, gm_op=None, x_op=0.0, below=0.04, above=0.09):
    """Centre, half range, gm and offset of i = gm vs tanh((x - centre) / vs) + i0 from a DC sweep.

    The curve must rise through zero once. The centre, vs, gm and the offset current i0 are fitted
    from below the crossing to above it, the range that the nodes swing through from rest to full
    scale, since a degenerated pair is no tanh far out. Given gm_op, the whole curve is then scaled
    so that its slope at x_op equals gm_op, the small-signal value at the operating point, which
    keeps its crossing in place."""
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite(x, current, x_op)
    if x.size < 5 or x.size != current.size:
        raise MeasureError("too few points on the DC curve")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the DC sweep must rise")
    sign = np.sign(current)
    crossings = np.nonzero((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    if crossings.size != 1:
        raise MeasureError(f"the DC curve rises through zero {crossings.size} times, not once")
    k = crossings[0]
    crossing = x[k] - current[k] * (x[k + 1] - x[k]) / (current[k + 1] - current[k])
    inside = (x >= crossing - below) & (x <= crossing + above)
    if inside.sum() < 8:
        raise MeasureError("too few points near the crossing")
    xs, cs = x[inside], current[inside]
    slope = np.gradient(current, x)[k]
    if slope <= 0:
        raise MeasureError("the DC curve has no rising slope at its crossing")
    scale_a = max(np.max(np.abs(cs)), 1e-15)

    def residual(params):
        gm, vs, centre, offset = params
        return (gm * vs * np.tanh((xs - centre) / vs) + offset * scale_a - cs) / scale_a

    fit = least_squares(residual, [slope, 0.1, crossing, 0.0],
                        bounds=([0.0, 1e-3, crossing - 0.05, -1.0], [np.inf, 10.0, crossing + 0.05, 1.0]))
    if not fit.success:
        raise MeasureError("the tanh fit did not converge")
    gm, vs, centre = (float(value) for value in fit.x[:3])
    offset = float(fit.x[3]) * scale_a
    if gm_op is not None:
        if gm_op <= 0:
            raise MeasureError(f"gm {gm_op:g} S is not positive")
        factor = gm_op * math.cosh((x_op - centre) / vs) ** 2 / gm
        gm, offset = gm * factor, offset * factor
    return {"gm": gm, "vs": vs, "vos": centre, "i0": offset}


def trim_weights(currents):
    """Base and bit weights of a binary trim from its currents at codes 0, 1, 2, 4 and 8."""
    needed = (0, 1, 2, 4, 8)
    missing = [code for code in needed if code not in currents]
    if missing:
        raise MeasureError(f"no trim current at code {missing[0]}")
    _finite(*(currents[code] for code in needed))
    base = float(currents[0])
    if base <= 0:
        raise MeasureError(f"the trim current at code 0 is {base:g} A")
    weights = [float(currents[1 << bit]) - base for bit in range(4)]
    for bit, weight in enumerate(weights):
        if weight <= 0:
            raise MeasureError(f"trim bit {bit} adds {weight:g} A, not a positive current")
    return base, weights


def trim_current(base, weights, code):
    return base + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def log_quadratic(ratios, values, reference):
    """Slope a and curvature c of ln(value / reference) = a L + c L^2 with L = ln(ratio), by least squares.

    Two ratios on either side of 1 fix both exactly; the form passes through the reference at ratio 1."""
    ratios = np.asarray(ratios, dtype=float)
    values = np.asarray(values, dtype=float)
    _finite(ratios, values, reference)
    if ratios.size != values.size or ratios.size < 2:
        raise MeasureError("two values or more are needed, one for each ratio")
    if np.any(ratios <= 0) or np.any(values <= 0) or reference <= 0:
        raise MeasureError("ratios and values must be positive")
    x = np.log(ratios)
    if np.unique(np.round(x, 9)).size < 2 or np.any(np.abs(x) < 1e-6):
        raise MeasureError("the ratios must differ from each other and from 1")
    matrix = np.column_stack([x, x * x])
    solution, *_ = np.linalg.lstsq(matrix, np.log(values / reference), rcond=None)
    return float(solution[0]), float(solution[1])


# LARGE SIGNAL

def window_edge(v, current, level, side):
    """Edge and width of a logistic window fitted to an output sweep that is full at level.

    side "high" fits 1 / (1 + exp((v - edge) / width)) above level, side "low" the mirror image below
    it. The edge is where the current falls to half of its value at level, the width comes from the
    quarter and three-quarter points. A sweep that never falls to a quarter cannot give a window."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite(v, current, level)
    if side not in ("high", "low"):
        raise MeasureError(f"no window side {side!r}")
    if v.size < 5 or v.size != current.size:
        raise MeasureError("too few points on the output sweep")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("the output sweep must rise")
    if not v[0] < level < v[-1]:
        raise MeasureError(f"level {level:g} V lies outside the output sweep")
    full = float(np.interp(level, v, current))
    if full == 0:
        raise MeasureError("no output current at the level")
    # The output's own conductance is a straight line through the level, taken out before the edge
    # is sought, because the model carries it apart from the window.
    near = np.abs(v - level) <= 0.05
    if near.sum() < 3:
        raise MeasureError("too few points near the level")
    slope = float(np.polyfit(v[near], current[near], 1)[0])
    trend = full + slope * (v - level)
    ratio = current / trend
    outward = v >= level if side == "high" else v <= level
    path_v, path_r = v[outward], ratio[outward]
    if side == "low":
        path_v, path_r = path_v[::-1], path_r[::-1]

    def through(share):
        below = np.nonzero(path_r < share)[0]
        if below.size == 0 or below[0] == 0:
            raise MeasureError(f"the output current never falls to {share:g} of its value at the level on the {side} side")
        k = below[0]
        if trend[np.searchsorted(v, path_v[k])] * full <= 0:
            raise MeasureError("the output's conductance alone takes its current to zero before the edge")
        r0, r1 = path_r[k - 1], path_r[k]
        return float(path_v[k - 1] + (share - r0) * (path_v[k] - path_v[k - 1]) / (r1 - r0))

    edge = through(0.5)
    width = abs(through(0.25) - through(0.75)) / (2 * math.log(3))
    if width <= 0:
        raise MeasureError("the window has no width")
    return edge, width


def limit_amplitude(local, measured, order=8):
    """Amplitude a for which i / (1 + (i / a)^order)^(1 / order) on a curve of amplitude local ends at measured.

    A local curve that stays under the measured saturation needs no limit, and gets infinity."""
    _finite(local, measured)
    if local <= 0 or measured <= 0:
        raise MeasureError("amplitudes must be positive")
    if local <= measured:
        return math.inf
    return local / ((local / measured) ** order - 1) ** (1 / order)


# NODE CAPACITANCE FROM THE NETLIST

_VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    """A SPICE number with its scale suffix."""
    match = _VALUE.match(text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    suffix = match[2].lower()
    for key in ("meg", "f", "p", "n", "u", "m", "k"):
        if suffix.startswith(key):
            return float(match[1]) * _SCALE[key]
    if suffix:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match[1])


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line.split(";")[0])
    raise MeasureError(f"no subcircuit {name} in the netlist")


def node_capacitors(text, cell, node):
    """Capacitors on one node of a cell: MIM units as {(w, l): count} and the sum of the others.

    A capacitor between the node and any other net counts as grounded. MIM units with both plates
    on the node are left out."""
    node = node.lower()
    units, others = {}, 0.0
    for line in subcircuit(text, cell):
        words = line.split()
        name = words[0].lower()
        if name.startswith("c") and len(words) >= 4:
            nets = [words[1].lower(), words[2].lower()]
            if node in nets and nets[0] != nets[1]:
                others += value(words[3])
        elif name.startswith("x") and len(words) >= 4:
            names = [word.lower() for word in words[3:] if "=" not in word]
            model = names[-1] if names else ""
            nets = [words[1].lower(), words[2].lower()]
            if node not in nets or nets[0] == nets[1]:
                continue
            params = dict(word.lower().split("=", 1) for word in words[3:] if "=" in word)
            if model == "cap_cmim":
                key = (value(params["w"]), value(params["l"]))
                units[key] = units.get(key, 0) + 1
            elif model == "cparasitic":
                others += value(params["c"])
    return units, others
