#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, injected_loop, phase_margin, require_negative_feedback, worst

CONFIGURATIONS = ["int1_integrate", "int1_hold", "int2_integrate", "int2_hold"]


def configuration(folder, name):
    freq, loop, _ = injected_loop(os.path.join(folder, f"cmfb_{name}_v.txt"),
                                  os.path.join(folder, f"cmfb_{name}_i.txt"))
    require_negative_feedback(loop)
    return phase_margin(freq, loop)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmfb_ac_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = {name: configuration(folder, name) for name in CONFIGURATIONS}
        lowest_margin = worst(margin for margin, _ in results.values())
    except MeasureError as error:
        print(f"cmfb_ac_post: {error}", file=sys.stderr)
        return 1

    for name, (margin, crossover) in results.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.2f}")
    print(f"pm_deg = {lowest_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
