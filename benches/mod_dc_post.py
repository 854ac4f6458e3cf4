import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_table  # noqa: E402

INPUT_FS = 0.4
RAMP_END = 1e-6
FIRST_CLOCK = 21
LAST_CLOCK = 200
POWER_CLOCKS = 10
CM_WINDOW = 0.05
BIAS_WINDOW = 0.1
OTA_OUTPUTS = [("x1ap", "x1an"), ("x1bp", "x1bn"), ("x2ap", "x2an"), ("x2bp", "x2bn")]


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_edges(time, clock, supply):
    level = 0.5 * np.median(supply[time > RAMP_END])
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    if len(rises) < LAST_CLOCK + 1 or len(falls) < LAST_CLOCK:
        raise MeasureError(f"only {len(rises)} rising and {len(falls)} falling clock edges")
    if not np.all(falls[:LAST_CLOCK] > rises[:LAST_CLOCK]):
        raise MeasureError("clock does not start with a rising edge")
    return rises, falls, level


def path_bits(table):
    # clock n starts at rising edge n; da is taken at its falling edge and db
    # at the rising edge that ends it, and the pair is read as a then b
    time = column(table, "time")
    supply = column(table, "v(vdda)")
    rises, falls, level = clock_edges(time, column(table, "v(clk)"), supply)
    da = np.interp(falls[:LAST_CLOCK], time, column(table, "v(da)"))
    db = np.interp(rises[1:LAST_CLOCK + 1], time, column(table, "v(db)"))
    return np.where(da > level, 1, -1), np.where(db > level, 1, -1), rises, falls


def dc_error_pct(bits_a, bits_b):
    kept_a = bits_a[FIRST_CLOCK - 1:LAST_CLOCK]
    kept_b = bits_b[FIRST_CLOCK - 1:LAST_CLOCK]
    mean = np.concatenate([kept_a, kept_b]).mean()
    return 100.0 * abs(mean - INPUT_FS), kept_a.mean(), kept_b.mean()


def mean_power_mw(table, rises, first=FIRST_CLOCK, clocks=POWER_CLOCKS):
    # the first ten kept clocks, which the deck runs at its first, tight tolerance
    time = column(table, "time")
    energy = column(table, "energy")
    start, stop = rises[first - 1], rises[first - 1 + clocks]
    spent = np.interp(stop, time, energy) - np.interp(start, time, energy)
    return 1e3 * spent / (stop - start)


def power_drift_pct(table, rises):
    """Change of the mean power from the first to the second half of the power window, in %."""
    half = POWER_CLOCKS // 2
    early = mean_power_mw(table, rises, FIRST_CLOCK, half)
    late = mean_power_mw(table, rises, FIRST_CLOCK + half, half)
    return 100.0 * (late / early - 1.0)


def peak_states(table, rises):
    time = column(table, "time")
    kept = (time >= rises[FIRST_CLOCK - 1]) & (time <= rises[LAST_CLOCK])
    peaks = []
    for stage in ("x1", "x2"):
        peak = 0.0
        for path in ("a", "b"):
            differential = (column(table, f"v(xdut.{stage}{path}p)")
                            - column(table, f"v(xdut.{stage}{path}n)"))
            peak = max(peak, float(np.max(np.abs(differential[kept]))))
        peaks.append(peak)
    return peaks


def output_delays(table, rises, falls, pin, edges):
    # each change of a path bit over the kept clocks, against the last clock
    # edge before it: rising for da, falling for db
    time = column(table, "time")
    kept = (time >= rises[FIRST_CLOCK - 1]) & (time <= rises[LAST_CLOCK])
    level = 0.5 * np.median(column(table, "v(vdda)")[kept])
    signal = column(table, f"v({pin})")
    changes = np.concatenate([crossings(time[kept], signal[kept], level, rising=True),
                              crossings(time[kept], signal[kept], level, rising=False)])
    before = np.searchsorted(edges, changes) - 1
    if len(changes) == 0 or np.any(before < 0):
        raise MeasureError(f"{pin} does not change after a clock edge in the kept clocks")
    delays = changes - edges[before]
    return 1e9 * delays.min(), 1e9 * delays.max()


def startup_us(table, rises, falls):
    # settled values only: each phase is sampled 1 ns before the edge that ends it
    time = column(table, "time")
    edges = np.sort(np.concatenate([rises, falls]))
    samples = edges[edges > RAMP_END + 2e-9] - 1e-9
    vcm = np.interp(samples, time, column(table, "v(vcm)"))
    good = np.ones(len(samples), dtype=bool)
    for plus, minus in OTA_OUTPUTS:
        cm = 0.5 * (np.interp(samples, time, column(table, f"v(xdut.{plus})"))
                    + np.interp(samples, time, column(table, f"v(xdut.{minus})")))
        good &= np.abs(cm - vcm) <= CM_WINDOW
    bias = np.interp(samples, time, column(table, "ibias_out"))
    final = bias[-40:].mean()
    if final <= 0:
        raise MeasureError("bias current is not positive at the end of the run")
    good &= np.abs(bias - final) <= BIAS_WINDOW * final
    if not good[-1]:
        return None, samples[-1] - RAMP_END
    bad = np.nonzero(~good)[0]
    settled = samples[0] if len(bad) == 0 else samples[bad[-1] + 1]
    return (settled - RAMP_END) * 1e6, None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "mod_dc.txt"))
        bits_a, bits_b, rises, falls = path_bits(table)
        error, mean_a, mean_b = dc_error_pct(bits_a, bits_b)
        power = mean_power_mw(table, rises)
        drift = power_drift_pct(table, rises)
        startup, unsettled = startup_us(table, rises, falls)
        x1_peak, x2_peak = peak_states(table, rises)
        da_delays = output_delays(table, rises, falls, "da", rises)
        db_delays = output_delays(table, rises, falls, "db", falls)
    except MeasureError as failure:
        print(f"mod_dc_post: {failure}", file=sys.stderr)
        return 1

    print("stream a: " + "".join("1" if b > 0 else "0" for b in bits_a))
    print("stream b: " + "".join("1" if b > 0 else "0" for b in bits_b))
    print(f"error_pct_fs = {error:.4f}")
    print(f"mean_a = {mean_a:.4f}")
    print(f"mean_b = {mean_b:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"power_drift_pct = {drift:.4f}")
    print(f"x1_peak_v = {x1_peak:.4f}")
    print(f"x2_peak_v = {x2_peak:.4f}")
    print(f"da_delay_min_ns = {da_delays[0]:.3f}")
    print(f"da_delay_max_ns = {da_delays[1]:.3f}")
    print(f"db_delay_min_ns = {db_delays[0]:.3f}")
    print(f"db_delay_max_ns = {db_delays[1]:.3f}")
    if startup is None:
        # a lower bound, so the row fails with the run length instead of passing
        print(f"start-up not reached in the {unsettled * 1e6:.1f} us after the ramp")
        startup = unsettled * 1e6
    print(f"startup_us = {startup:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
