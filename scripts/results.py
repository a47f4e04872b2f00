"""Results tables for the README and the datasheet from one full sign-off run's spec/values.csv and spec/table.md."""
import csv
import re
import sys
import tomllib
from pathlib import Path

README = Path("README.md")
DATASHEET = Path("doc/datasheet.md")
CORNERS = ("tt", "slow", "fast")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


class ResultsError(Exception):
    pass


def rows(configs):
    found = []
    for path in configs:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"printed{unit}"


def read_values(path):
    if not path.is_file():
        raise ResultsError(f"no {path}: run 'make signoff' first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: unreadable value {record['value']!r} in row {record['row']}")
            corner = re.split(r"[ ,]", record["where"])[0]
            if corner not in CORNERS:
                corner = "tt"
            values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    return values


def read_status(path, about_to_names):
    """Status of each row from signoff's table, matched by the row's about text; rows that share a
    text are taken in the order of the configuration."""
    if not path.is_file():
        raise ResultsError(f"no {path}: run 'make signoff' first")
    status = {}
    waiting = {about: list(names) for about, names in about_to_names.items()}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8 and waiting.get(cells[0]):
            status[waiting[cells[0]].pop(0)] = cells[-1]
    return status


def netlist_view(run, bench, found):
    """'core extracted' where the bench's netlist holds the extracted core, else signoff's own label."""
    cells = next(iter(sorted((run / bench).glob("*/cells.spice"))), None)
    if cells is not None and "extracted by Magic" in cells.read_text(errors="replace"):
        return "core extracted"
    return view_text(found)


def figure_text(entries):
    numbers = sorted(value for value, _ in entries)
    if len(numbers) == 1:
        return f"{numbers[0]:.3g}"
    return f"{numbers[0]:.3g} to {numbers[-1]:.3g}"


def view_text(entries):
    return "/".join(sorted({netlist for _, netlist in entries}))


def table(specs, values, status, run=None):
    lines = ["| row | figure | limit | tt | slow | fast | view | status |", "|---|---|---|---|---|---|---|---|"]
    for row in specs:
        name = row["name"]
        found = values.get(name, {})
        cells = [figure_text(found[corner]) if corner in found else "" for corner in CORNERS]
        extras = []
        if "at" in row:
            extras.append(", ".join(f"{key} {value}" for key, value in row["at"].items()))
        if "samples" in row:
            extras.append(f"{row['samples']} samples")
        label = name + (f" ({'; '.join(extras)})" if extras else "")
        entries = [entry for entries in found.values() for entry in entries]
        views = view_text(entries) or "not run"
        if entries and run is not None:
            views = netlist_view(run, row["figure"].split(".")[0], entries)
            if row["figure"].startswith("model."):
                views = datasheet_view(row, run, entries)
        state = status.get(name, "not run")
        if row.get("stretch") and "stretch" not in state:
            state += " (stretch)"
        lines.append(f"| {label} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + f" | {views} | {state} |")
    return "\n".join(lines)


def datasheet_view(row, run, entries):
    """schematic, extracted or model, as each figure was made."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        if row["figure"] in ("model.f0_error_pct", "model.code_error_pct"):
            return "model against transistors (core extracted)"
        return "model (parameters from block runs, core extracted)"
    if row["figure"].endswith("area_um2"):
        return "extracted (drawn layout)"
    if bench == "cfloop":
        return "schematic (follower alone)"
    view = netlist_view(run, bench, entries)
    return "extracted (core)" if view == "core extracted" else view


def datasheet_table(specs, values, run):
    """Least, typical (tt) and greatest figure of each row over corners, sweeps and samples."""
    lines = ["| row | limit | least | typical | greatest | view |", "|---|---|---|---|---|---|"]
    for row in specs:
        found = values.get(row["name"], {})
        entries = [entry for entries in found.values() for entry in entries]
        numbers = [value for value, _ in entries]
        label = row["name"].replace("_", " ")
        if row.get("samples"):
            label += f", {row['samples']} mismatch samples"
        if "at" in row:
            label += ", " + ", ".join(f"{key} {value}" for key, value in row["at"].items())
        if row["figure"].startswith("noise."):
            label += ", .noise estimate at 0.5 uA DC"
        if row.get("stretch"):
            label += " (stretch)"
        if not numbers:
            lines.append(f"| {label} | {limit_text(row)} | not run | | | |")
            continue
        typical = [value for value, _ in found.get("tt", [])]
        typical_text = figure_text([(value, "") for value in typical]) if typical else ""
        lines.append(f"| {label} | {limit_text(row)} | {min(numbers):.3g} | {typical_text} | {max(numbers):.3g} | "
                     f"{datasheet_view(row, run, entries)} |")
    return "\n".join(lines)


def spec_files(name):
    """A configuration's limits file, where it has one, and the configuration itself."""
    limits = Path(f"signoff/{name}.limits.toml")
    return ((limits,) if limits.exists() else ()) + (Path(f"signoff/{name}.toml"),)


def section(name, run):
    specs = rows(spec_files(name))
    about_to_names = {}
    for row in specs:
        about_to_names.setdefault(row.get("about", ""), []).append(row["name"])
    values = read_values(run / "values.csv")
    status = read_status(run / "table.md", about_to_names)
    return table(specs, values, status, run)


def datasheet_section(name, run):
    specs = rows(spec_files(name))
    return datasheet_table(specs, read_values(run / "values.csv"), run)


def rewrite(document, text, note):
    if BEGIN not in document or END not in document:
        raise ResultsError(f"no {BEGIN} ... {END} section")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + note + "\n\n" + text + "\n\n" + END + tail


def main(argv):
    flags = {"--readme", "--datasheet"}
    names = [word for word in argv[1:] if word not in flags] or ["kaybiq", "kaybiq_crossings", "kb_core"]
    note = "<!-- generated by scripts/results.py from build/signoff/NAME/spec of the run named above; do not edit -->"
    try:
        if "--datasheet" in argv:
            parts = [f"Configuration `signoff/{name}.toml`:\n\n" + datasheet_section(name, Path(f"build/signoff/{name}/spec"))
                     for name in names]
            DATASHEET.write_text(rewrite(DATASHEET.read_text(), "\n\n".join(parts), note))
            return 0
        parts = [f"Configuration `signoff/{name}.toml`:\n\n" + section(name, Path(f"build/signoff/{name}/spec")) for name in names]
        text = "\n\n".join(parts)
        if "--readme" not in argv:
            print(text)
            return 0
        README.write_text(rewrite(README.read_text(), text, note))
    except ResultsError as error:
        print(f"results: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
