import argparse
import itertools
import sys
from dataclasses import replace

import numpy as np

from model.capacitors import (
    UNIT_FF,
    folding_mismatch,
    folding_sigma,
    folding_term,
    nominal_path,
    path_mismatch,
    random_mismatch,
)
from model.loop import run_paths, stack
from model.spectrum import coherent_frequency, interleave, sndr, tone

KS = (7 / 8, 15 / 16, 31 / 32, 1.0)
K_NAMES = {7 / 8: "7/8", 15 / 16: "15/16", 31 / 32: "31/32", 1.0: "1"}
OFFSETS_MV = (2.0, 3.0, 4.0, 5.0)
UNIT_SCALES = (1.0, 2.0, 4.0)
CLOCKS = 100_000
AMPLITUDE = 0.5
FREQUENCY = 10e3
TONE_PHASES = (0.0, 2.1, 4.2)
RUNAWAY = 10.0

SNDR_TARGET = 65.0
STATE_TARGET = 1.1

# 3-sigma OTA offset of the budget and the input-pair area that gives it
BUDGET_OFFSET_MV = 4.0
BUDGET_PAIR_UM2 = 100.0

MONTE_CARLO_K = 15 / 16
MONTE_CARLO_DRAWS = 96
MONTE_CARLO_SEED = 20261220

COMMAND = "python3 -m model.k_study > doc/k_study.md"

# the architecture's ideal figures, against which the model is read
PLAN_SNDR = {7 / 8: "64.3", 15 / 16: "66.5", 31 / 32: "67.4", 1.0: "68.4"}


def pair_area(offset_mv):
    return BUDGET_PAIR_UM2 * (BUDGET_OFFSET_MV / offset_mv) ** 2


def offset_paths(k, offset_mv, unit_scale, stage_sign):
    """Opposite offsets: path A gets +offset on int1 and stage_sign * offset on int2, path B the negatives."""
    offset = offset_mv * 1e-3
    a = nominal_path(k, unit_scale, offset, stage_sign * offset)
    b = nominal_path(k, unit_scale, -offset, -stage_sign * offset)
    return a, b


def corner_paths(k, offset_mv, unit_scale, stage_sign, mismatch_sign):
    return folding_mismatch(*offset_paths(k, offset_mv, unit_scale, stage_sign), 3.0, mismatch_sign)


def raised_paths(k, mismatch, offset_mv, branches=("sample",)):
    """Branches of path A's int1 high by mismatch, path B nominal, opposite offsets of one sign on both stages."""
    a, b = offset_paths(k, offset_mv, 1.0, 1.0)
    raised = {name: getattr(a.first, name) * (1 + mismatch) for name in branches}
    return replace(a, first=replace(a.first, **raised)), b


class Batch:
    """Cases run side by side, each with a tone at every phase and idle."""

    def __init__(self, clocks, frequency):
        self.clocks = clocks
        self.frequency = frequency
        self.paths_a = []
        self.paths_b = []
        self.phases = []
        self.runs = None

    def add(self, paths):
        index = len(self.paths_a)
        for phase in TONE_PHASES + (None,):
            self.paths_a.append(paths[0])
            self.paths_b.append(paths[1])
            self.phases.append(phase)
        return index

    def run(self, progress):
        events = 2 * self.clocks + 1
        inputs = [tone(events, AMPLITUDE, self.frequency, phase=phase) for phase in TONE_PHASES] + [np.zeros(events)]
        columns = [len(TONE_PHASES) if phase is None else TONE_PHASES.index(phase) for phase in self.phases]
        progress(f"running {len(self.phases)} cases over {self.clocks} path clocks")
        self.runs = run_paths(stack(self.paths_a), stack(self.paths_b), np.stack(inputs, axis=1), progress=progress, columns=columns)

    def result(self, index):
        tones = range(index, index + len(TONE_PHASES))
        idle = index + len(TONE_PHASES)
        tone_state = max(float(self.runs.peak[column]) for column in tones)
        idle_state = float(self.runs.peak[idle])
        if max(tone_state, idle_state) > RUNAWAY:
            return {"sndr": -np.inf, "tone_state": np.inf, "idle_state": np.inf}

        # average the noise over the tone phases to steady the estimate
        noise_to_signal = []
        for column in tones:
            stream = interleave(self.runs.bits_a[:, column], self.runs.bits_b[:, column])
            noise_to_signal.append(10 ** (-sndr(stream, self.frequency) / 10))
        return {
            "sndr": -10 * np.log10(np.mean(noise_to_signal)),
            "tone_state": tone_state,
            "idle_state": idle_state,
            "tone_x1": max(float(self.runs.peak_x1[column]) for column in tones),
            "tone_x2": max(float(self.runs.peak_x2[column]) for column in tones),
            "sndr_spread": 10 * np.log10(max(noise_to_signal) / min(noise_to_signal)),
            "state_spread": tone_state - min(float(self.runs.peak[column]) for column in tones),
        }


