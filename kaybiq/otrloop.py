"""Transconductor loop bench, run by the sign-off command as python3 -m kaybiq.otrloop."""

import os
import sys
from pathlib import Path

from . import fit, post
from .data import read_netlist
from .measure import MeasureError
from .modelbench import bench_params, environment, run

ROOT = Path(__file__).resolve().parent.parent
SENSE = "OUTS"
INPUTS = {"dark": 0.0, "full": 1.25e-6}
SWEEP = "dec 40 1k 10g"


# NETLIST

def opened_top(top_text, otr_ports):
    """The top level as kaybiq_open, with the tie of kb_otr's sense pin to OUT parted and the sense
    pin brought out as a last port, OUTS. Every other line is kept as it stands."""
    head = [line for line in top_text.splitlines() if line.split()[:2] and line.split()[0].lower() == ".subckt"
            and line.split()[1].lower() == "kaybiq"]
    if len(head) != 1:
        raise MeasureError("the top level must hold exactly one subcircuit kaybiq")
    body = fit.subcircuit(top_text, "kaybiq")
    lines = [head[0], *(line for line in body if not line.lstrip().startswith("*"))]
    if any(SENSE.lower() in (word.lower() for word in line.split()) for line in lines):
        raise MeasureError(f"the top level already has a net {SENSE}")
    ports = [port.lower() for port in otr_ports]
    if "out" not in ports or SENSE.lower() not in ports:
        raise MeasureError(f"kb_otr has no pins OUT and {SENSE}")
    found = []
    for k, line in enumerate(body):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "kb_otr":
            found.append(k)
    if len(found) != 1:
        raise MeasureError("the top level must hold exactly one kb_otr")
    words = body[found[0]].split()
    nets = words[1:-1]
    if len(nets) != len(ports) or any("=" in net for net in nets):
        raise MeasureError(f"{words[0]} has {len(nets)} nets for the {len(ports)} pins of kb_otr")
    out, sense = ports.index("out"), ports.index(SENSE.lower())
    if nets[sense].lower() != nets[out].lower():
        raise MeasureError(f"{words[0]} does not tie {SENSE} to its output")
    nets[sense] = SENSE
    body[found[0]] = " ".join([words[0], *nets, words[-1]])
    opened_head = head[0].split(";")[0].rstrip().replace(head[0].split()[1], "kaybiq_open", 1) + f" {SENSE}"
    return "\n".join([opened_head, *body, ".ends kaybiq_open"]) + "\n"


def dut_lines(load=None):
    """The instance and load of benches/dut.spi for the opened top, with the load at OUT given or as it stands."""
    instance, capacitor = [], []
    for line in (ROOT / "benches" / "dut.spi").read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == "xdut" and words[-1].lower() == "kaybiq":
            instance.append(" ".join([*words[:-1], SENSE, "kaybiq_open"]))
        elif words[:1] and words[0].lower() == "cload" and len(words) == 4 and words[1].lower() == "out":
            capacitor.append(" ".join([*words[:3], words[3] if load is None else str(load)]))
    if len(instance) != 1 or len(capacitor) != 1:
        raise MeasureError("benches/dut.spi must hold one Xdut of kaybiq and one Cload at OUT")
    return instance[0], capacitor[0]


# DECK

def loop_runs(name, current):
    """Both injections at one input, then the impedance at OUT with the loop closed."""
    return f"""alter iph dc = {current:g}
op
let out_mv_{name} = (v(OUT) - v(VSG))*1000
print out_mv_{name}
alter @vinject[acmag] = 1
ac {SWEEP}
let t_voltage = -v(OUT)/v({SENSE})
wrdata loop_voltage_{name}.txt t_voltage
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac {SWEEP}
let current_y = -i(vinject)
let t_current = (1 - current_y)/current_y
wrdata loop_current_{name}.txt t_current
wrdata out_impedance_{name}.txt v(OUT)
alter @iinject[acmag] = 0"""


def deck(header, netlist, top_text, otr_ports, load):
    instance, capacitor = dut_lines(load)
    trim = (ROOT / "benches" / "trim.spi").read_text()
    loops = "\n\n".join(loop_runs(name, current) for name, current in INPUTS.items())
    return f"""kaybiq otrloop: transconductor loop gain at the gate of XMB, by voltage and current injection
.include {header}
.include {netlist}
{opened_top(top_text, otr_ports)}
{bench_params({'input_dc': '0'})}
{environment()}
{instance}
{capacitor}
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0 ac 1

* INJECTION
* Both sources stay at zero while the trim search runs, so the loop is closed for its AC sweeps.
Vinject {SENSE} OUT dc 0 ac 0
Iinject 0 OUT dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{trim}
alter @iph[acmag] = 0
let load_ff = @cload[capacitance]*1e15
print load_ff

{loops}
.endc
.end
"""


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    circuits = read_netlist(netlist)
    if "kb_otr" not in circuits:
        raise MeasureError(f"{netlist} holds no kb_otr")
    top_text = (ROOT / "spice" / "kaybiq.spice").read_text()
    text = deck(header, netlist, top_text, circuits["kb_otr"][0], os.environ.get("SIGNOFF_CLOAD") or None)
    log = run(folder, "otrloop", text)
    (folder / "run.log").write_text(log.read_text(errors="replace"))
    post.otrloop(folder)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"otrloop bench: {error}", file=sys.stderr)
        sys.exit(1)
