import math

import numpy as np
import pytest

from kaybiq import fit, modelbench
from kaybiq.measure import MeasureError

F_HIGH = 1e6
F_LOW = 1e3


def at(freq, gain, alpha, tau):
    return complex(fit.pole_zero_response(gain, alpha, tau, freq))


# POLE AND ZERO

def test_pole_zero_recovers_a_doublet():
    gain, alpha, tau = fit.pole_zero(at(F_LOW, 2.5, 0.56, 136e-9), at(F_HIGH, 2.5, 0.56, 136e-9), F_HIGH)
    assert gain == pytest.approx(2.5, rel=1e-5)
    assert alpha == pytest.approx(0.56, rel=1e-3)
    assert tau == pytest.approx(136e-9, rel=1e-3)


def test_pole_zero_of_a_plain_lag_has_no_zero():
    _, alpha, tau = fit.pole_zero(at(F_LOW, 60e-6, 0, 8e-9), at(F_HIGH, 60e-6, 0, 8e-9), F_HIGH)
    assert alpha == pytest.approx(0, abs=1e-4)
    assert tau == pytest.approx(8e-9, rel=1e-3)


def test_pole_zero_keeps_the_sign_of_a_drawing_output():
    gain, _, _ = fit.pole_zero(at(F_LOW, -60e-6, 0, 8e-9), at(F_HIGH, -60e-6, 0, 8e-9), F_HIGH)
    assert gain == pytest.approx(-60e-6, rel=1e-5)


def test_pole_zero_fails_on_a_lead():
    with pytest.raises(MeasureError, match="does not lag"):
        fit.pole_zero(1.0 + 0j, complex(np.exp(1j * math.radians(3))), F_HIGH)


def test_pole_zero_fails_on_growth():
    with pytest.raises(MeasureError, match="grows"):
        fit.pole_zero(1.0 + 0j, 1.2 * complex(np.exp(-1j * math.radians(3))), F_HIGH)


def test_pole_zero_fails_on_a_missing_value():
    with pytest.raises(MeasureError):
        fit.pole_zero(complex(math.nan, 0), 1.0 + 0j, F_HIGH)


def test_lag_takes_the_phase_alone():
    gain, tau = fit.lag(at(F_LOW, 62e-6, 0, 9e-9), at(F_HIGH, 62e-6, 0, 9e-9), F_HIGH)
    assert gain == pytest.approx(62e-6, rel=1e-5)
    assert tau == pytest.approx(9e-9, rel=1e-3)
    _, slower = fit.lag(at(F_LOW, 62e-6, 0, 18e-9), at(F_HIGH, 62e-6, 0, 18e-9), F_HIGH)
    assert slower == pytest.approx(18e-9, rel=1e-3)


# ADMITTANCE OF A PORT

def test_lagged_admittance_recovers_its_parts():
    g, tau, c = 50e-6, 3.9e-9, 120e-15

    def admittance(freq):
        return g / (1 + 2j * math.pi * freq * tau) + 2j * math.pi * freq * c

    found = fit.lagged_admittance(admittance(F_LOW), admittance(F_HIGH), F_HIGH)
    assert found[0] == pytest.approx(g, rel=1e-4)
    assert found[1] == pytest.approx(tau, rel=1e-2)
    assert found[2] == pytest.approx(c, rel=1e-2)


def test_lagged_admittance_fails_without_conductance():
    with pytest.raises(MeasureError, match="not positive"):
        fit.lagged_admittance(-50e-6 + 0j, -50e-6 + 1e-7j, F_HIGH)


# FOLLOWER

def follower_case(rin=226.0, lin=444e-6, rpar=3400.0, k0=2.48, alphak=0.56, tauk=137e-9):
    """Drive, input voltage and output of a follower of known parts beside the 10 pF sensor."""
    drives, voltages, outputs = [], [], []
    for freq in (F_LOW, F_HIGH):
        impedance = fit.follower_impedance(rin, lin, rpar, freq)
        sensor = 1 / 100e6 + 2j * math.pi * freq * 10e-12
        voltage = -1.0 / (sensor + 1 / impedance)
        branch = -voltage / impedance
        drives.append(1.0 + 0j)
        voltages.append(voltage)
        outputs.append(branch * at(freq, k0, alphak, tauk))
    return drives, voltages, outputs


def test_follower_recovers_its_branch_and_copy():
    found = fit.follower(*follower_case(), (F_LOW, F_HIGH), 10e-12, 100e6)
    assert found["rin"] == pytest.approx(226.0, rel=1e-3)
    assert found["lin"] == pytest.approx(444e-6, rel=1e-2)
    assert found["rpar"] == pytest.approx(3400.0, rel=1e-2)
    assert found["k0"] == pytest.approx(2.48, rel=1e-3)
    assert found["alphak"] == pytest.approx(0.56, rel=1e-2)
    assert found["tauk"] == pytest.approx(137e-9, rel=1e-2)


def test_follower_reads_the_sensor_as_its_own_when_told_of_none():
    drives, voltages, outputs = follower_case()
    found = fit.follower(drives, voltages, outputs, (F_LOW, F_HIGH), 0.0, 100e6)
    assert found["lin"] != pytest.approx(444e-6, rel=0.1)


def test_follower_fails_on_frequencies_out_of_order():
    with pytest.raises(MeasureError, match="rise"):
        fit.follower(*follower_case(), (F_HIGH, F_LOW), 10e-12, 100e6)


def test_follower_fails_with_no_input_voltage():
    drives, voltages, outputs = follower_case()
    voltages[0] = 0j
    with pytest.raises(MeasureError, match="no voltage"):
        fit.follower(drives, voltages, outputs, (F_LOW, F_HIGH), 10e-12, 100e6)


# TANH CURVE

def tanh_case(gm=60e-6, vs=0.09, vos=-0.002):
    x = np.linspace(-0.25, 0.25, 251)
    return x, gm * vs * np.tanh((x - vos) / vs)


def test_tanh_curve_recovers_range_and_offset():
    x, current = tanh_case()
    found = fit.tanh_curve(x, current, 60e-6, -0.002)
    assert found["vs"] == pytest.approx(0.09, rel=1e-3)
    assert found["vos"] == pytest.approx(-0.002, abs=2e-5)
    assert found["gm"] == pytest.approx(60e-6, rel=1e-3)


def test_tanh_curve_scales_gm_to_the_slope_away_from_the_crossing():
    x, current = tanh_case()
    found = fit.tanh_curve(x, current, 50e-6, 0.03)
    assert found["gm"] == pytest.approx(50e-6 * math.cosh(0.032 / 0.09) ** 2, rel=1e-3)


def test_tanh_curve_fails_on_a_falling_curve():
    x, current = tanh_case()
    with pytest.raises(MeasureError, match="rises through zero 0 times"):
        fit.tanh_curve(x, -current, 60e-6, 0.0)


def test_tanh_curve_fails_on_a_short_sweep():
    with pytest.raises(MeasureError, match="too few"):
        fit.tanh_curve([0.0, 0.1], [-1e-6, 1e-6], 60e-6, 0.0)


def test_tanh_curve_keeps_its_offset_and_crossing_when_scaled():
    x = np.linspace(-0.25, 0.25, 251)
    current = 60e-6 * 0.09 * np.tanh((x + 0.002) / 0.09) + 0.2e-6
    found = fit.tanh_curve(x, current)
    assert found["i0"] == pytest.approx(0.2e-6, rel=1e-2)
    scaled = fit.tanh_curve(x, current, 120e-6, -0.002)
    assert scaled["gm"] == pytest.approx(120e-6, rel=1e-3)
    assert scaled["i0"] == pytest.approx(0.4e-6, rel=1e-2)


# TRIM

