import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import decks, loop
from model.capacitors import folding_mismatch
from model.decks import MeasureError, SimulationError
from model.loop import Amplifier, FirstStage, SecondStage, run_paths, stack
from model.netlist import NetlistError, capacitors, first_stage, geometries, second_stage
from model.spectrum import EVENT_RATE, coherent_frequency, fold_rejection, interleave, sndr, tone

ROOT = Path(__file__).resolve().parent.parent
CLOCKS = 100_000
AMPLITUDE = 0.5
FREQUENCY = 10e3
TONE_PHASES = (0.0, 2.1, 4.2)
SIGNS = (1.0, -1.0)


@dataclass
class Parameters:
    """Block figures that the loop takes, in SI units; capacitors in fF."""

    first: FirstStage
    second: SecondStage
    gain1: float = np.inf
    tau: float = 0.0
    slew: float = np.inf
    window: float = np.inf
    noise: float = 0.0
    skew: float = 0.0
    offset1: float = 0.0
    gain2: float = np.inf
    offset2: float = 0.0


def log(text):
    print(text, file=sys.stderr, flush=True)


def log_shares(cell, parts):
    largest = sorted(parts.items(), key=lambda item: -abs(item[1]))[:4]
    log(f"largest {cell} offset shares, mV at one sigma: " + ", ".join(f"{name} {value * 1e3:+.3f}" for name, value in largest))


def measure(folder, header, netlist, temperature, root=ROOT):
    """Every block figure of the model at the corner of header, from its own ngspice runs.

    int1 takes the figures of ota and int2 those of ota2, each measured in
    its own integrator.
    """
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()
    coefficients = decks.mismatch_coefficients(header)
    first_shifts = decks.perturbations(decks.ota_devices(netlist_text, "ota"), coefficients)
    second_shifts = decks.perturbations(decks.ota_devices(netlist_text, "ota2"), coefficients)
    first_capacitors = capacitors((root / "spice/int1_pair.spice").read_text(), "int1_path")
    second_capacitors = capacitors((root / "spice/int2.spice").read_text(), "int2")
    started = time.monotonic()

    def title(name):
        return (f"model {name}", header, netlist)

    shapes = geometries(first_capacitors + second_capacitors)
    values = decks.capacitances(decks.run(decks.capacitance_deck(title("capacitance values"), shapes), "capacitance", folder), shapes)
    first = first_stage(first_capacitors, values)
    second = second_stage(second_capacitors, values)

    found = decks.run(decks.amplifier_deck(title("first integrator, integrating"), first_capacitors), "amplifier", folder)
    amplifier = decks.amplifier_figures(found, decks.read_table(str(folder / "int1_steps.txt")))

    decks.run(decks.clock_deck(title("clock phases"), (root / "benches/clk_phases.sp").read_text()), "clock", folder)
    skew, window = decks.clock_figures(decks.read_table(str(folder / "clk_phases.txt")))

    found = decks.run(decks.match_deck(title("ota offset match"), first_capacitors, first_shifts), "match", folder)
    offset1, parts = decks.three_sigma_offset(found, first_shifts)
    log_shares("ota", parts)

    found = decks.run(decks.second_stage_deck(title("second integrator, ota2 gain and offset match"), second_capacitors, second_shifts), "match2", folder)
    gain2 = decks.dc_gain(found, "match2")
    offset2, parts = decks.three_sigma_offset(found, second_shifts, "match2")
    log_shares("ota2", parts)

    kt_c = decks.kt_c_variance(first, temperature)
    parameters = Parameters(
        first=first,
        second=second,
        gain1=amplifier["gain"],
        tau=amplifier["tau"],
        slew=amplifier["slew"],
        window=window,
        noise=float(np.sqrt(kt_c + amplifier["noise_v2"])),
        skew=skew,
        offset1=offset1,
        gain2=gain2,
        offset2=offset2,
    )
    figures = {
        "k": first.cross_dac / first.sample,
        "a1": first.sample / first.feedback,
        "c": second.x1 / second.feedback,
        "b2": second.dac / second.feedback,
        "ota_gain_db": 20 * np.log10(amplifier["gain"]),
        "tau_ns": amplifier["tau"] * 1e9,
        "slew_v_per_us": amplifier["slew"] * 1e-6,
        "window_ns": window * 1e9,
        "skew_ps": skew * 1e12,
        "offset_3sigma_mv": offset1 * 1e3,
        "ota2_gain_db": 20 * np.log10(gain2),
        "offset2_3sigma_mv": offset2 * 1e3,
        "noise_uv": parameters.noise * 1e6,
        "noise_factor": (kt_c + amplifier["noise_v2"]) / kt_c,
        "parameter_seconds": time.monotonic() - started,
    }
    return parameters, figures


