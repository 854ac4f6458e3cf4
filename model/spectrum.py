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


def tone(events, amplitude, frequency, rate=EVENT_RATE, phase=0.0, skew=0.0):
    """Input samples of a sine, events B (odd) taken skew seconds late."""
    n = np.arange(events)
    time = n / rate + skew * (n % 2)
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def coherent_frequency(frequency, samples, rate=EVENT_RATE):
    """The frequency nearest to frequency with a whole number of periods in the record."""
    return round(frequency * samples / rate) * rate / samples


def _window(samples):
    angle = 2 * np.pi * np.arange(samples) / samples
    return 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)


def _checked(stream):
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size == 0 or not np.issubdtype(stream.dtype, np.number) or np.iscomplexobj(stream):
        raise ValueError("stream must be a non-empty 1-D real array")
    if not np.all(np.isfinite(stream)):
        raise ValueError("stream holds values that are not finite")
    return stream


def tone_power(stream, frequency, rate=EVENT_RATE):
    """Windowed power of the tone at frequency, its bin and TONE_BINS either side."""
    stream = _checked(stream)
    samples = stream.size
    tone_bin = int(round(frequency / (rate / samples)))
    if not TONE_BINS < tone_bin < samples // 2 - TONE_BINS:
        raise ValueError(f"tone at {frequency} Hz is outside the spectrum")
    power = np.abs(np.fft.rfft((stream - stream.mean()) * _window(samples))) ** 2
    return power[tone_bin - TONE_BINS : tone_bin + TONE_BINS + 1].sum()


def fold_rejection(reference, folded, frequency, rate=EVENT_RATE):
    """dB between a tone at frequency in reference and its fold at rate / 2 - frequency in folded.

    reference is the stream of an in-band tone, folded the stream of the same
    tone at rate / 2 - frequency, of the same length and amplitude.
    """
    if np.size(reference) != np.size(folded):
        raise ValueError("reference and folded streams differ in length")
    wanted = tone_power(reference, frequency, rate)
    image = tone_power(folded, frequency, rate)
    if wanted <= 0 or image <= 0:
        raise ValueError("no tone in the reference or no power at the fold")
    return 10 * np.log10(wanted / image)


def sndr(stream, frequency, rate=EVENT_RATE, band=BAND):
    """SNDR in dB of a tone in stream, with the noise and distortion of 0 to band.

    A periodic four-term Blackman-Harris window is applied, so the tone need
    not be coherent. The tone is the sum of its bin and TONE_BINS on either
    side, and the noise is the mean of the other in-band bins above dc, taken
    over every bin of the band.
    """
    stream = _checked(stream)

    samples = stream.size
    resolution = rate / samples
    band_bin = int(band / resolution)
    tone_bin = int(round(frequency / resolution))
    if band_bin < 4 * (DC_BINS + TONE_BINS):
        raise ValueError(f"{samples} samples leave too few bins in the band")
    if not DC_BINS + TONE_BINS < tone_bin < band_bin - TONE_BINS:
        raise ValueError(f"tone at {frequency} Hz is not inside the band")

    power = np.abs(np.fft.rfft((stream - stream.mean()) * _window(samples))) ** 2

    tone_bins = slice(tone_bin - TONE_BINS, tone_bin + TONE_BINS + 1)
    signal = power[tone_bins].sum()
    noise_bins = np.ones(band_bin + 1, dtype=bool)
    noise_bins[: DC_BINS + 1] = False
    noise_bins[tone_bins] = False
    noise = power[: band_bin + 1][noise_bins].mean() * band_bin
    if signal <= 0 or noise <= 0:
        raise ValueError("stream holds no tone or no noise")
    return 10 * np.log10(signal / noise)
