import numpy as np
import pytest

from model.decimator import GAIN, PARTIAL_WORDS, RATIO, WIDTH, decimate, pin_bits, wrap


def ones(clocks, sign=1):
    return np.full(clocks, sign, dtype=int)


def reference(bits_a, bits_b):
    """Words by direct convolution with the sinc3 kernel, no wrapping."""
    stream = np.empty(2 * len(bits_a), dtype=np.int64)
    stream[0::2] = bits_a
    stream[1::2] = bits_b
    kernel = np.convolve(np.convolve(np.ones(RATIO, int), np.ones(RATIO, int)), np.ones(RATIO, int))
    filtered = np.convolve(stream, kernel)[: len(stream)]
    return filtered[RATIO - 1 :: RATIO]


def test_full_scale_dc_reads_the_gain():
    words = decimate(ones(60), ones(60))
    assert GAIN == 8000
    # the sinc3 window spans 58 events, so the third word is the first whole one
    assert list(words) == [1540, 6860, 8000, 8000, 8000, 8000]
    assert list(decimate(ones(60, -1), ones(60, -1))) == [-1540, -6860, -8000, -8000, -8000, -8000]


def test_half_scale_dc_reads_half_the_gain():
    # three events of +1 and one of -1, mean 0.5
    bits_a = ones(200)
    bits_b = np.tile([1, -1], 100)
    words = decimate(bits_a, bits_b)
    assert np.all(words[PARTIAL_WORDS + 1 :] == 4000)


def test_first_word_shows_the_order_of_the_streams():
    # A +1 and B -1 sums to zero at dc, but the first event of the window counts more
    assert list(decimate(ones(40), ones(40, -1))) == [110, 90, 0, 0]
    assert list(decimate(ones(40, -1), ones(40))) == [-110, -90, 0, 0]


def test_matches_the_convolution_on_a_random_stream():
    generator = np.random.default_rng(7)
    bits_a = generator.choice([-1, 1], 500)
    bits_b = generator.choice([-1, 1], 500)
    words = decimate(bits_a, bits_b)
    assert len(words) == 50
    assert np.array_equal(words, reference(bits_a, bits_b))
    assert not np.array_equal(words, reference(bits_b, bits_a))


def test_words_stay_inside_the_register_width():
    generator = np.random.default_rng(8)
    words = decimate(generator.choice([-1, 1], 20_000), ones(20_000))
    assert words.min() >= -(1 << (WIDTH - 1)) and words.max() < 1 << (WIDTH - 1)


def test_wrap_is_two_complement():
    assert list(wrap([8191, 8192, -8192, -8193, 16384])) == [8191, -8192, -8192, 8191, 0]


def test_an_unfinished_window_gives_no_word():
    assert len(decimate(ones(19), ones(19))) == 1
    assert len(decimate(ones(9), ones(9))) == 0


@pytest.mark.parametrize(
    "bits_a, bits_b",
    [
        (np.array([0, 1] * 10), ones(20)),
        (ones(20), ones(19)),
        (np.array([]), np.array([])),
        (np.array([1.0, np.nan] * 10), ones(20)),
        (ones(20)[None, :], ones(20)[None, :]),
    ],
)
def test_garbled_streams_are_refused(bits_a, bits_b):
    with pytest.raises(ValueError):
        decimate(bits_a, bits_b)


def test_pin_bits():
    assert list(pin_bits([1, -1, -1, 1])) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        pin_bits([1, 0])
