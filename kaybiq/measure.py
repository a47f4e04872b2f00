"""Figures of merit computed from ngspice data."""

import math

import numpy as np
from scipy import interpolate


class MeasureError(ValueError):
    """Raised when the data cannot give the figure asked for."""


def _vectors(*arrays, length=2):
    out = [np.asarray(array, dtype=float) for array in arrays]
    sizes = {array.shape for array in out}
    if len(sizes) != 1 or out[0].ndim != 1:
        raise MeasureError("vectors must be one-dimensional and of equal length")
    if out[0].size < length:
        raise MeasureError(f"need at least {length} points, got {out[0].size}")
    if not all(np.all(np.isfinite(array)) for array in out):
        raise MeasureError("data holds NaN or infinite values")
    return out


def _ascending(x, what):
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} must rise strictly")


def _record(time, value):
    """A transient record with repeated time points dropped; ngspice repeats a point at a breakpoint."""
    time, value = _vectors(time, value)
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


# FREQUENCY RESPONSE

def phase_deg(real, imag):
    """Unwrapped phase in degrees, starting on the branch of the first point."""
    real, imag = _vectors(real, imag)
    return np.degrees(np.unwrap(np.arctan2(imag, real)))


def f0_at_phase(freq, real, imag, target_deg=-90.0):
    """First frequency at which the phase falls through target_deg, interpolated on log f."""
    freq, real, imag = _vectors(freq, real, imag)
    _ascending(freq, "frequency")
    if np.any(freq <= 0):
        raise MeasureError("frequency must be positive")
    phase = phase_deg(real, imag)
    if abs(phase[0]) > 45.0:
        raise MeasureError(f"phase starts at {phase[0]:.1f} deg, not near 0: check the sign of the response")
    below = np.nonzero(phase <= target_deg)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"phase never falls through {target_deg} deg inside the sweep")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = phase[k - 1], phase[k]
    return 10 ** (x0 + (target_deg - y0) * (x1 - x0) / (y1 - y0))


def magnitude_at(freq, real, imag, at):
    freq, real, imag = _vectors(freq, real, imag)
    _ascending(freq, "frequency")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freq), np.hypot(real, imag)))


def corner_frequency(freq, real, imag, drop_db=3.0):
    """First frequency at which the magnitude falls drop_db under its value at the first point."""
    freq, real, imag = _vectors(freq, real, imag)
    _ascending(freq, "frequency")
    level = 20 * np.log10(np.maximum(np.hypot(real, imag), 1e-300))
    level = level - level[0]
    below = np.nonzero(level <= -drop_db)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"the magnitude never falls {drop_db:g} dB inside the sweep")
    k = below[0]
    x = np.log10(freq[k - 1:k + 1])
    return float(10 ** np.interp(-drop_db, level[k - 1:k + 1][::-1], x[::-1]))


