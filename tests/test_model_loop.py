from dataclasses import replace

import numpy as np
import pytest

from model.capacitors import (
    folding_mismatch,
    folding_sigma,
    folding_term,
    nominal_path,
    path_mismatch,
    sigma,
)
from model.loop import State, coefficients, integrate, prototype, run_paths, stack
from model.spectrum import interleave, sndr, tone

CLOCKS = 100_000


@pytest.fixture(scope="module")
def ideal_runs():
    """k = 15/16 with a -6 dBFS tone and idle, side by side."""
    events = 2 * CLOCKS + 1
    u = np.stack([tone(events, 0.5, 10e3), np.zeros(events)], axis=1)
    paths = stack([nominal_path(15 / 16)] * 2)
    return run_paths(paths, paths, u)


def test_coefficients_are_the_loop_of_the_plan():
    p = coefficients(nominal_path(15 / 16))
    assert (p.a1, p.c, p.b2) == (0.25, 0.5, 0.25)
    assert p.g == pytest.approx(0.003, rel=1e-12)
    assert p.cross_input == p.cross_dac == pytest.approx(0.25 * 15 / 16)
    assert p.cross_x1 == pytest.approx(0.5 * 15 / 16)
    assert p.cross_b2 == pytest.approx(0.25 * 15 / 16)
    assert p.cross_g == pytest.approx(0.003 * 15 / 16)


def test_offset_enters_through_every_capacitor_on_the_virtual_ground():
    k = 15 / 16
    p = coefficients(nominal_path(k, offset1=1e-3, offset2=2e-3))
    assert p.offset1 == pytest.approx((0.25 * (1 + 2 * k) + 0.003 * (1 + k)) * 1e-3)
    assert p.offset2 == pytest.approx((0.5 + 0.25) * (1 + k) * 2e-3)
    # referred to the input through a1, int1 adds (1 + 2k) Vos per update
    assert (p.offset1 - 0.003 * (1 + k) * 1e-3) / p.a1 == pytest.approx((1 + 2 * k) * 1e-3)


def test_one_update_by_hand():
    path = nominal_path(0.5)
    own = State(0.1, 0.2)
    cross = State(-0.3, -0.4)
    new = integrate(coefficients(path), own, cross, 0.25, -0.125)
    # own decision +1, cross decision -1
    x1 = 0.1 + 0.25 * (0.25 - 1) - 0.003 * 0.2 + 0.125 * (-0.125) + 0.125 - 0.0015 * (-0.4)
    x2 = 0.2 + 0.5 * 0.1 - 0.25 + 0.25 * (-0.3) + 0.125
    assert new.x1 == pytest.approx(x1, abs=1e-15)
    assert new.x2 == pytest.approx(x2, abs=1e-15)


def test_k_of_one_is_the_prototype_bit_for_bit():
    events = 2 * 20_000
    u = tone(events + 1, 0.5, 10e3)
    run = run_paths(nominal_path(1.0), nominal_path(1.0), u, keep_states=True)
    bits, states = prototype(u[:events])
    assert np.array_equal(interleave(run.bits_a, run.bits_b), bits)
    # path A holds x1 after even events, path B after odd ones
    assert np.array_equal(run.x1_a[:-1], states[2::2, 0])
    assert np.array_equal(run.x1_b[:-1], states[3::2, 0])


def test_k_below_one_departs_from_the_prototype():
    events = 2 * 5_000
    u = tone(events + 1, 0.5, 10e3)
    run = run_paths(nominal_path(15 / 16), nominal_path(15 / 16), u)
    bits, _ = prototype(u[:events])
    assert not np.array_equal(interleave(run.bits_a, run.bits_b), bits)


def test_states_stay_bounded_on_the_ideal_loop(ideal_runs):
    assert ideal_runs.peak_x1[0] < 1.0 and ideal_runs.peak_x2[0] < 1.0
    assert ideal_runs.peak_x1[1] < 1.0 and ideal_runs.peak_x2[1] < 1.0
    # the loop is not idle: both states swing
    assert min(ideal_runs.peak_x1[1], ideal_runs.peak_x2[1]) > 0.2


def test_ideal_loop_at_fifteen_sixteenths(ideal_runs):
    stream = interleave(ideal_runs.bits_a[:, 0], ideal_runs.bits_b[:, 0])
    assert 66.0 < sndr(stream, 10e3) < 67.2
    assert abs(np.mean(interleave(ideal_runs.bits_a[:, 1], ideal_runs.bits_b[:, 1]))) < 1e-3