def dac(base=1.2e-6, unit=0.114e-6):
    return {code: base + unit * code for code in (0, 1, 2, 4, 8, 15)}


def test_trim_weights_recover_a_binary_trim():
    base, weights = fit.trim_weights(dac())
    assert base == pytest.approx(1.2e-6)
    assert weights == pytest.approx([0.114e-6, 0.228e-6, 0.456e-6, 0.912e-6])
    assert fit.trim_current(base, weights, 7) == pytest.approx(1.2e-6 + 7 * 0.114e-6)
    assert fit.trim_current(base, weights, 15) == pytest.approx(dac()[15])


def test_trim_weights_fail_on_a_bit_that_takes_current_away():
    currents = dac()
    currents[4] = currents[0] - 0.1e-6
    with pytest.raises(MeasureError, match="bit 2"):
        fit.trim_weights(currents)


def test_trim_weights_fail_on_a_missing_code():
    currents = dac()
    del currents[8]
    with pytest.raises(MeasureError, match="code 8"):
        fit.trim_weights(currents)


def test_log_quadratic_through_both_ends():
    ratios = [0.6, 1.46]

    def law(r, a, c):
        return 60e-6 * math.exp(a * math.log(r) + c * math.log(r) ** 2)

    slope, curvature = fit.log_quadratic(ratios, [law(r, 0.74, -0.08) for r in ratios], 60e-6)
    assert slope == pytest.approx(0.74, rel=1e-9)
    assert curvature == pytest.approx(-0.08, rel=1e-9)
    slope, curvature = fit.log_quadratic(ratios, [law(r, -0.45, 0.02) for r in ratios], 60e-6)
    assert slope == pytest.approx(-0.45, rel=1e-9)
    assert curvature == pytest.approx(0.02, rel=1e-9)


def test_log_quadratic_fails_without_a_spread_or_on_a_sign():
    with pytest.raises(MeasureError, match="differ"):
        fit.log_quadratic([1.0, 1.46], [60e-6, 70e-6], 60e-6)
    with pytest.raises(MeasureError, match="differ"):
        fit.log_quadratic([1.46, 1.46], [70e-6, 70e-6], 60e-6)
    with pytest.raises(MeasureError, match="positive"):
        fit.log_quadratic([0.6, 1.46], [-60e-6, 60e-6], 60e-6)


# OUTPUT WINDOWS

def logistic(v, edge, width, side):
    return 1 / (1 + np.exp((v - edge) / width)) if side == "high" else 1 / (1 + np.exp((edge - v) / width))


def test_window_edge_recovers_both_sides():
    v = np.linspace(0, 1.2, 1201)
    high = 5.5e-6 * logistic(v, 1.1, 0.04, "high")
    edge, width = fit.window_edge(v, high, 0.41, "high")
    assert edge == pytest.approx(1.1, abs=1e-3)
    assert width == pytest.approx(0.04, rel=2e-2)
    low = -5.5e-6 * logistic(v, 0.06, 0.02, "low")
    edge, width = fit.window_edge(v, low, 0.41, "low")
    assert edge == pytest.approx(0.06, abs=1e-3)
    assert width == pytest.approx(0.02, rel=2e-2)


def test_window_edge_takes_out_the_output_conductance():
    v = np.linspace(0, 1.2, 1201)
    current = (1.17e-6 - 2e-6 * (v - 0.41)) * logistic(v, 0.74, 0.02, "high")
    edge, width = fit.window_edge(v, current, 0.41, "high")
    assert edge == pytest.approx(0.74, abs=2e-3)
    assert width == pytest.approx(0.02, rel=5e-2)


def test_window_edge_fails_on_the_wrong_side():
    v = np.linspace(0, 1.2, 1201)
    with pytest.raises(MeasureError, match="never falls"):
        fit.window_edge(v, 5.5e-6 * logistic(v, 1.1, 0.04, "high"), 0.41, "low")


