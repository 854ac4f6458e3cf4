import os
import sys

import numpy as np

from measure import MeasureError, column, crossings, read_table, settle_time

TOLERANCE = 1e-3
HOLD = 0.9e-6
DRIFT_SPAN = 200e-9
DRIFT_SHARE = 0.1
GUARD = 1e-9


def held_window(time, step_input, phase, early_phase):
    # the phase 2 that first follows the input step, held to the end of the run
    low, high = step_input.min(), step_input.max()
    if high - low < 0.1:
        raise MeasureError("no input step")
    step_at = crossings(time, step_input, (low + high) / 2, rising=True)
    if len(step_at) == 0:
        raise MeasureError("the input step does not rise")
    starts = crossings(time, phase, phase.max() / 2, rising=True)
    starts = starts[starts > step_at[0]]
    if len(starts) == 0:
        raise MeasureError("no phase 2 after the input step")
    start = starts[0]

    # If the held phase ends inside the run, the window ends 1 ns before the
    # early phase falls. The opening switch and its complement, which leads by
    # up to 0.3 ns, kick x1 by about 1 mV, and that pedestal is charge
    # injection, not settling.
    end = time[-1]
    ends = crossings(time, early_phase, early_phase.max() / 2, rising=False) - GUARD
    ends = ends[ends > start]
    if len(ends):
        end = ends[0]
    if end - start < HOLD:
        raise MeasureError(f"phase 2 is held for {(end - start) * 1e9:.1f} ns only")
    return start, end


def settling(table):
    time = column(table, "time")
    step_input = column(table, "v(inp_src)") - column(table, "v(inn_src)")
    x1 = column(table, "v(x1ap)") - column(table, "v(x1an)")
    start, end = held_window(time, step_input, column(table, "v(p2)"), column(table, "v(p2e)"))

    settled = np.interp(end, time, x1)
    change = settled - np.interp(start, time, x1)
    drift = settled - np.interp(end - DRIFT_SPAN, time, x1)
    if abs(drift) > DRIFT_SHARE * TOLERANCE * abs(change):
        raise MeasureError(f"x1a still moves by {drift * 1e3:.4f} mV in the last "
                           f"{DRIFT_SPAN * 1e9:.0f} ns of the hold, so it has not settled")
    return settle_time(time, x1, start, end, TOLERANCE), change, drift


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("int1_step_post: SIGNOFF_DIR is not set")
    try:
        settle, change, drift = settling(read_table(os.path.join(folder, "int1_step.txt")))
    except MeasureError as error:
        sys.exit(f"int1_step_post: {error}")
    print(f"x1a moves by {change:.4f} V to its settled value, and by {drift * 1e6:.3f} uV "
          f"in the last {DRIFT_SPAN * 1e9:.0f} ns")
    print(f"settle_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    main()
