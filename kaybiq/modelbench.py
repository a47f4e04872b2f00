"""Model bench: block runs give the model's parameters, then the model and the transistors each give f0.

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
from .post import ac_response, check_trim

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "kaybiq.osdi"
SENSOR_C = 10e-12
SENSOR_R = 100e6
INPUT_DC = 0.5e-6
LOW_HZ = 1e3
HIGH_HZ = 1e6
BIAS_RELEASE_S = 1e-6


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


def environment():
    """Supply, reference, signal ground, control pins and sensor, as the benches place them."""
    return "\n".join([(ROOT / "benches" / "supply.spi").read_text(), (ROOT / "benches" / "env.spi").read_text()])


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
let op_in = v(IN)
let op_n1 = v(xdut.xcore.n1)
let op_n2 = v(xdut.xcore.n2)
let op_out = v(OUT)
let op_vsg = v(VSG)
print op_in op_n1 op_n2 op_out op_vsg
.endc
.end
"""


def opened_core(netlist_text):
    """The core of the netlist with N1 and N2 brought out as ports, so that its loops can be opened."""
    lines = fit.subcircuit(netlist_text, "kb_core")
    head = next(line for line in netlist_text.splitlines() if line.lower().startswith(".subckt kb_core "))
    return "\n".join([head.replace("kb_core", "kb_core_open", 1) + " N1 N2", *lines, ".ends kb_core_open"])


def block_deck(header, netlist, netlist_text, code, levels, units, code_step):
    """Block runs at the chosen code, each group fed from its own bias block.

    The core, with N1, N2 and OUT held at the levels of the transistor run and IN driven through
    the sensor, gives the transconductances, the follower and the node admittances as drawn. The
    OTAs alone give their DC curves and the trim exponent, and the transconductor its port."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = {bit: ((code >> bit) & 1) * vdd for bit in range(4)}
    n1, n2, out, vsg = (levels[name] for name in ("op_n1", "op_n2", "op_out", "op_vsg"))
    cap_lines = "\n".join(
        f"Vcu{k} cu{k} 0 dc 0 ac 1\nxcu{k} cu{k} 0 cap_cmim w={w:.6g} l={l:.6g}" for k, (w, l) in enumerate(units))
    cap_columns = "".join(f" i(vcu{k})" for k in range(len(units)))
    trim_alter = "\n".join(f"alter vtrim{bit} dc = {((code_step >> bit) & 1) * vdd:g}" for bit in (3, 2, 1, 0))
    sources = ("vn1", "vn2", "vout", "iin", "vr")

    def ac_run(name, on):
        lines = [f"alter @{source}[acmag]={1 if source in on else 0}" for source in sources]
        lines.append(f"ac dec 1 {LOW_HZ:g} {HIGH_HZ:g}")
        lines.append(f"wrdata {name}.txt i(vn1) i(vn2) i(vout) v(in_core) i(vr){cap_columns}")
        return "\n".join(lines)

    return f"""kaybiq model bench: block runs at the chosen code
.include {header}
.include {netlist}
{opened_core(netlist_text)}
.param vsg={vsg:.6g}
Vdd VDD 0 {{vdd}}
Vref_supply VDDREF 0 {{vdd}}
Vsg VSG 0 {vsg:.6g}
Vtrim3 TRIM3 0 {bits[3]:g}
Vtrim2 TRIM2 0 {bits[2]:g}
Vtrim1 TRIM1 0 {bits[1]:g}
Vtrim0 TRIM0 0 {bits[0]:g}
Vpd PD 0 0
Vtest TEST 0 0

* CORE WITH ITS LOOPS OPEN
Bref_a VDDREF IREF_A I = 5u*(273.15+temper)/300.15 * (1 - exp((v(IREF_A) - v(VDDREF))/0.05))
Rref_a VDDREF IREF_A 100meg
Vdd_bias_a VDDBA 0 {{vdd}}
xbias_a IREF_A PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR_A IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDDBA 0 kb_bias
Vdd_core VDDC 0 {{vdd}}
Iin in_core 0 dc {INPUT_DC:g} ac 0
Csensor in_core 0 {SENSOR_C:g}
Rsensor in_core 0 {SENSOR_R:g}
Vn1 N1 0 dc {n1:.6g} ac 0
Vn2 N2 0 dc {n2:.6g} ac 0
Vout OUT 0 dc {out:.6g} ac 0
xcore in_core OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDDC 0 N1 N2 kb_core_open
Vdd_otr VDDR 0 {{vdd}}
Vr R 0 dc {out:.6g} ac 0
xotr R VSG IBR_A HOLD HOLDB VDDR 0 kb_otr
Vdd_inject VDDI 0 {{vdd}}
Vinj INJ 0 dc {{vdd-0.3}}
xinject IBT INJ TSTX TSTXB VDDI 0 kb_inject

