import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kaybiq import measure, post
from kaybiq.data import read_netlist
from kaybiq.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TRIM_LOG = "trim_code = 6\ntrim_f0_mhz = 1.00021\ntrim_at_end = 0\n"


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def write_record(path, header, time, *columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")


def butterworth(f0, time, amplitude=12.5e-3, start=1e-6):
    """Step response of a Q = 0.707 low-pass that starts at start."""
    w0 = 2 * math.pi * f0
    zeta = 1 / math.sqrt(2)
    damped = w0 * math.sqrt(1 - zeta ** 2)
    after = np.clip(time - start, 0, None)
    response = 1 - np.exp(-zeta * w0 * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return amplitude * response


def write_ac(path, f0, gain=50e3):
    freq = np.logspace(4, 8, 401)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    response = gain * w0 ** 2 / (s ** 2 + s * w0 * math.sqrt(2) + w0 ** 2)
    lines = [" frequency v(OUT) v(OUT)"] + [f" {f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(freq, response)]
    path.write_text("\n".join(lines) + "\n")


# TRIM SEARCH

@pytest.mark.parametrize("log", [
    "trim_code = -1\ntrim_f0_mhz = 0\ntrim_at_end = 0\n",
    "trim_code = 3\ntrim_f0_mhz = 0\ntrim_at_end = 0\n",
    "trim_code = 16\ntrim_f0_mhz = 1.0\ntrim_at_end = 0\n",
    "trim_code = 2.5\ntrim_f0_mhz = 1.0\ntrim_at_end = 0\n",
    "trim_f0_mhz = 1.0\n",
])
def test_a_failed_trim_search_fails_the_bench(tmp_path, capsys, log):
    write_ac(tmp_path / "ac.txt", 1e6)
    (tmp_path / "run.log").write_text(log)
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    assert "trim" in capsys.readouterr().err


def test_end_codes_are_found_codes(tmp_path):
    for code in (0, 15):
        (tmp_path / "run.log").write_text(f"trim_code = {code}\ntrim_f0_mhz = 0.93\n")
        assert post.check_trim(tmp_path) == code


# TESTER

@pytest.mark.parametrize("f0", [1e6, 2e6])
def test_tester_reads_f0_from_the_rise_with_the_typical_constant(tmp_path, capsys, f0):
    write_ac(tmp_path / "ac.txt", f0)
    time = np.linspace(0, 4e-6, 40001)
    write_record(tmp_path / "step.txt", ["time", "v_out_sg"], time, butterworth(f0, time))
    (tmp_path / "run.log").write_text(TRIM_LOG + "mark: step 1e-6\n")
    assert post.main(["post", "tester", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    # An ideal response rises in 0.342 / f0, so the typical constant reads it 4.9% low.
    ratio = measure.RISE_CONSTANT_TYPICAL / measure.RISE_CONSTANT_IDEAL
    assert figures["f0_ac_mhz"] == pytest.approx(f0 / 1e6, rel=3e-3)
    assert figures["rise_constant_ac"] == pytest.approx(0.342, rel=5e-3)
    assert figures["f0_step_mhz"] == pytest.approx(ratio * f0 / 1e6, rel=1e-2)
    assert figures["f0_error_pct"] == pytest.approx(100 * (1 - ratio), abs=1)


def test_tester_sees_a_response_slower_than_its_ac(tmp_path, capsys):
    write_ac(tmp_path / "ac.txt", 1e6)
    time = np.linspace(0, 4e-6, 40001)
    write_record(tmp_path / "step.txt", ["time", "v_out_sg"], time, butterworth(0.8e6, time))
    (tmp_path / "run.log").write_text(TRIM_LOG + "mark: step 1e-6\n")
    assert post.main(["post", "tester", str(tmp_path)]) == 0
    ratio = measure.RISE_CONSTANT_TYPICAL / measure.RISE_CONSTANT_IDEAL
    assert printed(capsys.readouterr().out)["f0_error_pct"] == pytest.approx(100 * (1 - 0.8 * ratio), abs=1)


# NOISE SHARES
# The netlist and the contributions are cut from the noise run at tt with the core extracted.

def write_noise(path):
    freq = np.logspace(3, 6, 61)
    write_record(path / "noise.txt", ["frequency", "inoise_spectrum"], freq, np.full_like(freq, 1e-12))
    (path / "run.log").write_text(TRIM_LOG)
    shutil.copy(CASES / "noise_cells.spice", path / "cells.spice")
    shutil.copy(CASES / "noise_total.txt", path / "noise_total.txt")
    (path / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.include cells.spice\n")


def test_extracted_devices_are_placed_by_their_nets():
    blocks = post.core_blocks(read_netlist(CASES / "noise_cells.spice"))
    assert blocks == {
        "x1": "cf", "x3": "cf", "x17": "cf", "x51": "cf", "x114": "cf", "x160": "cf",
        "x6": "ota1", "x48": "ota1", "x133": "ota1", "x237": "ota1",
        "x7": "ota2", "x26": "ota2", "x29": "ota2", "x37": "ota2",
        "x25": "capacitors", "x166": "capacitors", "x0": "dummies", "x19": "dummies",
        "x57": "swo", "rfloat0": "ties"}


def test_charge_dummy_on_signal_ground_is_placed_with_the_dummies(tmp_path):
    # Each OTA carries a clamp dummy on both inputs, and one input of each sits on VSG.
    netlist = (CASES / "noise_cells.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(netlist.replace(".ends kb_core", "X401 VSG HOLDB VSG VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends kb_core"))
    assert post.core_blocks(read_netlist(path))["x401"] == "dummies"
    path.write_text(netlist.replace(".ends kb_core", "X402 VSG PDX VSG VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends kb_core"))
    with pytest.raises(MeasureError, match="x402"):
        post.core_blocks(read_netlist(path))


def test_noise_shares_of_the_extracted_core(tmp_path, capsys):
    write_noise(tmp_path)
    assert post.main(["post", "noise", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["in_rms_na"] == pytest.approx(1e-3 * math.sqrt(999e3), rel=1e-3)
    # Four 2.514e-10 A rppd segments of the follower; OTA2 holds its 7.06e-11 A bias diode.
    assert figures["in_share_cf_na"] == pytest.approx(0.50289, rel=1e-3)
    assert figures["in_share_ota1_na"] == pytest.approx(math.hypot(5.0257e-3, 4.7210e-3), rel=1e-3)
    assert figures["in_share_ota2_na"] == pytest.approx(math.hypot(4.8189e-3, 70.597e-3), rel=1e-3)
    assert figures["in_share_otr_na"] == pytest.approx(0.58669, rel=1e-4)
    assert figures["in_share_bias_na"] == pytest.approx(2.2062e-4, rel=1e-4)
    assert {"in_share_swo_na", "in_share_swr_na", "in_share_ties_na", "in_share_inject_na"} <= set(figures)
    assert not any(name[len("in_share_"):-len("_na")].isdigit() for name in figures if name.startswith("in_share_"))


def test_noise_fails_on_a_device_of_no_block(tmp_path, capsys):
    write_noise(tmp_path)
    netlist = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(netlist.replace(
        ".ends kb_core", "X400 VDD PDX n1 VSS sg13_lv_nmos w=1u l=1u\n.ends kb_core"))
    assert post.main(["post", "noise", str(tmp_path)]) == 1
    assert "cannot place kb_core element x400" in capsys.readouterr().err


def test_noise_fails_on_a_device_joining_two_blocks(tmp_path, capsys):
    write_noise(tmp_path)
    netlist = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(netlist.replace(" net_96_17_4_29 VSS rppd", " xota1_da VSS rppd", 1))
    assert post.main(["post", "noise", str(tmp_path)]) == 1
    assert "joins" in capsys.readouterr().err


def test_noise_fails_on_a_contribution_missing_from_the_netlist(tmp_path, capsys):
    write_noise(tmp_path)
    with open(tmp_path / "noise_total.txt", "a") as totals:
        totals.write("inoise_total_n.xdut.xcore.x999.nsg13_lv_nmos = 1e-12\n")
    assert post.main(["post", "noise", str(tmp_path)]) == 1
    assert "x999" in capsys.readouterr().err


@pytest.mark.parametrize("broken", ["no netlist", "no run deck", "no .ends", "no follower"])
def test_noise_fails_on_a_missing_or_garbled_netlist(tmp_path, broken):
    write_noise(tmp_path)
    netlist = (tmp_path / "cells.spice").read_text()
    if broken == "no netlist":
        (tmp_path / "cells.spice").unlink()
    elif broken == "no run deck":
        (tmp_path / "run.sp").unlink()
    elif broken == "no .ends":
        (tmp_path / "cells.spice").write_text(netlist.replace(".ends kb_core", ""))
    else:
        totals = (tmp_path / "noise_total.txt").read_text().splitlines()
        kept = [line for line in totals if not any(f"xcore.{name}." in line for name in ("x1", "x3", "x17", "x51", "x114", "x160"))]
        (tmp_path / "noise_total.txt").write_text("\n".join(kept) + "\n")
    assert post.main(["post", "noise", str(tmp_path)]) == 1


def test_noise_shares_of_the_schematic_core(tmp_path, capsys):
    # With the schematic included by the deck, the core is in run.sp and its blocks in cells.spice.
    write_noise(tmp_path)
    (tmp_path / "run.sp").write_text(
        "* run at tt, 1.2 V, 27 C\n.include cells.spice\n"
        ".subckt kb_core IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS\n"
        "xcf IN IN N1 IBC PDX PDXB HOLD HOLDB VDD VSS kb_cf\n"
        "xota1 N1 VSG N2 N1 IBF1 HOLD HOLDB VDDO VSS kb_ota\n"
        "xota2 N2 VSG OUT N1 IBF2 HOLD HOLDB VDDO VSS kb_ota\n"
        "xswo VDDO PDX VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 ; about 1 mV drop at 40 uA\n"
        "xc1a N1 VSS cap_cmim w=22.3u l=22.3u\n"
        "xw_n1 N1 VSS cparasitic c=260f\n"
        ".ends kb_core\n"
        ".control\nnoise v(OUT) Iph dec 20 1k 1meg 1\n.endc\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt kb_cf IN INS OUTC IB PDX PDXB HOLD HOLDB VDD VSS\n.ends kb_cf\n"
        ".subckt kb_ota INP INN OUTP OUTM IB HOLD HOLDB VDD VSS\n.ends kb_ota\n")
    (tmp_path / "noise_total.txt").write_text(
        "inoise_total_n.xdut.xcore.xcf.xf1.nsg13_lv_pmos = 3e-10\n"
        "inoise_total_n.xdut.xcore.xcf.xf2.nsg13_lv_pmos = 4e-10\n"
        "inoise_total_n.xdut.xcore.xota1.xma.nsg13_lv_pmos = 1e-10\n"
        "inoise_total_n.xdut.xcore.xota2.xma.nsg13_lv_pmos = 2e-10\n"
        "inoise_total_n.xdut.xcore.xswo.nsg13_lv_pmos = 1e-13\n"
        "inoise_total_n.xdut.xotr.xnmo.nsg13_lv_nmos = 6e-10\n"
        "inoise_total_n.xdut.xbias.xcr.nsg13_lv_nmos = 1e-11\n")
    assert post.main(["post", "noise", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["in_share_cf_na"] == pytest.approx(0.5)
    assert figures["in_share_ota2_na"] == pytest.approx(0.2)
    assert figures["in_share_swo_na"] == pytest.approx(1e-4)


# SUPPLY CURRENT

def write_idd(path, active, powerdown, signal_ground=0.0):
    time = np.linspace(0, 30e-6, 3001)
    # ngspice gives the supply's branch current, negative while it delivers.
    current = np.where(time < 12.2e-6, -active, -powerdown)
    drawn = np.where(time < 12.2e-6, 0.0, -signal_ground)
    write_record(path / "idd.txt", ["time", "i(vdd)", "i(vsg)"], time, current, drawn)
    (path / "run.log").write_text("mark: active_end 12e-6\nmark: pd_end 30e-6\n")


def test_idd_known_currents(tmp_path, capsys):
    write_idd(tmp_path, 90e-6, 25e-9)
    assert post.main(["post", "idd", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["active_ua"] == pytest.approx(90, rel=1e-3)
    assert figures["pd_na"] == pytest.approx(25, rel=1e-3)


def test_idd_counts_what_vsg_gives_in_power_down(tmp_path, capsys):
    write_idd(tmp_path, 90e-6, 25e-9, 40e-9)
    assert post.main(["post", "idd", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pd_vdd_na"] == pytest.approx(25, rel=1e-3)
    assert figures["pd_vsg_na"] == pytest.approx(40, rel=1e-3)
    assert figures["pd_na"] == pytest.approx(65, rel=1e-3)


def test_idd_leaves_out_what_returns_into_vsg(tmp_path, capsys):
    # Current pushed into VSG's source came from VDD, which already counts it.
    write_idd(tmp_path, 90e-6, 25e-9, -3e-9)
    assert post.main(["post", "idd", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pd_na"] == pytest.approx(25, rel=1e-3)


def test_idd_without_the_vsg_column_fails(tmp_path, capsys):
    write_idd(tmp_path, 90e-6, 25e-9)
    table = (tmp_path / "idd.txt").read_text().splitlines()
    (tmp_path / "idd.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in table) + "\n")
    assert post.main(["post", "idd", str(tmp_path)]) == 1


def test_idd_refuses_a_sign_slip(tmp_path, capsys):
    write_idd(tmp_path, -90e-6, -25e-9)
    assert post.main(["post", "idd", str(tmp_path)]) == 1
    assert "not positive" in capsys.readouterr().err


def test_idd_refuses_a_missing_mark(tmp_path):
    write_idd(tmp_path, 90e-6, 25e-9)
    (tmp_path / "run.log").write_text("mark: active_end 12e-6\n")
    assert post.main(["post", "idd", str(tmp_path)]) == 1


# WAKE

def test_wake_settling_time(tmp_path, capsys):
    time = np.linspace(0, 15e-6, 15001)
    # Released at 3 us, a first-order rise of 0.5 us reaches 1% after 0.5 us times ln 100.
    output = np.where(time < 3e-6, 0.0, 0.05 * (1 - np.exp(-np.clip(time - 3e-6, 0, None) / 0.5e-6)))
    write_record(tmp_path / "wake.txt", ["time", "v_out_sg"], time, output)
    (tmp_path / "run.log").write_text(TRIM_LOG + "mark: release 3e-6\n")
    assert post.main(["post", "wake", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(100), rel=1e-2)
    assert figures["final_mv"] == pytest.approx(50, rel=1e-3)


def test_wake_refuses_a_garbled_record(tmp_path):
    (tmp_path / "wake.txt").write_text(" time v_out_sg\n0 0\n1e-6 nan\n")
    (tmp_path / "run.log").write_text(TRIM_LOG + "mark: release 0\n")
    assert post.main(["post", "wake", str(tmp_path)]) == 1


def write_wake(path, output):
    time = np.linspace(0, 15e-6, 15001)
    write_record(path / "wake.txt", ["time", "v_out_sg"], time, output(time))
    (path / "run.log").write_text(TRIM_LOG + "mark: release 3e-6\n")


def first_order(time, final, start=3e-6, tau=0.5e-6, initial=0.0):
    return np.where(time < start, initial, final + (initial - final) * np.exp(-np.clip(time - start, 0, None) / tau))


@pytest.mark.parametrize("record, message", [
    (lambda t: np.zeros_like(t), "ends at 0 mV"),
    (lambda t: np.full_like(t, 0.8e-3), "ends at 0.8 mV"),
    (lambda t: first_order(t, 0.025), "ends at 25 mV"),
    (lambda t: first_order(t, 0.100), "ends at 100 mV"),
    (lambda t: first_order(t, -0.050), "ends at -50 mV"),
    (lambda t: np.full_like(t, 0.050), "nothing woke"),
])
def test_wake_refuses_dead_stuck_and_wrong_gain_records(tmp_path, capsys, record, message):
    write_wake(tmp_path, record)
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("final, passes", [(0.041, True), (0.059, True), (0.039, False), (0.061, False)])
def test_wake_final_value_band(tmp_path, capsys, final, passes):
    write_wake(tmp_path, lambda t: first_order(t, final))
    assert post.main(["post", "wake", str(tmp_path)]) == (0 if passes else 1)
    if passes:
        assert printed(capsys.readouterr().out)["settle_us"] == pytest.approx(0.5 * math.log(100), rel=1e-2)


def test_wake_refuses_a_missing_release_mark(tmp_path):
    write_wake(tmp_path, lambda t: first_order(t, 0.05))
    (tmp_path / "run.log").write_text(TRIM_LOG)
    assert post.main(["post", "wake", str(tmp_path)]) == 1


# POWER-UP

def write_powerup(path, output, ramp=20e-6, supply=1.2, log=TRIM_LOG):
    time = np.linspace(0, 50e-6, 50001)
    vdd = supply * np.clip(time / ramp, 0, 1)
    write_record(path / "powerup.txt", ["time", "v_out_sg", "v_supply"], time, output(time), vdd)
    (path / "run.log").write_text(log)


def test_powerup_counts_from_the_supply_floor(tmp_path, capsys):
    # VDD reaches 1.14 V at 19 us; a first-order rise from 21 us with 0.5 us crosses the 1% band 4.3 us later.
    write_powerup(tmp_path, lambda t: first_order(t, 0.025, start=21e-6))
    assert post.main(["post", "powerup", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["supply_in_range_us"] == pytest.approx(19.0 - 0.5e-3 / 1.2 * 20, abs=0.01)
    assert figures["settle_us"] == pytest.approx(2.0 + 0.5 * math.log(100), abs=0.02)
    assert figures["final_mv"] == pytest.approx(25, rel=1e-3)


def test_powerup_supply_that_ends_at_the_floor_still_counts(tmp_path, capsys):
    write_powerup(tmp_path, lambda t: first_order(t, 0.025, start=21e-6), supply=1.14)
    assert post.main(["post", "powerup", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["supply_in_range_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(1.0 + 0.5 * math.log(100), abs=0.02)


@pytest.mark.parametrize("record, message", [
    (lambda t: np.zeros_like(t), "ends at 0 mV"),
    (lambda t: first_order(t, 0.0125, start=21e-6), "ends at 12.5 mV"),
    (lambda t: first_order(t, 0.050, start=21e-6), "ends at 50 mV"),
    (lambda t: np.full_like(t, 0.025), "nothing woke"),
])
def test_powerup_refuses_dead_and_wrong_gain_records(tmp_path, capsys, record, message):
    write_powerup(tmp_path, record)
    assert post.main(["post", "powerup", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_powerup_refuses_a_supply_that_never_reaches_its_range(tmp_path, capsys):
    write_powerup(tmp_path, lambda t: first_order(t, 0.025, start=21e-6), supply=1.10)
    assert post.main(["post", "powerup", str(tmp_path)]) == 1
    assert "never rises" in capsys.readouterr().err


def test_powerup_refuses_a_missing_trim_and_a_missing_record(tmp_path):
    write_powerup(tmp_path, lambda t: first_order(t, 0.025, start=21e-6), log="")
    assert post.main(["post", "powerup", str(tmp_path)]) == 1
    (tmp_path / "powerup.txt").unlink()
    (tmp_path / "run.log").write_text(TRIM_LOG)
    assert post.main(["post", "powerup", str(tmp_path)]) == 1


# BIAS START-UP

BIAS_OP = {"ibf1": 2.0e-6, "ibf2": 2.1e-6, "ibr": 2.0e-6, "ibc": 5.0e-6, "ibt": 0.25e-6}


def write_startup(path, finals=None, taus=None, reference=None, columns=None):
    """Bias currents that rise from zero at the release (12 us) to their finals with first-order time constants."""
    finals = dict(BIAS_OP, **(finals or {}))
    taus = dict({line: 0.4e-6 for line in BIAS_OP}, **(taus or {}))
    reference = BIAS_OP if reference is None else reference
    columns = list(BIAS_OP) if columns is None else columns
    time = np.linspace(0, 20e-6, 20001)
    records = [first_order(time, finals[line], 12e-6, taus[line]) for line in columns]
    write_record(path / "startup.txt", ["time"] + [f"i_{line}" for line in columns], time, *records)
    lines = "".join(f"bias_op: {line} {value}\n" for line, value in reference.items())
    (path / "run.log").write_text(lines + "mark: release 12e-6\n")


def test_startup_settling_times(tmp_path, capsys):
    write_startup(tmp_path, taus={"ibc": 0.8e-6})
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["settle_ibr_us"] == pytest.approx(0.4 * math.log(100), rel=1e-2)
    assert figures["bias_us"] == pytest.approx(0.8 * math.log(100), rel=1e-2)
    assert figures["final_ibf2_pct"] == pytest.approx(0, abs=1e-3)


def test_startup_takes_the_slowest_line_in_either_order(tmp_path, capsys):
    results = []
    for taus in ({"ibf1": 0.9e-6, "ibt": 0.3e-6}, {"ibf1": 0.3e-6, "ibt": 0.9e-6}):
        write_startup(tmp_path, taus=taus)
        assert post.main(["post", "startup", str(tmp_path)]) == 0
        results.append(printed(capsys.readouterr().out)["bias_us"])
    assert results[0] == pytest.approx(results[1], rel=1e-3)
    assert results[0] == pytest.approx(0.9 * math.log(100), rel=1e-2)


def test_startup_refuses_probes_stuck_near_zero(tmp_path, capsys):
    write_startup(tmp_path, finals={line: -2e-12 for line in BIAS_OP})
    assert post.main(["post", "startup", str(tmp_path)]) == 1
    assert "from 2e-06 A in the operating point" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["ibf1", "ibt"])
def test_startup_refuses_one_line_at_half_its_current(tmp_path, capsys, line):
    write_startup(tmp_path, finals={line: BIAS_OP[line] / 2})
    assert post.main(["post", "startup", str(tmp_path)]) == 1
    assert f"{line} ends at" in capsys.readouterr().err


@pytest.mark.parametrize("error, passes", [(0.045, True), (-0.045, True), (0.055, False), (-0.055, False)])
def test_startup_operating_point_band(tmp_path, error, passes):
    write_startup(tmp_path, finals={"ibc": BIAS_OP["ibc"] * (1 + error)})
    assert post.main(["post", "startup", str(tmp_path)]) == (0 if passes else 1)


def test_startup_refuses_a_line_on_from_the_release(tmp_path, capsys):
    write_startup(tmp_path)
    table = (tmp_path / "startup.txt").read_text().splitlines()
    rows = [table[0]] + [" ".join(row.split()[:5] + [f"{BIAS_OP['ibt']:.9e}"]) for row in table[1:]]
    (tmp_path / "startup.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["post", "startup", str(tmp_path)]) == 1
    assert "ibt is at its final value" in capsys.readouterr().err


@pytest.mark.parametrize("broken", ["no operating point", "no column", "garbled", "zero reference", "no release"])
def test_startup_refuses_missing_or_garbled_input(tmp_path, broken):
    if broken == "no operating point":
        write_startup(tmp_path, reference={line: value for line, value in BIAS_OP.items() if line != "ibr"})
    elif broken == "no column":
        write_startup(tmp_path, columns=["ibf1", "ibf2", "ibc", "ibt"])
    elif broken == "zero reference":
        write_startup(tmp_path, reference=dict(BIAS_OP, ibt=0.0), finals={"ibt": 0.0})
    else:
        write_startup(tmp_path)
        log = (tmp_path / "run.log").read_text()
        log = log.replace("bias_op: ibc 5e-06", "bias_op: ibc 5e-06x") if broken == "garbled" \
            else log.replace("mark: release 12e-6\n", "")
        (tmp_path / "run.log").write_text(log)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


# WINDOW

def write_window(path, n1, n2, out, low=0.30, high=0.46):
    """Gains flat from low to high, with given node traces over a full-scale step at 2 us."""
    levels = np.round(np.arange(0.05, 0.851, 0.01), 3)
    rows = []
    for level in levels:
        off = max(low - level, level - high, 0.0)
        rows.append(f"window: {level:.3f} {50e3 * (1 - 5 * off):.6g} {35e3 * (1 - 5 * off):.6g}")
    (path / "run.log").write_text(TRIM_LOG + "mark: step 2e-6\nmark: nominal 0.35\n" + "\n".join(rows) + "\n")
    time = np.linspace(0, 14e-6, 1401)
    write_record(path / "swing.txt", ["time", "n1_sg", "n2_sg", "out_sg"], time, n1(time), n2(time), out(time))


def pulse(time, rest, peak):
    return rest + np.where((time > 3e-6) & (time < 8e-6), peak, 0.0)


def test_window_margins_from_measured_swings(tmp_path, capsys):
    write_window(tmp_path,
                 lambda t: pulse(t, 0.002, 0.0) - 0.040 * ((t > 2e-6) & (t < 2.5e-6)),
                 lambda t: pulse(t, 0.005, 0.056),
                 lambda t: pulse(t, 0.010, 0.0625))
    assert post.main(["post", "window", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["window_low_v"] == pytest.approx(0.30 - 0.02 / 5, abs=1e-3)
    assert figures["window_high_v"] == pytest.approx(0.46 + 0.02 / 5, abs=1e-3)
    assert figures["rest_out_mv"] == pytest.approx(10, abs=0.01)
    assert figures["swing_n1_mv"] == pytest.approx(40, abs=0.01)
    # Bottom: 0.35 - 0.296 = 54 mV less N1's 40 mV dip. Top: 0.464 - 0.35 = 114 mV less OUT's 62.5 mV rise.
    assert figures["margin_low_mv"] == pytest.approx(14, abs=1)
    assert figures["margin_high_mv"] == pytest.approx(51.5, abs=1)


def test_window_takes_the_worst_node_in_either_order(tmp_path, capsys):
    big = lambda t: pulse(t, 0.0, 0.080)  # noqa: E731
    small = lambda t: pulse(t, 0.0, 0.020)  # noqa: E731
    margins = []
    for n1, out in ((big, small), (small, big)):
        write_window(tmp_path, n1, small, out)
        assert post.main(["post", "window", str(tmp_path)]) == 0
        margins.append(printed(capsys.readouterr().out)["margin_high_mv"])
    assert margins[0] == pytest.approx(margins[1])
    assert margins[0] == pytest.approx(114 - 80, abs=1)


def test_window_refuses_a_missing_swing_record(tmp_path):
    write_window(tmp_path, *(lambda t: pulse(t, 0, 0.05),) * 3)
    (tmp_path / "swing.txt").unlink()
    assert post.main(["post", "window", str(tmp_path)]) == 1


# SATURATION MARGINS

def show_block(names, rows):
    lines = [" PSP103VA: A simulator independent device loaded with OSDI",
             "     device " + " ".join(names),
             "      model " + " ".join("x:sg13g2_lv" for _ in names)]
    for key, values in rows.items():
        lines.append(f"{key:>11} " + " ".join(f"{value:>21}" for value in values))
    return "\n".join(lines) + "\n\n"


# Devices as show prints them, cut at 21 characters: two current sources, the follower's 0.5 um copy
# unit, switches on a hold, trim enable and pin net, an off device, a stack member and a diode.
COUNTED = ("n.xdut.xotr.xnmo.nsg1", "n.xdut.xcore.x6.nsg13")
FOLLOWER = "n.xdut.xcore.x51.nsg1"
SWITCHES = ("n.xdut.xcore.x16.nsg1", "n.xdut.xbias.xsf1t0.n", "n.xdut.xswr.nsg13_lv_", "n.xdut.xcore.x57.nsg1")


def write_op(path, rest, full, others=None):
    """show output at rest and at full scale with the given margins (Vds - Vdsat) of counted devices."""
    others = others or {}
    text = TRIM_LOG
    for state, margins in (("rest", rest), ("full", full)):
        margins = dict(margins, **others)
        fixed = ["n.xdut.xbias.xmr.nsg1", "n.xdut.xbias.xmrefh2.n", "n.xdut.xcore.x48.nsg1"]
        names = list(margins) + fixed
        vds = [0.2 + margin for margin in margins.values()] + [0.3, 0.05, 0.25]
        text += f"op: {state}\n" + show_block(names, {
            "vds": vds,
            "vgs": [0.5] * len(margins) + [0.5, 0.3, 0.25],
            "vdss": [0.2] * len(margins) + [0.15, 0.12, 0.3],
            "ids": [2e-6] * len(margins) + [1e-12, 2e-7, 2e-6],
            "l": [1e-6] * len(margins) + [4e-6, 4e-6, 2e-6],
        }) + " r3_cmc: A simulator independent device loaded with OSDI\n     device n.xdut.xotr.xro.nr1\n" \
            "        vds ?????????\n          l 4.75e-05\n\nop: end\n"
    (path / "run.log").write_text(text)
    shutil.copy(CASES / "op_cells.spice", path / "cells.spice")
    shutil.copy(CASES / "op_run.sp", path / "run.sp")


def test_op_least_margin_in_both_orders(tmp_path, capsys):
    first, second = COUNTED
    for rest, full in (({first: 0.080, second: 0.030}, {first: 0.050, second: -0.010}),
                       ({first: -0.010, second: 0.050}, {first: 0.030, second: 0.080})):
        write_op(tmp_path, rest, full)
        assert post.main(["post", "op", str(tmp_path)]) == 0
        figures = printed(capsys.readouterr().out)
        assert figures["margin_mv"] == pytest.approx(-10, abs=1e-6)
        assert figures["counted_rest"] == 2
    assert figures["margin_rest_mv"] == pytest.approx(-10, abs=1e-6)
    assert figures["margin_full_mv"] == pytest.approx(30, abs=1e-6)


def test_op_skips_off_devices_stacks_and_diodes(tmp_path, capsys):
    write_op(tmp_path, {COUNTED[0]: 0.1}, {COUNTED[0]: 0.1})
    assert post.main(["post", "op", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["margin_mv"] == pytest.approx(100, abs=1e-6)
    assert figures["counted_full"] == 1


def test_op_counts_a_short_device_that_is_no_switch(tmp_path, capsys):
    write_op(tmp_path, {COUNTED[0]: 0.1}, {COUNTED[0]: 0.1}, {FOLLOWER: -0.025})
    assert post.main(["post", "op", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert figures["margin_mv"] == pytest.approx(-25, abs=1e-6)
    assert figures["counted_rest"] == 2
    assert FOLLOWER in captured.err


@pytest.mark.parametrize("switch", SWITCHES)
def test_op_leaves_out_a_switch_by_its_gate_net(tmp_path, capsys, switch):
    write_op(tmp_path, {COUNTED[0]: 0.1}, {COUNTED[0]: 0.1}, {switch: -0.15})
    assert post.main(["post", "op", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["margin_mv"] == pytest.approx(100, abs=1e-6)
    assert figures["counted_rest"] == 1


@pytest.mark.parametrize("name", ["n.xdut.xcore.xota1.xn", "n.xdut.xcore.x999.nsg", "n.xdut.xotr.xro.nr1", "n.other.x1"])
def test_op_refuses_a_device_it_cannot_find(tmp_path, capsys, name):
    write_op(tmp_path, {COUNTED[0]: 0.1}, {COUNTED[0]: 0.1}, {name: 0.1})
    assert post.main(["post", "op", str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


@pytest.mark.parametrize("netlist", ["cells.spice", "run.sp"])
def test_op_refuses_a_missing_netlist(tmp_path, netlist):
    write_op(tmp_path, {COUNTED[0]: 0.1}, {COUNTED[0]: 0.1})
    (tmp_path / netlist).unlink()
    assert post.main(["post", "op", str(tmp_path)]) == 1


def test_op_refuses_a_missing_section(tmp_path, capsys):
    write_op(tmp_path, {COUNTED[0]: 0.1}, {COUNTED[0]: 0.1})
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("op: full", "op: other"))
    assert post.main(["post", "op", str(tmp_path)]) == 1
    assert "no section" in capsys.readouterr().err


def test_op_refuses_a_garbled_value(tmp_path):
    write_op(tmp_path, {COUNTED[0]: 0.1}, {COUNTED[0]: 0.1})
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("0.3", "0.3x", 1))
    assert post.main(["post", "op", str(tmp_path)]) == 1


# SUPPLY STEP

def test_supply_step_peak_and_shift(tmp_path, capsys):
    time = np.linspace(0, 12e-6, 12001)
    output = 0.025 + np.where(time > 5e-6, -0.0002, 0.0) + np.where((time > 5e-6) & (time < 6e-6), 0.003, 0.0)
    write_record(tmp_path / "supply.txt", ["time", "v_out_sg"], time, output)
    (tmp_path / "run.log").write_text(TRIM_LOG + "mark: step 5e-6\nmark: end 12e-6\n")
    assert post.main(["post", "supply", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["out_peak_mv"] == pytest.approx(2.8, abs=0.01)
    assert figures["out_shift_mv"] == pytest.approx(-0.2, abs=0.01)


# TRANSCONDUCTOR LOOP
# Three equal poles at 1 MHz: with a DC loop gain of 4 the margins are 27.2 deg and 6.02 dB, with 2 they are
# 67.6 deg and 12.04 dB. The injections are made up from the loop gain for a driver and load of ratio 0.5.

def write_complex(path, name, freq, values):
    lines = [f" frequency {name} {name}"] + [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(freq, values)]
    path.write_text("\n".join(lines) + "\n")


def write_otr_input(path, name, gain, q):
    freq = np.logspace(3, 10, 281)
    loop = gain / (1 + 1j * freq / 1e6) ** 3
    ratio = 0.5
    driver = loop * (1 + ratio)
    write_complex(path / f"loop_voltage_{name}.txt", "t_voltage", freq, driver + ratio)
    write_complex(path / f"loop_current_{name}.txt", "t_current", freq, (1 + driver) / ratio)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * 25e6
    write_complex(path / f"out_impedance_{name}.txt", "v(OUT)", freq, 20e3 * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2))


def write_otrloop(path, dark=(4.0, 4.0), full=(2.0, 2.0)):
    write_otr_input(path, "dark", *dark)
    write_otr_input(path, "full", *full)
    (path / "run.log").write_text(TRIM_LOG)


def test_otrloop_margins_of_a_known_loop(tmp_path, capsys):
    write_otrloop(tmp_path)
    assert post.main(["post", "otrloop", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pm_dark_deg"] == pytest.approx(27.2, abs=0.3)
    assert figures["pm_full_deg"] == pytest.approx(67.6, abs=0.3)
    assert figures["gm_dark_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["gm_full_db"] == pytest.approx(12.04, abs=0.05)
    assert figures["f180_dark_mhz"] == pytest.approx(math.sqrt(3), rel=5e-3)
    assert figures["unity_dark_mhz"] == pytest.approx(1.2327, rel=5e-3)
    assert figures["zout_lf_dark_kohm"] == pytest.approx(20, rel=1e-6)
    assert figures["zout_peak_dark"] == pytest.approx(4 / math.sqrt(1 - 1 / 64), rel=3e-3)
    assert figures["zout_peak_dark_mhz"] == pytest.approx(25 * math.sqrt(1 - 1 / 32), rel=3e-3)


@pytest.mark.parametrize("dark, full, worse", [((4.0, 4.0), (2.0, 2.0), "dark"), ((2.0, 2.0), (4.0, 4.0), "full")])
def test_otrloop_prints_the_worse_input_in_either_order(tmp_path, capsys, dark, full, worse):
    write_otrloop(tmp_path, dark, full)
    assert post.main(["post", "otrloop", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pm_deg"] == figures[f"pm_{worse}_deg"] == pytest.approx(27.2, abs=0.3)
    assert figures["gm_db"] == figures[f"gm_{worse}_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["zout_peak"] == figures[f"zout_peak_{worse}"]


def test_otrloop_takes_each_margin_from_its_own_worse_input(tmp_path, capsys):
    # Gain 3 with a Q of 1 against gain 2 with a Q of 4: the margins come from one input, the peak from the other.
    write_otrloop(tmp_path, (3.0, 1.0), (2.0, 4.0))
    assert post.main(["post", "otrloop", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["gm_db"] == figures["gm_dark_db"] == pytest.approx(20 * math.log10(8 / 3), abs=0.05)
    assert figures["zout_peak"] == figures["zout_peak_full"] == pytest.approx(4 / math.sqrt(1 - 1 / 64), rel=3e-3)


def test_otrloop_refuses_positive_feedback(tmp_path, capsys):
    write_otrloop(tmp_path, full=(-2.0, 2.0))
    assert post.main(["post", "otrloop", str(tmp_path)]) == 1
    assert "negative feedback" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["loop_voltage_dark.txt", "loop_current_full.txt", "out_impedance_full.txt", "run.log"])
def test_otrloop_refuses_a_missing_file(tmp_path, missing):
    write_otrloop(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        post.otrloop(tmp_path)


def test_otrloop_refuses_garbled_or_mismatched_records(tmp_path):
    write_otrloop(tmp_path)
    path = tmp_path / "loop_current_dark.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        post.otrloop(tmp_path)
    write_otrloop(tmp_path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="different frequencies"):
        post.otrloop(tmp_path)
    write_otrloop(tmp_path)
    (tmp_path / "run.log").write_text("trim_code = -1\ntrim_f0_mhz = 0\n")
    with pytest.raises(MeasureError, match="trim"):
        post.otrloop(tmp_path)
