import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, crossings, mean_value, read_table, transition_time, worst

PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
SETTLING_CLOCKS = 2


def edges(table):
    # crossing times of every output in each measured clock, keyed by
    # (name, "rise" or "fall"); the clock runs from rise to the next rise
    time = column(table, "time")
    clock = column(table, "v(clk)")
    high = float(np.max(clock))
    if high <= 0:
        raise MeasureError("clk never rises")
    half = 0.5 * high

    rises = crossings(time, clock, half, rising=True)
    falls = crossings(time, clock, half, rising=False)
    if len(rises) < SETTLING_CLOCKS + 2:
        raise MeasureError(f"{len(rises)} clocks, need {SETTLING_CLOCKS + 2}")

    clocks = []
    for start, end in zip(rises[SETTLING_CLOCKS:-1], rises[SETTLING_CLOCKS + 1:]):
        middle = falls[(falls > start) & (falls < end)]
        if len(middle) != 1:
            raise MeasureError(f"clk does not fall once between {start:.4g} and {end:.4g} s")
        middle = float(middle[0])
        found = {"start": start, "middle": middle, "end": end}
        for name in PHASES + ("sa", "sb"):
            signal = column(table, f"v({name})")
            # each output has one edge in either half of the clock
            for window in ((start, middle), (middle, end)):
                for direction, rising in (("rise", True), ("fall", False)):
                    hits = crossings(time, signal, half, rising)
                    hits = hits[(hits > window[0]) & (hits <= window[1])]
                    if len(hits) > 1:
                        raise MeasureError(f"{name} has {len(hits)} {direction} edges in one half clock")
                    if len(hits) == 1:
                        if (name, direction) in found:
                            raise MeasureError(f"{name} has two {direction} edges in one clock")
                        found[(name, direction)] = float(hits[0])
            for direction in ("rise", "fall"):
                if (name, direction) not in found:
                    raise MeasureError(f"{name} has no {direction} edge in the clock at {start:.4g} s")
        clocks.append(found)
    return clocks, high


def figures(table):
    clocks, high = edges(table)
    time = column(table, "time")
    gaps, skews, leads, lags, offsets, margins, slopes = [], [], [], [], [], [], []
    for c in clocks:
        gaps.append(c[("p1", "rise")] - c[("p2", "fall")])
        gaps.append(c[("p2", "rise")] - c[("p1", "fall")])

        # p2e falls after the rising clk edge, p1e after the falling one
        half_period = 0.5 * (c["end"] - c["start"])
        skews.append(abs(c[("p1e", "fall")] - c[("p2e", "fall")] - half_period))

        for phase in ("p1", "p2"):
            leads.append(c[(phase, "fall")] - c[(phase + "e", "fall")])
            lags.append(c[(phase + "e", "rise")] - c[(phase, "rise")])
            for true, complement in ((phase, phase + "b"), (phase + "e", phase + "eb")):
                offsets.append(abs(c[(complement, "fall")] - c[(true, "rise")]))
                offsets.append(abs(c[(complement, "rise")] - c[(true, "fall")]))

        # sa runs from the end of phase 2 to before its start, sb likewise for phase 1
        margins.append(c[("sa", "rise")] - max(c[("p2", "fall")], c[("p2e", "fall")]))
        margins.append(c[("p2", "rise")] - c[("sa", "fall")])
        margins.append(c[("sb", "rise")] - max(c[("p1", "fall")], c[("p1e", "fall")]))
        margins.append(c[("p1", "rise")] - c[("sb", "fall")])

        for name in PHASES:
            signal = column(table, f"v({name})")
            for direction in ("rise", "fall"):
                slopes.append(transition_time(time, signal, 0.1 * high, 0.9 * high,
                                              c[(name, direction)], 5e-9))

    current = column(table, "i(vdd)")
    return {
        "gap_ns": 1e9 * worst(gaps),
        "skew_ns": 1e9 * worst(skews, lowest=False),
        "supply_ua": -1e6 * mean_value(time, current, clocks[0]["start"], clocks[-1]["end"]),
        "edge_ns": 1e9 * worst(slopes, lowest=False),
        "lead_ns": 1e9 * worst(leads),
        "rise_lag_ns": 1e9 * worst(lags),
        "complement_ns": 1e9 * worst(offsets, lowest=False),
        "strobe_margin_ns": 1e9 * worst(margins),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_table(os.path.join(folder, "clk_phases.txt")))
    except MeasureError as error:
        print(f"clk_phases_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