* OTAS ALONE
Bref_b VDDREF IREF_B I = 5u*(273.15+temper)/300.15 * (1 - exp((v(IREF_B) - v(VDDREF))/0.05))
Rref_b VDDREF IREF_B 100meg
Vdd_bias_b VDDBB 0 {{vdd}}
xbias_b IREF_B PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1_B IBF2_B IBR_B IBC_B IBT_B PDX_B PDXB_B HOLD_B HOLDB_B TSTX_B TSTXB_B VDDBB 0 kb_bias
Vdd_ota VDDO 0 {{vdd}}
V1in A1 0 dc {n1:.6g}
V1p P1 0 dc {n2:.6g}
V1m M1 0 dc {n1:.6g}
xota1 A1 VSG P1 M1 IBF1_B HOLD_B HOLDB_B VDDO 0 kb_ota
V2in A2 0 dc {n2:.6g}
V2p P2 0 dc {out:.6g}
V2m M2 0 dc {n1:.6g}
xota2 A2 VSG P2 M2 IBF2_B HOLD_B HOLDB_B VDDO 0 kb_ota
Vdd_follower VDDF 0 {{vdd}}
Vfin F 0 dc {{vdd-0.3}}
Vfo FO 0 dc {n1:.6g}
xcf F F FO IBC_B PDX_B PDXB_B HOLD_B HOLDB_B VDDF 0 kb_cf
Rload_ibr IBR_B VDDBB 1k
Rload_ibt IBT_B VDDBB 1k

* CAPACITOR UNITS
{cap_lines}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd_on = -(i(vdd_bias_a) + i(vdd_core) + i(vdd_otr) + i(vdd_inject))
let in_level = v(in_core)
let vdd_now = v(VDD)
let iref_level = v(IREF_A)
print idd_on in_level vdd_now iref_level

* SMALL SIGNAL OF THE CORE, ONE NODE DRIVEN AT A TIME
{ac_run("drive_n1", ("vn1",))}
{ac_run("drive_n2", ("vn2",))}
{ac_run("drive_out", ("vout", "vr"))}
{ac_run("drive_in", ("iin",))}

* LARGE SIGNAL
dc v1in {n1 - 0.25:.6g} {n1 + 0.25:.6g} 2m
wrdata sweep1.txt i(v1p) i(v1m)
dc v2in {n2 - 0.25:.6g} {n2 + 0.25:.6g} 2m
wrdata sweep2.txt i(v2p) i(v2m)
dc vr {vsg - 0.25:.6g} {vsg + 0.25:.6g} 2m
wrdata sweepr.txt i(vr)
dc vfin 0 {vdd - 0.3:.6g} 10m
wrdata sweepf.txt i(vfin)

* SECOND CODE
{trim_alter}
dc v1in {n1 - 0.002:.6g} {n1 + 0.002:.6g} 1m
wrdata second_code.txt i(v1p)
.endc
.end
"""


def bias_deck(header, netlist, code):
    """The bias block alone through a power-down release, its outputs on sources at the levels the
    blocks hold them: the start-up, the HOLD time and the test current."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = {bit: ((code >> bit) & 1) * vdd for bit in range(4)}
    return f"""kaybiq model bench: bias block through a power-down release
.include {header}
.include {netlist}
Vref_supply VDDREF 0 {{vdd}}
Bref VDDREF IREF I = 5u*(273.15+temper)/300.15 * (1 - exp((v(IREF) - v(VDDREF))/0.05)) * (1 - 1/(1 + exp(-(v(PD) - vdd/2)/0.02)))
Rref VDDREF IREF 100meg
Vdd VDD 0 {{vdd}}
Vtrim3 TRIM3 0 {bits[3]:g}
Vtrim2 TRIM2 0 {bits[2]:g}
Vtrim1 TRIM1 0 {bits[1]:g}
Vtrim0 TRIM0 0 {bits[0]:g}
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


def run(folder, name, text):
    """Write a deck and run ngspice on it; a non-zero exit or an error in its log fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    check_log(log.read_text(errors="replace"), name)
    return log


