# the circuit plots read the run folders that `make test` leaves in build/signoff

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import column, injected_loop, read_table  # noqa: E402
from int1_step_post import held_window  # noqa: E402
from model.capacitors import nominal_path  # noqa: E402
from model.loop import run_paths, stack  # noqa: E402
from model.spectrum import BAND, EVENT_RATE, coherent_frequency, interleave, sndr, tone  # noqa: E402

K = 15 / 16
CLOCKS = 32768
FREQUENCY = 10e3
LEVELS_DBFS = np.array([-60, -54, -48, -42, -36, -30, -24, -18, -12, -9, -6, -3, 0])
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CONFIGURATIONS = ["int1_integrate", "int1_hold", "int2_integrate", "int2_hold"]
OTA_RUNS = os.path.join(ROOT, "build/signoff/ota/spec/ota_ac")
STEP_RUNS = os.path.join(ROOT, "build/signoff/int1_pair/spec/int1_step")
SIZE = (6.0, 3.6)


def model_streams(levels_dbfs, frequency):
    events = 2 * CLOCKS + 1
    inputs = np.stack([tone(events, 10 ** (level / 20), frequency) for level in levels_dbfs], axis=1)
    paths = stack([nominal_path(K)] * len(levels_dbfs))
    run = run_paths(paths, paths, inputs)
    return [interleave(run.bits_a[:, i], run.bits_b[:, i]) for i in range(len(levels_dbfs))]


def spectrum_plot(stream, frequency, path):
    angle = 2 * np.pi * np.arange(stream.size) / stream.size
    window = 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)
    power = np.abs(np.fft.rfft(stream * window)) ** 2
    full_scale = (window.sum() / 2) ** 2
    freq = np.arange(power.size) * EVENT_RATE / stream.size

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(freq[1:], 10 * np.log10(power[1:] / full_scale), linewidth=0.6)
    axes.axvline(BAND, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"model, ideal loop, k = 15/16, -6 dBFS {frequency / 1e3:.1f} kHz, SNDR {sndr(stream, frequency):.1f} dB")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def level_plot(streams, frequency, path):
    figures = [sndr(stream, frequency) for stream in streams]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(LEVELS_DBFS, figures, marker="o")
    axes.axhline(64, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 100 kHz (dB)")
    axes.set_title("model, ideal loop, k = 15/16")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def loop_gain_plot(corner, path):
    folder = os.path.join(OTA_RUNS, corner)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0))
    for name in CONFIGURATIONS:
        freq, loop, _ = injected_loop(os.path.join(folder, f"ota_{name}_v.txt"),
                                      os.path.join(folder, f"ota_{name}_i.txt"))
        magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), label=name.replace("_", " "))
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))))
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"OTA differential loop gain, extracted, {corner}")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def settling_plot(path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(os.path.join(STEP_RUNS, corner, "int1_step.txt"))
        time = column(table, "time")
        x1 = column(table, "v(x1ap)") - column(table, "v(x1an)")
        step_input = column(table, "v(inp_src)") - column(table, "v(inn_src)")
        start, end = held_window(time, step_input, column(table, "v(p2)"), column(table, "v(p2e)"))
        settled = np.interp(end, time, x1)
        change = settled - np.interp(start, time, x1)
        shown = (time >= start) & (time <= start + 150e-9)
        error = np.abs(x1[shown] - settled) / abs(change)
        axes.semilogy((time[shown] - start) * 1e9, np.maximum(error, 1e-6), label=corner)
    axes.axhline(1e-3, color="gray", linestyle="--", linewidth=0.8)
    axes.axvline(80, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time after the start of phase 2 (ns)")
    axes.set_ylabel("error against the settled value")
    axes.set_title("first integrator after a 0.5 V step, extracted pair")
    axes.set_ylim(1e-5, 2)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    doc = os.path.join(ROOT, "doc")
    frequency = coherent_frequency(FREQUENCY, 2 * CLOCKS)
    streams = model_streams(LEVELS_DBFS, frequency)
    spectrum_plot(streams[list(LEVELS_DBFS).index(-6)], frequency, os.path.join(doc, "model_spectrum.png"))
    level_plot(streams, frequency, os.path.join(doc, "model_sndr_level.png"))
    loop_gain_plot("ff_cold", os.path.join(doc, "ota_loop_gain.png"))
    settling_plot(os.path.join(doc, "int1_settling.png"))


if __name__ == "__main__":
    main()
