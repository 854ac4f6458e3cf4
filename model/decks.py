import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from model.netlist import instances, number

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from clk_phases_post import edges  # noqa: E402
from measure import MeasureError, column, read_table  # noqa: E402

FAILURE = re.compile(r"^\s*error|timestep too small|transient op started|simulation\(s\) aborted|interrupted due to error|no such vector|not found", re.IGNORECASE)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)

VCM = 1.5

# steps of the three first-stage branches as x1 sees them in the loop's largest update:
# own branch u - v = 1.5, cross input 0.5, cross dac 1.0, in units of VREF
STEP_SAMPLE = 1.5
STEP_CROSS_INPUT = 0.5
STEP_CROSS_DAC = 1.0
SMALL_STEP = 1 / 32
SMALL_AT = 100e-9
LARGE_AT = 800e-9
STEP_WINDOW = 600e-9
FIT_RANGE = (2e-3, 0.1)
SLEW_SPAN = 30e-9

# noise bandwidth of the integrating phase; below 1 MHz the bench's dc feedback is open
NOISE_START = 1e6
NOISE_STOP = 1e10

BOLTZMANN = 1.380649e-23


class SimulationError(Exception):
    pass


def values_of(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def require(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(found[name])]
    if bad:
        raise SimulationError(f"{deck}: {', '.join(bad)} is not finite")
    return {name: found[name] for name in names}


def run(deck, name, folder, minutes=5, progress=None, environment=None):
    """Runs deck as name.sp in folder with ngspice -b and returns its printed values.

    The output is written as it comes to name.log and the messages to
    name.err, kept apart because ngspice interleaves them within a line.
    Lines that match progress are passed on to stderr. environment adds
    to the variables that ngspice inherits.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    lines = []
    # stdbuf keeps ngspice's output line by line on the pipe, so that the
    # progress lines of a long run arrive as they are printed
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as messages, subprocess.Popen(
        ["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=messages, text=True,
        env=dict(os.environ, **(environment or {}))
    ) as process:
        timer = threading.Timer(60 * minutes, process.kill)
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                log.flush()
                lines.append(line)
                if progress and re.search(progress, line):
                    print(line.rstrip(), file=sys.stderr, flush=True)
            status = process.wait()
        finally:
            timer.cancel()
    if status < 0:
        raise SimulationError(f"{name}: ngspice was stopped after {minutes} minutes")
    text = "".join(lines)
    everything = text + (folder / f"{name}.err").read_text()
    failures = [line.strip() for line in everything.splitlines() if FAILURE.search(line)]
    if status != 0 or failures:
        reason = failures[0] if failures else f"exit status {status}"
        raise SimulationError(f"{name}: {reason}")
    return values_of(text)


def preamble(title, header, netlist, extra=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n"


# capacitor values


def capacitance_deck(title_header_netlist, geometries):
    lines = [preamble(*title_header_netlist)]
    for index, (w, l) in enumerate(geometries):
        lines.append(f"v{index} n{index} 0 0")
        lines.append(f"xc{index} n{index} 0 cap_cmim w={w:.6g} l={l:.6g}")
    lines += [".control", "op"]
    lines += [f"let cap{index} = @c.xc{index}.c1[capacitance]\nprint cap{index}" for index in range(len(geometries))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(found, geometries, deck="capacitance"):
    values = require(found, [f"cap{index}" for index in range(len(geometries))], deck)
    result = {}
    for index, geometry in enumerate(geometries):
        value = values[f"cap{index}"]
        if not 1e-16 < value < 1e-10:
            raise SimulationError(f"{deck}: cap_cmim of {geometry[0] * 1e6:g} by {geometry[1] * 1e6:g} um reads {value:g} F")
        result[geometry] = value
    return result


# first integrator: dc gain, noise, settling and slewing


SUPPLIES = """vdd vdda 0 {vdd}
ibias vdda ibias dc 10u
vcmsource vcmsource 0 1.5
rcm vcmsource vcm 10
xbias ibias vbn vbnc vbpc vbp vdda 0 bias
xwvbn vbn 0 cparasitic c=40f
xwvbnc vbnc 0 cparasitic c=40f
xwvbpc vbpc 0 cparasitic c=40f
xwvbp vbp 0 cparasitic c=40f
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
"""


def staircase(scale):
    """pwl of a plate that steps by scale times the small step, then by scale more."""
    small = VCM + scale * SMALL_STEP
    large = small + scale
    return (f"pwl(0 {VCM} {SMALL_AT:.4g} {VCM} {SMALL_AT + 1e-9:.4g} {small:.6g} "
            f"{LARGE_AT:.4g} {small:.6g} {LARGE_AT + 1e-9:.4g} {large:.6g})")


def integrator(title_header_netlist, first_capacitors):
    """int1 of one path held in its integrating phase, with the pair's own capacitors."""
    lines = [preamble(*title_header_netlist), SUPPLIES]
    lines.append("xota vgn vgp outp outn cm cm vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda 0 ota")
    for instance, nodes, w, l in first_capacitors:
        first, second = sorted(nodes)
        lines.append(f"{instance} {first} {second} cap_cmim w={w:.6g} l={l:.6g}")

    lines.append("* summing switches and input plates held on, plates driven by steps through the references' 10 ohm")
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"xssum{side} top{side} vg{side} vdda 0 vdda 0 tgate wn=8u wp=16u")
        for branch, step, resistance in (("sample", STEP_SAMPLE, 10), ("crossdac", STEP_CROSS_DAC, 10), ("crossin", STEP_CROSS_INPUT, 1000)):
            ac = " ac 1" if branch == "sample" and sign > 0 else (" ac 1 180" if branch == "sample" else "")
            lines.append(f"v{branch}{side} {branch}src{side} 0 {staircase(sign * step / 2)}{ac}")
            lines.append(f"r{branch}{side} {branch}src{side} {branch}drive{side} {resistance}")
            lines.append(f"xs{branch}{side} {branch}{side} {branch}drive{side} vdda 0 vdda 0 tgate wn=4u wp=8u")
        for branch in ("resonator", "crossresonator"):
            lines.append(f"xs{branch}{side} {branch}{side} vcm vdda 0 vdda 0 tgate wn=0.5u wp=1u")
        for node in ("vg", "top", "sample", "crossdac", "crossin", "resonator", "crossresonator"):
            lines.append(f"xw{node}{side} {node}{side} 0 cparasitic c=2f")
        lines.append(f"xwout{side} out{side} 0 cparasitic c=10f")

    lines.append(dc_loop("outp", "outn"))
    lines.append("""* charge on the two Cf1 over Cf1, which is what the opening summing switch leaves on x1
bheld held 0 v = (v(outp) - v(vgp)) - (v(outn) - v(vgn))
.nodeset v(samplep)=1.5 v(samplen)=1.5 v(crossinp)=1.5 v(crossinn)=1.5 v(crossdacp)=1.5 v(crossdacn)=1.5
""")
    return "\n".join(lines)