def complex_row(table, name, row=0):
    return complex(column(table, f"{name}.re")[row], column(table, f"{name}.im")[row])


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


def parameters(folder, netlist_text, code, code_step, levels, units):
    """The model's parameters from the block runs' files, as a dict in the model's names."""
    scalars = read_scalars(folder / "blocks.log")
    vsg = levels["op_vsg"]
    omega = 2 * math.pi * HIGH_HZ
    p = {"code0": code, "vdrop": scalars["vdd_now"] - scalars["in_level"], "ich": INPUT_DC,
         "iddon": scalars["idd_on"], "vref": scalars["iref_level"]}

    # transconductances in the core: the P outputs deliver current, the M outputs draw it
    transfers = {
        "1p": _pair(folder, "drive_n1", "i(vn2)"),
        "2p": _pair(folder, "drive_n2", "i(vout)"),
        "2m": tuple(-value for value in _pair(folder, "drive_n2", "i(vn1)")),
    }
    for name, (low, high) in transfers.items():
        p[f"gm{name}"], p[f"tau{name}"] = fit.lag(low, high, HIGH_HZ)

    # N1 carries OTA1's M output as well as its input; its lag is taken as that of the P output,
    # which the same pair and mirrors drive
    low, high = (-value for value in _pair(folder, "drive_n1", "i(vn1)"))
    alone = read_table(folder / "sweep1.txt")
    x_alone = scale(alone) - vsg
    share = _slope_at(x_alone, -column(alone, "i(v1m)"), levels["op_n1"] - vsg) / _slope_at(
        x_alone, column(alone, "i(v1p)"), levels["op_n1"] - vsg)
    p["gm1m"] = p["gm1p"] * share
    p["tau1m"] = p["tau1p"]
    lagged = fit.pole_zero_response(p["gm1m"], 0.0, p["tau1m"], HIGH_HZ)
    p["gd1"] = max(low.real - p["gm1m"], 0.0)
    cn1 = (high - lagged).imag / omega
    low, high = (-value for value in _pair(folder, "drive_n2", "i(vn2)"))
    p["gd2"], cn2 = max(low.real, 0.0), high.imag / omega
    low, high = (-value for value in _pair(folder, "drive_out", "i(vout)"))
    p["gdo"], cno = max(low.real, 0.0), high.imag / omega

    # large-signal curves of the OTAs alone, with gm set so that their slope at the core's levels is
    # the core's
    for ota, node in (("1", "op_n1"), ("2", "op_n2")):
        sweep = read_table(folder / f"sweep{ota}.txt")
        x = scale(sweep) - vsg
        for out, sign in (("p", 1), ("m", -1)):
            curve = fit.tanh_curve(x, sign * column(sweep, f"i(v{ota}{out})"), p[f"gm{ota}{out}"], levels[node] - vsg)
            p[f"gm{ota}{out}"], p[f"vs{ota}{out}"], p[f"vos{ota}{out}"] = curve["gm"], curve["vs"], curve["vos"]

    # transconductor: its port admittance is its gm, lag and capacitance
    low, high = (-value for value in _pair(folder, "drive_out", "i(vr)"))
    gmr, p["taur"], p["cr"] = fit.lagged_admittance(low, high, HIGH_HZ)
    sweep = read_table(folder / "sweepr.txt")
    x = scale(sweep) - vsg
    curve = fit.tanh_curve(x, -column(sweep, "i(vr)"), gmr, levels["op_out"] - vsg)
    p.update(gmr=curve["gm"], vsr=curve["vs"], vosr=curve["vos"])

    # follower in the core, driven by a current drawn out of IN beside its sensor
    voltage = _pair(folder, "drive_in", "v(in_core)")
    output = _pair(folder, "drive_in", "i(vn1)")
    p.update(fit.follower((1.0 + 0j, 1.0 + 0j), voltage, output, (LOW_HZ, HIGH_HZ), SENSOR_C, SENSOR_R))
    sweep = read_table(folder / "sweepf.txt")
    p["ilim"] = float(np.interp(0.1, scale(sweep), column(sweep, "i(vfin)")))

    # capacitors of the netlist, with the MIM units at the corner; the devices take the rest
    unit_c = {key: (-_pair(folder, "drive_n1", f"i(vcu{k})")[1]).imag / omega for k, key in enumerate(units)}
    for node, name, total, device in (("n1", "c1", cn1, "cd1"), ("n2", "c2", cn2, "cd2"), ("out", "cout", cno, "cdo")):
        counted, others = fit.node_capacitors(netlist_text, "kb_core", node)
        p[name] = sum(unit_c[key] * count for key, count in counted.items()) + others
        p[device] = total - p[name]

    # the offset current at each node that lets the model rest at the core's levels
    x1, x2, xo = (levels[name] - vsg for name in ("op_n1", "op_n2", "op_out"))
    p.update(v1c=x1, v2c=x2, voc=xo)

    def static(name, x):
        return p[f"gm{name}"] * p[f"vs{name}"] * math.tanh((x - p[f"vos{name}"]) / p[f"vs{name}"])

    follower_dc = p["k0"] * (INPUT_DC + scalars["in_level"] / SENSOR_R)
    ir = p["gmr"] * p["vsr"] * math.tanh((xo - p["vosr"]) / p["vsr"])
    p["ioff1"] = static("1m", x1) + static("2m", x2) - follower_dc
    p["ioff2"] = -static("1p", x1)
    p["ioffo"] = ir - static("2p", x2)

    # bias start-up to 1 %, HOLD time and test current after a power-down release
    bias = read_table(folder / "bias.txt")
    time = scale(bias)
    vdd = scalars["vdd_now"]
    released = measure.crossing_time(time, column(bias, "v(pd)"), vdd / 2, rising=False)
    p["thold"] = measure.crossing_time(time, column(bias, "v(hold)"), vdd / 2, start=released, rising=False) - released
    p["taub"] = measure.settling_time(time, column(bias, "i(vibf1)"), released) / math.log(100)
    p["itest"] = -float(column(bias, "i(vibt)")[-1])
    if p["itest"] <= 0 or p["thold"] <= 0:
        raise MeasureError("the bias block gave no test current or no HOLD after its release")

    # trim: the slope of OTA1's P output alone at a second code
    second = read_table(folder / "second_code.txt")
    x = scale(second) - vsg
    gm_second = _slope_at(x, column(second, "i(v1p)"), levels["op_n1"] - vsg)
    p["ptrim"] = fit.trim_exponent(_slope_at(x_alone, column(alone, "i(v1p)"), levels["op_n1"] - vsg), gm_second,
                                   code, code_step)
    return p


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; run make model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    netlist_text = Path(netlist).read_text()

    # transistors
    log = run(folder, "transistors", transistor_deck(header, netlist))
    (folder / "run.log").write_text(log.read_text(errors="replace"))
    code = check_trim(folder)
    levels = read_scalars(log)
    f0_t, gain_t, rt_t = ac_response(folder / "transistor_ac.txt")

    # blocks
    units = sorted({key for node in ("n1", "n2") for key in fit.node_capacitors(netlist_text, "kb_core", node)[0]})
    code_step = code + 2 if code <= 13 else code - 2
    run(folder, "blocks", block_deck(header, netlist, netlist_text, code, levels, units, code_step))
    run(folder, "bias", bias_deck(header, netlist, code))
    params = parameters(folder, netlist_text, code, code_step, levels, units)
    (folder / "model_params.txt").write_text("".join(f"{name} = {number:.8g}\n" for name, number in params.items()))

    # model
    run(folder, "model", model_deck(code, params, os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"]))
    f0_m, gain_m, rt_m = ac_response(folder / "model_ac.txt")

    figures = {"trim_code": code, "transistor_f0_mhz": f0_t / 1e6, "model_f0_mhz": f0_m / 1e6,
               "f0_error_pct": measure.percent_error(f0_m, f0_t), "transistor_gain_f0": gain_t,
               "gain_f0": gain_m, "transistor_rt_kohm": rt_t / 1e3, "model_rt_kohm": rt_m / 1e3}
    (folder / "model_figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
