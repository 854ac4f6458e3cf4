from dataclasses import dataclass, field, fields, is_dataclass

import numpy as np

A1 = 0.25
C = 0.5
B2 = 0.25
G = 0.003


@dataclass
class FirstStage:
    """First integrator of one path, capacitors in fF."""

    sample: np.ndarray
    cross_input: np.ndarray
    cross_dac: np.ndarray
    resonator: np.ndarray
    cross_resonator: np.ndarray
    feedback: np.ndarray


@dataclass
class SecondStage:
    """Second integrator of one path, capacitors in fF."""

    x1: np.ndarray
    dac: np.ndarray
    cross_x1: np.ndarray
    cross_dac: np.ndarray
    feedback: np.ndarray


@dataclass
class Amplifier:
    """OTA of one integrator as the loop sees it; the defaults are ideal."""

    gain: np.ndarray = np.inf
    tau: np.ndarray = 0.0
    slew: np.ndarray = np.inf
    window: np.ndarray = np.inf


@dataclass
class Path:
    first: FirstStage
    second: SecondStage
    offset1: np.ndarray = 0.0
    offset2: np.ndarray = 0.0
    amplifier1: Amplifier = field(default_factory=Amplifier)
    amplifier2: Amplifier = field(default_factory=Amplifier)
    noise1: np.ndarray = 0.0


@dataclass
class State:
    x1: np.ndarray
    x2: np.ndarray


def stack(paths):
    """One path whose capacitors and offsets are arrays over the given paths."""

    def join(items):
        first = items[0]
        if is_dataclass(first):
            return type(first)(**{item.name: join([getattr(x, item.name) for x in items]) for item in fields(first)})
        return np.array(items, dtype=float)

    return join(list(paths))


def decision(x2):
    return (x2 >= 0) * 2.0 - 1.0


@dataclass
class Coefficients:
    """Loop coefficients of one path as capacitor ratios, with its offset steps."""

    a1: np.ndarray
    g: np.ndarray
    cross_input: np.ndarray
    cross_dac: np.ndarray
    cross_g: np.ndarray
    offset1: np.ndarray
    c: np.ndarray
    b2: np.ndarray
    cross_x1: np.ndarray
    cross_b2: np.ndarray
    offset2: np.ndarray
    leak1: np.ndarray = 1.0
    charge1: np.ndarray = 1.0
    leak2: np.ndarray = 1.0
    charge2: np.ndarray = 1.0
    amplifier1: Amplifier = field(default_factory=Amplifier)
    amplifier2: Amplifier = field(default_factory=Amplifier)
    noise1: np.ndarray = 0.0


def finite_gain(gain, total, feedback):
    """Leak of the held state and share of the new charge for an OTA of dc gain A.

    The virtual ground sits at -x / A. Charge conservation on it over one
    update gives x' (1 + (1 + Ct / Cf) / A) = x (1 + 1 / A) + q, with Ct every
    capacitor on the virtual ground and q the ideal increment.
    """
    inverse = 1.0 / np.asarray(gain, dtype=float)
    denominator = 1.0 + (1.0 + total / feedback) * inverse
    return (1.0 + inverse) / denominator, 1.0 / denominator


def settle(old, target, amplifier):
    """Output at the end of the integrating window, slewing first where the step asks for it.

    A single-pole amplifier moves by step (1 - exp(-T / tau)). Where the step
    needs a slope above the slew rate SR (step > SR tau) it slews for
    t0 = step / SR - tau and then settles linearly from SR tau short of the target.
    """
    tau = np.asarray(amplifier.tau, dtype=float)
    if not np.any(tau > 0):
        return target
    step = target - old
    size = np.abs(step)
    slew = np.asarray(amplifier.slew, dtype=float)
    window = np.asarray(amplifier.window, dtype=float)
    safe_tau = np.where(tau > 0, tau, 1.0)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        linear = size * np.exp(-window / safe_tau)
        slewing_time = size / slew - tau
        slewed = np.where(window <= slewing_time, size - slew * window, slew * tau * np.exp(-(window - slewing_time) / safe_tau))
        residual = np.where(size > slew * tau, slewed, linear)
    residual = np.where(tau > 0, residual, 0.0)
    return target - np.sign(step) * residual


