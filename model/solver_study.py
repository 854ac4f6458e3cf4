import argparse
import sys
from pathlib import Path

import numpy as np

from model.decks import values_of

CASES = ["tt", "ss_hot", "ss_cold", "ff_cold", "tt_sample_1", "tt_sample_2", "tt_sample_3", "tt_sample_4"]
STATE_MARGIN_V = 1e-4

# margins of the figures over clocks 21 to 200: one flipped bit of 360 in the mean of both streams,
# 1 mV on each path's mean and each peak state, 0.1% of power and one clock of start-up
MARGINS = {
    "error_pct_fs": ("abs", 100 / 180 + 1e-4),
    "mean_a": ("abs", 1e-3),
    "mean_b": ("abs", 1e-3),
    "x1_peak_v": ("abs", 1e-3),
    "x2_peak_v": ("abs", 1e-3),
    "power_mw": ("rel", 1e-3),
    "startup_us": ("abs", 0.2),
}


class StudyError(Exception):
    pass


def read_states(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is not there")
    with open(path) as handle:
        names = handle.readline().split()
        if names != ["time", "x1a", "x1b", "x2a", "x2b", "da", "db"]:
            raise StudyError(f"{path}: unexpected columns {' '.join(names)}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 7:
        raise StudyError(f"{path}: {data.shape[0]} edges of {data.shape[1]} columns")
    return data


def compare_states(reference, run):
    """First edge whose bits differ (None if none) and the largest state difference before it, in V.

    Both runs hold the four states and both bits 1 ns before every clock edge.
    """
    edges = min(len(reference), len(run))
    if edges < 2:
        raise StudyError("fewer than two edges in common")
    if np.max(np.abs(reference[:edges, 0] - run[:edges, 0])) > 1e-10:
        raise StudyError("the runs' clock edges differ by more than 0.1 ns")
    differing = np.nonzero(np.any(reference[:edges, 5:7] != run[:edges, 5:7], axis=1))[0]
    first = int(differing[0]) if len(differing) else None
    agree = edges if first is None else first
    largest = float(np.max(np.abs(reference[:agree, 1:5] - run[:agree, 1:5]))) if agree else 0.0
    return first, largest, edges


def comparator_input(reference, run, first):
    """Smallest |x2| in V of the path whose bit differs first, over the two edges before it in both runs.

    A decision that flips on a small input is a near tie that any change of the
    numerics can turn. None where the bits differ within the first two edges
    after the ramp, which hold the first decisions of comparators that woke in
    the ramp.
    """
    if first is None or first <= 1:
        return None
    paths = [column for column in (5, 6) if reference[first, column] != run[first, column]]
    rows = slice(max(first - 2, 0), first)
    states = [np.abs(table[rows, column - 2]) for table in (reference, run) for column in paths]
    return float(np.min(np.concatenate(states)))


def read_figures(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise StudyError(f"{log} is not there")
    return values_of(log.read_text())


def compare_figures(reference, run):
    """(name, reference, run, within its margin) for every figure with a margin that both runs print."""
    rows = []
    for name, (kind, margin) in MARGINS.items():
        if name not in reference or name not in run:
            raise StudyError(f"{name} is missing from a run")
        difference = abs(run[name] - reference[name])
        if kind == "rel":
            difference /= abs(reference[name])
        rows.append((name, reference[name], run[name], difference <= margin))
    return rows


def case_folder(study, bench, case):
    folder = Path(study) / "spec" / bench / case
    if not folder.is_dir():
        raise StudyError(f"{folder} is not there")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.solver_study")
    parser.add_argument("reference", help="study folder of the reference runs")
    parser.add_argument("run", help="study folder of the runs compared with it")
    parser.add_argument("--bench", default="window", choices=["window", "whole"])
    parser.add_argument("--figures", action="store_true", help="compare the figures over clocks 21 to 200 too")
    args = parser.parse_args(argv)

    print("| case | edges | first differing decision | comparator input there, mV | largest state difference before it, mV | iterations | limited evaluations | minutes |")
    print("|---|---|---|---|---|---|---|---|")
    status = 0
    for case in CASES:
        try:
            reference_folder = case_folder(args.reference, args.bench, case)
            run_folder = case_folder(args.run, args.bench, case)
            reference_states = read_states(reference_folder / "states.txt")
            run_states = read_states(run_folder / "states.txt")
            first, largest, edges = compare_states(reference_states, run_states)
            tie = comparator_input(reference_states, run_states, first)
            reference, run = read_figures(reference_folder), read_figures(run_folder)
        except (StudyError, ValueError) as error:
            print(f"solver_study: {case}: {error}", file=sys.stderr)
            status = 1
            continue
        where = "none" if first is None else f"edge {first} ({first // 2} clocks after the ramp)"
        tie_text = "" if first is None else "first decision" if tie is None else f"{1e3 * tie:.3f}"
        ratio = run.get("newton_iterations", np.nan) / reference.get("newton_iterations", np.nan)
        limited = run.get("limited_evaluations")
        print(f"| {case} | {edges} | {where} | {tie_text} | {1e3 * largest:.4f} | {ratio:.1%} | "
              f"{'' if limited is None else int(limited)} | {run.get('run_minutes', np.nan):.1f} against {reference.get('run_minutes', np.nan):.1f} |")
        if largest > STATE_MARGIN_V:
            status = 1
        if args.figures:
            try:
                for name, before, after, within in compare_figures(reference, run):
                    print(f"|  | {name} | {before:g} | {after:g} | {'within' if within else 'outside'} its margin | | | |")
                    status |= 0 if within else 1
            except StudyError as error:
                print(f"solver_study: {case}: {error}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