def worst(results):
    return {
        "sndr": min(r["sndr"] for r in results),
        "tone_state": max(r["tone_state"] for r in results),
        "idle_state": max(r["idle_state"] for r in results),
    }


def study(clocks=CLOCKS, offsets_mv=OFFSETS_MV, unit_scales=UNIT_SCALES, ks=KS, draws=MONTE_CARLO_DRAWS, progress=None):
    progress = progress or (lambda text: None)
    frequency = coherent_frequency(FREQUENCY, 2 * clocks)
    batch = Batch(clocks, frequency)
    signs = (1.0, -1.0)

    ideal = {k: batch.add((nominal_path(k), nominal_path(k))) for k in ks}
    corners = {key: batch.add(corner_paths(*key)) for key in itertools.product(ks, offsets_mv, unit_scales, signs, signs)}
    offsets_only = {(k, offset, stage): batch.add(offset_paths(k, offset, 1.0, stage)) for k, offset, stage in itertools.product(ks, offsets_mv, signs)}

    kinds = {"folding": folding_mismatch, "every": path_mismatch}
    mismatch_only = {
        (k, unit, kind, sign): batch.add(kinds[kind](nominal_path(k, unit), nominal_path(k, unit), 3.0, sign))
        for k, unit, kind, sign in itertools.product(ks, unit_scales, kinds, signs)
    }
    plan = {
        "nominal": batch.add(raised_paths(15 / 16, 0.0, 0.0)),
        "mismatch": batch.add(raised_paths(15 / 16, 0.0018, 0.0)),
        "offsets": batch.add(raised_paths(15 / 16, 0.0018, 4.0)),
        "five": batch.add(raised_paths(15 / 16, 0.0, 5.0)),
        "branches": batch.add(raised_paths(15 / 16, 0.0018, 0.0, ("sample", "cross_input", "cross_dac"))),
    }

    generator = np.random.default_rng(MONTE_CARLO_SEED)
    nominal = nominal_path(MONTE_CARLO_K)
    monte_carlo = []
    for _ in range(draws):
        paths = (random_mismatch(nominal, generator), random_mismatch(nominal, generator))
        monte_carlo.append((float(folding_term(*paths) / folding_sigma(nominal)), batch.add(paths)))

    batch.run(progress)

    corner_results = [batch.result(index) for index in corners.values()]
    near = [value for value in corner_results if abs(value["sndr"] - SNDR_TARGET) <= 1 and value["tone_state"] <= STATE_TARGET + 0.1]

    table = {}
    for k, offset, unit in itertools.product(ks, offsets_mv, unit_scales):
        table[(k, offset, unit)] = worst([batch.result(corners[(k, offset, unit, stage, sign)]) for stage in signs for sign in signs])

    return {
        "clocks": clocks,
        "frequency": frequency,
        "sndr_spread": max((value["sndr_spread"] for value in near), default=0.0),
        "state_spread": max((value["state_spread"] for value in near), default=0.0),
        "ideal": {k: batch.result(index) for k, index in ideal.items()},
        "corners": table,
        "offsets_only": {
            (k, offset): worst([batch.result(offsets_only[(k, offset, stage)]) for stage in signs])
            for k, offset in itertools.product(ks, offsets_mv)
        },
        "mismatch_only": {key: batch.result(index) for key, index in mismatch_only.items()},
        "plan": {name: batch.result(index) for name, index in plan.items()},
        "every_term": float(folding_term(*path_mismatch(nominal_path(15 / 16), nominal_path(15 / 16))) / folding_sigma(nominal_path(15 / 16))),
        "raised_term": float(folding_term(*raised_paths(15 / 16, 0.0018, 0.0)) / folding_sigma(nominal_path(15 / 16))),
        "monte_carlo": [(term, batch.result(index)["sndr"]) for term, index in monte_carlo],
    }


