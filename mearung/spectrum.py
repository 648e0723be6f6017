import math
from dataclasses import dataclass

import numpy as np

from mearung import MearungError

LEVELS = 32
PHASE_LIMIT_RAD = math.pi / 2    # fundamental against the stimulus, a quarter turn or more is a swapped sign
# One code step in one sample of 128 puts -60 dBFS in every bin, so a fundamental
# below this has cancelled to rounding and carries no phase to check.
SILENT_DBFS = -120.0


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    signal_dbfs: float
    spur_bin: int
    spur_dbfs: float
    phase_error_rad: float      # fundamental's phase less the stimulus's


def _whole(value, what, source):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MearungError(f"{source}: {what} must be a whole number, not {value!r}")
    return int(value)


def _record(codes, samples, levels, source):
    if codes is None:
        raise MearungError(f"{source}: no code record")
    if isinstance(codes, np.ndarray) and codes.dtype.kind in "iuf":
        values = codes
        if values.ndim != 1:
            raise MearungError(f"{source}: the code record must be one list of codes, not of shape {values.shape}")
    else:
        try:
            items = list(codes)
        except TypeError:
            raise MearungError(f"{source}: the code record is not a list of codes") from None
        for index, value in enumerate(items):
            if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise MearungError(f"{source}: code {index} is {value!r}, not a whole number")
        values = np.array(items, dtype=float)
    if len(values) < samples:
        raise MearungError(f"{source}: the code record holds {len(values)} codes, shorter than its "
                           f"{samples} samples")
    if len(values) > samples:
        raise MearungError(f"{source}: the code record holds {len(values)} codes, longer than its "
                           f"{samples} samples")

    values = values.astype(float)
    bad = np.flatnonzero(~np.isfinite(values) | (values != np.round(values)))
    if bad.size:
        raise MearungError(f"{source}: code {bad[0]} is {values[bad[0]]:g}, not a whole number")
    outside = np.flatnonzero((values < 0) | (values > levels - 1))
    if outside.size:
        raise MearungError(f"{source}: code {outside[0]} is {values[outside[0]]:g}, outside 0 to {levels - 1}")
    return values


def check_tone(samples, cycles, source):
    """Sample and cycle counts of a coherent record below the Nyquist bin."""
    samples = _whole(samples, "the sample count", source)
    cycles = _whole(cycles, "the cycle count", source)
    if cycles < 1 or 2 * cycles >= samples:
        raise MearungError(f"{source}: {cycles} cycles in {samples} samples is not between 1 cycle and "
                           f"the Nyquist bin")
    if math.gcd(cycles, samples) != 1:
        raise MearungError(f"{source}: {cycles} cycles and {samples} samples share the factor "
                           f"{math.gcd(cycles, samples)}, so the record is not coherent")
    return samples, cycles


def _wrapped(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def analyse(codes, samples, cycles, phase_rad, levels=LEVELS, source="code record"):
    """SNDR, SFDR and the largest spur of a coherent record, without a window.

    Codes are offset binary, read back at the middle of their bins. The stimulus is
    sin(2 pi cycles n / samples + phase_rad) at sample n. DC is left out of the noise.
    """
    samples, cycles = check_tone(samples, cycles, source)
    levels = _whole(levels, "the number of levels", source)
    if levels < 2:
        raise MearungError(f"{source}: a quantiser needs 2 or more levels, not {levels}")
    if isinstance(phase_rad, bool) or not isinstance(phase_rad, (int, float)) or not math.isfinite(phase_rad):
        raise MearungError(f"{source}: the stimulus phase must be a finite number, not {phase_rad!r}")
    values = _record(codes, samples, levels, source) - (levels - 1) / 2

    # ONE-SIDED POWER IN LSB SQUARED
    spectrum = np.fft.rfft(values) / samples
    power = 2 * np.abs(spectrum) ** 2
    if samples % 2 == 0:
        power[-1] /= 2
    full_scale = (levels / 2) ** 2 / 2

    signal = power[cycles]
    if 10 * math.log10(max(signal, 1e-300) / full_scale) < SILENT_DBFS:
        raise MearungError(f"{source}: the record holds no fundamental at bin {cycles}")
    others = power.copy()
    others[[0, cycles]] = 0
    noise = float(np.sum(others))
    spur_bin = int(np.argmax(others))
    spur = float(others[spur_bin])

    # SIGN AGAINST THE STIMULUS
    # A sine of phase p has its bin at angle p - pi/2.
    error = _wrapped(float(np.angle(spectrum[cycles])) + math.pi / 2 - phase_rad)
    if abs(error) >= PHASE_LIMIT_RAD:
        raise MearungError(f"{source}: the fundamental lies {math.degrees(error):+.1f} degrees from the "
                           f"stimulus, so the record's sign is swapped")

    def decibels(ratio):
        return 10 * math.log10(ratio) if ratio > 0 else math.inf

    return Spectrum(sndr_db=decibels(signal / noise) if noise else math.inf,
                    sfdr_db=decibels(signal / spur) if spur else math.inf,
                    signal_dbfs=10 * math.log10(signal / full_scale),
                    spur_bin=spur_bin,
                    spur_dbfs=10 * math.log10(spur / full_scale) if spur else -math.inf,
                    phase_error_rad=error)


def stimulus(samples, cycles, phase_rad, amplitude_dbfs, levels=LEVELS):
    """Input at each sampling edge in LSB, zero at the middle of the range."""
    samples, cycles = check_tone(samples, cycles, "stimulus")
    index = np.arange(samples)
    return levels / 2 * 10 ** (amplitude_dbfs / 20) * np.sin(2 * math.pi * cycles * index / samples + phase_rad)


def quantise(values_lsb, levels=LEVELS):
    """Ideal flash codes: how many of the thresholds at -levels/2 + 1 to levels/2 - 1 LSB lie below each value."""
    values = np.asarray(values_lsb, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MearungError("a quantiser input must be finite")
    thresholds = np.arange(1, levels) - levels / 2
    return np.searchsorted(thresholds, values, side="left")


def ideal_codes(samples, cycles, phase_rad, amplitude_dbfs, levels=LEVELS):
    return quantise(stimulus(samples, cycles, phase_rad, amplitude_dbfs, levels), levels)
