import argparse
import os
import re
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import decks
from model.agreement import model_error_pct, rms
from model.bench import log, measure, nominal_paths
from model.decks import MeasureError, SimulationError, column, read_table
from model.loop import State, run_paths
from model.netlist import NetlistError, logical_lines

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mod_dc_post  # noqa: E402

INPUT = 0.4
SAMPLE_BEFORE_EDGE = 1e-9
LIMITER = ROOT / "build" / "tools" / "newton_limit.so"
LIMITER_MODELS = 4
LIMITER_SUMMARY = re.compile(
    r"newton_limit: (\d+) osdi models, (\d+) evaluations, (\d+) limited, (\d+) newton iterates, step (\S+) V")
BYPASS_SUMMARY = re.compile(r"newton_limit: (\d+) evaluations bypassed within (\S+) V")
TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
LOOSE = re.compile(r"^(\s*)option\s+(.*)$", re.IGNORECASE | re.MULTILINE)
LOOSE_ECHO = re.compile(r"^(\s*)echo mod_dc: from here on .*$", re.MULTILINE)
OPTION = re.compile(r"^\.options?\s+(.*)$", re.IGNORECASE | re.MULTILINE)
ITERATIONS = re.compile(r"^\s*(Total iterations|Transient iterations)\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
LOOSE_FROM = re.compile(r"^mod_dc: from here on .* at (\S+) s\s*$", re.MULTILINE)
STATES = ["x1a", "x1b", "x2a", "x2b"]
NEAR_DECISION_MV = 1.0


def defined_cells(netlist_text):
    return {line.split()[1] for line in logical_lines(netlist_text) if line.startswith(".subckt ") and len(line.split()) > 1}


def deck(bench_text, header, netlist, folder):
    """The bench deck with the signoff header and netlist in place of its includes of listed cells.

    Includes of the levels above the listed cells (int1_pair, int2, beltim)
    are kept, with their paths made absolute from the deck's folder.
    """
    cells = defined_cells(Path(netlist).read_text())
    lines = bench_text.splitlines()
    if not lines:
        raise SimulationError("mod_dc: the deck is empty")
    kept = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            kept.append(line)
            continue
        path = Path(match.group(1))
        if path.stem.lower() in cells:
            continue
        source = (Path(folder) / path).resolve()
        if not source.is_file():
            raise SimulationError(f"mod_dc: the deck includes {path}, which is not there")
        kept.append(f".include {source}")
    return "\n".join(kept) + "\n"


def with_options(text, options):
    """The deck with each name=value of options set on its own .option line."""
    if not options:
        return text
    found = OPTION.findall(text)
    if len(found) != 1:
        raise SimulationError(f"mod_dc: the deck has {len(found)} .option lines, where one was expected")
    settings = found[0].split()
    for option in options.split():
        if "=" not in option:
            raise SimulationError(f"mod_dc: option '{option}' is not name=value")
        name = option.split("=")[0].lower()
        settings = [item for item in settings if item.split("=")[0].lower() != name] + [option]
    return OPTION.sub(lambda _: ".option " + " ".join(settings), text, count=1)


def with_tran(text, stop_us=None, max_step_ns=None):
    """The deck with its transient cut at stop_us, and its internal step capped at max_step_ns."""
    if stop_us is None and max_step_ns is None:
        return text
    found = TRAN.findall(text)
    if len(found) != 1:
        raise SimulationError("mod_dc: the deck has no single tran line to change")
    step, stop = found[0]
    stop = f"{stop_us:g}u" if stop_us is not None else stop
    cap = f" 0 {max_step_ns:g}n" if max_step_ns is not None else ""
    return TRAN.sub(lambda _: f".tran {step} {stop}{cap}", text, count=1)


def with_loose(text, options):
    """The deck with options in place of the settings that its control section loosens to.

    None keeps the deck's own, and "none" keeps the first tolerance to the end.
    """
    if options is None:
        return text
    found = LOOSE.findall(text)
    if len(found) != 1:
        raise SimulationError(f"mod_dc: the control section has {len(found)} option lines, where one was expected")
    if options.strip().lower() == "none":
        text = LOOSE_ECHO.sub(lambda match: f"{match.group(1)}echo mod_dc: one tolerance to the end", text, count=1)
        return LOOSE.sub(lambda match: f"{match.group(1)}* one tolerance to the end", text, count=1)
    for option in options.split():
        if "=" not in option:
            raise SimulationError(f"mod_dc: option '{option}' is not name=value")
    text = LOOSE_ECHO.sub(lambda match: f"{match.group(1)}echo mod_dc: from here on {options.strip()} at $&next s", text, count=1)
    return LOOSE.sub(lambda match: f"{match.group(1)}option {options.strip()}", text, count=1)


def limiter_counts(messages, step):
    """Models wrapped, evaluations and limited evaluations from the limiter's closing line."""
    found = LIMITER_SUMMARY.findall(messages)
    if len(found) != 1:
        raise SimulationError("mod_dc: ngspice ran without the limiter's closing line")
    models, evaluations, limited, iterates, volts = found[0]
    if int(models) != LIMITER_MODELS:
        raise SimulationError(f"mod_dc: the limiter wrapped {models} osdi models, not {LIMITER_MODELS}")
    if float(volts) != step:
        raise SimulationError(f"mod_dc: the limiter ran with a {volts} V step, not {step} V")
    return int(evaluations), int(limited)


def bypass_count(messages, bypass):
    """Evaluations that the limiter's bypass skipped, from its closing line."""
    found = BYPASS_SUMMARY.findall(messages)
    if len(found) != 1:
        raise SimulationError("mod_dc: ngspice ran without the limiter's bypass line")
    count, volts = found[0]
    if float(volts) != bypass:
        raise SimulationError(f"mod_dc: the limiter bypassed within {volts} V, not {bypass:g} V")
    return int(count)


def iterations(log_text):
    found = dict((name.lower(), int(value)) for name, value in ITERATIONS.findall(log_text))
    if "transient iterations" not in found:
        raise SimulationError("mod_dc: ngspice printed no transient iteration count")
    return found["transient iterations"]


def loose_from(log_text):
    """Time in s from which the run went on at its looser tolerance, None if it kept one."""
    found = LOOSE_FROM.findall(log_text)
    if len(found) > 1:
        raise SimulationError("mod_dc: the run loosened its tolerance more than once")
    return float(found[0]) if found else None


def decision_inputs(table, rises, falls, start, stop):
    """|x2| in V before every decision between start and stop.

    Path A's comparator decides at the rising edges and path B's at the
    falling ones, each on its own second integrator's state.
    """
    time_points = column(table, "time")
    inputs = []
    for path, edges in (("a", rises), ("b", falls)):
        kept = edges[(edges > start) & (edges <= stop)]
        differential = column(table, f"v(xdut.x2{path}p)") - column(table, f"v(xdut.x2{path}n)")
        inputs.append(np.abs(np.interp(kept - SAMPLE_BEFORE_EDGE, time_points, differential)))
    return np.concatenate(inputs)


def edge_states(table):
    """The four differential states and both bits 1 ns before every clock edge after the ramp."""
    time_points = column(table, "time")
    supply = column(table, "v(vdda)")
    clock = column(table, "v(clk)")
    level = 0.5 * np.median(supply[time_points > mod_dc_post.RAMP_END])
    edges = np.sort(np.concatenate([
        mod_dc_post.crossings(time_points, clock, level, rising=True),
        mod_dc_post.crossings(time_points, clock, level, rising=False)]))
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    samples = edges - SAMPLE_BEFORE_EDGE
    rows = [samples]
    for stage, path in (("x1", "a"), ("x1", "b"), ("x2", "a"), ("x2", "b")):
        differential = column(table, f"v(xdut.{stage}{path}p)") - column(table, f"v(xdut.{stage}{path}n)")
        rows.append(np.interp(samples, time_points, differential))
    for pin in ("da", "db"):
        rows.append(np.where(np.interp(samples, time_points, column(table, f"v({pin})")) > level, 1, 0))
    return np.column_stack(rows)


def write_states(path, states):
    np.savetxt(path, states, fmt=["%.4e"] + ["%.7f"] * 4 + ["%d"] * 2,
               header="time " + " ".join(STATES) + " da db", comments="")


def transistor_x1(table, rises, clocks):
    """x1A of each clock, 1 ns before the rising edge that ends path A's integrating phase."""
    if len(rises) < clocks + 1:
        raise MeasureError(f"only {len(rises)} rising clock edges for {clocks} clocks")
    time_points = column(table, "time")
    x1 = column(table, "v(xdut.x1ap)") - column(table, "v(xdut.x1an)")
    return np.interp(rises[1 : clocks + 1] - SAMPLE_BEFORE_EDGE, time_points, x1)


def transistor_start(table, rises, falls, clock):
    """Both paths' states when path A starts the integrating phase of clock + 1.

    Path A holds what it integrated in clock (up to rising edge clock), and
    path B what it integrated in the first phase of clock + 1 (up to the next
    falling edge), which path A's next update takes as its cross states.
    """
    time_points = column(table, "time")

    def state(path, at):
        values = []
        for stage in ("x1", "x2"):
            differential = column(table, f"v(xdut.{stage}{path}p)") - column(table, f"v(xdut.{stage}{path}n)")
            values.append(float(np.interp(at - SAMPLE_BEFORE_EDGE, time_points, differential)))
        return State(*values)

    if len(rises) <= clock or len(falls) <= clock:
        raise MeasureError(f"no clock edges past clock {clock}")
    return state("a", rises[clock]), state("b", falls[clock])


def model_x1(parameters, clocks, start):
    """x1A of the model after each of its updates, zero offsets, the same dc input, from start."""
    path_a, path_b = nominal_paths(replace(parameters, offset1=0.0, offset2=0.0))
    run = run_paths(path_a, path_b, np.full(2 * clocks + 1, INPUT), start=start, keep_states=True)
    return run.x1_a


def cpu_seconds():
    """Processor time of the ended child processes, which ngspice's run is the only one of while it runs."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def transistor_run(args, env, folder):
    """Runs the modulator deck, with the limiter unless it is switched off, and returns its counts."""
    bench = ROOT / args.deck
    text = deck(bench.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], bench.parent)
    text = with_tran(with_loose(with_options(text, args.options), args.loose), args.window, args.max_step)
    preload = None
    if args.bypass < 0 or (args.bypass > 0 and args.step <= 0):
        raise SimulationError(f"mod_dc: a bypass of {args.bypass:g} V needs the limiter (a step above 0 V)")
    if args.step > 0:
        if not LIMITER.is_file():
            raise SimulationError(f"mod_dc: {LIMITER.relative_to(ROOT)} is not built (make tools)")
        preload = {"LD_PRELOAD": str(LIMITER), "NEWTON_LIMIT_VOLTS": f"{args.step:g}",
                   "NEWTON_BYPASS_VOLTS": f"{args.bypass:g}"}

    started = time.monotonic()
    spent = cpu_seconds()
    limiter = f"the Newton limiter at {args.step:g} V" if preload else "stock ngspice"
    if preload and args.bypass > 0:
        limiter += f", bypass within {args.bypass:g} V"
    cap = f", step cap {args.max_step:g} ns" if args.max_step else ""
    loose = args.loose if args.loose is not None else "of the deck"
    log(f"mod_dc: {args.deck} with {limiter}, options '{args.options or 'of the deck'}', then '{loose}'{cap}")
    decks.run(text, "mod_dc", folder, minutes=args.minutes, progress=r"^mod_dc( at|: from here on)", environment=preload)
    minutes = (time.monotonic() - started) / 60
    log(f"mod_dc: transistor run took {minutes * 60:.0f} s")

    counts = {"run_minutes": minutes, "run_cpu_minutes": (cpu_seconds() - spent) / 60,
              "newton_iterations": iterations((folder / "mod_dc.log").read_text())}
    if preload:
        messages = (folder / "mod_dc.err").read_text()
        counts["evaluations"], counts["limited_evaluations"] = limiter_counts(messages, args.step)
        counts["bypassed_evaluations"] = bypass_count(messages, args.bypass)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.mod_dc")
    parser.add_argument("--deck", default="benches/mod_dc.sp")
    parser.add_argument("--clocks", type=int, default=mod_dc_post.LAST_CLOCK)
    parser.add_argument("--options", default=os.environ.get("MOD_DC_OPTIONS", ""),
                        help="name=value settings for the deck's .option line")
    parser.add_argument("--loose", default=os.environ.get("MOD_DC_LOOSE") or None,
                        help="name=value settings that the run loosens to after the power window, or none")
    parser.add_argument("--step", type=float, default=float(os.environ.get("MOD_DC_STEP") or 1.0),
                        help="largest change of a device voltage between Newton iterates, in V; 0 runs stock ngspice")
    parser.add_argument("--bypass", type=float, default=float(os.environ.get("MOD_DC_BYPASS") or 0),
                        help="the limiter skips a device's evaluation while its voltages stay within this many V "
                             "of its last one; 0 evaluates every device at every iterate")
    parser.add_argument("--max-step", type=float, default=float(os.environ.get("MOD_DC_MAX_STEP") or 0) or None,
                        help="cap of the internal time step in ns, in place of the 2 ns print step")
    parser.add_argument("--window", type=float, help="stop the run at this time in us and write only the states")
    parser.add_argument("--minutes", type=float, default=170)
    args = parser.parse_args(argv)

    try:
        env = decks.environment()
        folder = Path(env["SIGNOFF_DIR"])
        mod_dc_post.LAST_CLOCK = args.clocks
        counts = transistor_run(args, env, folder)
        table = read_table(str(folder / "mod_dc.txt"))
        write_states(folder / "states.txt", edge_states(table))
    except (SimulationError, MeasureError, OSError) as error:
        print(f"mod_dc: {error}", file=sys.stderr)
        return 1

    for name, value in counts.items():
        print(f"{name} = {value:.1f}" if name.endswith("minutes") else f"{name} = {value}")
    if args.window is not None:
        return 0

    # every figure of the transistor run, as mod_dc_post prints them
    if mod_dc_post.main() != 0:
        return 1

    # the model starts from the transistors' states at the last dropped clock, so that
    # a latch that settled either way in the supply ramp moves both alike
    first = mod_dc_post.FIRST_CLOCK
    try:
        _, _, rises, falls = mod_dc_post.path_bits(table)
        switched = loose_from((folder / "mod_dc.log").read_text())
        window_end = rises[first - 1 + mod_dc_post.POWER_CLOCKS]
        if switched is not None and switched < window_end:
            raise MeasureError(f"the run loosened at {1e6 * switched:.2f} us, inside the power window")
        transistor = transistor_x1(table, rises, args.clocks)[first - 1 :]
        start = transistor_start(table, rises, falls, first - 1)

        parameters, figures = measure(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]))
        model = model_x1(parameters, args.clocks - first + 1, start)
        error = model_error_pct(model, transistor, 1, args.clocks - first + 1)
    except (SimulationError, MeasureError, NetlistError, ValueError, OSError) as failure:
        print(f"mod_dc: {failure}", file=sys.stderr)
        return 1

    # decisions on a small input are those that the looser tolerance could have turned
    if switched is None:
        print("loose_decisions = 0")
    else:
        inputs = decision_inputs(table, rises, falls, switched, rises[args.clocks])
        print(f"loose_from_us = {1e6 * switched:.2f}")
        print(f"loose_decisions = {len(inputs)}")
        if len(inputs):
            print(f"closest_loose_decision_mv = {1e3 * inputs.min():.4f}")
            print(f"near_loose_decisions = {int(np.sum(inputs < 1e-3 * NEAR_DECISION_MV))}")
    print(f"parameter_seconds = {figures['parameter_seconds']:.1f}")
    print(f"model_x1_rms_v = {rms(model):.5f}")
    print(f"transistor_x1_rms_v = {rms(transistor):.5f}")
    print(f"model_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