def passes(row):
    return row["sndr"] >= SNDR_TARGET and max(row["tone_state"], row["idle_state"]) <= STATE_TARGET


def recommendation(corners):
    """The smallest unit, then the smallest input pair, then the most SNDR that pass."""
    passing = [key for key, row in corners.items() if passes(row)]
    if not passing:
        return None
    return min(passing, key=lambda key: (key[2], -key[1], -corners[key]["sndr"]))


def figures(row):
    if not np.isfinite(row["sndr"]):
        return ["runs away", "runs away", "runs away"]
    return [f"{row['sndr']:.2f}", f"{row['tone_state']:.3f}", f"{row['idle_state']:.3f}"]


def table_row(cells):
    return "| " + " | ".join(cells) + " |"


def report(results, command=COMMAND):
    clocks = results["clocks"]
    ks = list(results["ideal"])
    lines = [
        f"Generated by `{command}`; do not edit by hand. Every figure is from the behavioural model (event equations with capacitor ratios, path mismatch and OTA offsets, no finite gain, settling or noise) over {clocks:,} path clocks.",
        "",
        "# k study",
        "",
        "The cross-coupling coefficient k keeps the difference between the two paths under feedback, so that untrimmed OTA offsets cannot accumulate, and it costs in-band quantization noise. "
        f"The two-path event equations run with a1 = 0.25, c = 0.5, b2 = 0.25 and g = 0.003 for each k, once idle and three times with a -6 dBFS tone (0.5 VREF) at {results['frequency'] / 1e3:g} kHz, at three phases. "
        "SNDR is taken over 100 kHz of the interleaved 10 MS/s stream (A then B) with a four-term Blackman-Harris window, from the noise averaged over the three phases. "
        "The largest state is the largest differential value of x1 or x2 on either path, in volts with VREF = 1 V.",
        "",
        "## Ideal loop",
        "",
        table_row(["k", "SNDR, dB", "largest state at -6 dBFS, V", "largest state idle, V"]),
        table_row(["---"] * 4),
    ]
    lines += [table_row([K_NAMES[k]] + figures(row)) for k, row in results["ideal"].items()]

    lines += [
        "",
        "## Offsets and path mismatch",
        "",
        "Every OTA carries its 3-sigma input offset, with opposite signs on the two paths. "
        "int2's offset is run with the sign of its path's int1 and with the other sign. "
        "Each offset adds the charge of every capacitor on its virtual ground in each update, (a1 (1 + 2k) + g (1 + k)) Vos on x1 and (c + b2) (1 + k) Vos on x2.",
        "",
        "Path mismatch comes from the kit's cap_cmim figure, one sigma of 1% over the square root of the area in um2 for each capacitor, with the area taken as the capacitance over the unit's 31.25 fF on 4.511 um square. "
        "The mismatch that costs SNDR is a difference between the int1 DAC weights of events A and B (Cs1 of one path against the cross DAC capacitor of the other), which folds the quantization noise near 5 MHz into the band "
        "(Mismatch Effects in Time-Interleaved Oversampling Converters, section IV). "
        "The corner puts that difference at 3 sigma, with Cs1, the cross DAC capacitors and Cf1 of both paths at their most likely values for it, and leaves every other capacitor nominal. "
        "Both signs are run, so each row is the worst of four cases. "
        "A unit area scales every first-stage capacitor, Cf1 included, and int2 stays as it is.",
        "",
        table_row(["k", "3-sigma offset, mV", "input pair per device, um2", "unit area", "SNDR, dB", "largest state at -6 dBFS, V", "largest state idle, V", f"meets {SNDR_TARGET:g} dB and {STATE_TARGET:g} V"]),
        table_row(["---"] * 8),
    ]
    for (k, offset, unit), row in results["corners"].items():
        verdict = "yes" if passes(row) else "no"
        lines.append(table_row([K_NAMES[k], f"{offset:g}", f"{pair_area(offset):.0f}", f"{unit:g}x"] + figures(row) + [verdict]))

    lines += [
        "",
        "The input pair's area is the one that would give the offset if the pair set it alone, scaled from 100 um2 per device for 4 mV.",
        "",
        "## Offsets alone",
        "",
        "The same offsets with every capacitor nominal, worst of the two int2 signs.",
        "",
        table_row(["k", "3-sigma offset, mV", "SNDR, dB", "largest state at -6 dBFS, V", "largest state idle, V"]),
        table_row(["---"] * 5),
    ]
    lines += [table_row([K_NAMES[k], f"{offset:g}"] + figures(row)) for (k, offset), row in results["offsets_only"].items()]

    mismatch = results["mismatch_only"]
    units = sorted({key[1] for key in mismatch})
    lines += [
        "",
        "## Path mismatch alone",
        "",
        "The 3-sigma corner above with no offset, and a corner that moves every capacitor of both stages by 3 sigma of its own difference between the paths, "
        "own branches of path A up and its cross branches and feedback capacitors down (path B the reverse). "
        f"The second corner puts the DAC weight difference at {results['every_term']:.1f} sigma, so it costs about as much as the first at half the unit area.",
        "",
        table_row(["k", "unit area", "3-sigma DAC weights, dB", "same, negative", "every capacitor at 3 sigma, dB", "same, negative"]),
        table_row(["---"] * 6),
    ]
    for k, unit in itertools.product(ks, units):
        cells = [f"{mismatch[(k, unit, kind, sign)]['sndr']:.2f}" for kind in ("folding", "every") for sign in (1.0, -1.0)]
        lines.append(table_row([K_NAMES[k], f"{unit:g}x"] + cells))

    draws = results["monte_carlo"]
    if draws:
        terms = np.array([term for term, _ in draws])
        values = np.array([value for _, value in draws])
        largest = int(np.argmax(np.abs(terms)))
        below = values[np.abs(terms) < 1]
        lines += [
            "",
            f"A seeded Monte Carlo run of {len(draws)} draws of every capacitor of both paths (k = {K_NAMES[MONTE_CARLO_K]}, unit area 1x, no offset) confirms that the DAC weight difference sets the loss. "
            f"The {below.size} draws within 1 sigma of it average {-10 * np.log10(np.mean(10 ** (-below / 10))):.2f} dB, "
            f"and the draw with the largest difference ({terms[largest]:+.2f} sigma) gives {values[largest]:.2f} dB.",
        ]

    plan = results["plan"]
    ideal = results["ideal"]
    rows = [(f"ideal SNDR at k = {K_NAMES[k]}, dB", planned, f"{ideal[k]['sndr']:.2f}") for k, planned in PLAN_SNDR.items() if k in ideal]
    if 15 / 16 in ideal:
        rows.append(("ideal x1 and x2 at k = 15/16, -6 dBFS, V", "0.85, 0.84", f"{ideal[15 / 16]['tone_x1']:.3f}, {ideal[15 / 16]['tone_x2']:.3f}"))
    rows += [
        ("Cs1 of path A 0.18% high, k = 15/16, dB", "65.85", f"{plan['mismatch']['sndr']:.2f}"),
        ("and opposite 4 mV offsets, dB", "about 63.9", f"{plan['offsets']['sndr']:.2f}"),
        ("and opposite 4 mV offsets, largest state, V", "1.01", f"{max(plan['offsets']['tone_state'], plan['offsets']['idle_state']):.3f}"),
        ("Cs1 and both cross capacitors of path A 0.18% high, dB", "not given", f"{plan['branches']['sndr']:.2f}"),
        ("opposite 5 mV offsets, k = 15/16, x1 and x2, V", "within 0.91", f"{plan['five']['tone_x1']:.3f}, {plan['five']['tone_x2']:.3f}"),
    ]
    plan_difference = {k: ideal[k]["sndr"] - float(planned) for k, planned in PLAN_SNDR.items() if k in ideal}
    seven_eighths = plan_difference.get(7 / 8, 0.0)
    others = max((abs(value) for k, value in plan_difference.items() if k != 7 / 8), default=0.0)
    lines += [
        "",
        "## Against the plan",
        "",
        "The architecture's figures come from the same event equations. Offsets there have one sign on both stages of a path, as in the offset rows here. "
        f"The 0.18% case raises Cs1 of path A alone, which also weights the decisions of events A and B apart ({results['raised_term']:.1f} sigma of the DAC weight difference). "
        "Raising Cs1 and both cross capacitors of path A together moves both events' weights alike and costs almost nothing.",
        "",
        table_row(["figure", "plan", "model"]),
        table_row(["---"] * 3),
    ]
    lines += [table_row(list(row)) for row in rows]
    lines += [
        "",
        f"The ideal SNDR differs from the plan's by {seven_eighths:+.1f} dB at k = 7/8 and by at most {others:.1f} dB at the other k. "
        "Neither a Hann window nor a record of 2^17 events, both tried on the ideal loop, explains the difference at k = 7/8, and its cause is not found. "
        f"The largest states here are the largest over three tone phases, and with 4 mV a single phase reads up to {plan['offsets']['state_spread']:.2f} V less. "
        "With int2's offset of the other sign than int1's, which the plan's figures leave out, the states reach the figures of the offsets alone table.",
        "",
    ]

    corners = results["corners"]
    lines += [
        "## Choice",
        "",
        "Opposite 3-sigma offsets on every OTA put the difference between the two paths' int1 offsets at 4.2 sigma of that difference, so the offset corner is harder than the mismatch corner. "
        f"The rows are read against {SNDR_TARGET:g} dB (1 dB over the specification's 64 dB) and {STATE_TARGET:g} V (0.1 V inside its 1.2 V). "
        f"In the cases within 1 dB and 0.1 V of these, the SNDR moves by up to {results['sndr_spread']:.1f} dB between the three tone phases and the largest state by up to {results['state_spread']:.2f} V, "
        "so a row that close to a target is not settled by one run.",
        "",
    ]
    sentences = []
    budget = [key for key in corners if key[1] == BUDGET_OFFSET_MV and np.isfinite(corners[key]["sndr"])]
    if budget:
        best = max(budget, key=lambda key: corners[key]["sndr"])
        row = corners[best]
        sentences.append(
            f"At the {BUDGET_OFFSET_MV:g} mV budget the best row is k = {K_NAMES[best[0]]} with a unit of {best[2]:g}x, "
            f"{row['sndr']:.2f} dB and {max(row['tone_state'], row['idle_state']):.3f} V."
        )

    choice = recommendation(corners)
    if choice is None:
        sentences.append(f"No row meets both {SNDR_TARGET:g} dB and {STATE_TARGET:g} V.")
    else:
        k, offset, unit = choice
        row = corners[choice]
        passing = [key for key, value in corners.items() if passes(value)]
        listed = "; ".join(
            f"k = {K_NAMES[key[0]]}, {key[1]:g} mV, {key[2]:g}x ({corners[key]['sndr']:.2f} dB, {max(corners[key]['tone_state'], corners[key]['idle_state']):.3f} V)"
            for key in passing
        )
        sentences.append(
            f"{len(passing)} of the {len(corners)} rows meet both: {listed}. "
            f"The choice is the smallest unit and input pair among them: k = {K_NAMES[k]}, a unit of {unit:g}x ({UNIT_FF * unit:g} fF, Cs1 = {0.5 * unit:g} pF and Cf1 = {2 * unit:g} pF) "
            f"and a 3-sigma OTA offset of {offset:g} mV (about {pair_area(offset):.0f} um2 per input device), "
            f"with {row['sndr']:.2f} dB and {max(row['tone_state'], row['idle_state']):.3f} V."
        )
    lines.append(" ".join(sentences))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.k_study")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--offsets", type=float, nargs="+", default=list(OFFSETS_MV), help="3-sigma OTA offsets in mV")
    args = parser.parse_args(argv)

    command = COMMAND
    if args.clocks != CLOCKS or tuple(args.offsets) != OFFSETS_MV:
        command = f"python3 -m model.k_study --clocks {args.clocks} --offsets {' '.join(f'{o:g}' for o in args.offsets)}"
    results = study(args.clocks, tuple(args.offsets), progress=lambda text: print(text, file=sys.stderr))
    sys.stdout.write(report(results, command))


if __name__ == "__main__":
    main()