def nominal_paths(parameters, offset_sign=1.0, stage_sign=1.0):
    """Paths A and B of the measured loop, with opposite offsets on the two paths.

    stage_sign gives int2's offset the sign of its path's int1 offset or the other one.
    """
    offset1 = offset_sign * parameters.offset1
    offset2 = offset_sign * stage_sign * parameters.offset2
    first_amplifier = Amplifier(parameters.gain1, parameters.tau, parameters.slew, parameters.window)
    second_amplifier = Amplifier(parameters.gain2)

    def path(sign):
        return loop.Path(
            parameters.first,
            parameters.second,
            sign * offset1,
            sign * offset2,
            first_amplifier,
            second_amplifier,
            parameters.noise,
        )

    return path(1.0), path(-1.0)


def corner_paths(parameters, stage_sign, mismatch_sign):
    return folding_mismatch(*nominal_paths(parameters, 1.0, stage_sign), 3.0, mismatch_sign)


def combined(values):
    """SNDR of the noise averaged over the tone phases."""
    return -10 * np.log10(np.mean([10 ** (-value / 10) for value in values]))


def loop_figures(parameters, clocks=CLOCKS, progress=None):
    """sndr_db, state_max_v and fold_rejection_db of the loop with every measured effect."""
    events = 2 * clocks + 1
    frequency = coherent_frequency(FREQUENCY, 2 * clocks)
    inputs = [tone(events, AMPLITUDE, frequency, phase=phase, skew=parameters.skew) for phase in TONE_PHASES]
    inputs.append(np.zeros(events))
    inputs.append(tone(events, AMPLITUDE, EVENT_RATE / 2 - frequency, skew=parameters.skew))
    idle_column = len(TONE_PHASES)
    fold_column = idle_column + 1

    cases = []
    for stage_sign in SIGNS:
        for mismatch_sign in SIGNS:
            paths = corner_paths(parameters, stage_sign, mismatch_sign)
            for column in range(len(TONE_PHASES)):
                cases.append(("tone", stage_sign, mismatch_sign, column, paths))
            cases.append(("idle", stage_sign, mismatch_sign, idle_column, paths))
    for mismatch_sign in SIGNS:
        cases.append(("fold", 1.0, mismatch_sign, fold_column, corner_paths(parameters, 1.0, mismatch_sign)))

    runs = run_paths(
        stack([case[4][0] for case in cases]),
        stack([case[4][1] for case in cases]),
        np.stack(inputs, axis=1),
        progress=progress,
        columns=[case[3] for case in cases],
    )

    def stream(index):
        return interleave(runs.bits_a[:, index], runs.bits_b[:, index])

    sndr_by_corner = {}
    for stage_sign in SIGNS:
        for mismatch_sign in SIGNS:
            tones = [i for i, case in enumerate(cases) if case[0] == "tone" and case[1] == stage_sign and case[2] == mismatch_sign]
            sndr_by_corner[(stage_sign, mismatch_sign)] = combined([sndr(stream(i), frequency) for i in tones])

    states = [float(runs.peak[i]) for i, case in enumerate(cases) if case[0] in ("tone", "idle")]
    folds = []
    for mismatch_sign in SIGNS:
        reference = next(i for i, case in enumerate(cases) if case[0] == "tone" and case[1] == 1.0 and case[2] == mismatch_sign and case[3] == 0)
        folded = next(i for i, case in enumerate(cases) if case[0] == "fold" and case[2] == mismatch_sign)
        folds.append(fold_rejection(stream(reference), stream(folded), frequency))

    return {**worst(sndr_by_corner.values(), states, folds), "corners": sndr_by_corner}


def worst(sndrs, states, folds):
    """The lowest SNDR, the largest state and the lowest fold rejection."""
    picked = {}
    for name, values, pick in (("sndr_db", sndrs, min), ("state_max_v", states, max), ("fold_rejection_db", folds, min)):
        values = [float(value) for value in values]
        if not values:
            raise ValueError(f"no {name} to pick from")
        if not all(np.isfinite(values)):
            raise ValueError(f"a {name} is not finite")
        picked[name] = pick(values)
    return picked


def main():
    try:
        env = decks.environment()
        parameters, figures = measure(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        started = time.monotonic()
        result = loop_figures(parameters, CLOCKS, progress=log)
    except (SimulationError, MeasureError, NetlistError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for (stage_sign, mismatch_sign), value in result["corners"].items():
        print(f"int2 offset {'with' if stage_sign > 0 else 'against'} int1, mismatch sign {mismatch_sign:+.0f}: {value:.2f} dB")
    print(f"loop_seconds = {time.monotonic() - started:.1f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"state_max_v = {result['state_max_v']:.4f}")
    print(f"fold_rejection_db = {result['fold_rejection_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
