"""Tests of the known-frequency sine fit."""

import math

import numpy as np
import pytest

from surcap_meas import sinefit

RATE = 500e3
RECORD = 32
FREQUENCY = 13 * RATE / RECORD
PHASE = 1.1
LSB = 1.0 / 1024

# Sample instants as the sine bench reads them, with a little jitter
INSTANTS = 5.1288e-6 + np.arange(RECORD) / RATE + 1e-12 * np.sin(np.arange(RECORD))


def codes(delay, quantize=True):
    level = 0.5 + 0.45 * np.sin(2 * math.pi * FREQUENCY * (INSTANTS - delay) + PHASE)
    return np.floor(level / LSB) if quantize else level / LSB


def test_exact_sine_is_recovered():
    fitted = sinefit.fit(INSTANTS, codes(0.0, quantize=False), FREQUENCY)
    print(f"amplitude {fitted.amplitude:.6f}, offset {fitted.offset:.6f}, residual {fitted.residual_rms:.2e}")
    assert fitted.amplitude == pytest.approx(0.45 / LSB, rel=1e-9)
    assert fitted.offset == pytest.approx(0.5 / LSB, rel=1e-9)
    assert fitted.phase == pytest.approx(PHASE, abs=1e-9)
    assert fitted.residual_rms < 1e-6


@pytest.mark.parametrize("delay", [0.0, 1.5e-9, 20e-9, -3e-9])
def test_delay_is_read_through_quantization(delay):
    fitted = sinefit.fit(INSTANTS, codes(delay), FREQUENCY)
    found = sinefit.delay(fitted.phase, PHASE, FREQUENCY)
    print(f"delay {delay * 1e9:+.2f} ns found as {found * 1e9:+.3f} ns, residual {fitted.residual_rms:.3f} LSB")
    assert found == pytest.approx(delay, abs=0.3e-9)
    assert 0.15 < fitted.residual_rms < 0.4
    assert fitted.sinad_db == pytest.approx(20 * math.log10(fitted.amplitude / math.sqrt(2) / fitted.residual_rms))


def test_quantizer_residual_and_sinad_are_near_theory():
    # 32 coherent samples spread the error unevenly, so allow for it
    fitted = sinefit.fit(INSTANTS, codes(0.0), FREQUENCY)
    print(f"residual {fitted.residual_rms:.4f} LSB, SINAD {fitted.sinad_db:.2f} dB")
    assert fitted.residual_rms == pytest.approx(1 / math.sqrt(12), rel=0.25)
    assert fitted.sinad_db == pytest.approx(6.02 * 10 + 1.76 + 20 * math.log10(0.9), abs=2.5)


def test_delay_wraps_to_half_a_period():
    period = 1 / FREQUENCY
    assert sinefit.delay(PHASE - 0.1, PHASE, FREQUENCY) == pytest.approx(0.1 / (2 * math.pi * FREQUENCY))
    assert sinefit.delay(PHASE + 2 * math.pi - 0.1, PHASE, FREQUENCY) == pytest.approx(0.1 / (2 * math.pi * FREQUENCY))
    assert abs(sinefit.delay(PHASE + math.pi + 1e-9, PHASE, FREQUENCY)) <= period / 2
    assert sinefit.wrap(-math.pi) == math.pi


@pytest.mark.parametrize(
    "times, values, frequency, message",
    [
        (INSTANTS[:3], np.ones(3), FREQUENCY, "cannot fit"),
        (INSTANTS, np.ones(RECORD - 1), FREQUENCY, "do not pair up"),
        (INSTANTS, np.ones(RECORD), 0.0, "not positive"),
        (INSTANTS, np.where(np.arange(RECORD) == 4, np.nan, 1.0), FREQUENCY, "not a finite number"),
        (INSTANTS, np.full(RECORD, 512.0), FREQUENCY, "no sine"),
        (np.arange(8) / RATE, np.arange(8.0), RATE, "do not separate"),
    ],
)
def test_bad_records_are_refused(times, values, frequency, message):
    with pytest.raises(sinefit.FitError, match=message):
        sinefit.fit(times, values, frequency)
