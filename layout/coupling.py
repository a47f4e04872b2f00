import re
import sys

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]?)", re.MULTILINE)


def farads(number, suffix):
    return float(number) * SUFFIX.get(suffix.lower(), 1.0)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: coupling.py NETLIST NET NET")
    path, first, second = argv[1], argv[2].lower(), argv[3].lower()
    with open(path) as netlist:
        text = netlist.read()

    nodes = set()
    coupling = 0.0
    between_signals = 0
    for a, b, number, suffix in CAPACITOR.findall(text):
        a, b = a.lower(), b.lower()
        nodes.update((a, b))
        if "vss" not in (a, b) and "0" not in (a, b):
            between_signals += 1
        if {a, b} == {first, second}:
            coupling += farads(number, suffix)

    # No coupling capacitor at all means the extraction left coupling out,
    # which would read as a perfect shield.
    missing = [net for net in (first, second) if net not in nodes]
    if missing or not between_signals:
        reason = f"no node {', '.join(missing)}" if missing else "no coupling capacitance"
        sys.exit(f"coupling.py: {path}: {reason}")
    print(f"kb_core: {argv[2]}-{argv[3]} coupling {coupling * 1e15:.1f} fF (Magic extraction of the drawn core)")


if __name__ == "__main__":
    main(sys.argv)