def coefficients(path):
    first = path.first
    second = path.second

    # every capacitor on a virtual ground is reset to VCM and then summed onto
    # the OTA's input, which sits at its offset Vos, so each one adds C Vos to
    # the feedback capacitor in every update, whichever form its branch has:
    #   dx1 = (Cs1 + Cxu + Cxv + Cr + Crx) / Cf1 Vos1 = (a1 (1 + 2k) + g (1 + k)) Vos1
    #   dx2 = (Cx1 + Cd2 + Cx1x + Cdx) / Cf2 Vos2 = (c + b2) (1 + k) Vos2
    # referred to the input through a1, int1 adds (1 + 2k) Vos1 per update
    first_total = first.sample + first.cross_input + first.cross_dac + first.resonator + first.cross_resonator
    second_total = second.x1 + second.dac + second.cross_x1 + second.cross_dac
    leak1, charge1 = finite_gain(path.amplifier1.gain, first_total, first.feedback)
    leak2, charge2 = finite_gain(path.amplifier2.gain, second_total, second.feedback)

    return Coefficients(
        a1=first.sample / first.feedback,
        g=first.resonator / first.feedback,
        cross_input=first.cross_input / first.feedback,
        cross_dac=first.cross_dac / first.feedback,
        cross_g=first.cross_resonator / first.feedback,
        offset1=first_total / first.feedback * path.offset1,
        c=second.x1 / second.feedback,
        b2=second.dac / second.feedback,
        cross_x1=second.cross_x1 / second.feedback,
        cross_b2=second.cross_dac / second.feedback,
        offset2=second_total / second.feedback * path.offset2,
        leak1=leak1,
        charge1=charge1,
        leak2=leak2,
        charge2=charge2,
        amplifier1=path.amplifier1,
        amplifier2=path.amplifier2,
        noise1=path.noise1,
    )


def integrate(p, own, cross, u_own, u_cross, noise=0.0):
    """New (x1, x2) of one path, with coefficients p, after its integrating phase.

    own holds the path's states from its preceding holding phase, cross the
    states the other path holds meanwhile. u_own was sampled at the start of
    the phase and u_cross at its end. noise is this update's sampled noise on
    x1. States and inputs are in units of VREF.
    """
    v_own = decision(own.x2)
    v_cross = decision(cross.x2)

    own_event1 = p.a1 * (u_own - v_own) - p.g * own.x2
    cross_event1 = p.cross_input * u_cross - p.cross_dac * v_cross - p.cross_g * cross.x2
    target1 = p.leak1 * own.x1 + p.charge1 * own_event1 + p.charge1 * cross_event1 + p.charge1 * p.offset1
    x1 = settle(own.x1, target1, p.amplifier1) + noise

    own_event2 = p.c * own.x1 - p.b2 * v_own
    cross_event2 = p.cross_x1 * cross.x1 - p.cross_b2 * v_cross
    target2 = p.leak2 * own.x2 + p.charge2 * own_event2 + p.charge2 * cross_event2 + p.charge2 * p.offset2
    x2 = settle(own.x2, target2, p.amplifier2)

    return State(x1, x2)


@dataclass
class Run:
    bits_a: np.ndarray
    bits_b: np.ndarray
    peak_x1: np.ndarray
    peak_x2: np.ndarray
    x1_a: np.ndarray = field(default=None, repr=False)
    x1_b: np.ndarray = field(default=None, repr=False)

    @property
    def peak(self):
        return np.maximum(self.peak_x1, self.peak_x2)


class _Columns:
    """Rows of u with only the picked columns, one per case."""

    def __init__(self, u, columns):
        self.u = u
        self.columns = columns

    def __len__(self):
        return len(self.u)

    def __getitem__(self, event):
        return self.u[event, self.columns]


NOISE_SEED = 20261220


