"""Error model of the converter: ladder taps, slice offsets, input noise and metastable decisions."""

from dataclasses import dataclass

import numpy as np

SLICES = 15
BITS = 4
CODES = 1 << BITS

# TEST SINE
# 41 cycles in 1024 samples is coherent (41 is prime to 1024), so every sample falls on its own
# phase and no window is needed. Half a sample of phase keeps every sample off the mid-scale tap.
SAMPLES = 1024
CYCLES = 41
PHASE = np.pi / SAMPLES

# DECISION TIME
# t = t0 + tau ln(V_REFERENCE / |overdrive|), fitted where the law holds: above the search's
# resolution and below the overdrive at which the common-mode fall sets the time.
V_REFERENCE = 1e-3
FIT_LOW = 0.4e-3
FIT_HIGH = 8e-3
FIT_POINTS = 3

# STATIC TRANSFER
RAMP_STEP = 1e-3            # of an LSB


class ModelError(ValueError):
    """Parameters or records from which the model cannot give a figure."""


# SLICES
@dataclass
class Slices:
    """The fifteen comparators as the model sees them, all in volts."""
    taps: np.ndarray            # ladder tap of each slice
    offsets: np.ndarray         # trip point minus tap
    noise: np.ndarray           # input-referred rms noise
    metastable: np.ndarray      # overdrive below which a slice has not decided when CLK falls

    def __post_init__(self):
        for name in ("taps", "offsets", "noise", "metastable"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (SLICES,):
                raise ModelError(f"{name} holds {value.size} values, not one for each of the {SLICES} slices")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} holds a value that is not a finite number")
            setattr(self, name, value)
        if np.any(self.noise < 0) or np.any(self.metastable < 0):
            raise ModelError("noise and metastable windows must not be negative")

    @property
    def thresholds(self):
        return self.taps + self.offsets


def ideal(vrefn, vrefp):
    """Slices of an ideal converter: taps at VREFN + k LSB, no offset, noise or metastable window."""
    lsb = (vrefp - vrefn) / CODES
    zero = np.zeros(SLICES)
    return Slices(taps=vrefn + lsb * np.arange(1, SLICES + 1), offsets=zero, noise=zero, metastable=zero)


# CONVERSION
def thermometer(vin, slices, rng=None):
    """Slice decisions for each input sample, (samples, slices) booleans.

    A slice decides high when the input plus its noise lies above its threshold. An overdrive inside the
    metastable window leaves its SR latch with either bit, drawn at random.
    """
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1:
        raise ModelError("the input must be a one-dimensional record of samples")
    overdrive = vin[:, None] - slices.thresholds[None, :]
    if np.any(slices.noise > 0) or np.any(slices.metastable > 0):
        if rng is None:
            raise ModelError("a model with noise or metastable windows needs a seeded generator")
        overdrive = overdrive + rng.standard_normal(overdrive.shape) * slices.noise[None, :]
    bits = overdrive > 0
    late = np.abs(overdrive) < slices.metastable[None, :]
    if np.any(late):
        bits = np.where(late, rng.random(overdrive.shape) < 0.5, bits)
    return bits


def encode(bits):
    """Codes of saarl_encoder: majority of each tap and its neighbours, then a flat OR for each bit.

    The corrected thermometer has a 1 below tap 1 and a 0 above tap 15. Bit b is set by every step
    from 1 to 0 between taps k and k + 2^b where 2^b is the lowest set bit of k.
    """
    bits = np.asarray(bits, dtype=bool)
    if bits.ndim != 2 or bits.shape[1] != SLICES:
        raise ModelError(f"the thermometer must hold {SLICES} bits a sample")
    count = bits.shape[0]
    taps = np.hstack([np.ones((count, 1), bool), bits, np.zeros((count, 1), bool)])
    fixed = taps.copy()
    below, here, above = taps[:, :-2], taps[:, 1:-1], taps[:, 2:]
    fixed[:, 1:-1] = (below & here) | (below & above) | (here & above)

    code = np.zeros(count, dtype=int)
    for bit in range(BITS):
        for k in range(1, CODES):
            if k & -k == 1 << bit:
                code |= (fixed[:, k] & ~fixed[:, k + (k & -k)]).astype(int) << bit
    return code


def convert(vin, slices, rng=None):
    """Code of each input sample."""
    return encode(thermometer(vin, slices, rng))


def register(vin, slices, rng=None):
    """Output after each clock edge when vin[n] is the input at edge n: the register's reset code
    after edge 0, then the code of the sample one edge earlier."""
    codes = convert(vin, slices, rng)
    return np.concatenate(([0], codes[:-1]))


