"""Model bench: block runs give the model's parameters, the model trims itself, and the model and the
transistors each give f0.

Run by the sign-off command once for each corner, from the project's root, with the corner's
header and cells in SIGNOFF_HEADER and SIGNOFF_NETLIST:

    python3 -m kaybiq.modelbench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit, measure
from .data import column, emit, read_scalars, read_table, scale
from .measure import MeasureError
from .post import ac_response, check_trim, counted_powerdown, idd_currents

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "kaybiq.osdi"
SENSOR_C = 10e-12
SENSOR_R = 100e6
INPUT_DC = 0.5e-6
LOW_HZ = 1e3
HIGH_HZ = 1e6
BIAS_RELEASE_S = 1e-6
TRIM_CODES = 16
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.2
DRIVE_V = 0.25                  # input step of the OTAs' output sweeps, past their linear range
FULL_SCALE_A = 1.25e-6          # input of the follower's output sweep
SPAN_CODES = (0, 15)            # codes at which the trim's effect on gm and the lags is measured
DAC_CODES = (0, 1, 2, 4, 8)


# DECKS

def bench_params(overrides):
    """The benches' parameters less the supply, which the corner's header sets, with overrides."""
    params = {}
    for line in (ROOT / "benches" / "params.spi").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and "=" in words[1]:
            name, text = words[1].split("=", 1)
            if name.lower() != "vdd":
                params[name.lower()] = text
    params.update({name: str(text) for name, text in overrides.items()})
    return "\n".join(f".param {name}={text}" for name, text in params.items())


def nominal_code():
    """The code at which the model's blocks are characterised: the benches' nominal code."""
    for line in (ROOT / "benches" / "params.spi").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("code_nominal="):
            return int(words[1].split("=", 1)[1])
    raise MeasureError("benches/params.spi sets no code_nominal")


def environment():
    """Supply, reference, signal ground, control pins and sensor, as the benches place them."""
    return "\n".join([(ROOT / "benches" / "supply.spi").read_text(), (ROOT / "benches" / "env.spi").read_text()])


def bench_parts(name):
    """The stimulus lines (sources on PD, TEST and IN) and the analysis lines of one of the benches."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    stimulus = [line for line in text.splitlines() if line.split()[:1] and line.split()[0].lower().startswith(("vpd", "vtest", "iph", "iambient", "iled"))]
    inside = text.split(".control", 1)[1].split(".endc", 1)[0] if ".control" in text else ""
    analysis = [line for line in inside.splitlines() if line.strip() and not line.strip().lower().startswith(("set ", ".include"))]
    if not stimulus or not analysis:
        raise MeasureError(f"benches/{name}.sp has no stimulus or no analysis")
    return "\n".join(stimulus), "\n".join(analysis)


def header_at(text, temp, vdd):
    """A corner's header moved to another temperature and supply, its process and passives kept."""
    lines, found = [], {"temp": 0, "vdd": 0}
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".temp"]:
            line, found["temp"] = f".temp {temp:g}", found["temp"] + 1
        elif words[:1] == [".param"] and len(words) >= 2 and words[1].replace(" ", "").startswith("vdd="):
            line, found["vdd"] = f".param vdd={vdd:g}", found["vdd"] + 1
        lines.append(line)
    if found != {"temp": 1, "vdd": 1}:
        raise MeasureError("the corner's header must set .temp and .param vdd once each")
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist):
    trim = (ROOT / "benches" / "trim.spi").read_text()
    return f"""kaybiq model bench: transistors, AC after trim
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'kaybiq.spice'}
{bench_params({'input_dc': '0.5u'})}
{environment()}
Xdut IN OUT VSG IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 kaybiq
Cload OUT 0 0.1p
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0.5u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{trim}
ac dec 50 10k 100meg
wrdata transistor_ac.txt v(OUT)
op
let op_n1 = v(xdut.xcore.n1)
let op_n2 = v(xdut.xcore.n2)
let op_out = v(OUT)
let op_vsg = v(VSG)
print op_n1 op_n2 op_out op_vsg
.endc
.end
"""


def opened_core(netlist_text):
    """The core of the netlist with N1 and N2 brought out as ports, so that its loops can be opened."""
    lines = fit.subcircuit(netlist_text, "kb_core")
    head = next(line for line in netlist_text.splitlines() if line.lower().startswith(".subckt kb_core "))
    return "\n".join([head.replace("kb_core", "kb_core_open", 1) + " N1 N2", *lines, ".ends kb_core_open"])


