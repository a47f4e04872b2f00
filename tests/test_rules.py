import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LAYERS = rules.layer_map(rules.default_map())


# TEST LAYOUTS

class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("probe")

    def box(self, name, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[name])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def n_plus(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box("Cont", x1 + 0.3, y1 + 0.3, x1 + 0.46, y1 + 0.46)

    def write(self, folder):
        path = Path(folder) / "probe.gds"
        self.layout.write(str(path))
        return path


def measured(path):
    layout, top = rules.read_top(path)
    return {name: (figure, len(found)) for name, figure, found in rules.measure(layout, top, LAYERS)}


def only(path, rule):
    result = measured(path)
    others = {name: count for name, (_, count) in result.items() if name != rule and count}
    assert not others
    return result[rule][1]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


# LU.B

def tie_and_n_plus(tmp_path, far_edge):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(far_edge - 2, 0, far_edge, 1)
    return sketch.write(tmp_path)


def test_n_plus_within_reach_passes(tmp_path):
    path = tie_and_n_plus(tmp_path, 1 + 19.5)
    layout, top = rules.read_top(path)
    distance, found = rules.tie_distance(layout, top, LAYERS)
    assert distance == pytest.approx(19.5, abs=0.02)
    assert not found


def test_n_plus_beyond_reach_fails(tmp_path):
    path = tie_and_n_plus(tmp_path, 1 + 20.5)
    layout, top = rules.read_top(path)
    distance, found = rules.tie_distance(layout, top, LAYERS)
    assert distance == pytest.approx(20.5, abs=0.02)
    assert len(found) == 1
    assert only(path, "LU.b") == 1


def test_diagonal_distance_is_euclidean(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(12, 12, 13, 13)
    layout, top = rules.read_top(sketch.write(tmp_path))
    distance, found = rules.tie_distance(layout, top, LAYERS)
    assert distance == pytest.approx(12 * math.sqrt(2), rel=0.003)
    assert not found


def test_tap_in_well_is_no_tie(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.box("NWell", -1, -1, 2, 2)
    sketch.n_plus(5, 0, 6, 1)
    layout, top = rules.read_top(sketch.write(tmp_path))
    distance, found = rules.tie_distance(layout, top, LAYERS)
    assert distance == math.inf
    assert len(found) == 1


def test_n_plus_in_well_is_not_judged(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(30, 0, 31, 1)
    sketch.box("NWell", 29, -1, 32, 2)
    layout, top = rules.read_top(sketch.write(tmp_path))
    assert rules.tie_distance(layout, top, LAYERS) == (None, [])


# WIDE-LINE SPACING

def line_pair(tmp_path, layer, width, run, space):
    """A line of the given width and a narrow neighbour, side by side over the given run."""
    neighbour = max(0.3, width / 4) if width > 1 else 0.2
    sketch = Sketch()
    sketch.box(layer, 0, 0, run, width)
    sketch.box(layer, 0, width + space, run, width + space + neighbour)
    return sketch.write(tmp_path)


@pytest.mark.parametrize("factor, violations", [(1.2, 0), (0.9, 1)], ids=["above", "below"])
@pytest.mark.parametrize("rule", rules.SPACING_RULES, ids=lambda rule: rule[0])
def test_space_either_side_of_the_limit(tmp_path, rule, factor, violations):
    name, layer, width, run, space = rule
    path = line_pair(tmp_path, layer, width + 0.1, run + 0.5, factor * space)
    assert only(path, name) == violations
    least, _ = rules.wide_spacing(*rules.read_top(path), LAYERS[layer], width, run, space)
    assert least == pytest.approx(factor * space, abs=0.002)


@pytest.mark.parametrize("rule", rules.SPACING_RULES, ids=lambda rule: rule[0])
def test_line_at_width_limit_is_not_wide(tmp_path, rule):
    name, layer, width, run, space = rule
    path = line_pair(tmp_path, layer, width, run + 0.5, 0.9 * space)
    assert measured(path)[name][1] == 0


@pytest.mark.parametrize("rule", rules.SPACING_RULES, ids=lambda rule: rule[0])
def test_run_at_limit_is_not_judged(tmp_path, rule):
    name, layer, width, run, space = rule
    path = line_pair(tmp_path, layer, width + 0.1, run, 0.9 * space)
    assert measured(path)[name][1] == 0


def test_notch_in_one_wide_shape_fails(tmp_path):
    sketch = Sketch()
    sketch.box("Metal2", 0, 0, 3, 1)
    sketch.box("Metal2", 0, 1.2, 3, 2.2)
    sketch.box("Metal2", 2.5, 0, 3, 2.2)
    assert only(sketch.write(tmp_path), "M2.e") == 1


# COMMAND LINE

def test_clean_file_exits_zero(tmp_path):
    result = run(tie_and_n_plus(tmp_path, 15))
    assert result.returncode == 0
    assert "LU.b    farthest N+ from a tie 14.00 um" in result.stdout


def test_violation_exits_one(tmp_path):
    result = run(line_pair(tmp_path, "Metal3", 0.5, 2.0, 0.2))
    assert result.returncode == 1
    assert "M3.e    least space 0.200 um (min 0.24), 1 violations" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    whole = tie_and_n_plus(tmp_path, 15).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[: len(whole) // 2])
    result = run(garbled)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_missing_layer_map_fails(tmp_path):
    result = run(tie_and_n_plus(tmp_path, 15), "--layers", tmp_path / "absent.lyp")
    assert result.returncode == 2
    assert "no layer map" in result.stderr


def test_layer_map_without_metals_fails(tmp_path):
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                       "<source>1/0@1</source></properties></layer-properties>")
    with pytest.raises(rules.InputError, match="no drawing layer"):
        rules.layer_map(partial)
