"""Readers for the files that the benches write with ngspice's wrdata and print."""

import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of arrays.

    A complex vector appears twice in the header (real, then imaginary part) and comes back
    as NAME.re and NAME.im."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    names = []
    for k, name in enumerate(header):
        if k > 0 and name == header[k - 1] and not names[-1].endswith(".im"):
            names[-1] = name + ".re"
            names.append(name + ".im")
        else:
            names.append(name)
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(words)}") from None
    columns = np.array(rows).T
    return {name: columns[k] for k, name in enumerate(names)}


_SCALAR = re.compile(r"^\s*([A-Za-z_][\w.#\[\]-]*(?: [\w./ -]+?)?)\s*=\s*(\S+)\s*$")


def read_scalars(path):
    """Lines of the form 'name = value' from a printed ngspice plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = _SCALAR.match(line)
        if not match:
            continue
        try:
            found[match[1].strip().lower()] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line.strip()}") from None
    if not found:
        raise MeasureError(f"{path}: no values")
    return found


def column(table, name):
    if name.lower() in table:
        return table[name.lower()]
    raise MeasureError(f"no column {name!r}; have {', '.join(table)}")


def scale(table):
    """The first column, which wrdata writes as the sweep's scale."""
    return next(iter(table.values()))


class Marks(dict):
    """Marks by name; a name the deck did not echo is a measurement error, not a crash."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no mark '{name}'")


def read_marks(path, tag="mark"):
    """Lines 'TAG: NAME VALUE' that a deck echoes into its log, as a dict."""
    found = Marks(path)
    for words in _tagged(path, tag):
        if len(words) != 2:
            raise MeasureError(f"{path}: '{tag}:' line needs a name and a value: {' '.join(words)}")
        found[words[0].lower()] = _number(path, words[1])
    if not found:
        raise MeasureError(f"{path}: no '{tag}:' lines")
    return found


def read_rows(path, tag):
    """Lines 'TAG: V1 V2 ...' that a deck echoes into its log, as a 2-D array."""
    rows = [[_number(path, word) for word in words] for words in _tagged(path, tag)]
    if not rows:
        raise MeasureError(f"{path}: no '{tag}:' lines")
    if len({len(row) for row in rows}) != 1:
        raise MeasureError(f"{path}: '{tag}:' lines differ in length")
    return np.array(rows)


def read_devices(path, start, stop="op: end"):
    """MOS operating points that a deck's 'show' printed between two echoed lines, as a list of dicts.

    ngspice prints devices in groups: a 'device' row of names, then one row per parameter. A
    parameter that a device does not have reads '?????????' and comes back as None."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        first = lines.index(start)
        last = lines.index(stop, first)
    except ValueError:
        raise MeasureError(f"{path}: no section from '{start}' to '{stop}'") from None
    devices = []
    group = []
    for line in lines[first + 1:last]:
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            group = [{"name": name} for name in words[1:]]
            devices.extend(group)
        elif group and words[0] not in ("model",) and len(words) == len(group) + 1:
            for device, word in zip(group, words[1:]):
                device[words[0]] = None if set(word) == {"?"} else _number(path, word)
    if not devices:
        raise MeasureError(f"{path}: no devices between '{start}' and '{stop}'")
    return devices


def _tagged(path, tag):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith(tag + ":"):
            yield line[len(tag) + 1:].split()


def _number(path, word):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{path}: not a number: {word}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: not finite: {word}")
    return value


def emit(name, value, digits=6):
    """Print a figure in the form the sign-off command reads."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


class Element:
    """One netlist line: its name, nets and model (a subcircuit name, or the element letter)."""

    def __init__(self, name, nets, model):
        self.name, self.nets, self.model = name, nets, model

    def __repr__(self):
        return f"Element({self.name}, {self.nets}, {self.model})"


def read_netlist(*paths):
    """Subcircuits of SPICE netlists as a dict of name to (ports, elements), all names lower case.

    Elements outside every subcircuit come back under the name '' with no ports."""
    circuits = {"": ([], [])}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        lines = []
        for line in path.read_text(errors="replace").splitlines():
            line = line.split(";")[0].strip()
            if line.startswith("+"):
                if not lines:
                    raise MeasureError(f"{path}: continuation line with nothing to continue")
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise MeasureError(f"{path}: misplaced .subckt: {line}")
                current = words[1]
                circuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends without .subckt")
                current = None
            elif words[0] == ".control":
                break
            elif not words[0].startswith("."):
                circuits["" if current is None else current][1].append(_element(path, words))
        if current is not None:
            raise MeasureError(f"{path}: subcircuit {current} has no .ends")
    return circuits


def _element(path, words):
    bare = [word for word in words[1:] if "=" not in word]
    if words[0][0] == "x":
        if len(bare) < 2:
            raise MeasureError(f"{path}: instance without nets or subcircuit: {' '.join(words)}")
        return Element(words[0], bare[:-1], bare[-1])
    if len(bare) < 2:
        raise MeasureError(f"{path}: element with fewer than two nets: {' '.join(words)}")
    return Element(words[0], bare[:2], words[0][0])
