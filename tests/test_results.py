import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results  # noqa: E402

SPECS = [
    {"name": "f0", "figure": "ac.f0_mhz", "min": 0.85, "max": 1.15, "unit": "MHz", "about": "f0 after trim"},
    {"name": "noise", "figure": "noise.in_rms_na", "max": 3, "unit": "nA", "about": "input noise"},
]


def write_run(folder, values, table_rows):
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    (folder / "table.md").write_text(header + "".join(f"{line}\n" for line in table_rows))


def test_table_puts_each_corner_in_its_column(tmp_path):
    write_run(tmp_path,
              ["f0,tt,1.0,MHz,schematic", "f0,fast,1.1,MHz,schematic", "f0,slow,0.95,MHz,schematic",
               "noise,slow temp=85,2.9,nA,extracted", "noise,slow temp=85,2.5,nA,extracted"],
              ["| f0 after trim | 0.85 to 1.15 | 1.1 | MHz | fast | 0.95 | 1.1 | met on the schematic |",
               "| input noise | at most 3 | 2.9 | nA | slow | 2.5 | 2.9 | met extracted |"])
    values = results.read_values(tmp_path / "values.csv")
    status = results.read_status(tmp_path / "table.md", {row["about"]: [row["name"]] for row in SPECS})
    text = results.table(SPECS, values, status).splitlines()
    assert "| 0.85 to 1.15 MHz | 1 | 0.95 | 1.1 | schematic | met on the schematic |" in text[2]
    assert "| at most 3 nA |  | 2.5 to 2.9 |  | extracted | met extracted |" in text[3]


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="make signoff"):
        results.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, ["f0,tt,one,MHz,schematic"], [])
    with pytest.raises(results.ResultsError, match="unreadable value"):
        results.read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    (tmp_path / "values.csv").write_text("name,value\nf0,1\n")
    with pytest.raises(results.ResultsError, match="not a values table"):
        results.read_values(tmp_path / "values.csv")


def test_datasheet_gives_least_typical_and_greatest_in_either_order(tmp_path):
    for order in (["f0,tt,1.0,MHz,schematic", "f0,fast,1.1,MHz,schematic", "f0,slow,0.95,MHz,schematic"],
                  ["f0,slow,0.95,MHz,schematic", "f0,fast,1.1,MHz,schematic", "f0,tt,1.0,MHz,schematic"]):
        write_run(tmp_path, order, [])
        text = results.datasheet_table(SPECS, results.read_values(tmp_path / "values.csv"), tmp_path).splitlines()
        assert text[2] == "| f0 | 0.85 to 1.15 MHz | 0.95 | 1 | 1.1 | schematic |"


def test_datasheet_labels_noise_as_an_estimate_and_the_model_as_model(tmp_path):
    specs = SPECS + [{"name": "model_f0", "figure": "model.f0_error_pct", "max": 3, "unit": "%"}]
    write_run(tmp_path, ["noise,slow,2.5,nA,schematic", "model_f0,tt,0.2,%,schematic"], [])
    text = results.datasheet_table(specs, results.read_values(tmp_path / "values.csv"), tmp_path).splitlines()
    assert text[3].startswith("| noise, .noise estimate at 0.5 uA DC |")
    assert text[4].endswith("| model against transistors (core extracted) |")
    assert "not run" in text[2]


def test_datasheet_without_its_section_fails():
    with pytest.raises(results.ResultsError, match="section"):
        results.rewrite("no markers here", "table", "note")
