from pathlib import Path

import pytest

from kaybiq import modelbench
from kaybiq.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# TRIM SEARCH LOG

def test_search_f0s_puts_the_gray_order_back_in_code_order():
    found = modelbench.search_f0s((CASES / "trim_search.log").read_text())
    assert len(found) == 16
    assert found[0] == pytest.approx(695331)
    assert found[7] == pytest.approx(995053)
    assert found[8] == pytest.approx(1.02961e6)
    assert found[15] == pytest.approx(1.23383e6)
    assert found == sorted(found)


def test_search_f0s_fails_on_a_missing_code():
    lines = (CASES / "trim_search.log").read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("trim_search:"))
    with pytest.raises(MeasureError, match="15 codes"):
        modelbench.search_f0s("\n".join(lines[:first] + lines[first + 1:]))


def test_search_f0s_fails_on_a_repeated_or_unknown_code():
    text = (CASES / "trim_search.log").read_text()
    with pytest.raises(MeasureError, match="twice"):
        modelbench.search_f0s(text.replace("trim_search: 8 ", "trim_search: 9 "))
    with pytest.raises(MeasureError, match="unknown code"):
        modelbench.search_f0s(text.replace("trim_search: 8 ", "trim_search: 16 "))


def test_search_f0s_fails_on_a_garbled_value():
    text = (CASES / "trim_search.log").read_text().replace("trim_search: 4 880907", "trim_search: 4 88x907")
    with pytest.raises(MeasureError, match="no code and number"):
        modelbench.search_f0s(text)


def test_search_f0s_fails_on_a_failed_measure():
    text = (CASES / "trim_search.log").read_text().replace("trim_search: 4 880907", "trim_search: 4 0")
    with pytest.raises(MeasureError, match="not a positive number"):
        modelbench.search_f0s(text)


def test_search_f0s_fails_on_an_empty_log():
    with pytest.raises(MeasureError, match="0 codes"):
        modelbench.search_f0s("")


# CODE COMPARISON

def test_code_errors_signs_and_worst_in_both_orders():
    transistors = [0.70e6, 0.80e6, 1.00e6]
    errors, worst = modelbench.code_errors([0.735e6, 0.80e6, 0.99e6], transistors)
    assert errors == pytest.approx([5.0, 0.0, -1.0])
    assert worst == 0
    errors, worst = modelbench.code_errors([0.70e6, 0.80e6, 0.95e6], transistors)
    assert errors[2] == pytest.approx(-5.0)
    assert worst == 2


def test_code_errors_fail_on_unequal_lists():
    with pytest.raises(MeasureError):
        modelbench.code_errors([1e6] * 15, [1e6] * 16)
    with pytest.raises(MeasureError):
        modelbench.code_errors([], [])


# DECK PIECES

HEADER = """* slow
.lib /pdk/cornerMOSlv.lib mos_ss
.option seed=1 method=gear
.temp -20
.param vdd=1.14
"""


def test_header_at_moves_temperature_and_supply_only():
    text = modelbench.header_at(HEADER, 27, 1.2)
    assert ".temp 27\n" in text
    assert ".param vdd=1.2\n" in text
    assert ".lib /pdk/cornerMOSlv.lib mos_ss" in text
    assert "-20" not in text and "1.14" not in text


def test_header_at_fails_without_a_temperature():
    with pytest.raises(MeasureError, match="once each"):
        modelbench.header_at(HEADER.replace(".temp -20\n", ""), 27, 1.2)


TOP = """.subckt kaybiq IN OUT VSG VDD VSS
xcore IN OUT VSG VDD VSS kb_core
xotr OUT OUT VSG IBR HOLD HOLDB VDDR VSS kb_otr
xswr VDDR PDX VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; cut
xw_vsg VSG VSS cparasitic c=20f
.ends kaybiq
"""


def test_transconductor_supply_takes_its_cut_with_a_supply_of_its_own():
    supply, devices = modelbench.transconductor_supply(TOP)
    assert supply == "VDDR"
    assert devices == ["xswr VDDR PDX VDDT VDDT sg13_lv_pmos w=10u l=0.13u ng=2"]


def test_transconductor_supply_fails_without_a_transconductor():
    with pytest.raises(MeasureError, match="kb_otr"):
        modelbench.transconductor_supply(TOP.replace("kb_otr", "kb_ota"))


def test_bench_parts_of_the_idd_bench():
    stimulus, analysis = modelbench.bench_parts("idd")
    assert stimulus.splitlines()[0].startswith("Vpd pd_drive 0 pwl(")
    assert "Iph IN 0 dc 0" in stimulus
    assert analysis.splitlines()[0].startswith("tran ")
    assert "mark: pd_end" in analysis
