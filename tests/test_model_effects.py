import numpy as np
import pytest

from model.capacitors import nominal_path
from model.loop import Amplifier, State, coefficients, finite_gain, integrate, run_paths, settle
from model.spectrum import fold_rejection, interleave, tone


def test_finite_gain_by_hand():
    # A = 1000, Ct = Cf: x' (1 + 2 / 1000) = x (1 + 1 / 1000) + q
    leak, charge = finite_gain(1000.0, 2.0, 2.0)
    assert leak == pytest.approx(1.001 / 1.002, rel=1e-12)
    assert charge == pytest.approx(1 / 1.002, rel=1e-12)
    assert finite_gain(np.inf, 2.0, 2.0) == (1.0, 1.0)


def test_finite_gain_leaks_the_held_state():
    k = 15 / 16
    path = nominal_path(k)
    path.amplifier1 = Amplifier(gain=100.0)
    p = coefficients(path)
    total = 0.25 * (1 + 2 * k) + 0.003 * (1 + k)
    assert 1 - p.leak1 == pytest.approx(total / 100, rel=0.02)
    new = integrate(p, State(0.5, 0.0), State(0.0, 0.0), 0.0, 0.0)
    ideal = integrate(coefficients(nominal_path(k)), State(0.5, 0.0), State(0.0, 0.0), 0.0, 0.0)
    # the held 0.5 V leaks by (Ct / Cf) / A, the new charge shrinks by (1 + Ct / Cf) / A
    charge_step = ideal.x1 - 0.5
    assert ideal.x1 - new.x1 == pytest.approx(0.5 * total / 100 + (charge_step - charge_step * p.charge1), rel=0.05)


def test_linear_settling_leaves_exp_of_window_over_tau():
    amplifier = Amplifier(tau=10e-9, window=30e-9)
    assert settle(0.0, 0.1, amplifier) == pytest.approx(0.1 * (1 - np.exp(-3)), rel=1e-9)
    assert settle(0.0, -0.1, amplifier) == pytest.approx(-0.1 * (1 - np.exp(-3)), rel=1e-9)


def test_slewing_takes_the_slew_rate_then_settles():
    # 1 V at 50 V/us with 10 ns: slews for 1 / 50e6 - 10 ns = 10 ns, then settles 20 ns
    amplifier = Amplifier(tau=10e-9, slew=50e6, window=30e-9)
    assert settle(0.0, 1.0, amplifier) == pytest.approx(1.0 - 0.5 * np.exp(-2), rel=1e-9)
    # a window inside the slewing time moves by SR T alone
    short = Amplifier(tau=10e-9, slew=50e6, window=5e-9)
    assert settle(0.2, -0.8, short) == pytest.approx(0.2 - 0.25, rel=1e-9)


def test_ideal_amplifier_settles_exactly():
    assert settle(0.3, 0.7, Amplifier()) == 0.7


def test_sampled_noise_is_seeded_and_sized():
    events = 2 * 20_000 + 1
    quiet = nominal_path(15 / 16)
    noisy = nominal_path(15 / 16)
    noisy.noise1 = 1e-3
    u = np.zeros(events)
    first = run_paths(noisy, noisy, u, keep_states=True)
    again = run_paths(noisy, noisy, u, keep_states=True)
    other = run_paths(noisy, noisy, u, keep_states=True, seed=1)
    assert np.array_equal(first.x1_a, again.x1_a)
    assert not np.array_equal(first.x1_a, other.x1_a)
    clean = run_paths(quiet, quiet, u, keep_states=True)
    assert not np.array_equal(first.bits_a, clean.bits_a)


def test_skew_delays_the_odd_events_only():
    skewed = tone(6, 1.0, 1e6, skew=10e-9)
    plain = tone(6, 1.0, 1e6)
    assert np.array_equal(skewed[0::2], plain[0::2])
    assert skewed[1] == pytest.approx(np.sin(2 * np.pi * 1e6 * 110e-9))


def test_fold_rejection_of_a_known_image():
    samples = 200_000
    frequency = 10e3
    generator = np.random.default_rng(3)
    reference = tone(samples, 0.5, frequency) + 1e-6 * generator.standard_normal(samples)
    # an image 50 dB under the tone at 5 MHz - f, and the tone itself, which the band leaves out
    folded = tone(samples, 0.5, 5e6 - frequency) + 0.5 * 10 ** (-50 / 20) * tone(samples, 1.0, frequency)
    folded += 1e-6 * generator.standard_normal(samples)
    assert fold_rejection(reference, folded, frequency) == pytest.approx(50.0, abs=0.1)
    assert fold_rejection(folded, reference, frequency) == pytest.approx(-50.0, abs=0.1)


def test_fold_rejection_needs_equal_records():
    with pytest.raises(ValueError):
        fold_rejection(tone(2000, 0.5, 10e3), tone(4000, 0.5, 10e3), 10e3)


def test_skew_folds_a_tone_near_half_the_rate():
    # 0.5 ns of skew at 4.99 MHz folds the tone about 2 pi f dt / 2 down, 42 dB
    clocks = 20_000
    events = 2 * clocks + 1
    frequency = 10e3
    path = nominal_path(15 / 16)
    inputs = np.stack([tone(events, 0.5, frequency), tone(events, 0.5, 5e6 - frequency, skew=0.5e-9)], axis=1)
    run = run_paths(path, path, inputs)
    reference = interleave(run.bits_a[:, 0], run.bits_b[:, 0])
    folded = interleave(run.bits_a[:, 1], run.bits_b[:, 1])
    expected = -20 * np.log10(np.pi * (5e6 - frequency) * 0.5e-9)
    assert fold_rejection(reference, folded, frequency) == pytest.approx(expected, abs=2.0)
