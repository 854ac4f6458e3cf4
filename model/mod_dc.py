import argparse
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import decks
from model.agreement import model_error_pct, rms
from model.bench import log, measure, nominal_paths
from model.decks import MeasureError, SimulationError, column, read_table
from model.loop import run_paths
from model.netlist import NetlistError, logical_lines

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mod_dc_post  # noqa: E402

INPUT = 0.4
SAMPLE_BEFORE_EDGE = 1e-9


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


def transistor_x1(table, rises, clocks):
    """x1A of each clock, 1 ns before the rising edge that ends path A's integrating phase."""
    if len(rises) < clocks + 1:
        raise MeasureError(f"only {len(rises)} rising clock edges for {clocks} clocks")
    time_points = column(table, "time")
    x1 = column(table, "v(xdut.x1ap)") - column(table, "v(xdut.x1an)")
    return np.interp(rises[1 : clocks + 1] - SAMPLE_BEFORE_EDGE, time_points, x1)


def model_x1(parameters, clocks):
    """x1A of the model after each of its updates, zero offsets, the same dc input."""
    path_a, path_b = nominal_paths(replace(parameters, offset1=0.0, offset2=0.0))
    run = run_paths(path_a, path_b, np.full(2 * clocks + 1, INPUT), keep_states=True)
    return run.x1_a


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.mod_dc")
    parser.add_argument("--deck", default="benches/mod_dc.sp")
    parser.add_argument("--clocks", type=int, default=mod_dc_post.LAST_CLOCK)
    args = parser.parse_args(argv)

    try:
        env = decks.environment()
        folder = Path(env["SIGNOFF_DIR"])
        mod_dc_post.LAST_CLOCK = args.clocks
        bench = ROOT / args.deck
        text = deck(bench.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], bench.parent)

        started = time.monotonic()
        log(f"mod_dc: {args.deck} over {args.clocks} path clocks")
        decks.run(text, "mod_dc", folder, minutes=170, progress=r"^mod_dc at")
        log(f"mod_dc: transistor run took {time.monotonic() - started:.0f} s")
    except (SimulationError, OSError) as error:
        print(f"mod_dc: {error}", file=sys.stderr)
        return 1

    # every figure of the transistor run, as mod_dc_post prints them
    if mod_dc_post.main() != 0:
        return 1

    try:
        table = read_table(str(folder / "mod_dc.txt"))
        _, _, rises, _ = mod_dc_post.path_bits(table)
        transistor = transistor_x1(table, rises, args.clocks)

        parameters, figures = measure(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]))
        model = model_x1(parameters, args.clocks)
        error = model_error_pct(model, transistor, mod_dc_post.FIRST_CLOCK, args.clocks)
    except (SimulationError, MeasureError, NetlistError, ValueError, OSError) as failure:
        print(f"mod_dc: {failure}", file=sys.stderr)
        return 1

    kept = slice(mod_dc_post.FIRST_CLOCK - 1, args.clocks)
    print(f"parameter_seconds = {figures['parameter_seconds']:.1f}")
    print(f"model_x1_rms_v = {rms(model[kept]):.5f}")
    print(f"transistor_x1_rms_v = {rms(transistor[kept]):.5f}")
    print(f"model_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
