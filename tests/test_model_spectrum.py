import numpy as np
import pytest

from model.spectrum import BAND, EVENT_RATE, coherent_frequency, interleave, sndr, tone

SAMPLES = 200_000


def sine_with_noise(amplitude, noise_rms, frequency=10e3, seed=7):
    generator = np.random.default_rng(seed)
    return tone(SAMPLES, amplitude, frequency, phase=0.3) + noise_rms * generator.standard_normal(SAMPLES)


def expected_snr(amplitude, noise_rms):
    # white noise spreads evenly from 0 to half the rate
    in_band = noise_rms**2 * BAND / (EVENT_RATE / 2)
    return 10 * np.log10(amplitude**2 / 2 / in_band)


@pytest.mark.parametrize("amplitude, noise_rms", [(0.5, 0.01), (0.25, 0.003), (1.0, 0.05)])
def test_known_sine_in_noise(amplitude, noise_rms):
    measured = sndr(sine_with_noise(amplitude, noise_rms), 10e3)
    assert measured == pytest.approx(expected_snr(amplitude, noise_rms), abs=0.3)


def test_halved_amplitude_and_doubled_noise_show():
    reference = sndr(sine_with_noise(0.5, 0.01), 10e3)
    assert reference - sndr(sine_with_noise(0.25, 0.01), 10e3) == pytest.approx(6.02, abs=0.5)
    assert reference - sndr(sine_with_noise(0.5, 0.02), 10e3) == pytest.approx(6.02, abs=0.5)
    assert reference - sndr(sine_with_noise(0.5, 0.01 * np.sqrt(2)), 10e3) == pytest.approx(3.01, abs=0.5)


def test_a_tone_outside_the_band_is_left_out():
    inside = sine_with_noise(0.5, 0.01)
    assert sndr(inside + tone(SAMPLES, 1.0, 2e6), 10e3) == pytest.approx(sndr(inside, 10e3), abs=0.1)


def test_a_tone_off_the_bin_grid_is_still_measured():
    frequency = 10_017.0
    measured = sndr(tone(SAMPLES, 0.5, frequency) + 0.01 * np.random.default_rng(5).standard_normal(SAMPLES), frequency)
    assert measured == pytest.approx(expected_snr(0.5, 0.01), abs=0.5)


def test_distortion_counts_as_noise():
    clean = tone(SAMPLES, 0.5, 10e3) + 0.001 * np.random.default_rng(9).standard_normal(SAMPLES)
    third = clean + 0.005 * tone(SAMPLES, 1.0, 30e3)
    # third harmonic 40 dB below the tone
    assert sndr(third, 10e3) == pytest.approx(40.0, abs=0.5)
    assert sndr(clean, 10e3) > 60


def test_coherent_frequency():
    assert coherent_frequency(10e3, SAMPLES) == 10e3
    assert coherent_frequency(10_020.0, SAMPLES) == 10_000.0


@pytest.mark.parametrize(
    "stream",
    [
        np.array([]),
        None,
        np.zeros(SAMPLES),
        np.full(SAMPLES, np.nan),
        np.array(["1", "-1"] * (SAMPLES // 2)),
        np.ones((2, SAMPLES // 2)),
        tone(500, 0.5, 10e3),
    ],
    ids=["empty", "none", "silent", "nan", "text", "two-dimensional", "too-short"],
)
def test_missing_or_garbled_streams_fail(stream):
    with pytest.raises(ValueError):
        sndr(stream, 10e3)


def test_a_stream_with_one_bad_sample_fails():
    stream = sine_with_noise(0.5, 0.01)
    stream[1234] = np.inf
    with pytest.raises(ValueError):
        sndr(stream, 10e3)


@pytest.mark.parametrize("frequency", [0.0, 150e3, -10e3])
def test_a_tone_outside_the_band_fails(frequency):
    with pytest.raises(ValueError):
        sndr(sine_with_noise(0.5, 0.01), frequency)


def test_interleave_takes_a_then_b():
    assert list(interleave([1, 2, 3], [-1, -2, -3])) == [1, -1, 2, -2, 3, -3]


@pytest.mark.parametrize("a, b", [([1, 2], [1]), ([], []), ([[1, 2]], [[1, 2]])])
def test_interleave_rejects_streams_that_do_not_pair(a, b):
    with pytest.raises(ValueError):
        interleave(a, b)
