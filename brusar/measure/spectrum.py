import dataclasses
import math
import numbers

import numpy as np

from brusar.measure import MeasureError

# Refuse shorter records: below 32 samples the SNDR of one ideal 8-bit record swings by
# about 10 dB with the phase of the input, so a single figure says little.
MIN_SAMPLES = 32


@dataclasses.dataclass(frozen=True)
class Figures:
    sndr_db: float
    sfdr_db: float
    enob: float
    amplitude: float  # peak of the signal, in codes
    spur_bin: int  # bin of the largest spur, 1 to N/2


def _whole(value):
    """value as an int, or None when it is not a whole number."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        return None
    value = float(value)
    if not value.is_integer():
        return None
    return int(value)


# RECORD

def cycles(n, where="spectrum"):
    """The odd number of cycles M, prime to n, with M / n closest to one half from below."""
    samples = _whole(n)
    if samples is None:
        raise MeasureError(f"{where}: {n!r} samples is not a whole number")
    if samples < MIN_SAMPLES:
        raise MeasureError(f"{where}: {samples} samples, fewer than {MIN_SAMPLES}")
    m = math.ceil(samples / 2) - 1
    while m % 2 == 0 or math.gcd(m, samples) != 1:
        m -= 1
    return m


def check_record(codes, cycles, where):
    """The codes as a float array, once they make a coherent record of cycles periods."""
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: the record holds something that is not a code") from None
    if codes.ndim != 1:
        raise MeasureError(f"{where}: the record has shape {codes.shape}, not one row of codes")
    n = codes.size
    if n < MIN_SAMPLES:
        raise MeasureError(f"{where}: {n} samples, fewer than {MIN_SAMPLES}")
    if not np.all(np.isfinite(codes)):
        i = int(np.flatnonzero(~np.isfinite(codes))[0])
        raise MeasureError(f"{where}: sample {i} is {codes[i]}, not a code")
    if np.unique(codes).size < 2:
        raise MeasureError(f"{where}: every sample is code {codes[0]:g}, so the record holds no sine")

    m = _whole(cycles)
    if m is None:
        raise MeasureError(f"{where}: {cycles!r} cycles is not a whole number")
    if not 0 < m < n / 2:
        raise MeasureError(f"{where}: {m} cycles in {n} samples does not lie strictly between 0 and {n / 2:g}")
    if m % 2 == 0:
        raise MeasureError(f"{where}: {m} cycles is even")
    if math.gcd(m, n) != 1:
        raise MeasureError(f"{where}: {m} cycles and {n} samples share the factor {math.gcd(m, n)}, "
                           f"so the samples repeat within the record")
    return codes


# FIGURES

def figures(codes, cycles, where):
    """SNDR, SFDR and ENOB of a coherent record, from its FFT with no window."""
    codes = check_record(codes, cycles, where)
    n = codes.size
    m = int(cycles)

    # one-sided power of each bin
    # An interior bin k holds half of a tone whose other half sits in bin n - k, so its
    # power is twice |X|^2 / n^2. The Nyquist bin is its own mirror and counts once.
    spectrum = np.fft.rfft(codes)
    one_sided_power = 2 * np.abs(spectrum) ** 2 / n**2
    if n % 2 == 0:
        one_sided_power[-1] /= 2

    # signal and the rest, DC removed
    signal = one_sided_power[m]
    if not signal > 0:
        raise MeasureError(f"{where}: no signal in bin {m}")
    others = one_sided_power.copy()
    others[0] = 0.0
    others[m] = 0.0
    spur_bin = int(np.argmax(others))

    sndr_db = float(10 * np.log10(signal / np.sum(others)))
    return Figures(sndr_db=sndr_db,
                   sfdr_db=float(10 * np.log10(signal / others[spur_bin])),
                   enob=(sndr_db - 1.76) / 6.02,
                   amplitude=float(np.sqrt(2 * signal)),
                   spur_bin=spur_bin)


def sine_fit(codes, cycles, where):
    """SNDR in dB from a least-squares fit of offset + a cos + b sin at cycles / len(codes).

    On a coherent record the offset, cosine and sine are orthogonal over the samples, so the
    fit takes exactly bins 0 and M of the FFT. By Parseval the mean square of the residual is
    then the power of every other bin, and the result matches figures() up to rounding.
    """
    codes = check_record(codes, cycles, where)
    n = codes.size
    m = int(cycles)

    # keep the phase within one turn for accuracy
    phase = 2 * np.pi * ((m * np.arange(n)) % n) / n
    basis = np.column_stack((np.ones(n), np.cos(phase), np.sin(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ coefficients

    signal = (coefficients[1] ** 2 + coefficients[2] ** 2) / 2
    return float(10 * np.log10(signal / np.mean(residual**2)))


# BENCH INPUT

def amplitude(full_scale, dbfs, where="spectrum"):
    """Peak of a sine at dbfs below a full-scale peak of full_scale / 2."""
    for name, value in (("full scale", full_scale), ("level", dbfs)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"{where}: the {name} {value!r} is not a number")
    if not full_scale > 0:
        raise MeasureError(f"{where}: the full scale {full_scale!r} is not positive")
    if dbfs > 0:
        raise MeasureError(f"{where}: {dbfs!r} dBFS lies above full scale")
    return full_scale / 2 * 10 ** (dbfs / 20)
