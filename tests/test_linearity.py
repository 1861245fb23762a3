"""Tests of the ramp DNL and INL."""

import numpy as np
import pytest

from surcap_meas import linearity

HITS = 32
OVERRANGE = 2


def ramp(transitions, hits=HITS):
    """Quantize a dense ramp from -2 LSB to 1026 LSB against the given transitions."""
    count = (1024 + 2 * OVERRANGE) * hits
    levels = -OVERRANGE + (np.arange(count) + 0.5) / hits
    return np.searchsorted(transitions, levels, side="right")


def ideal_transitions():
    return np.arange(1, 1024, dtype=float)


def test_ideal_ramp_is_linear():
    result = linearity.ramp_linearity(ramp(ideal_transitions()))
    assert result.mean_hits == pytest.approx(HITS)
    assert np.nanmax(np.abs(result.dnl)) < 1e-9
    assert np.nanmax(np.abs(result.inl)) < 1e-9
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023]) and np.isnan(result.inl[0])


def test_uneven_hits_stay_near_zero():
    # 20.5 hits a code, so the codes alternate between 20 and 21 hits
    codes = np.clip(np.floor(np.linspace(-2, 1026, 1028 * 41 // 2)), 0, 1023).astype(int)
    result = linearity.ramp_linearity(codes)
    assert np.nanmax(np.abs(result.dnl)) < 0.06
    assert np.nanmax(np.abs(result.inl)) < 0.06


@pytest.mark.parametrize("code, width", [(500, 0.5), (700, -0.25)])
def test_a_wide_or_narrow_code_shows(code, width):
    transitions = ideal_transitions()
    transitions[code:] += width
    transitions[code + 1:] -= width
    result = linearity.ramp_linearity(ramp(transitions))
    print(f"code {code}: DNL {result.dnl[code]:.3f}, INL {result.inl[code + 1]:.3f}")
    assert result.dnl[code] == pytest.approx(width, abs=0.02)
    assert result.dnl[code + 1] == pytest.approx(-width, abs=0.02)
    assert result.inl[code + 1] == pytest.approx(width, abs=0.02)
    assert result.inl[code] == pytest.approx(0.0, abs=0.02)
    assert result.inl[code + 2] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("wide, narrow", [(300, 800), (800, 300)])
def test_extremes_in_either_order(wide, narrow):
    transitions = ideal_transitions()
    transitions[wide:] += 0.4
    transitions[narrow:] -= 0.3
    result = linearity.ramp_linearity(ramp(transitions))
    assert np.nanargmax(result.dnl) == wide
    assert np.nanargmin(result.dnl) == narrow
    assert result.dnl_max == pytest.approx(0.4, abs=0.02)
    assert result.dnl_min == pytest.approx(-0.3, abs=0.02)

    # Endpoint INL from the transitions themselves
    width = (transitions[-1] - transitions[0]) / 1022
    expected = (transitions - transitions[0]) / width - np.arange(1023)
    assert np.max(np.abs(result.inl[1:] - expected)) < 0.02
    assert result.inl_max == pytest.approx(np.max(expected), abs=0.02)
    assert result.inl_min == pytest.approx(np.min(expected), abs=0.02)


def test_too_few_hits_fail():
    with pytest.raises(linearity.LinearityError, match="too few"):
        linearity.ramp_linearity(ramp(ideal_transitions(), hits=10))


@pytest.mark.parametrize(
    "codes, message",
    [
        (np.arange(5, 1024).repeat(20), "end codes"),
        (np.arange(0, 1000).repeat(20), "end codes"),
        (np.append(np.arange(1024).repeat(20), 1024), "outside"),
        (np.append(np.arange(1024).repeat(20), -1), "outside"),
        (np.append(np.arange(1024).repeat(20), 3.5), "not a whole number"),
        (np.append(np.arange(1024).repeat(20), np.nan), "not a whole number"),
        ([], "non-empty"),
        (["a", "b"], "not numbers"),
    ],
)
def test_bad_codes_fail(codes, message):
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.ramp_linearity(codes)


def test_ramp_span_overdrives_both_ends():
    count, start, stop = linearity.ramp_span(1.0)
    assert start < 0 < 1.0 < stop
    assert count / (linearity.FULL_SCALE * (stop - start)) >= linearity.MIN_HITS