def transconductor_supply(top_text):
    """The transconductor's supply net in the top level and the kit devices that feed it (its cut).

    Those devices are placed in the block runs as drawn, with VDD on a supply of their own."""
    lines = fit.subcircuit(top_text, "kaybiq")
    instances = [line.split() for line in lines if line.split()[:1] and line.split()[0].lower().startswith("x")]
    transconductor = [words for words in instances if words[-1].lower() == "kb_otr"]
    if len(transconductor) != 1:
        raise MeasureError("the top level must hold exactly one kb_otr")
    supply = transconductor[0][-3]  # VDD, the pin before VSS
    devices = []
    for words in instances:
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1].lower().startswith("sg13_") and supply.lower() in (word.lower() for word in names):
            nets = ["VDDT" if net.lower() == "vdd" else "0" if net.lower() == "vss" else net for net in names[:-1]]
            devices.append(" ".join([words[0], *nets, names[-1], *[word for word in words[1:] if "=" in word]]))
    return supply, devices


def trim_sources(code):
    return "\n".join(f"Vtrim{bit} TRIM{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in (3, 2, 1, 0))


def trim_alters(code, vdd):
    return "\n".join(f"alter vtrim{bit} dc = {((code >> bit) & 1) * vdd:g}" for bit in (3, 2, 1, 0))


REFERENCE = "{name} VDDREF {node} I = 5u*(273.15+temper)/300.15 * (1 - exp((v({node}) - v(VDDREF))/0.05)){gate}\nR{name} VDDREF {node} 100meg"
PD_GATE = " * (1 - 1/(1 + exp(-(v(PD) - vdd/2)/0.02)))"


def blocks_preamble(header, netlist, code, vsg, unused_lines):
    """Includes, supplies, pins and the bias block for a deck of blocks alone; the bias lines that
    the deck does not use are loaded to the supply."""
    loads = "\n".join(f"Rload_{net} {net}_B VDDBB 1k" for net in unused_lines)
    return f""".include {header}
.include {netlist}
Vref_supply VDDREF 0 {{vdd}}
Vsg VSG 0 {vsg:g}
{trim_sources(code)}
Vpd PD 0 0
Vtest TEST 0 0

* BIAS
{REFERENCE.format(name="Bref_b", node="IREF_B", gate="")}
Vdd_bias_b VDDBB 0 {{vdd}}
xbias_b IREF_B PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1_B IBF2_B IBR_B IBC_B IBT_B PDX_B PDXB_B HOLD_B HOLDB_B TSTX_B TSTXB_B VDDBB 0 kb_bias
{loads}"""


def curves_deck(header, netlist, code, vdd, vsg):
    """The OTAs alone with their outputs at VSG: DC curves, output sweeps from rail to rail with the
    input driven high and low, and the filter bias at the trim codes."""
    dac = "\n".join(f"{trim_alters(k, vdd)}\nop\nlet ibf1_code{k} = -i(vm1)\nlet ibf2_code{k} = -i(vm2)\n"
                    f"print ibf1_code{k} ibf2_code{k}" for k in DAC_CODES)
    sweeps = []
    for drive, sign in (("high", 1), ("low", -1)):
        sweeps.append(f"alter v1in dc = {vsg + sign * DRIVE_V:g}\nalter v2in dc = {vsg + sign * DRIVE_V:g}")
        for ota in "12":
            for out in "pm":
                sweeps.append(f"dc v{ota}{out} 0 {vdd:g} 10m\nwrdata out{ota}{out}_{drive}.txt i(v{ota}{out})")
    sweeps.append(f"alter v1in dc = {vsg:g}\nalter v2in dc = {vsg:g}")
    return f"""kaybiq model bench: OTAs alone
{blocks_preamble(header, netlist, code, vsg, ("IBR", "IBC", "IBT"))}
Vm1 IBF1_B IB1 0
Vm2 IBF2_B IB2 0

* OTAS
Vdd_ota VDDO 0 {{vdd}}
V1in A1 0 dc {vsg:g}
V1p P1 0 dc {vsg:g}
V1m M1 0 dc {vsg:g}
* OTA1 is wired as in the core, its inputs and outputs exchanged: it senses A1 on INN and drives
* P1 (N2) from OUTM and M1 (N1) from OUTP.
xota1 VSG A1 M1 P1 IB1 HOLD_B HOLDB_B VDDO 0 kb_ota
V2in A2 0 dc {vsg:g}
V2p P2 0 dc {vsg:g}
V2m M2 0 dc {vsg:g}
xota2 A2 VSG P2 M2 IB2 HOLD_B HOLDB_B VDDO 0 kb_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd_now = v(VDDO)
let iref_level = v(IREF_B)
print vdd_now iref_level

* CURVES
dc v1in {vsg - DRIVE_V:g} {vsg + DRIVE_V:g} 2m
wrdata sweep1.txt i(v1p) i(v1m)
dc v2in {vsg - DRIVE_V:g} {vsg + DRIVE_V:g} 2m
wrdata sweep2.txt i(v2p) i(v2m)

* OUTPUT SWEEPS WITH THE INPUTS DRIVEN HIGH, THEN LOW
{chr(10).join(sweeps)}

* TRIM CURRENTS
{dac}
.endc
.end
"""


def outputs_deck(header, netlist, code, vdd, vsg):
    """The follower and the transconductor alone, outputs at VSG: the follower's DC output, its
    output sweep at full scale, the most it gives into a low IN, and the transconductor from rail to rail.

    The follower's window is taken at full scale, because at 0.5 uA and 85 C its output conductance
    alone takes its current to zero near the window's edge."""
    return f"""kaybiq model bench: follower and transconductor alone
{blocks_preamble(header, netlist, code, vsg, ("IBF1", "IBF2", "IBT"))}

* FOLLOWER DRIVEN BY THE SENSOR CURRENT
Vdd_follower VDDF 0 {{vdd}}
Iin F 0 dc {INPUT_DC:g}
Csensor F 0 {SENSOR_C:g}
Rsensor F 0 {SENSOR_R:g}
Vfo FO 0 dc {vsg:g}
xcf F F FO IBC_B PDX_B PDXB_B HOLD_B HOLDB_B VDDF 0 kb_cf

* TRANSCONDUCTOR
Vdd_otr VDDR 0 {{vdd}}
Vr R 0 dc {vsg:g}
xotr R R VSG IBR_B HOLD_B HOLDB_B VDDR 0 kb_otr

* FOLLOWER WITH ITS INPUT HELD, ON A BIAS OF ITS OWN
{REFERENCE.format(name="Bref_c", node="IREF_C", gate="")}
Vdd_bias_c VDDBC 0 {{vdd}}
xbias_c IREF_C PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1_C IBF2_C IBR_C IBC_C IBT_C PDX_C PDXB_C HOLD_C HOLDB_C TSTX_C TSTXB_C VDDBC 0 kb_bias
{chr(10).join(f"Rload_{net}_c {net}_C VDDBC 1k" for net in ("IBF1", "IBF2", "IBR", "IBT"))}
Vdd_held VDDH 0 {{vdd}}
Vfin G 0 dc {vdd - 0.3:g}
Vgo GO 0 dc {vsg:g}
xcf_held G G GO IBC_C PDX_C PDXB_C HOLD_C HOLDB_C VDDH 0 kb_cf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let follower_out = i(vfo)
let in_level = v(F)
print follower_out in_level
alter iin dc = 0
op
let follower_zero = i(vfo)
print follower_zero
alter iin dc = {FULL_SCALE_A:g}
dc vfo 0 {vdd:g} 10m
wrdata sweepk.txt i(vfo)
alter iin dc = {INPUT_DC:g}
dc vr 0 {vdd:g} 5m
wrdata sweepr.txt i(vr)
dc vfin 0 {vdd - 0.3:g} 10m
wrdata sweepf.txt i(vfin)
.endc
.end
"""


def core_deck(header, netlist, netlist_text, top_text, code, vdd, vsg, levels, zero_levels, units):
    """The extracted core with its loops open, N1, N2 and OUT held at the model's own levels, fed by
    the bias block, with the transconductor behind its supply cut and the injector.

    Supply current at zero input, then each node driven in turn at the characterisation code, N1
    and N2 again at the span codes, and supply current with PD high."""
    supply, cut = transconductor_supply(top_text)
    n1, n2, out = (levels[name] for name in ("n1", "n2", "out"))
    cap_lines = "\n".join(
        f"Vcu{k} cu{k} 0 dc 0 ac 1\nxcu{k} cu{k} 0 cap_cmim w={w:.6g} l={l:.6g}" for k, (w, l) in enumerate(units))
    cap_columns = "".join(f" i(vcu{k})" for k in range(len(units)))
    sources = ("vn1", "vn2", "vout", "iin", "vr")
    supplies = "-(i(vdd_bias_a) + i(vdd_core) + i(vdd_top) + i(vdd_inject))"

    def ac_run(name, on):
        lines = [f"alter @{source}[acmag]={1 if source in on else 0}" for source in sources]
        lines.append(f"ac dec 1 {LOW_HZ:g} {HIGH_HZ:g}")
        lines.append(f"wrdata {name}.txt i(vn1) i(vn2) i(vout) v(in_core) i(vr){cap_columns}")
        return "\n".join(lines)

    def hold(values):
        return "\n".join(f"alter {source} dc = {values[node]:.6g}" for source, node in (("vn1", "n1"), ("vn2", "n2"), ("vout", "out"), ("vr", "out")))

    spans = []
    for span in SPAN_CODES:
        spans += [trim_alters(span, vdd), ac_run(f"drive_n1_code{span}", ("vn1",)), ac_run(f"drive_n2_code{span}", ("vn2",))]
    spans.append(trim_alters(code, vdd))
    return f"""kaybiq model bench: core with its loops open
.include {header}
.include {netlist}
{opened_core(netlist_text)}
Vref_supply VDDREF 0 {{vdd}}
Vsg VSG 0 {vsg:g}
{trim_sources(code)}
Vpd PD 0 0
Vtest TEST 0 0

* BIAS
{REFERENCE.format(name="Bref_a", node="IREF_A", gate=PD_GATE)}
Vdd_bias_a VDDBA 0 {{vdd}}
xbias_a IREF_A PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDDBA 0 kb_bias

* CORE WITH ITS LOOPS OPEN
Vdd_core VDDC 0 {{vdd}}
Iin in_core 0 dc 0 ac 0
Csensor in_core 0 {SENSOR_C:g}
Rsensor in_core 0 {SENSOR_R:g}
Vn1 N1 0 dc {zero_levels['n1']:.6g} ac 0
Vn2 N2 0 dc {zero_levels['n2']:.6g} ac 0
Vout OUT 0 dc {zero_levels['out']:.6g} ac 0
xcore in_core OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDDC 0 N1 N2 kb_core_open

* TRANSCONDUCTOR BEHIND ITS SUPPLY CUT
Vdd_top VDDT 0 {{vdd}}
{chr(10).join(cut)}
Vr R 0 dc {zero_levels['out']:.6g} ac 0
xotr R R VSG IBR HOLD HOLDB {supply} 0 kb_otr

* INJECTOR
Vdd_inject VDDI 0 {{vdd}}
Vinj INJ 0 dc {vdd - 0.3:g}
xinject IBT INJ TSTX TSTXB VDDI 0 kb_inject

* CAPACITOR UNITS
{cap_lines}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd_active = {supplies}
print idd_active

* SMALL SIGNAL, ONE NODE DRIVEN AT A TIME
alter iin dc = {INPUT_DC:g}
{hold(levels)}
{ac_run("drive_n1", ("vn1",))}
{ac_run("drive_n2", ("vn2",))}
{ac_run("drive_out", ("vout", "vr"))}
{ac_run("drive_in", ("iin",))}
{chr(10).join(spans)}

* POWER-DOWN
alter iin dc = 0
{hold({'n1': vsg, 'n2': vsg, 'out': vsg})}
alter vpd dc = {vdd:g}
op
let idd_pd = {supplies}
print idd_pd
.endc
.end
"""


def bias_deck(header, netlist, code):
    """The bias block alone through a power-down release, its outputs on sources at the levels the
    blocks hold them: the start-up, the HOLD time and the test current."""
    return f"""kaybiq model bench: bias block through a power-down release
.include {header}
.include {netlist}
Vref_supply VDDREF 0 {{vdd}}
{REFERENCE.format(name="Bref", node="IREF", gate=PD_GATE)}
Vdd VDD 0 {{vdd}}
{trim_sources(code)}
Vpd pd_drive 0 pwl(0 {{vdd}} {BIAS_RELEASE_S:g} {{vdd}} {BIAS_RELEASE_S + 10e-9:g} 0)
Rpd pd_drive PD 1k
Vtest TEST 0 {{vdd}}
Vibf1 IBF1 0 {{vdd-0.45}}
Vibf2 IBF2 0 {{vdd-0.45}}
Vibr IBR 0 {{vdd-0.45}}
Vibc IBC 0 {{vdd-0.45}}
Vibt IBT 0 {{vdd-0.3}}
xbias IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDD 0 kb_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {BIAS_RELEASE_S + 8e-6:g} 0 5n
wrdata bias.txt v(PD) v(HOLD) i(vibf1) i(vibt)
.endc
.end
"""


AC_STIMULUS = """Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0.5u ac 1"""
AC_ANALYSIS = """ac dec 50 10k 100meg
wrdata model_ac.txt v(OUT)"""
LEVELS_ANALYSIS = """op
let model_n1 = v(ndut#n1)
let model_n2 = v(ndut#n2)
let model_out = v(OUT)
print model_n1 model_n2 model_out"""


def model_deck(code, params, vdd, temp, stimulus=AC_STIMULUS, analysis=AC_ANALYSIS, input_dc="0.5u"):
    """The model in the benches' surroundings at one code; stimulus and analysis as for the AC bench
    unless given."""
    cards = " ".join(f"{name}={number:.8g}" for name, number in params.items())
    return f"""kaybiq model
.param vdd={vdd}
.temp {temp}
{bench_params({'input_dc': input_dc, 'code': code})}
{environment()}
Ndut IN OUT VSG IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 kaybiq_model
.model kaybiq_model kaybiq {cards}
Cload OUT 0 0.1p
{stimulus}

.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


# RUNS

_FAILED = re.compile(r"\berror\b|aborted|timestep too small|not available", re.IGNORECASE)


def check_log(text, name):
    """Fail on any line in which ngspice reports an error, an abort or a missing vector."""
    for line in text.splitlines():
        if _FAILED.search(line):
            raise MeasureError(f"{name}: ngspice reported: {line.strip()}")


def run(folder, name, text, env=None):
    """Write a deck and run ngspice on it; a non-zero exit or an error in its log fails the bench.
    ngspice's notes on stderr go to their own file, since stdout reaches its file in buffered blocks
    and a note could land inside a printed value; both files are checked."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with open(log, "w") as handle, open(notes, "w") as note_handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=note_handle, env=env)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}, see {log} and {notes}")
    check_log(log.read_text(errors="replace"), name)
    check_log(notes.read_text(errors="replace"), name)
    return log


