# ==========================================================================
# spectrum.py: coherent FFT, SNDR, SFDR and ENOB
# ==========================================================================

import cmath
import math

from .codes import AnalysisError

MIN_POINTS = 16
HARMONICS = (2, 3, 4, 5)


def fft(values):
    """Complex DFT of a power-of-two record, iterative radix 2."""
    n = len(values)
    if n < 2 or n & (n - 1):
        raise AnalysisError(f"FFT length {n} is not a power of two")
    data = [complex(value) for value in values]

    # bit-reversed order
    j = 0
    for i in range(1, n):
        bit = n >> 1
        while j & bit:
            j ^= bit
            bit >>= 1
        j |= bit
        if i < j:
            data[i], data[j] = data[j], data[i]

    # butterflies
    twiddle = [cmath.exp(-2j * math.pi * k / n) for k in range(n // 2)]
    size = 2
    while size <= n:
        half, step = size // 2, n // size
        for start in range(0, n, size):
            for k in range(half):
                upper = start + k
                lower = upper + half
                product = data[lower] * twiddle[k * step]
                data[lower] = data[upper] - product
                data[upper] = data[upper] + product
        size *= 2
    return data


def spectrum(samples, signal_bin=None, points=None):
    """SNDR, SFDR and ENOB of a coherently sampled sine, no window.

    The signal is the given bin, or else the largest bin between DC and
    Nyquist. Returns a dict: sndr_db, sfdr_db, enob_bits, signal_bin,
    spur_bin, harmonic_bins (order to bin, folded into the first zone).
    """
    n = len(samples)
    if points is not None and n != points:
        raise AnalysisError(f"record holds {n} samples, {points} expected")
    if n < MIN_POINTS:
        raise AnalysisError(f"record of {n} samples, at least {MIN_POINTS} needed")
    for index, value in enumerate(samples):
        if not math.isfinite(value):
            raise AnalysisError(f"sample {index} is not finite ({value})")
    transform = fft(samples)

    # one-sided power, bin 0 (DC) never used
    nyquist = n // 2
    power = [2 * abs(transform[k]) ** 2 / n ** 2 for k in range(nyquist)]
    power.append(abs(transform[nyquist]) ** 2 / n ** 2)

    if signal_bin is None:
        signal_bin = max(range(1, nyquist), key=power.__getitem__)
    elif not (isinstance(signal_bin, int) and 1 <= signal_bin < nyquist):
        raise AnalysisError(f"signal bin {signal_bin} outside 1..{nyquist - 1}")
    others = [k for k in range(1, nyquist + 1) if k != signal_bin]
    spur_bin = max(others, key=power.__getitem__)

    signal = power[signal_bin]
    rest = sum(power[k] for k in others)
    if signal <= 0:
        raise AnalysisError(f"no signal in bin {signal_bin}")
    if power[spur_bin] <= 0:
        raise AnalysisError("no noise or distortion, SNDR is undefined")

    sndr = 10 * math.log10(signal / rest)
    harmonic_bins = {}
    for order in HARMONICS:
        folded = order * signal_bin % n
        harmonic_bins[order] = n - folded if folded > nyquist else folded
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / power[spur_bin]),
        "enob_bits": (sndr - 1.76) / 6.02,
        "signal_bin": signal_bin,
        "spur_bin": spur_bin,
        "harmonic_bins": harmonic_bins,
    }
