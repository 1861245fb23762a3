"""Sine fits at a known frequency."""

import math
from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    pass


@dataclass
class Fit:
    """offset + amplitude sin(2 pi frequency t + phase), fitted to values at times."""

    frequency: float
    amplitude: float
    phase: float
    offset: float
    residual: np.ndarray

    @property
    def residual_rms(self):
        return float(np.sqrt(np.mean(self.residual**2)))

    @property
    def sinad_db(self):
        return 20 * math.log10(self.amplitude / math.sqrt(2) / self.residual_rms)

    def at(self, times):
        times = np.asarray(times, dtype=float)
        return self.offset + self.amplitude * np.sin(2 * math.pi * self.frequency * times + self.phase)


def fit(times, values, frequency):
    """Least-squares fit of a sine, its offset and phase, at a known frequency."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise FitError(f"{times.size} times and {values.size} values do not pair up")
    if times.size < 4:
        raise FitError(f"{times.size} points cannot fit three parameters and leave a residual")
    if not (math.isfinite(frequency) and frequency > 0):
        raise FitError(f"frequency {frequency} is not positive")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise FitError("a time or value is not a finite number")

    # Solve on sine, cosine and a constant
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise FitError("the times do not separate sine, cosine and offset")

    amplitude = math.hypot(sine, cosine)
    if amplitude <= 1e-9 * (abs(offset) + 1):
        raise FitError("the values hold no sine at this frequency")
    result = Fit(frequency, amplitude, math.atan2(cosine, sine), float(offset), np.zeros(0))
    result.residual = values - result.at(times)
    return result


def wrap(angle):
    """An angle in radians brought into (-pi, pi]."""
    wrapped = math.remainder(angle, 2 * math.pi)
    return math.pi if wrapped == -math.pi else wrapped


def delay(fitted_phase, source_phase, frequency):
    """How long before the given instants the fitted sine samples the source.

    A converter that samples the source d seconds before each instant t gives
    sin(2 pi f (t - d) + source_phase), so the fitted phase is source_phase -
    2 pi f d. A positive delay samples ahead of the instants.
    """
    return wrap(source_phase - fitted_phase) / (2 * math.pi * frequency)
