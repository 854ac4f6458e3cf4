import numpy as np

from model.spectrum import interleave

RATIO = 20
ORDER = 3
WIDTH = 14

# a DC input u, in units of VREF, reads GAIN u
GAIN = RATIO**ORDER

# words after reset whose window still holds part of the zero start
PARTIAL_WORDS = 2


def wrap(values):
    """values in the WIDTH-bit two's complement of the RTL's registers."""
    half = 1 << (WIDTH - 1)
    return (np.asarray(values, dtype=np.int64) + half) % (1 << WIDTH) - half


def events(bits_a, bits_b):
    """The 10 MS/s decisions, A then B, as +1 and -1."""
    stream = interleave(bits_a, bits_b)
    if not np.issubdtype(stream.dtype, np.number) or not np.all(np.isin(stream, (-1, 1))):
        raise ValueError("path streams must hold decisions of +1 and -1 only")
    return stream.astype(np.int64)


def decimate(bits_a, bits_b):
    """Output words of the sinc3 decimator by RATIO from reset.

    Every integrator and comb starts at zero, so the first PARTIAL_WORDS words
    see a partly empty window. Events past the last whole word are dropped.
    """
    x = events(bits_a, bits_b)

    # integrators at the event rate
    state = x
    for _ in range(ORDER):
        state = wrap(np.cumsum(state))

    # combs at the output rate
    word = state[RATIO - 1 :: RATIO]
    for _ in range(ORDER):
        word = wrap(word - np.concatenate(([0], word[:-1])))
    return word


def pin_bits(decisions):
    """Logic levels of DA or DB for a path's decisions: 1 for +1, 0 for -1."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or not np.all(np.isin(decisions, (-1, 1))):
        raise ValueError("decisions must be a 1-D stream of +1 and -1")
    return (decisions > 0).astype(np.int8)