def run_paths(path_a, path_b, u, start=None, keep_states=False, progress=None, columns=None, seed=NOISE_SEED):
    """Both paths over (len(u) - 1) // 2 path clocks.

    u holds the 10 MS/s input, event A at even and event B at odd indices,
    and one event past the last clock for path B's cross input. A 2-D u
    (events, cases) runs independent cases side by side, and every capacitor
    and offset may then be an array over the cases. With columns, case i
    takes its input from column columns[i] of u, so that cases can share one.

    Unless start gives both states, path A starts from zero and path B one
    event later, where path A's own event takes it. At k = 1 a difference
    between the paths' starting states would never decay.

    Sampled noise on x1 is drawn from a generator seeded with seed, one
    draw a path and case for every update.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim == 0 or u.shape[0] < 3:
        raise ValueError("the input needs at least three events")
    if columns is None:
        cases = u.shape[1:]
    else:
        columns = np.asarray(columns)
        if u.ndim != 2 or columns.ndim != 1 or columns.size == 0 or columns.min() < 0 or columns.max() >= u.shape[1]:
            raise ValueError("columns must pick columns of a 2-D input")
        cases = columns.shape
        u = _Columns(u, columns)
    clocks = (len(u) - 1) // 2
    zero = np.zeros(cases) if cases else 0.0
    coefficients_a = coefficients(path_a)
    coefficients_b = coefficients(path_b)
    if start is None:
        a = State(zero, zero)
        v = decision(a.x2)
        p = coefficients_a
        b = State(p.a1 * (u[0] - v) - p.g * a.x2 + p.offset1, a.x2 + p.c * a.x1 - p.b2 * v + p.offset2)
    else:
        a, b = start
    bits_a = np.empty((clocks,) + cases, dtype=np.int8)
    bits_b = np.empty((clocks,) + cases, dtype=np.int8)
    peak_x1 = np.zeros(cases)
    peak_x2 = np.zeros(cases)
    x1_a = np.empty((clocks,) + cases) if keep_states else None
    x1_b = np.empty((clocks,) + cases) if keep_states else None
    noisy = np.any(np.asarray(coefficients_a.noise1) != 0) or np.any(np.asarray(coefficients_b.noise1) != 0)
    generator = np.random.default_rng(seed)
    noise_a = noise_b = 0.0

    # path A integrates in phase 2 between events 2m and 2m + 1, path B in the
    # following phase 1 between events 2m + 1 and 2m + 2
    for m in range(clocks):
        if progress and m and m % 20_000 == 0:
            progress(f"path clock {m} of {clocks}")

        if noisy:
            noise_a = coefficients_a.noise1 * generator.standard_normal(cases)
            noise_b = coefficients_b.noise1 * generator.standard_normal(cases)

        bits_a[m] = decision(a.x2)
        a = integrate(coefficients_a, a, b, u[2 * m], u[2 * m + 1], noise_a)
        peak_x1 = np.maximum(peak_x1, np.abs(a.x1))
        peak_x2 = np.maximum(peak_x2, np.abs(a.x2))

        bits_b[m] = decision(b.x2)
        b = integrate(coefficients_b, b, a, u[2 * m + 1], u[2 * m + 2], noise_b)
        peak_x1 = np.maximum(peak_x1, np.abs(b.x1))
        peak_x2 = np.maximum(peak_x2, np.abs(b.x2))

        if keep_states:
            x1_a[m] = a.x1
            x1_b[m] = b.x1

    return Run(bits_a, bits_b, peak_x1, peak_x2, x1_a, x1_b)


def prototype(u, a1=A1, c=C, b2=B2, g=G):
    """Single-path loop at the full event rate: decisions and states per event."""
    u = np.asarray(u, dtype=float)
    x1 = 0.0
    x2 = 0.0
    bits = np.empty(len(u), dtype=np.int8)
    states = np.empty((len(u), 2))
    for n, sample in enumerate(u):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = v
        states[n] = x1, x2

        # each event is summed before it is added, as in integrate, so that
        # k = 1 matches the two paths bit for bit
        x1, x2 = x1 + (a1 * (sample - v) - g * x2), x2 + (c * x1 - b2 * v)
    return bits, states
