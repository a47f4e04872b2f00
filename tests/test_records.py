import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import records  # noqa: E402
from kaybiq.measure import MeasureError  # noqa: E402


# F0 AGAINST CODE

def write_codes(folder, errors):
    path = folder / "tt" / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    lines = ["code transistor_f0_mhz model_f0_mhz error_pct"]
    for code, error in enumerate(errors):
        transistors = 0.7 + 0.035 * code
        lines.append(f"{code} {transistors:.6f} {transistors * (1 + error / 100):.6f} {error:.4f}")
    (path / "model_codes.txt").write_text("\n".join(lines) + "\n")


def test_code_table_and_limit_in_both_orders(tmp_path):
    errors = [0.5] * 16
    errors[0], errors[15] = 3.4, -1.0
    write_codes(tmp_path, errors)
    table = records.code_table(tmp_path, "tt")
    assert [row[0] for row in table] == list(range(16))
    assert table[0][2] == pytest.approx(0.7 * 1.034, rel=1e-5)
    assert "code 0" in records.code_limit(table, "tt")[0]
    flipped = [(k, t, m, -e) for k, t, m, e in reversed(table)]
    assert "code 0" in records.code_limit(flipped, "tt")[0]


def test_code_limit_passes_under_the_limit():
    table = [(k, 1.0, 1.0, 2.9 if k == 3 else -0.4) for k in range(16)]
    assert records.code_limit(table, "tt") == []
    assert records.code_limit([], "tt")


def test_code_table_fails_on_a_missing_code_or_file(tmp_path):
    write_codes(tmp_path, [0.1] * 15)
    with pytest.raises(records.RecordError, match="codes 0 to 15"):
        records.code_table(tmp_path, "tt")
    with pytest.raises(MeasureError, match="no such file"):
        records.code_table(tmp_path, "slow")


# OVERLOAD

def write_overload(path, tau, peak=0.12):
    time = np.linspace(0, records.OVERLOAD_STOP_S, 6001)
    end = records.OVERLOAD_START_S + records.OVERLOAD_S + records.OVERLOAD_EDGE_S
    output = np.full_like(time, 0.0125)
    during = (time > records.OVERLOAD_START_S) & (time < end)
    output[during] = peak
    after = time >= end
    output[after] = 0.0125 + (peak - 0.0125) * np.exp(-(time[after] - end) / tau)
    rows = "\n".join(f"{t:.9e} {o:.6e} {0.2:.6e} {0.7:.6e}" for t, o in zip(time, output))
    path.write_text("time out_sg n1_sg n2_sg\n" + rows + "\n")


def test_overload_figures_of_a_known_recovery(tmp_path):
    write_overload(tmp_path / "a.txt", 0.4e-6)
    found = records.overload_figures(tmp_path / "a.txt")
    assert found["peak_out_mv"] == pytest.approx(120.0, rel=1e-3)
    assert found["peak_n2_mv"] == pytest.approx(700.0, rel=1e-3)
    assert found["before_mv"] == pytest.approx(12.5, rel=1e-3)
    assert found["recovery_us"] == pytest.approx(0.4 * np.log(107.5), rel=2e-2)
    write_overload(tmp_path / "b.txt", 0.8e-6)
    assert records.overload_figures(tmp_path / "b.txt")["recovery_us"] == pytest.approx(0.8 * np.log(107.5), rel=2e-2)


def test_overload_figures_fail_on_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(MeasureError):
        records.overload_figures(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("time out_sg n1_sg n2_sg\n0 1 2\n")
    with pytest.raises(MeasureError):
        records.overload_figures(tmp_path / "bad.txt")


# TESTER CONSTANT

def test_tester_stimulus_takes_the_benchs_three_drive_lines():
    lines = records.tester_stimulus().splitlines()
    assert [line.split()[0] for line in lines] == ["Vpd", "Vtest", "Iph"]
    assert "pwl(" in lines[1]


def test_tester_stimulus_fails_when_a_drive_line_is_gone(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "tester.sp").write_text("* tester\nVpd pd_drive 0 0\nIph IN 0 dc 0 ac 1\n")
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(records.RecordError):
        records.tester_stimulus()