def dc_loop(outp, outn):
    return f"""
* bench-only dc paths, open above 10 Hz: unity feedback across each integrating capacitor
* and a servo for the switched-capacitor common-mode feedback, which holds no dc level of its own
ldcp {outp} vgp 1e15
ldcn {outn} vgn 1e15
bservo servo 0 v = v(vbn) + 0.5*tanh(200*((v({outp})+v({outn}))/2 - v(vcm)))
lservo servo cm 1e15
.nodeset v({outp})=1.5 v({outn})=1.5 v(vgp)=1.5 v(vgn)=1.5 v(topp)=1.5 v(topn)=1.5 v(cm)=1.1
* a starting guess for the bias lines, without which the operating point at ss_cold
* falls back to a transient one and leaves the integrator away from its dc state
.nodeset v(ibias)=1.07 v(vbn)=1.08 v(vbnc)=1.4 v(vbpc)=1.48 v(vbp)=1.78
"""


def amplifier_deck(title_header_netlist, first_capacitors):
    lines = [integrator(title_header_netlist, first_capacitors), """
.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 10 10
let gain_vv = mag((v(outp) - v(outn)) / (v(vgn) - v(vgp)))
print gain_vv
"""]
    lines.append(f"noise v(held) vsamplep dec 20 {NOISE_START:g} {NOISE_STOP:g}")
    lines.append("setplot noise2\nlet noise_v2 = onoise_total^2\nprint noise_v2")
    lines.append(f"tran 0.1n {LARGE_AT + STEP_WINDOW:.4g} 0 0.2n")
    lines.append("let x1 = v(outp) - v(outn)")
    lines.append("wrdata int1_steps.txt x1")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_response(table, start, stop):
    """Time constant from the tail of a linear step and the largest slope, in s and V/s."""
    time = column(table, "time")
    x1 = column(table, "x1")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"too few points between {start:.3g} and {stop:.3g} s")
    t = time[inside]
    x = x1[inside]
    final = np.mean(x[t > stop - 50e-9])
    change = final - np.interp(start, time, x1)
    if abs(change) < 1e-3:
        raise MeasureError(f"x1 moves by {change * 1e3:.3f} mV only after the step at {start:.3g} s")

    error = np.abs((final - x) / change)
    fit = (error > FIT_RANGE[0]) & (error < FIT_RANGE[1]) & (t > start + 1e-9)
    if np.count_nonzero(fit) < 5:
        raise MeasureError(f"the step at {start:.3g} s has no exponential tail to fit")
    slope = np.polyfit(t[fit], np.log(error[fit]), 1)[0]
    if slope >= 0:
        raise MeasureError(f"x1 does not settle after the step at {start:.3g} s")

    grid = np.arange(start, start + SLEW_SPAN, 0.2e-9)
    rate = np.max(np.abs(np.diff(np.interp(grid, time, x1)))) / 0.2e-9
    return -1.0 / slope, rate, change


