"""DNL and INL from ramp codes."""

from dataclasses import dataclass

import numpy as np

FULL_SCALE = 1024
MIN_HITS = 16

# Slow ramp for the histogram: about 20 hits a code, 2 LSB past each end
RAMP_HITS = 20
RAMP_OVERRANGE = 2
RAMP_MARGIN = 440


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    """DNL and INL in LSB, indexed by code.

    dnl[k] is the width of code k over the mean width of codes 1 to 1022,
    less one. inl[k] is the error of the transition from code k - 1 to k
    against the line through the first and the last transition (endpoint
    INL). The end codes have no DNL and code 0 has no INL, so those entries
    are NaN.
    """

    hits: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def mean_hits(self):
        return float(np.mean(self.hits[1:-1]))

    @property
    def dnl_max(self):
        return float(np.nanmax(self.dnl))

    @property
    def dnl_min(self):
        return float(np.nanmin(self.dnl))

    @property
    def inl_max(self):
        return float(np.nanmax(self.inl))

    @property
    def inl_min(self):
        return float(np.nanmin(self.inl))


def ramp_span(vref, full_scale=FULL_SCALE):
    """Conversions, start and stop of a slow ramp that overdrives both ends."""
    lsb = vref / full_scale
    count = RAMP_HITS * (full_scale + 2 * RAMP_OVERRANGE) + RAMP_MARGIN
    return count, -RAMP_OVERRANGE * lsb, vref + RAMP_OVERRANGE * lsb


def histogram(codes, full_scale=FULL_SCALE):
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError("the codes are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise LinearityError("the codes must be one non-empty row")
    bad = np.nonzero(~np.isfinite(values) | (values != np.round(values)))[0]
    if bad.size:
        raise LinearityError(f"code {bad[0]} is {values[bad[0]]}, not a whole number")
    bad = np.nonzero((values < 0) | (values >= full_scale))[0]
    if bad.size:
        raise LinearityError(f"code {bad[0]} is {int(values[bad[0]])}, outside 0 to {full_scale - 1}")
    return np.bincount(values.astype(int), minlength=full_scale)


def ramp_linearity(codes, full_scale=FULL_SCALE, min_hits=MIN_HITS):
    """Histogram DNL and endpoint INL of a slow linear ramp that overdrives both ends."""
    hits = histogram(codes, full_scale)

    # Check that the ramp covers the range densely enough
    if hits[0] == 0 or hits[-1] == 0:
        raise LinearityError("the ramp does not reach both end codes, it must overdrive the range")
    inner = hits[1:-1]
    mean = float(np.mean(inner))
    if mean < min_hits:
        raise LinearityError(f"{mean:.1f} hits a code are too few, at least {min_hits} are needed")

    # Compare each inner code with the mean width
    dnl = np.full(full_scale, np.nan)
    dnl[1:-1] = inner / mean - 1
    inl = np.full(full_scale, np.nan)
    inl[1:] = np.concatenate(([0.0], np.cumsum(dnl[1:-1])))
    return Linearity(hits=hits, dnl=dnl, inl=inl)
