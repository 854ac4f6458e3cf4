import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def write_table(path, columns):
    # same layout as wrdata with wr_singlescale and wr_vecnames
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def pwl(time, points, before):
    # piecewise linear through (time, value) points, at before until the first
    points = sorted(points)
    t = [time[0]] + [p[0] for p in points]
    v = [before] + [p[1] for p in points]
    return np.interp(time, t, v)


def edge(at, low, high, rising, length):
    # a linear edge that passes the middle at time at and spans low to high
    # in length seconds, so its 10-90 time is 0.8 length
    start, end = (low, high) if rising else (high, low)
    return [(at - length / 2, start), (at + length / 2, end)]


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr
