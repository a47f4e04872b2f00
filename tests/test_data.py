import math
from pathlib import Path

import numpy as np
import pytest

from kaybiq import post
from kaybiq.data import read_marks, read_rows, read_scalars, read_table
from kaybiq.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write_ac(path, f0=1e6, gain=50e3):
    freq = np.logspace(4, 8, 201)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    response = gain * w0 ** 2 / (s ** 2 + s * w0 * math.sqrt(2) + w0 ** 2)
    lines = [" frequency v(OUT) v(OUT)"] + [f" {f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(freq, response)]
    path.write_text("\n".join(lines) + "\n")


TRIM_LOG = "trim_code = 6\ntrim_f0_mhz = 1.00021\ntrim_at_end = 0\n"


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_complex_columns_are_split(tmp_path):
    write_ac(tmp_path / "ac.txt")
    table = read_table(tmp_path / "ac.txt")
    assert list(table) == ["frequency", "v(out).re", "v(out).im"]
    assert table["frequency"][0] == pytest.approx(1e4)


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled_ac.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="no such file"):
        read_marks(tmp_path / "absent.log")


def test_marks_and_rows():
    marks = read_marks(CASES / "marks.log")
    assert marks == {"release": 3e-6, "ambient1": 8e-6}
    rows = read_rows(CASES / "marks.log", "window")
    assert rows.shape == (2, 3)
    assert rows[1, 2] == pytest.approx(41022.2)
    with pytest.raises(MeasureError):
        read_rows(CASES / "marks.log", "absent")


def test_scalars(tmp_path):
    (tmp_path / "n.txt").write_text("inoise_total = 2.5e-09\ninoise_total_n.xdut.xbias.xm1.n1 = 1e-10\n")
    found = read_scalars(tmp_path / "n.txt")
    assert found["inoise_total"] == pytest.approx(2.5e-9)
    (tmp_path / "bad.txt").write_text("inoise_total = abc\n")
    with pytest.raises(MeasureError):
        read_scalars(tmp_path / "bad.txt")


def test_block_shares_sum_power_by_block():
    totals = {
        "inoise_total": 1.0,
        "inoise_total_n.xdut.xcore.xota1.xm1.nsg13_lv_nmos": 3e-10,
        "inoise_total_n.xdut.xcore.xota1.xm2.nsg13_lv_nmos": 4e-10,
        "inoise_total_n.xdut.xcore.xota2.xm1.nsg13_lv_nmos": 1e-10,
        "inoise_total_n.xdut.xcore.xcf.xf1.nsg13_lv_pmos": 2e-10,
        "inoise_total_n.xdut.xotr.xnmo.nsg13_lv_nmos": 6e-10,
        "inoise_total_n.xdut.xbias.xm1.nsg13_lv_nmos": 1e-10,
        "inoise_total_n.xdut.xcore.xota1.xm1.nsg13_lv_nmos_flicker": 9.0,
        "inoise_total_n.xdut.xcore.xota1.xm1.nsg13_lv_nmos_idid": 9.0,
        "inoise_total_n.xdut.xbias.xr1.nr1": 2e-10,
        "inoise_total_n.xdut.xbias.xr1.nr1_body thermal noise": 9.0,
    }
    shares = post.block_shares(totals, {"xcf": "cf", "xota1": "ota1", "xota2": "ota2"})
    assert shares["ota1"] == pytest.approx(5e-10)
    assert shares["bias"] == pytest.approx(5e-10 ** 0.5 * 1e-5)
    assert set(shares) == {"cf", "ota1", "ota2", "otr", "bias"}


def test_post_ac_prints_f0(tmp_path, capsys):
    write_ac(tmp_path / "ac.txt", f0=0.9e6)
    (tmp_path / "run.log").write_text(TRIM_LOG)
    assert post.main(["post", "ac", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["f0_mhz"] == pytest.approx(0.9, rel=2e-3)
    assert figures["gain_lf_kohm"] == pytest.approx(50, rel=1e-3)
    # Q = 0.707 puts the -90 degree point at the -3 dB point.
    assert figures["gain_f0"] == pytest.approx(1 / math.sqrt(2), rel=3e-3)
    assert figures["f3db_mhz"] == pytest.approx(0.9, rel=3e-3)


def test_post_fails_on_missing_input(tmp_path, capsys):
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    assert post.main(["post", "nobench", str(tmp_path)]) == 2
    assert post.main(["post", "ac", str(tmp_path / "absent")]) == 2


def test_post_pulse_error_sign_and_worst(tmp_path, capsys):
    time = np.linspace(0, 34e-6, 34001)
    output = np.full_like(time, 0.0125)
    output[(time > 8.1e-6) & (time < 12.1e-6)] += 0.05 * 1.1
    output[(time > 28.1e-6) & (time < 32.1e-6)] += 0.025 * 0.95
    (tmp_path / "pulse.txt").write_text(" time v_out_sg\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, output)) + "\n")
    (tmp_path / "run.log").write_text(TRIM_LOG + "mark: ambient1 8e-6\nmark: led1 12e-6\nmark: ambient2 28e-6\nmark: led2 32e-6\n")
    assert post.main(["post", "pulse", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["error1_pct"] == pytest.approx(10, abs=0.01)
    assert figures["error2_pct"] == pytest.approx(-5, abs=0.01)
    assert figures["error_pct"] == pytest.approx(10, abs=0.01)