def phase_margin(freq, real, imag):
    """Loop phase margin in degrees and the unity-gain frequency of a loop gain T = real + j imag.

    The loop gain is taken as positive at low frequency (the return ratio), so the margin is
    180 degrees plus its phase where |T| falls through 1."""
    freq, real, imag = _vectors(freq, real, imag)
    _ascending(freq, "frequency")
    gain = np.hypot(real, imag)
    if gain[0] <= 1:
        raise MeasureError("loop gain is below 1 at the first frequency")
    phase = phase_deg(real, imag)
    # A dominant pole under the first frequency leaves up to -90 degrees there; a sign slip shows as 180.
    if abs(phase[0]) > 120.0:
        raise MeasureError(f"loop gain phase starts at {phase[0]:.1f} deg: the loop is not negative feedback")
    below = np.nonzero(gain < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1 inside the sweep")
    k = below[0]
    x = np.log10(freq[k - 1:k + 1])
    y = np.log10(gain[k - 1:k + 1])
    unity = 10 ** (x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    phase_at = np.interp(math.log10(unity), x, phase[k - 1:k + 1])
    return 180.0 + phase_at, unity


def gain_margin(freq, real, imag):
    """Loop gain margin in dB and the frequency at which the phase of T = real + j imag first falls
    through -180 degrees. The margin is how far |T| lies under 1 there, negative for an unstable loop."""
    freq, real, imag = _vectors(freq, real, imag)
    _ascending(freq, "frequency")
    gain = np.hypot(real, imag)
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = phase_deg(real, imag)
    if abs(phase[0]) > 120.0:
        raise MeasureError(f"loop gain phase starts at {phase[0]:.1f} deg: the loop is not negative feedback")
    below = np.nonzero(phase <= -180.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain phase never falls through -180 deg inside the sweep")
    k = below[0]
    x = np.log10(freq[k - 1:k + 1])
    y = phase[k - 1:k + 1]
    crossing = x[0] + (-180.0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
    level_db = np.interp(crossing, x, 20 * np.log10(gain[k - 1:k + 1]))
    return -float(level_db), float(10 ** crossing)


def peaking(freq, real, imag):
    """Largest magnitude over the magnitude at the first frequency, and the frequency of that peak.

    A peak between the ends is placed by a parabola in log magnitude and log frequency through the
    highest point and its neighbours, since a sharp resonance falls between the points of a sweep."""
    freq, real, imag = _vectors(freq, real, imag, length=3)
    _ascending(freq, "frequency")
    if np.any(freq <= 0):
        raise MeasureError("frequency must be positive")
    magnitude = np.hypot(real, imag)
    if np.any(magnitude == 0):
        raise MeasureError("the magnitude is zero at some frequency")
    k = int(np.argmax(magnitude))
    if k in (0, magnitude.size - 1):
        return float(magnitude[k] / magnitude[0]), float(freq[k])
    x = np.log(freq[k - 1:k + 2])
    y = np.log(magnitude[k - 1:k + 2])
    curve = np.polyfit(x, y, 2)
    top = -curve[1] / (2 * curve[0])
    return float(math.exp(np.polyval(curve, top)) / magnitude[0]), float(math.exp(top))


def loop_gain(t_voltage, t_current):
    """Loop gain from a voltage-injection ratio Tv and a current-injection ratio Ti taken at one break:
    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either side."""
    t_voltage = np.asarray(t_voltage, dtype=complex)
    t_current = np.asarray(t_current, dtype=complex)
    if t_voltage.shape != t_current.shape or t_voltage.size == 0:
        raise MeasureError("the two injection ratios must have the same, non-zero length")
    denominator = t_voltage + t_current + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 vanishes")
    return (t_voltage * t_current - 1) / denominator


# DC

def dc_slope(current, voltage, low, high):
    """Least-squares slope dV/dI between two input currents."""
    current, voltage = _vectors(current, voltage)
    inside = (current >= low - 1e-15) & (current <= high + 1e-15)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g}")
    slope, _ = np.polyfit(current[inside], voltage[inside], 1)
    return float(slope)


def window(level, gain, nominal, tolerance=0.02):
    """Lowest and highest level, around the nominal one, over which the gain stays within tolerance
    of the gain at the nominal level. The edges are interpolated between sweep points."""
    level, gain = _vectors(level, gain, length=3)
    _ascending(level, "swept level")
    if not level[0] <= nominal <= level[-1]:
        raise MeasureError("the nominal level lies outside the sweep")
    reference = np.interp(nominal, level, gain)
    if reference == 0:
        raise MeasureError("gain is zero at the nominal level")
    error = np.abs(gain / reference - 1) - tolerance
    middle = int(np.searchsorted(level, nominal))
    edges = []
    for steps in (range(middle - 1, -1, -1), range(middle, level.size)):
        edge = None
        previous = None
        for k in steps:
            if error[k] > 0:
                if previous is None:
                    raise MeasureError("the gain is already off at the nominal level")
                edge = np.interp(0, [error[previous], error[k]], [level[previous], level[k]]) \
                    if error[previous] < error[k] else level[k]
                break
            previous = k
        if edge is None:
            raise MeasureError("the window reaches the end of the sweep")
        edges.append(float(edge))
    return edges[0], edges[1]


# NOISE

def integrated_noise(freq, density, low, high):
    """RMS of a noise density (unit per root hertz) integrated from low to high.

    The density squared is integrated by the trapezoid rule on a log-interpolated grid."""
    freq, density = _vectors(freq, density)
    _ascending(freq, "frequency")
    if np.any(density < 0):
        raise MeasureError("a noise density cannot be negative")
    if low >= high or low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{low:g} to {high:g} Hz is not inside the sweep")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


# TIME DOMAIN

def settling_time(time, value, start, tolerance=0.01, final=None, hold=0.1):
    """Time from start until the signal stays within tolerance (a share of the final value) of its final value.

    The signal must then stay inside for at least the share hold of the record after start, or it is
    taken as not settled."""
    time, value = _record(time, value)
    if final is None:
        final = value[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so a share of it settles nothing")
    t = _band_entry(time, value, start, final, abs(final) * tolerance, "settled")
    if t is None:
        return 0.0
    if time[-1] - t < hold * (time[-1] - start):
        raise MeasureError("the signal has not settled by the end of the record")
    return float(t - start)


def _band_entry(time, value, start, level, band, verb):
    """Time at which the signal enters the band about level for the last time after start, or None
    where it never leaves the band."""
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    outside = np.nonzero((time >= start) & (np.abs(value - level) > band))[0]
    if outside.size == 0:
        return None
    k = outside[-1]
    if k == time.size - 1:
        raise MeasureError(f"the signal has not {verb} by the end of the record")
    # Interpolate the crossing into the band after the last excursion.
    v0, v1 = value[k] - level, value[k + 1] - level
    edge = band if v0 > 0 else -band
    return float(time[k] + (edge - v0) * (time[k + 1] - time[k]) / (v1 - v0) if v1 != v0 else time[k + 1])


def crossing_time(time, value, level, start=None, rising=True):
    """First time after start at which the signal crosses level in the given direction."""
    time, value = _record(time, value)
    first = 0 if start is None else int(np.searchsorted(time, start))
    for k in range(max(first, 1), time.size):
        a, b = value[k - 1], value[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a))
    raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")


def rise_time(time, value, start, low=0.1, high=0.9, baseline=None, final=None):
    """10-90 % rise time of a rising step that begins at start."""
    time, value = _record(time, value)
    if baseline is None:
        baseline = float(np.interp(start, time, value))
    if final is None:
        final = value[-1]
    step = final - baseline
    if step <= 0:
        raise MeasureError("the step does not rise")
    t_low = crossing_time(time, value, baseline + low * step, start, rising=True)
    t_high = crossing_time(time, value, baseline + high * step, t_low, rising=True)
    return t_high - t_low


# Ideal second-order low-pass with Q = 0.707: the 10-90 % rise time is 0.342 / f0.
RISE_CONSTANT_IDEAL = 0.342

# The tester's constant: f0 times the 10-90 % rise of the step response that rise_constant_from_ac
# computes from the tester bench's AC response at tt with the extracted core, times the model's own
# ratio at tt of its TEST step's constant to its AC response's: the step lifts OTA2 from its
# zero-input imbalance towards balance, where its gm is higher, so the step rises faster than the AC
# response at zero input predicts. doc/records/tester.md gives both figures and fails when this
# constant lies more than 0.0005 from their product.
RISE_CONSTANT_TYPICAL = 0.3158


def step_from_ac(freq, real, imag, time, points=20000):
    """Step response of a causal, real system from its frequency response.

    g(t) = (2/pi) * integral of Re H(w) sin(w t) / w dw. Below the first frequency Re H is taken as
    flat, which adds H(0) Si(w_min t); above the last the response is taken as gone."""
    freq, real, imag = _vectors(freq, real, imag, length=8)
    _ascending(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    time = np.asarray(time, dtype=float)
    omega = 2 * np.pi * np.logspace(math.log10(freq[0]), math.log10(freq[-1]), points)
    response = np.interp(np.log(omega), np.log(2 * np.pi * freq), real)
    log_step = np.diff(np.log(omega))
    step = np.empty(time.shape)
    for k, t in enumerate(time):
        # sin(w t)/w dw = sin(w t) d(ln w), so the log grid integrates evenly
        integrand = response * np.sin(omega * t)
        body = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * log_step)
        step[k] = (2 / np.pi) * (body + real[0] * _sine_integral(omega[0] * t))
    return step


def _sine_integral(x):
    """Si(x) for the small arguments met below the first frequency, by its series."""
    total, term, n = 0.0, x, 0
    while abs(term) > 1e-15 * max(abs(total), 1e-300) and n < 60:
        total += term / (2 * n + 1)
        n += 1
        term = -term * x * x / ((2 * n) * (2 * n + 1))
    return total


def rise_constant_from_ac(freq, real, imag):
    """f0 times the 10-90 % rise time of the step response computed from an AC response."""
    f0 = f0_at_phase(freq, real, imag)
    time = np.linspace(0, 8 / f0, 1601)
    step = step_from_ac(freq, real, imag, time)
    return f0 * rise_time(time, step, 0.0, baseline=0.0, final=float(real[0]))


def tester_f0(rise, constant=RISE_CONSTANT_IDEAL):
    if rise <= 0:
        raise MeasureError("rise time must be positive")
    return constant / rise


def percent_error(estimate, reference):
    if reference == 0:
        raise MeasureError("reference is zero")
    return 100.0 * abs(estimate - reference) / abs(reference)


def sample(time, value, at, width=0.0):
    """Signal at a time, or its mean over the width ending there."""
    time, value = _record(time, value)
    if not (time[0] <= at - width and at <= time[-1]):
        raise MeasureError(f"{at:g} s lies outside the record")
    if width <= 0:
        return float(np.interp(at, time, value))
    grid = np.linspace(at - width, at, 201)
    return float(np.mean(np.interp(grid, time, value)))


def excursion(time, value, start, reference):
    """Lowest and highest value after start, less the reference: (down, up), down <= 0 <= up."""
    time, value = _record(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    after = value[time >= start]
    return float(min(after.min() - reference, 0.0)), float(max(after.max() - reference, 0.0))


def recovery_time(time, value, start, level, band):
    """Time from start until the signal comes back within band of level and stays there to the end."""
    time, value = _record(time, value)
    if not band > 0:
        raise MeasureError("the band must be positive")
    t = _band_entry(time, value, start, level, band, "come back")
    return 0.0 if t is None else float(t - start)


def peak_between(time, value, start, stop):
    """Highest value from start to stop."""
    time, value = _record(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the window lies outside the record")
    inside = (time >= start) & (time <= stop)
    return float(value[inside].max())


def mean_between(time, value, start, stop):
    time, value = _record(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the window lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def thd_db(time, value, frequency, start, periods, harmonics=9, points_per_period=256):
    """Total harmonic distortion, in dB against the fundamental, over whole periods from start."""
    time, value = _record(time, value)
    if frequency <= 0 or periods < 1:
        raise MeasureError("need a positive frequency and at least one period")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the periods asked for lie outside the record")
    count = periods * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    spline = interpolate.PchipInterpolator(time, value)
    spectrum = np.abs(np.fft.rfft(spline(grid) - np.mean(spline(grid))))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    bins = [periods * n for n in range(2, harmonics + 1) if periods * n < spectrum.size]
    distortion = math.sqrt(sum(spectrum[b] ** 2 for b in bins))
    return 20 * math.log10(max(distortion, 1e-30) / fundamental)


def worst(values, key=abs):
    """The value whose key is largest."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values, key=key)