def complex_row(table, name, row=0):
    return complex(column(table, f"{name}.re")[row], column(table, f"{name}.im")[row])


_SEARCH_LINE = re.compile(r"^\s*trim_search:\s*(.*?)\s*$")


def search_f0s(text, codes=TRIM_CODES):
    """f0 at every code of a trim search, in code order, from its 'trim_search: CODE F0' lines.

    The search visits the codes in Gray order, so each line names its code."""
    found = {}
    for line in text.splitlines():
        match = _SEARCH_LINE.match(line)
        if not match:
            continue
        words = match[1].split()
        try:
            code, f0 = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise MeasureError(f"the trim search printed no code and number: {line.strip()}") from None
        if len(words) != 2 or code != int(code) or not 0 <= code < codes:
            raise MeasureError(f"the trim search printed an unknown code: {line.strip()}")
        if int(code) in found:
            raise MeasureError(f"the trim search printed code {int(code)} twice")
        found[int(code)] = f0
    if len(found) != codes:
        raise MeasureError(f"the trim search printed f0 for {len(found)} codes, not {codes}")
    values = [found[code] for code in range(codes)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("the trim search printed an f0 that is not a positive number")
    return values


def code_errors(model, transistors):
    """Error of the model's f0 at each code against the transistors' at the same code, in %, and the
    code of the worst."""
    if len(model) != len(transistors) or not model:
        raise MeasureError("the model and the transistors must give f0 at the same codes")
    errors = [100.0 * (m - t) / t for m, t in zip(model, transistors)]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return errors, worst


# PARAMETERS

def _pair(folder, name, column_name):
    """The values at the low and the high frequency of one AC run."""
    table = read_table(folder / f"{name}.txt")
    freq = scale(table)
    if not (math.isclose(freq[0], LOW_HZ, rel_tol=1e-6) and math.isclose(freq[-1], HIGH_HZ, rel_tol=1e-6)):
        raise MeasureError(f"{name}.txt does not run from {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    return complex_row(table, column_name, 0), complex_row(table, column_name, -1)


def _slope_at(x, current, at):
    return float(np.interp(at, x, np.gradient(current, x)))


def curve_parameters(folder, code, vdd, vsg):
    """What the blocks alone give: trim, tanh curves, output windows, the follower's DC output and
    the transconductor's curve. Returned with the raw sweeps the core's runs anchor later."""
    scalars = {**read_scalars(folder / "curves.log"), **read_scalars(folder / "outputs.log")}
    p = {"vdrop": scalars["vdd_now"] - scalars["in_level"], "ich": INPUT_DC, "vref": scalars["iref_level"],
         "v1c": 0.0, "v2c": 0.0, "voc": 0.0}
    raw = {"in_level": scalars["in_level"], "follower_out": scalars["follower_out"]}

    # trim
    reference = {}
    for ota in "12":
        base, weights = fit.trim_weights({k: scalars[f"ibf{ota}_code{k}"] for k in DAC_CODES})
        reference[ota] = fit.trim_current(base, weights, code)
        p[f"t{ota}base"] = base / reference[ota]
        for bit, weight in enumerate(weights):
            p[f"t{ota}bit{bit}"] = weight / reference[ota]
        raw[f"ratios{ota}"] = [fit.trim_current(base, weights, span) / reference[ota] for span in SPAN_CODES]

    # OTA curves with the outputs at VSG; P outputs deliver current, M outputs draw it
    for ota in "12":
        sweep = read_table(folder / f"sweep{ota}.txt")
        x = scale(sweep) - vsg
        for out, sign in (("p", 1), ("m", -1)):
            current = sign * column(sweep, f"i(v{ota}{out})")
            raw[f"curve{ota}{out}"] = (x, current)
            curve = fit.tanh_curve(x, current)
            p.update({f"gm{ota}{out}": curve["gm"], f"vs{ota}{out}": curve["vs"], f"vos{ota}{out}": curve["vos"],
                      f"io{ota}{out}": curve["i0"]})

    # output windows and the standing current of each half
    for ota in "12":
        for out in "pm":
            name = f"{ota}{out}"
            full = {}
            for drive in ("high", "low"):
                sweep = read_table(folder / f"out{name}_{drive}.txt")
                v, current = scale(sweep), column(sweep, f"i(v{name})")
                full[drive] = float(np.interp(vsg, v, current))
                side = "high" if full[drive] > 0 else "low"
                edge, width = fit.window_edge(v, current, vsg, side)
                if side == "high":
                    p[f"vtop{name}"], p[f"stop{name}"] = vdd - edge, width
                else:
                    p[f"vbot{name}"], p[f"sbot{name}"] = edge, width
            if full["high"] * full["low"] >= 0:
                raise MeasureError(f"OTA output {name} does not both source and sink as its input swings")
            raw[f"amplitude{name}"] = (abs(full["high"]) + abs(full["low"])) / 2
            p[f"iq{name}"] = raw[f"amplitude{name}"] / 2

    # transconductor from rail to rail: a local tanh and the saturation at the rails
    sweep = read_table(folder / "sweepr.txt")
    x, sink = scale(sweep) - vsg, -column(sweep, "i(vr)")
    raw["curver"] = (x, sink)
    curve = fit.tanh_curve(x, sink)
    p.update(gmr=curve["gm"], vsr=curve["vs"], vosr=curve["vos"], ior=curve["i0"])
    if not (sink.max() > 0 > sink.min()):
        raise MeasureError("the transconductor does not both source and sink from rail to rail")
    raw["amplituder"] = (sink.max() - sink.min()) / 2

    # follower: output at 0.5 uA and at none, its window, and the most it gives into IN
    gain = (scalars["follower_out"] - scalars["follower_zero"]) / INPUT_DC
    if not gain > 0:
        raise MeasureError(f"the follower's DC gain is {gain:g}")
    p["k0"] = gain
    sweep = read_table(folder / "sweepk.txt")
    v, current = scale(sweep), column(sweep, "i(vfo)")
    edge, p["stopk"] = fit.window_edge(v, current, vsg, "high")
    p["vtopk"] = vdd - edge
    p["gd1"] = max(-_slope_at(v, current, vsg), 0.0)
    sweep = read_table(folder / "sweepf.txt")
    p["ilim"] = float(np.interp(0.1, scale(sweep), column(sweep, "i(vfin)")))
    if not p["ilim"] > 0:
        raise MeasureError("the follower gives no current into a low IN")
    return p, raw


def follower_offset(p, raw):
    """The follower's output beyond k0 times its input branch current, at 0.5 uA and VSG."""
    return raw["follower_out"] - p["k0"] * (INPUT_DC + raw["in_level"] / SENSOR_R)


def limits(p, raw):
    """Soft limits that bring each local tanh to the saturation its block showed."""
    for name in ("1p", "1m", "2p", "2m", "r"):
        local = p[f"gm{name}"] * p[f"vs{name}"]
        p[f"amax{name}"] = min(fit.limit_amplitude(local, raw[f"amplitude{name}"]), 1.0)


def core_parameters(folder, netlist_text, p, raw, levels, units, vsg):
    """The opened core's runs at the model's levels: transconductances and lags at three codes, node
    admittances and capacitances, the transconductor's port, the follower, and the supply currents."""
    p = dict(p)
    scalars = read_scalars(folder / "core.log")
    p["iddon"], p["iddpd"] = scalars["idd_active"], scalars["idd_pd"]
    if not (p["iddon"] > 0 and p["iddpd"] > 0):
        raise MeasureError(f"the blocks' supply current is not positive ({p['iddon']:g} A active, {p['iddpd']:g} A with PD high)")
    omega = 2 * math.pi * HIGH_HZ
    x1, x2, xo = (levels[name] - vsg for name in ("n1", "n2", "out"))

    def transfers(suffix=""):
        return {"1p": _pair(folder, f"drive_n1{suffix}", "i(vn2)"),
                "2p": _pair(folder, f"drive_n2{suffix}", "i(vout)"),
                "2m": tuple(-value for value in _pair(folder, f"drive_n2{suffix}", "i(vn1)"))}

    for name, (low, high) in transfers().items():
        p[f"gm{name}"], p[f"tau{name}"] = fit.lag(low, high, HIGH_HZ)

    # N1 carries OTA1's M output as well as its input; its lag is taken as that of the P output,
    # which the same pair and mirrors drive
    x_alone, current_p = raw["curve1p"]
    share = _slope_at(x_alone, raw["curve1m"][1], x1) / _slope_at(x_alone, current_p, x1)
    p["gm1m"], p["tau1m"] = p["gm1p"] * share, p["tau1p"]
    low, high = (-value for value in _pair(folder, "drive_n1", "i(vn1)"))
    lagged = fit.pole_zero_response(p["gm1m"], 0.0, p["tau1m"], HIGH_HZ)
    p["gd1"] = max(low.real - p["gm1m"], 0.0)
    cn1 = (high - lagged).imag / omega
    low, high = (-value for value in _pair(folder, "drive_n2", "i(vn2)"))
    p["gd2"], cn2 = max(low.real, 0.0), high.imag / omega
    low, high = (-value for value in _pair(folder, "drive_out", "i(vout)"))
    p["gdo"], cno = max(low.real, 0.0), high.imag / omega

    # trim: gm and lag at the span codes against the bias ratio
    spans = {span: transfers(f"_code{span}") for span in SPAN_CODES}
    for ota, names in (("1", ("1p",)), ("2", ("2p", "2m"))):
        gains, lags = [], []
        for name in names:
            found = [fit.lag(*spans[span][name], HIGH_HZ) for span in SPAN_CODES]
            gains.append(fit.log_quadratic(raw[f"ratios{ota}"], [g for g, _ in found], p[f"gm{name}"]))
            lags.append(fit.log_quadratic(raw[f"ratios{ota}"], [1 / t for _, t in found], 1 / p[f"tau{name}"]))
        (p[f"p{ota}"], p[f"p{ota}c"]), (p[f"q{ota}"], p[f"q{ota}c"]) = np.mean(gains, axis=0), np.mean(lags, axis=0)

    # curves of the blocks alone, scaled so that their slope at the model's levels is the core's
    for ota, x_op in (("1", x1), ("2", x2)):
        for out in "pm":
            name = f"{ota}{out}"
            curve = fit.tanh_curve(*raw[f"curve{name}"], p[f"gm{name}"], x_op)
            p.update({f"gm{name}": curve["gm"], f"vs{name}": curve["vs"], f"vos{name}": curve["vos"], f"io{name}": curve["i0"]})

    # transconductor: its port admittance is its gm, lag and capacitance
    low, high = (-value for value in _pair(folder, "drive_out", "i(vr)"))
    gmr, p["taur"], p["cr"] = fit.lagged_admittance(low, high, HIGH_HZ)
    curve = fit.tanh_curve(*raw["curver"], gmr, xo)
    p.update(gmr=curve["gm"], vsr=curve["vs"], vosr=curve["vos"], ior=curve["i0"])
    limits(p, raw)

    # follower in the core, driven by a current drawn out of IN beside its sensor
    voltage = _pair(folder, "drive_in", "v(in_core)")
    output = _pair(folder, "drive_in", "i(vn1)")
    p.update(fit.follower((1.0 + 0j, 1.0 + 0j), voltage, output, (LOW_HZ, HIGH_HZ), SENSOR_C, SENSOR_R))
    p["ikoff"] = follower_offset(p, raw)

    # capacitors of the netlist, with the MIM units at the corner; the devices take the rest
    unit_c = {key: (-_pair(folder, "drive_n1", f"i(vcu{k})")[1]).imag / omega for k, key in enumerate(units)}
    for node, name, total, device in (("n1", "c1", cn1, "cd1"), ("n2", "c2", cn2, "cd2"), ("out", "cout", cno, "cdo")):
        counted, others = fit.node_capacitors(netlist_text, "kb_core", node)
        p[name] = sum(unit_c[key] * count for key, count in counted.items()) + others
        p[device] = total - p[name]
    return p


def bias_parameters(folder, vdd):
    """Bias start-up to 1 %, HOLD time and test current after a power-down release."""
    bias = read_table(folder / "bias.txt")
    time = scale(bias)
    released = measure.crossing_time(time, column(bias, "v(pd)"), vdd / 2, rising=False)
    p = {"thold": measure.crossing_time(time, column(bias, "v(hold)"), vdd / 2, start=released, rising=False) - released,
         "taub": measure.settling_time(time, column(bias, "i(vibf1)"), released) / math.log(100),
         "itest": -float(column(bias, "i(vibt)")[-1])}
    if p["itest"] <= 0 or p["thold"] <= 0:
        raise MeasureError("the bias block gave no test current or no HOLD after its release")
    return p


def model_levels(folder, name, code, params, vdd, temp, input_dc):
    run(folder, name, model_deck(code, params, vdd, temp, analysis=LEVELS_ANALYSIS, input_dc=input_dc))
    found = read_scalars(folder / f"{name}.log")
    return {node: found[f"model_{node}"] for node in ("n1", "n2", "out")}


def characterise(folder, header_text, netlist, netlist_text, top_text, temp, vdd, vsg):
    """Every parameter of the model at one temperature and supply, from block runs alone.

    The blocks' DC curves place the model at its own levels, and the opened core is then run at
    those levels for the small-signal parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at(header_text, temp, vdd))
    code = nominal_code()
    units = sorted({key for node in ("n1", "n2") for key in fit.node_capacitors(netlist_text, "kb_core", node)[0]})

    run(folder, "curves", curves_deck(header, netlist, code, vdd, vsg))
    run(folder, "outputs", outputs_deck(header, netlist, code, vdd, vsg))
    run(folder, "bias", bias_deck(header, netlist, code))
    p, raw = curve_parameters(folder, code, vdd, vsg)
    p.update(bias_parameters(folder, vdd))
    p["ikoff"] = follower_offset(p, raw)
    limits(p, raw)

    levels = model_levels(folder, "levels_dc", code, p, vdd, temp, f"{INPUT_DC:g}")
    zero_levels = model_levels(folder, "levels_zero", code, p, vdd, temp, "0")
    run(folder, "core", core_deck(header, netlist, netlist_text, top_text, code, vdd, vsg, levels, zero_levels, units))
    p = core_parameters(folder, netlist_text, p, raw, levels, units, vsg)
    (folder / "model_params.txt").write_text("".join(f"{name} = {number:.8g}\n" for name, number in p.items()))
    return p


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; run make model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    header_text, netlist_text = Path(header).read_text(), Path(netlist).read_text()
    top_text = (ROOT / "spice" / "kaybiq.spice").read_text()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    vsg = float(dict(line.split()[1].split("=", 1) for line in bench_params({}).splitlines())["vsg"])

    # transistors, with their own trim search
    log = run(folder, "transistors", transistor_deck(header, netlist))
    (folder / "run.log").write_text(log.read_text(errors="replace"))
    transistor_code = check_trim(folder)
    transistor_search = search_f0s(log.read_text(errors="replace"))
    transistor_levels = read_scalars(log)
    f0_t, gain_t, rt_t = ac_response(folder / "transistor_ac.txt")

    # model parameters from block runs, at the trim search's conditions and at the corner
    corner = characterise(folder / "corner", header_text, netlist, netlist_text, top_text, temp, vdd, vsg)
    if math.isclose(temp, SEARCH_TEMP) and math.isclose(vdd, SEARCH_VDD):
        search = corner
    else:
        search = characterise(folder / "search", header_text, netlist, netlist_text, top_text, SEARCH_TEMP, SEARCH_VDD, vsg)
    (folder / "model_params.txt").write_text("".join(f"{name} = {number:.8g}\n" for name, number in corner.items()))
    (folder / "model_params_search.txt").write_text("".join(f"{name} = {number:.8g}\n" for name, number in search.items()))

    # the model's own trim search, then back to the corner at its code
    trim = (ROOT / "benches" / "trim.spi").read_text()
    search_log = run(folder, "model_search", model_deck(nominal_code(), search, SEARCH_VDD, SEARCH_TEMP, analysis=trim))
    search_text = search_log.read_text(errors="replace")
    model_search = search_f0s(search_text)
    found = read_scalars(search_log)
    model_code = int(found.get("trim_code", -1))
    if not 0 <= model_code < TRIM_CODES or found["trim_code"] != model_code:
        raise MeasureError(f"the model's trim search found no code (trim_code = {found.get('trim_code')})")
    run(folder, "model", model_deck(model_code, corner, vdd, temp))
    f0_m, gain_m, rt_m = ac_response(folder / "model_ac.txt")
    levels = model_levels(folder, "model_levels", model_code, corner, vdd, temp, f"{INPUT_DC:g}")

    # every code at the trim search's conditions
    errors, worst = code_errors(model_search, transistor_search)
    (folder / "model_codes.txt").write_text("code transistor_f0_mhz model_f0_mhz error_pct\n" + "".join(
        f"{k} {t / 1e6:.6f} {m / 1e6:.6f} {e:.4f}\n" for k, (t, m, e) in enumerate(zip(transistor_search, model_search, errors))))

    # supply current, as the idd bench measures it
    stimulus, idd_analysis = bench_parts("idd")
    run(folder / "model_idd", "run", model_deck(model_code, corner, vdd, temp, stimulus, idd_analysis, input_dc="0"))
    idd_active, idd_pd_vdd, idd_pd_vsg = idd_currents(folder / "model_idd")
    idd_pd = counted_powerdown(idd_pd_vdd, idd_pd_vsg)

    figures = {"transistor_code": transistor_code, "model_code": model_code,
               "transistor_f0_mhz": f0_t / 1e6, "model_f0_mhz": f0_m / 1e6,
               "f0_error_pct": measure.percent_error(f0_m, f0_t), "transistor_gain_f0": gain_t,
               "gain_f0": gain_m, "transistor_rt_kohm": rt_t / 1e3, "model_rt_kohm": rt_m / 1e3,
               "code_error_pct": abs(errors[worst]), "code_error_worst": worst,
               "idd_active_ua": idd_active * 1e6, "idd_pd_na": idd_pd * 1e9}
    for node, name in (("n1", "op_n1"), ("n2", "op_n2"), ("out", "op_out")):
        figures[f"transistor_{node}_mv"] = (transistor_levels[name] - transistor_levels["op_vsg"]) * 1e3
        figures[f"model_{node}_mv"] = (levels[node] - vsg) * 1e3
    (folder / "model_figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