def test_a_one_event_slip_in_pairing_shows(ideal_runs):
    right = interleave(ideal_runs.bits_a[:, 0], ideal_runs.bits_b[:, 0])
    swapped = interleave(ideal_runs.bits_b[:, 0], ideal_runs.bits_a[:, 0])
    assert sndr(right, 10e3) - sndr(swapped, 10e3) > 15


def test_opposite_offsets_split_the_path_means():
    # the path means part by (1 + 2k) / (1 - k) times the offset difference
    k = 15 / 16
    offset = 2e-3
    a = nominal_path(k, offset1=offset, offset2=offset)
    b = nominal_path(k, offset1=-offset, offset2=-offset)
    run = run_paths(a, b, np.zeros(2 * 50_000 + 1))
    split = run.bits_a.mean() - run.bits_b.mean()
    assert split == pytest.approx((1 + 2 * k) / (1 - k) * 2 * offset, rel=0.1)
    swapped = run_paths(b, a, np.zeros(2 * 50_000 + 1))
    assert swapped.bits_a.mean() - swapped.bits_b.mean() == pytest.approx(-split, rel=0.1)


def test_offsets_run_away_at_k_of_one():
    a = nominal_path(1.0, offset1=1e-3)
    b = nominal_path(1.0, offset1=-1e-3)
    run = run_paths(a, b, np.zeros(2 * 20_000 + 1))
    assert run.peak_x1 > 5


def test_cmim_sigma_of_the_first_stage():
    assert sigma(500.0) == pytest.approx(0.000554, rel=0.01)
    assert sigma(2000.0) == pytest.approx(0.000277, rel=0.01)
    assert sigma(31.25) == pytest.approx(0.01 / 4.511, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_folding_corner_sits_at_three_sigma(sign):
    nominal = nominal_path(15 / 16)
    a, b = folding_mismatch(nominal, nominal, 3.0, sign)
    assert folding_term(a, b) / folding_sigma(nominal) == pytest.approx(3 * sign, rel=0.01)
    assert a.first.cross_input == nominal.first.cross_input and a.second == nominal.second
    # a larger unit shrinks the corner by the square root of its area
    big = nominal_path(15 / 16, 4.0)
    assert folding_sigma(big) == pytest.approx(folding_sigma(nominal) / 2)


def test_every_capacitor_corner_moves_path_a_and_b_apart():
    nominal = nominal_path(15 / 16)
    a, b = path_mismatch(nominal, nominal, 3.0, 1.0)
    difference = (a.first.sample - b.first.sample) / nominal.first.sample
    assert difference == pytest.approx(3 * np.sqrt(2) * sigma(nominal.first.sample), rel=1e-9)
    assert a.first.cross_dac < nominal.first.cross_dac < b.first.cross_dac
    assert folding_term(a, b) / folding_sigma(nominal) == pytest.approx(4.3, abs=0.05)


def test_dac_weight_mismatch_costs_more_than_a_common_gain_error():
    events = 2 * 50_000 + 1
    nominal = nominal_path(15 / 16)
    gain = replace(nominal, first=replace(nominal.first, feedback=nominal.first.feedback * 0.99))
    folded_a, folded_b = folding_mismatch(nominal, nominal, 3.0, 1.0)
    u = np.repeat(tone(events, 0.5, 10e3)[:, None], 3, axis=1)
    run = run_paths(stack([nominal, gain, folded_a]), stack([nominal, gain, folded_b]), u)
    values = [sndr(interleave(run.bits_a[:, i], run.bits_b[:, i]), 10e3) for i in range(3)]
    # a 1% gain error common to both paths folds nothing
    assert values[1] == pytest.approx(values[0], abs=0.5)
    assert values[0] - values[2] > 1.0


def test_run_rejects_a_short_input():
    with pytest.raises(ValueError):
        run_paths(nominal_path(15 / 16), nominal_path(15 / 16), [0.1, 0.2])


def test_shared_inputs_match_their_own_columns():
    events = 2 * 2_000 + 1
    inputs = np.stack([tone(events, 0.5, 10e3), np.zeros(events)], axis=1)
    paths = stack([nominal_path(15 / 16)] * 3)
    shared = run_paths(paths, paths, inputs, columns=[1, 0, 0])
    own = run_paths(paths, paths, inputs[:, [1, 0, 0]])
    assert np.array_equal(shared.bits_a, own.bits_a) and np.array_equal(shared.bits_b, own.bits_b)
    assert not np.array_equal(shared.bits_a[:, 0], shared.bits_a[:, 1])


@pytest.mark.parametrize("columns", [[2], [-1], [], [[0]]])
def test_columns_outside_the_input_fail(columns):
    inputs = np.zeros((11, 2))
    with pytest.raises(ValueError):
        run_paths(nominal_path(15 / 16), nominal_path(15 / 16), inputs, columns=columns)