# DECISION TIME
def fit_decision(overdrives, times):
    """(t0, tau) of t = t0 + tau ln(V_REFERENCE / |v|) by least squares over the points inside the
    fitting range. A point with no decision (nan) is left out."""
    overdrives = np.abs(np.asarray(overdrives, dtype=float)).ravel()
    times = np.asarray(times, dtype=float).ravel()
    if overdrives.shape != times.shape:
        raise ModelError("each decision time needs its overdrive")
    use = np.isfinite(times) & (overdrives >= FIT_LOW) & (overdrives <= FIT_HIGH)
    if np.count_nonzero(use) < FIT_POINTS:
        raise ModelError(f"{np.count_nonzero(use)} decisions between {1e3 * FIT_LOW:g} and {1e3 * FIT_HIGH:g} mV, "
                         f"fewer than the {FIT_POINTS} that the fit needs")
    spread = np.log(V_REFERENCE / overdrives[use])
    if np.ptp(spread) < np.log(2):
        raise ModelError("the decisions in the fitting range span less than a factor of two in overdrive")
    tau, t0 = np.polyfit(spread, times[use], 1)
    if tau <= 0:
        raise ModelError(f"decision time falls as the overdrive falls (tau {1e12 * tau:.3g} ps)")
    return float(t0), float(tau)


def metastable_window(t0, tau, evaluate):
    """Overdrive whose decision time equals the evaluate phase."""
    return V_REFERENCE * np.exp(-(evaluate - t0) / tau)


# SPECTRUM
def sine(vrefn, vrefp, samples=SAMPLES, cycles=CYCLES):
    """Full-scale coherent test sine between the ladder ends."""
    middle, amplitude = (vrefp + vrefn) / 2, (vrefp - vrefn) / 2
    return middle + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + PHASE)


def sndr_db(codes, cycles=CYCLES, samples=SAMPLES):
    """Signal to noise and distortion of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size != samples:
        raise ModelError(f"the record holds {codes.size} samples, not the {samples} of a coherent record")
    if not 0 < cycles < samples / 2:
        raise ModelError(f"{cycles} cycles in {samples} samples is not below Nyquist")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(samples + 1) // 2] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ModelError("the record holds no signal at the test frequency")
    if rest <= 0:
        raise ModelError("the record holds no noise or distortion at all")
    return float(10 * np.log10(signal / rest))


def enob(sndr):
    return (sndr - 1.76) / 6.02


# TRANSITION LEVELS
def transitions(levels, codes):
    """Bounds (low, high) of each code transition k = 1 to 15, from codes taken at input levels.

    Transition k lies between the highest level that gave a code below k and the lowest that gave k or
    more. Where those cross, because the codes are not monotonic there, the bounds span the region in
    which they disagree. Levels need not be evenly spaced or sorted.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.ndim != 1 or levels.shape != codes.shape:
        raise ModelError("each code needs its input level")
    low, high = np.empty(SLICES), np.empty(SLICES)
    for k in range(1, CODES):
        below, above = levels[codes < k], levels[codes >= k]
        if not below.size or not above.size:
            raise ModelError(f"transition {k} is not crossed: the levels give codes "
                             f"{'all at or above' if not below.size else 'all below'} {k}")
        first, last = below.max(), above.min()
        low[k - 1], high[k - 1] = min(first, last), max(first, last)
    return low, high


def static_transitions(slices, vrefn, vrefp):
    """Transition levels of the slices' static transfer, from a fine ramp with noise and metastability off."""
    lsb = (vrefp - vrefn) / CODES
    quiet = Slices(taps=slices.taps, offsets=slices.offsets, noise=np.zeros(SLICES), metastable=np.zeros(SLICES))
    start = min(vrefn, quiet.thresholds.min()) - lsb
    stop = max(vrefp, quiet.thresholds.max()) + lsb
    ramp = np.arange(start, stop, RAMP_STEP * lsb)
    low, high = transitions(ramp, convert(ramp, quiet))
    return (low + high) / 2


def linearity(levels):
    """DNL of codes 1 to 14 and INL of transitions 1 to 15, in LSB, terminal-based: the LSB and the
    ideal line are those through the first and the last transition."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (SLICES,):
        raise ModelError(f"{levels.size} transition levels, not {SLICES}")
    lsb = (levels[-1] - levels[0]) / (SLICES - 1)
    if lsb <= 0:
        raise ModelError("the last transition does not lie above the first")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(SLICES)
    return dnl, inl
