import os
import sys

import numpy as np

from measure import MeasureError, column, crossings, read_table, settle_time

GUARD = 1e-9


def integrating_window(time, step_input, phase, early_phase):
    # the phase 2 that first follows the input step, from its rising edge to
    # 1 ns before the falling edge of its early phase. The opening switch and its
    # complement, which leads by up to 0.3 ns, kick x1 by about 1 mV before the
    # 50% point, and that pedestal is charge injection, not settling.
    low, high = step_input.min(), step_input.max()
    if high - low < 0.1:
        raise MeasureError("no input step")
    step_at = crossings(time, step_input, (low + high) / 2, rising=True)
    if len(step_at) == 0:
        raise MeasureError("the input step does not rise")
    level = phase.max() / 2
    starts = crossings(time, phase, level, rising=True)
    starts = starts[starts > step_at[0]]
    if len(starts) == 0:
        raise MeasureError("no phase 2 after the input step")
    ends = crossings(time, early_phase, early_phase.max() / 2, rising=False) - GUARD
    ends = ends[ends > starts[0]]
    if len(ends) == 0:
        raise MeasureError("phase 2 after the input step does not end")
    return starts[0], ends[0]


def settling(table):
    time = column(table, "time")
    step_input = column(table, "v(inp_src)") - column(table, "v(inn_src)")
    x1 = column(table, "v(x1ap)") - column(table, "v(x1an)")
    start, end = integrating_window(time, step_input, column(table, "v(p2)"), column(table, "v(p2e)"))
    change = np.interp(end, time, x1) - np.interp(start, time, x1)
    return settle_time(time, x1, start, end, 1e-3), change


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("int1_step_post: SIGNOFF_DIR is not set")
    try:
        settle, change = settling(read_table(os.path.join(folder, "int1_step.txt")))
    except MeasureError as error:
        sys.exit(f"int1_step_post: {error}")
    print(f"x1a moves by {change:.4f} V in the measured phase")
    print(f"settle_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    main()
