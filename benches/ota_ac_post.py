#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, gain_db, injected_loop, phase_margin,
                     require_negative_feedback, worst)

CONFIGURATIONS = ["int1_integrate", "int1_hold", "int2_integrate", "int2_hold"]


def configuration(folder, name):
    freq, loop, voltage = injected_loop(os.path.join(folder, f"ota_{name}_v.txt"),
                                        os.path.join(folder, f"ota_{name}_i.txt"))
    require_negative_feedback(loop)
    margin, crossover = phase_margin(freq, loop)
    # open-loop gain under the real load, at the lowest frequency of the sweep
    gain = column(voltage, "vo")[0] / column(voltage, "vb")[0]
    if gain.real <= 0:
        raise MeasureError(f"{name}: ota gain {gain:.3g} is inverting")
    return gain_db(gain), margin, crossover


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ota_ac_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = {name: configuration(folder, name) for name in CONFIGURATIONS}
        lowest_gain = worst(gain for gain, _, _ in results.values())
        lowest_margin = worst(margin for _, margin, _ in results.values())
    except MeasureError as error:
        print(f"ota_ac_post: {error}", file=sys.stderr)
        return 1

    for name, (gain, margin, crossover) in results.items():
        print(f"gain_{name}_db = {gain:.2f}")
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.2f}")
    print(f"gain_db = {lowest_gain:.2f}")
    print(f"pm_deg = {lowest_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
