import os
import subprocess
import sys
from pathlib import Path

import pytest

from kaybiq import otrloop
from kaybiq.data import read_netlist
from kaybiq.measure import MeasureError

ROOT = Path(__file__).parent.parent
TOP = (ROOT / "spice" / "kaybiq.spice").read_text()
OTR_PORTS = read_netlist(ROOT / "spice" / "kb_otr.spice")["kb_otr"][0]


def circuit(tmp_path, text, name):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return read_netlist(path)[name]


# OPENED TOP LEVEL

def test_opened_top_differs_from_the_top_only_at_the_sense_pin(tmp_path):
    ports, elements = circuit(tmp_path, TOP, "kaybiq")
    opened_ports, opened = circuit(tmp_path, otrloop.opened_top(TOP, OTR_PORTS), "kaybiq_open")
    assert opened_ports == ports + ["outs"]
    assert [element.name for element in opened] == [element.name for element in elements]
    changed = [(a, b) for a, b in zip(elements, opened) if (a.nets, a.model) != (b.nets, b.model)]
    assert len(changed) == 1
    before, after = changed[0]
    assert before.model == after.model == "kb_otr"
    sense = OTR_PORTS.index("outs")
    assert before.nets[sense] == "out"
    assert after.nets[sense] == "outs"
    assert after.nets[:sense] + after.nets[sense + 1:] == before.nets[:sense] + before.nets[sense + 1:]


def test_opened_top_keeps_every_other_line_as_written():
    opened = otrloop.opened_top(TOP, OTR_PORTS).splitlines()
    kept = [line.split(";")[0] for line in TOP.splitlines()[1:] if line.strip() and not line.lower().startswith(("xotr", ".ends"))]
    assert [line for line in opened[1:-1] if not line.lower().startswith("xotr")] == kept


def test_opened_top_refuses_an_untied_sense_pin():
    with pytest.raises(MeasureError, match="does not tie"):
        otrloop.opened_top(TOP.replace("xotr OUT OUT VSG", "xotr OUT VSG VSG"), OTR_PORTS)


def test_opened_top_refuses_a_transconductor_without_a_sense_pin():
    with pytest.raises(MeasureError, match="no pins"):
        otrloop.opened_top(TOP, [port for port in OTR_PORTS if port != "outs"])
    with pytest.raises(MeasureError, match="nets for the"):
        otrloop.opened_top(TOP.replace("xotr OUT OUT VSG", "xotr OUT VSG"), OTR_PORTS)


def test_opened_top_refuses_no_or_two_transconductors_and_a_taken_net():
    line = next(line for line in TOP.splitlines() if line.lower().startswith("xotr"))
    with pytest.raises(MeasureError, match="exactly one kb_otr"):
        otrloop.opened_top(TOP.replace(line, line.replace("xotr", "xotr2") + "\n" + line), OTR_PORTS)
    with pytest.raises(MeasureError, match="exactly one kb_otr"):
        otrloop.opened_top(TOP.replace(line, ""), OTR_PORTS)
    with pytest.raises(MeasureError, match="already has a net"):
        otrloop.opened_top(TOP.replace("xw_vsg VSG", "xw_vsg OUTS"), OTR_PORTS)
    with pytest.raises(MeasureError, match="subcircuit kaybiq"):
        otrloop.opened_top(TOP.replace(".subckt kaybiq", ".subckt kaybiq_top"), OTR_PORTS)


# INSTANCE AND LOAD

def test_dut_lines_keep_the_load_of_every_bench_unless_given():
    instance, capacitor = otrloop.dut_lines()
    assert instance == "Xdut IN OUT VSG IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 OUTS kaybiq_open"
    assert capacitor == "Cload OUT 0 0.1p"
    assert otrloop.dut_lines("0")[1] == "Cload OUT 0 0"


def test_deck_opens_the_loop_with_both_sources_at_zero_for_the_trim(tmp_path):
    text = otrloop.deck("header.spice", "cells.spice", TOP, OTR_PORTS, "0")
    assert "\nCload OUT 0 0\n" in text and "0.1p" not in text.split(".control")[0]
    assert "\nVinject OUTS OUT dc 0 ac 0\n" in text
    assert "\nIinject 0 OUT dc 0 ac 0\n" in text
    control = text.split(".control", 1)[1]
    assert control.index("trim_code") < control.index("alter @vinject[acmag] = 1")
    for name in otrloop.INPUTS:
        assert f"wrdata loop_voltage_{name}.txt" in control and f"wrdata out_impedance_{name}.txt" in control


def test_bench_fails_without_its_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "kaybiq.otrloop"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