def amplifier_figures(found, table):
    values = require(found, ["gain_vv", "noise_v2"], "amplifier")
    if values["gain_vv"] <= 1 or values["noise_v2"] <= 0:
        raise SimulationError(f"amplifier: gain {values['gain_vv']:g} V/V, noise {values['noise_v2']:g} V2")
    tau, _, small = step_response(table, SMALL_AT, LARGE_AT)
    large_tau, slew, large = step_response(table, LARGE_AT, LARGE_AT + STEP_WINDOW)
    return {
        "gain": values["gain_vv"],
        "noise_v2": values["noise_v2"],
        "tau": tau,
        "slew": slew,
        "small_step": small,
        "large_step": large,
        "large_tau": large_tau,
    }


def kt_c_variance(first, temperature_c):
    """Differential variance on x1 from the kT/C of every first-stage input capacitor, fF in, V2 out."""
    total = (first.sample + first.cross_input + first.cross_dac + first.resonator + first.cross_resonator) * 1e-15
    return 2 * BOLTZMANN * (temperature_c + 273.15) * total / (first.feedback * 1e-15) ** 2


# clock generator: sampling skew and integrating window


def clock_deck(title_header_netlist, bench_text):
    """benches/clk_phases.sp over three clocks, with the signoff header and netlist in place of its includes."""
    body = [line for line in bench_text.splitlines()[1:] if not line.lower().startswith(".include")]
    text = "\n".join(body)
    text, count = re.subn(r"^tran\s+\S+\s+\S+\s*$", "tran 1n 640n", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SimulationError("clock: the clock bench has no single tran line to shorten")
    return preamble(*title_header_netlist) + text + "\n"


def clock_figures(table):
    """Delay of the B sampling edge past half a clock after the A edge, and the shortest integrating window, in s.

    Event A is sampled as p1e falls and event B as p2e falls at the start of
    the next clock.
    """
    clocks, _ = edges(table)
    skews = []
    windows = []
    for clock in clocks:
        half = 0.5 * (clock["end"] - clock["start"])
        skews.append(clock[("p2e", "fall")] + half - clock[("p1e", "fall")])
        windows.append(clock[("p1e", "fall")] - clock[("p1", "rise")])
        windows.append(clock[("p2e", "fall")] + 2 * half - clock[("p2", "rise")])
    return float(np.mean(skews)), float(np.min(windows))


# ota offset: dc match analysis


def mismatch_coefficients(header):
    """One-sigma mismatch parameters of sg13_hv from the kit's mismatch file beside the header's models."""
    folder = None
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].endswith("cornerMOShv.lib"):
            folder = Path(words[1]).parent
    if folder is None:
        raise SimulationError("the signoff header loads no cornerMOShv.lib")
    path = folder / "sg13g2_moshv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the kit's mismatch file: {error}") from error
    found = {}
    for match in re.finditer(r"^\.param\s+sg13g2_hv_(nmos|pmos)_(delvto|factuo|dl|dw)_mm\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE):
        found[(match.group(1).lower(), match.group(2).lower())] = number(match.group(3))
    wanted = [(kind, name) for kind in ("nmos", "pmos") for name in ("delvto", "factuo", "dl", "dw")]
    missing = [f"{kind} {name}" for kind, name in wanted if kind_name_missing(found, kind, name)]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return found


def kind_name_missing(found, kind, name):
    return (kind, name) not in found or not found[(kind, name)] > 0


def ota_devices(netlist_text, cell):
    """(instance, nmos or pmos, w, l, m) of every transistor of subcircuit cell that carries dc current.

    The common-mode feedback switches, gated by the phases, carry none, so
    their mismatch moves no offset.
    """
    phases = {"ph1", "ph1b", "ph2", "ph2b"}
    devices = []
    for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        for instance, nodes, values in instances(netlist_text, cell, model):
            if len(nodes) != 4:
                raise SimulationError(f"{cell}: {instance} has {len(nodes)} terminals")
            if nodes[1] in phases:
                continue
            devices.append((instance, model.split("_")[-1], number(values["w"]), number(values["l"]), number(values.get("m", "1"))))
    if not devices:
        raise SimulationError(f"{cell}: no sg13_hv transistor")
    return devices


def perturbations(devices, coefficients):
    """(name, device, parameter, shifted value, base value) for one sigma of each kit mismatch parameter.

    The kit draws delvto and factuo with sigmas over the square root of the
    gate area in um2, and w and l with absolute sigmas. w is left out, since
    3 nm of the narrowest device kept (10 um) moves its current by 0.03%.
    """
    result = []
    for instance, kind, w, l, m in devices:
        device = f"@n.xota.{instance}.nsg13_hv_{kind}"
        root_area = np.sqrt(m * l * w * 1e12)
        shifts = [
            ("delvto", coefficients[(kind, "delvto")] / root_area, 0.0),
            ("factuo", 1.0 + coefficients[(kind, "factuo")] / root_area, 1.0),
            ("l", l + coefficients[(kind, "dl")], l),
        ]
        for parameter, shifted, base in shifts:
            result.append((f"{instance}_{parameter}", device, parameter, shifted, base))
    return result


def match_lines(shifts):
    """One operating point a mismatch parameter, with vgn - vgp as the ota's input-referred offset."""
    lines = ["op", "let offset_base = v(vgn) - v(vgp)", "print offset_base"]
    for index, (_, device, parameter, shifted, base) in enumerate(shifts):
        lines.append(f"alter {device}[{parameter}] = {shifted:.9g}")
        lines.append("op")
        lines.append(f"let offset_{index} = v(vgn) - v(vgp)")
        lines.append(f"print offset_{index}")
        lines.append(f"alter {device}[{parameter}] = {base:.9g}")
    return lines


def match_deck(title_header_netlist, first_capacitors, shifts):
    """The first integrator bench a mismatch parameter of ota.

    The bench's dc feedback holds the ota in unity gain, so vgn - vgp is its
    input-referred offset, as in the offset bench.
    """
    lines = [integrator(title_header_netlist, first_capacitors), ".control"]
    lines += match_lines(shifts)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def three_sigma_offset(found, shifts, deck="match"):
    """3-sigma input offset in V and the share of each parameter, from one-sigma shifts."""
    names = ["offset_base"] + [f"offset_{index}" for index in range(len(shifts))]
    values = require(found, names, deck)
    base = values["offset_base"]
    parts = {shifts[index][0]: values[f"offset_{index}"] - base for index in range(len(shifts))}
    return 3.0 * float(np.sqrt(sum(part**2 for part in parts.values()))), parts


# second integrator: dc gain and offset of ota2


def second_integrator(title_header_netlist, second_capacitors):
    """int2 of one path held in its integrating phase, with its own capacitors and ota2."""
    lines = [preamble(*title_header_netlist), SUPPLIES]
    lines.append("xota vgn vgp x2p x2n cm cm vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda 0 ota2")
    for instance, nodes, w, l in second_capacitors:
        first, second = sorted(nodes)
        lines.append(f"{instance} {first} {second} cap_cmim w={w:.6g} l={l:.6g}")

    lines.append("* summing switches and input plates held on, plates at vcm through 10 ohm")
    for side, phase in (("p", 0), ("n", 180)):
        lines.append(f"xssum{side} top{side} vg{side} vdda 0 vdda 0 tgate wn=2u wp=4u")
        for branch in ("own", "dac", "cross", "crossdac"):
            ac = f" ac 1 {phase}" if branch == "own" else ""
            lines.append(f"v{branch}{side} {branch}src{side} 0 {VCM}{ac}")
            lines.append(f"r{branch}{side} {branch}src{side} {branch}drive{side} 10")
            lines.append(f"xs{branch}{side} {branch}{side} {branch}drive{side} vdda 0 vdda 0 tgate wn=2u wp=4u")
        for node in ("vg", "top", "own", "dac", "cross", "crossdac"):
            lines.append(f"xw{node}{side} {node}{side} 0 cparasitic c=2f")
        lines.append(f"xwx2{side} x2{side} 0 cparasitic c=10f")

    lines.append(dc_loop("x2p", "x2n"))
    lines.append(".nodeset v(ownp)=1.5 v(ownn)=1.5 v(dacp)=1.5 v(dacn)=1.5 v(crossp)=1.5 v(crossn)=1.5\n")
    return "\n".join(lines)


def second_stage_deck(title_header_netlist, second_capacitors, shifts):
    """ota2's dc gain at 10 Hz, then the second integrator bench a mismatch parameter of ota2."""
    lines = [second_integrator(title_header_netlist, second_capacitors), ".control"]
    lines += ["ac lin 1 10 10", "let gain_vv = mag((v(x2p) - v(x2n)) / (v(vgn) - v(vgp)))", "print gain_vv"]
    lines += match_lines(shifts)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dc_gain(found, deck):
    gain = require(found, ["gain_vv"], deck)["gain_vv"]
    if gain <= 1:
        raise SimulationError(f"{deck}: gain {gain:g} V/V")
    return gain


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}
