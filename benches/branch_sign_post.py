import os
import sys

from measure import MeasureError, column, read_table

A1 = 0.25
C = 0.5
B2 = 0.25
G = 0.003
K = 15 / 16

# x1 += a1 (u - v) - g x2 + k [a1 (u - v) - g x2] of the other path
# x2 += c x1 - b2 v + k [c x1 - b2 v] of the other path
BRANCHES = {}
for path in "ab":
    BRANCHES[f"int1{path}_own_u"] = A1
    BRANCHES[f"int1{path}_cross_u"] = K * A1
    BRANCHES[f"int1{path}_own_v"] = -A1
    BRANCHES[f"int1{path}_cross_v"] = -K * A1
    BRANCHES[f"int1{path}_own_x2"] = -G
    BRANCHES[f"int1{path}_cross_x2"] = -K * G
    BRANCHES[f"int2{path}_own_x1"] = C
    BRANCHES[f"int2{path}_cross_x1"] = K * C
    BRANCHES[f"int2{path}_own_v"] = -B2
    BRANCHES[f"int2{path}_cross_v"] = -K * B2


def tolerance(branch):
    # the resonator packets are a few mV, so their size is judged loosely
    return 0.3 if branch.endswith("_x2") else 0.1


def wrong_branches(measured):
    wrong = []
    for branch, expected in BRANCHES.items():
        value = measured[branch]
        if value * expected <= 0 or abs(value / expected - 1) > tolerance(branch):
            wrong.append(branch)
    return wrong


def read_coefficients(path):
    table = read_table(path)
    measured = {}
    for branch in BRANCHES:
        values = column(table, f"coef_{branch}")
        if len(values) != 1:
            raise MeasureError(f"{path}: coef_{branch} has {len(values)} values")
        measured[branch] = float(values[0].real)
    return measured


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("branch_sign_post: SIGNOFF_DIR is not set")
    try:
        measured = read_coefficients(os.path.join(folder, "branch_sign.txt"))
    except MeasureError as error:
        sys.exit(f"branch_sign_post: {error}")
    wrong = wrong_branches(measured)
    for branch in wrong:
        print(f"wrong branch {branch}: measured {measured[branch]:+.4f}, expected {BRANCHES[branch]:+.4f}")
    print(f"wrong_branches = {len(wrong)}")


if __name__ == "__main__":
    main()
