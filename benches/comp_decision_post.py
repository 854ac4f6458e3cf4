import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, crossings, first_crossing, mean_value, read_table, worst

# differential inputs told apart by size: figure prefix, label, upper bound
SIZES = (("10uv_", "10 uV", 1e-4), ("", "1 mV", 0.05), ("500mv_", "0.5 V", 1.0))


def size_name(differential):
    for name, _, below in SIZES:
        if abs(differential) < below:
            return name
    raise MeasureError(f"input of {differential:.4g} V is larger than any tested")


def strobes(table):
    # returns (start, end, input, latched sign, decision time or None) for each
    # strobe after the first, which only starts the latch
    time = column(table, "time")
    strobe = column(table, "v(clk)")
    q = column(table, "v(q)")
    qb = column(table, "v(qb)")
    differential = column(table, "v(inp)") - column(table, "v(inn)")
    half = 0.5 * float(np.max(strobe))
    if half <= 0:
        raise MeasureError("the strobe never rises")

    rises = crossings(time, strobe, half, rising=True)
    falls = crossings(time, strobe, half, rising=False)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} strobes, need at least two")

    found = []
    for start in rises[1:]:
        later = falls[falls > start]
        if len(later) == 0:
            raise MeasureError(f"the strobe at {start:.4g} s never falls")
        end = float(later[0])
        value = float(np.interp(start - 1e-9, time, differential))
        sign = 1 if np.interp(end, time, q) > half else -1
        winner, loser = (q, qb) if value > 0 else (qb, q)
        try:
            up = first_crossing(time, winner, half, start, end, rising=True)
            down = first_crossing(time, loser, half, start, end, rising=False)
            delay = max(up, down) - start
        except MeasureError:
            delay = None
        found.append((start, end, value, sign, delay))
    return found


def kickback(table, windows):
    # largest move of inp and inn from their values just before each strobe
    time = column(table, "time")
    inp = column(table, "v(inp)")
    inn = column(table, "v(inn)")
    differential, common = 0.0, 0.0
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        moved_p = inp[inside] - np.interp(start - 1e-9, time, inp)
        moved_n = inn[inside] - np.interp(start - 1e-9, time, inn)
        differential = max(differential, float(np.max(np.abs(moved_p - moved_n))))
        common = max(common, float(np.max(np.abs(moved_p + moved_n))) / 2)
    return differential, common


def figures(table):
    found = strobes(table)
    result = {}
    wrong = []
    for name, size, _ in SIZES:
        for label, wanted in (("pos", 1), ("neg", -1)):
            picked = [f for f in found if size_name(f[2]) == name and np.sign(f[2]) == wanted]
            what = f"{'+' if wanted > 0 else '-'}{size} input"
            if not picked:
                raise MeasureError(f"no strobe with a {what}")
            _, _, _, sign, delay = picked[0]
            if name == "":
                result[f"sign_{label}"] = sign
            if sign != wanted or delay is None:
                wrong.append(what)
            else:
                result[f"decision_{name}{label}_ns"] = delay * 1e9

    one_mv = [(f[0], f[1]) for f in found if size_name(f[2]) == ""]
    result["kick_diff_mv"], result["kick_cm_mv"] = (1e3 * k for k in kickback(table, one_mv))

    # whole clocks from the second strobe on
    time = column(table, "time")
    starts = [f[0] for f in found]
    result["supply_ua"] = -1e6 * mean_value(time, column(table, "i(vdd)"), starts[0], starts[-1])
    return result, wrong


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "comp_decision.txt"))
        result, wrong = figures(table)
    except MeasureError as error:
        print(f"comp_decision_post: {error}", file=sys.stderr)
        return 1

    print(f"sign_pos = {result['sign_pos']}")
    print(f"sign_neg = {result['sign_neg']}")
    if wrong:
        print(f"comp_decision_post: wrong or no decision for the {', '.join(wrong)}", file=sys.stderr)
        return 1
    result["decision_ns"] = worst([result["decision_pos_ns"], result["decision_neg_ns"]], lowest=False)
    for name in ("decision_ns", "decision_pos_ns", "decision_neg_ns",
                 "decision_10uv_pos_ns", "decision_10uv_neg_ns",
                 "decision_500mv_pos_ns", "decision_500mv_neg_ns",
                 "kick_diff_mv", "kick_cm_mv", "supply_ua"):
        print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
