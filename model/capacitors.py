from dataclasses import fields, replace

import numpy as np

from model.loop import A1, B2, C, G, FirstStage, Path, SecondStage

UNIT_FF = 31.25
UNIT_SIDE_UM = 4.511
FF_PER_UM2 = UNIT_FF / UNIT_SIDE_UM**2

# cap_cmim mismatch, one sigma of one capacitor: 1% over the square root of its area in um2
CMIM_MISMATCH = 0.01

CF1_FF = 2000.0
CF2_FF = 500.0


def first_stage(k, unit_scale=1.0):
    """First integrator with Cs1 = 16 units and Cf1 = 64 units of 31.25 fF.

    unit_scale multiplies every capacitor of the stage, so the ratios stay.
    """
    feedback = CF1_FF * unit_scale
    sample = A1 * feedback
    return FirstStage(
        sample=sample,
        cross_input=k * sample,
        cross_dac=k * sample,
        resonator=G * feedback,
        cross_resonator=k * G * feedback,
        feedback=feedback,
    )


def second_stage(k):
    return SecondStage(
        x1=C * CF2_FF,
        dac=B2 * CF2_FF,
        cross_x1=k * C * CF2_FF,
        cross_dac=k * B2 * CF2_FF,
        feedback=CF2_FF,
    )


def nominal_path(k, unit_scale=1.0, offset1=0.0, offset2=0.0):
    return Path(first_stage(k, unit_scale), second_stage(k), offset1, offset2)


def sigma(capacitance_ff):
    """One-sigma relative mismatch of one cap_cmim capacitor."""
    return CMIM_MISMATCH / np.sqrt(np.asarray(capacitance_ff) / FF_PER_UM2)


def random_mismatch(path, generator):
    """path with every capacitor drawn from the cap_cmim mismatch."""

    def draw(stage):
        values = {item.name: getattr(stage, item.name) for item in fields(stage)}
        return replace(stage, **{name: value * (1 + generator.standard_normal() * sigma(value)) for name, value in values.items()})

    return replace(path, first=draw(path.first), second=draw(path.second))


def own_against_cross(stage):
    # own branches up, cross branches and feedback down
    pattern = {item.name: (-1.0 if item.name.startswith("cross") else 1.0) for item in fields(stage)}
    pattern["feedback"] = -1.0
    return pattern


def skew(stage, pattern, scale):
    """The stage with each capacitor moved by scale sigmas in the direction of pattern."""
    moved = {name: getattr(stage, name) * (1 + scale * sign * sigma(getattr(stage, name))) for name, sign in pattern.items()}
    return replace(stage, **moved)


def path_mismatch(path_a, path_b, sigmas=3.0, sign=1.0):
    """Both paths with every capacitor's difference between them at its own sigmas.

    Each capacitor of path A is moved by sigmas / sqrt(2) of its own sigma and
    its copy in path B by as much the other way, so their difference sits at
    sigmas of the difference. sign +1 raises the own coefficients of path A
    and lowers its cross coefficients, and path B gets the reverse.
    """
    half = sign * sigmas / np.sqrt(2)
    a = replace(
        path_a,
        first=skew(path_a.first, own_against_cross(path_a.first), half),
        second=skew(path_a.second, own_against_cross(path_a.second), half),
    )
    b = replace(
        path_b,
        first=skew(path_b.first, own_against_cross(path_b.first), -half),
        second=skew(path_b.second, own_against_cross(path_b.second), -half),
    )
    return a, b


def folding_term(path_a, path_b):
    """Difference between the int1 dac weights of events A and B, over their nominal sum.

    Event A's decision reaches int1 of path A through Cs1 and int1 of path B
    through the cross dac capacitor, and event B's the other way round. Any
    difference between the two sums weights alternate decisions apart and
    folds the quantization noise near 5 MHz into the band.
    """
    a = path_a.first
    b = path_b.first
    event_a = a.sample / a.feedback + b.cross_dac / b.feedback
    event_b = b.sample / b.feedback + a.cross_dac / a.feedback
    return (event_a - event_b) / (A1 * (1 + b.cross_dac / b.sample))


def folding_mismatch(path_a, path_b, sigmas=3.0, sign=1.0):
    """Both paths at the most likely capacitor values that put folding_term at sigmas.

    Cs1, the cross dac capacitor and Cf1 of each path enter the term with the
    weights below. Each relative error is sigmas times its weight and its own
    variance over the term's sigma, the usual most probable point of a linear
    sum. Every other capacitor is left nominal.
    """
    k = path_a.first.cross_dac / path_a.first.sample
    weights_a = {"sample": 1.0, "cross_dac": -k, "feedback": k - 1.0}
    weights_b = {name: -weight for name, weight in weights_a.items()}

    def variance(stage, name):
        return sigma(getattr(stage, name)) ** 2

    spread = np.sqrt(
        sum(weight**2 * variance(path_a.first, name) for name, weight in weights_a.items())
        + sum(weight**2 * variance(path_b.first, name) for name, weight in weights_b.items())
    )

    def move(path, weights):
        errors = {name: sign * sigmas * weight * variance(path.first, name) / spread for name, weight in weights.items()}
        moved = {name: getattr(path.first, name) * (1 + error) for name, error in errors.items()}
        return replace(path, first=replace(path.first, **moved))

    return move(path_a, weights_a), move(path_b, weights_b)


def folding_sigma(path):
    """One sigma of folding_term for two paths built like path."""
    first = path.first
    k = first.cross_dac / first.sample
    return np.sqrt(2 * (sigma(first.sample) ** 2 + k**2 * sigma(first.cross_dac) ** 2 + (1 - k) ** 2 * sigma(first.feedback) ** 2)) / (1 + k)