def test_window_edge_fails_on_a_missing_or_garbled_sweep():
    v = np.linspace(0, 1.2, 1201)
    with pytest.raises(MeasureError, match="no output current"):
        fit.window_edge(v, np.zeros_like(v), 0.41, "high")
    with pytest.raises(MeasureError, match="outside"):
        fit.window_edge(v, logistic(v, 1.1, 0.04, "high"), 1.5, "high")
    with pytest.raises(MeasureError):
        fit.window_edge(v, np.full_like(v, np.nan), 0.41, "high")


def test_limit_amplitude_ends_the_curve_at_the_measured_saturation():
    a = fit.limit_amplitude(13.1e-6, 8.8e-6)
    assert 13.1e-6 / (1 + (13.1e-6 / a) ** 8) ** 0.125 == pytest.approx(8.8e-6, rel=1e-9)
    a = fit.limit_amplitude(13.1e-6, 8.8e-6, order=4)
    assert 13.1e-6 / (1 + (13.1e-6 / a) ** 4) ** 0.25 == pytest.approx(8.8e-6, rel=1e-9)
    assert fit.limit_amplitude(5.0e-6, 5.5e-6) == math.inf
    with pytest.raises(MeasureError):
        fit.limit_amplitude(-1e-6, 5.5e-6)


# NETLIST

NETLIST = """* cells
.subckt kb_core IN OUT VSG VDD VSS
X1 n1 VSS cap_cmim l=22.3u w=22.3u
X2 N1 VSS cap_cmim l=22.3u w=22.3u
X3 n2 VSS cap_cmim l=22.3u w=22.3u
X4 VSS VSS cap_cmim l=22.3u w=22.3u
X5 xa n1 VSS VSS sg13_lv_nmos w=1u l=1u
Cw1 n1 OUT 18f
Cw2 VSS n1 2.5e-13
xw_out OUT VSS cparasitic c=42f
.ends kb_core
.subckt other n1 VSS
C1 n1 VSS 1p
.ends other
"""


def test_node_capacitors_counts_units_and_wiring():
    units, others = fit.node_capacitors(NETLIST, "kb_core", "N1")
    assert units == {(22.3e-6, 22.3e-6): 2}
    assert others == pytest.approx(268e-15)
    assert fit.node_capacitors(NETLIST, "kb_core", "n2")[0] == {(22.3e-6, 22.3e-6): 1}
    assert fit.node_capacitors(NETLIST, "kb_core", "out")[1] == pytest.approx(60e-15)


def test_node_capacitors_fails_on_a_missing_cell():
    with pytest.raises(MeasureError, match="no subcircuit"):
        fit.node_capacitors(NETLIST, "kb_nothing", "n1")


def test_value_reads_suffixes_and_fails_on_words():
    assert fit.value("22.3u") == pytest.approx(22.3e-6)
    assert fit.value("1meg") == pytest.approx(1e6)
    assert fit.value("9.0562e-14") == pytest.approx(9.0562e-14)
    with pytest.raises(MeasureError):
        fit.value("lots")


def test_opened_core_brings_out_the_filter_nodes():
    text = modelbench.opened_core(NETLIST)
    assert text.splitlines()[0] == ".subckt kb_core_open IN OUT VSG VDD VSS N1 N2"
    assert text.splitlines()[-1] == ".ends kb_core_open"
    assert "other" not in text


# NGSPICE LOGS

def test_check_log_passes_a_clean_run():
    modelbench.check_log("No. of Data Rows : 201\nf0_error_pct = 0.16\nNote: Simulation executed", "model")


@pytest.mark.parametrize("line", [
    "Error on line 12 or its substitute:",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 2e-06",
    "Warning from checkvalid: vector ndut.n1 is not available or has zero length.",
])
def test_check_log_fails_on_a_failed_run(line):
    with pytest.raises(MeasureError, match="ngspice reported"):
        modelbench.check_log(f"Circuit: kaybiq\n{line}\n", "model")
