import numpy as np

EVENT_RATE = 10e6
BAND = 100e3

# bins of the window's main lobe kept out of the noise around dc and the tone
DC_BINS = 5
TONE_BINS = 5


def interleave(bits_a, bits_b):
    """One 10 MS/s stream from the path streams, A then B."""
    bits_a = np.asarray(bits_a)
    bits_b = np.asarray(bits_b)
    if bits_a.ndim != 1 or bits_b.ndim != 1 or bits_a.size == 0 or bits_a.shape != bits_b.shape:
        raise ValueError("path streams must be two non-empty 1-D arrays of one length")
    stream = np.empty(2 * bits_a.size, dtype=np.result_type(bits_a, bits_b))
    stream[0::2] = bits_a
    stream[1::2] = bits_b
    return stream


def tone(events, amplitude, frequency, rate=EVENT_RATE, phase=0.0):
    n = np.arange(events)
    return amplitude * np.sin(2 * np.pi * frequency * n / rate + phase)


def coherent_frequency(frequency, samples, rate=EVENT_RATE):
    """The frequency nearest to frequency with a whole number of periods in the record."""
    return round(frequency * samples / rate) * rate / samples


def sndr(stream, frequency, rate=EVENT_RATE, band=BAND):
    """SNDR in dB of a tone in stream, with the noise and distortion of 0 to band.

    A periodic four-term Blackman-Harris window is applied, so the tone need
    not be coherent. The tone is the sum of its bin and TONE_BINS on either
    side, and the noise is the mean of the other in-band bins above dc, taken
    over every bin of the band.
    """
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size == 0 or not np.issubdtype(stream.dtype, np.number) or np.iscomplexobj(stream):
        raise ValueError("stream must be a non-empty 1-D real array")
    if not np.all(np.isfinite(stream)):
        raise ValueError("stream holds values that are not finite")

    samples = stream.size
    resolution = rate / samples
    band_bin = int(band / resolution)
    tone_bin = int(round(frequency / resolution))
    if band_bin < 4 * (DC_BINS + TONE_BINS):
        raise ValueError(f"{samples} samples leave too few bins in the band")
    if not DC_BINS + TONE_BINS < tone_bin < band_bin - TONE_BINS:
        raise ValueError(f"tone at {frequency} Hz is not inside the band")

    angle = 2 * np.pi * np.arange(samples) / samples
    window = 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)
    power = np.abs(np.fft.rfft((stream - stream.mean()) * window)) ** 2

    tone_bins = slice(tone_bin - TONE_BINS, tone_bin + TONE_BINS + 1)
    signal = power[tone_bins].sum()
    noise_bins = np.ones(band_bin + 1, dtype=bool)
    noise_bins[: DC_BINS + 1] = False
    noise_bins[tone_bins] = False
    noise = power[: band_bin + 1][noise_bins].mean() * band_bin
    if signal <= 0 or noise <= 0:
        raise ValueError("stream holds no tone or no noise")
    return 10 * np.log10(signal / noise)
