"""Aperture delay fit and code errors."""

import numpy
import pytest

from rollcheck import aperture

EDGES = 3e-9 + numpy.arange(64) * 1e-9


def tone(phase=0.4):
    return aperture.Tone(0.86, 0.151, 31 / 64 * 1e9, phase)


def test_quantizer_thresholds():
    assert list(aperture.quantize([0.70, 0.7201, 0.86, 0.999, 1.0001, 1.05])) == [0, 1, 7, 14, 15, 15]


@pytest.mark.parametrize("phase", [0.4, 2.9])
@pytest.mark.parametrize("delay", [150e-12, 37e-12, -80e-12])
def test_known_delay_recovered(phase, delay):
    codes = aperture.quantize(tone(phase)(EDGES + delay))
    found = aperture.fit_delay(codes, EDGES, tone(phase))
    assert found == pytest.approx(delay, abs=5e-12)
    assert aperture.worst_error(aperture.code_errors(codes, EDGES, tone(phase), found)) == 0


def test_late_codes_show_errors_at_zero_delay():
    codes = aperture.quantize(tone()(EDGES + 200e-12))
    assert aperture.worst_error(aperture.code_errors(codes, EDGES, tone(), 0.0)) >= 2


def test_worst_error_either_order():
    assert aperture.worst_error([1, -3, 0]) == 3
    assert aperture.worst_error([0, -3, 1]) == 3
    assert aperture.worst_error([2, -1]) == 2
    assert aperture.worst_error([-1, 2]) == 2


def test_fit_needs_codes():
    with pytest.raises(ValueError):
        aperture.fit_delay([3, 4], EDGES[:2], tone())
    with pytest.raises(ValueError):
        aperture.fit_delay(numpy.full(64, 7), EDGES, tone())
    with pytest.raises(ValueError):
        aperture.worst_error([])


@pytest.mark.parametrize("phase", [0.4, 2.9])
def test_tone_gain_of_ideal_codes(phase):
    codes = aperture.quantize(tone(phase)(EDGES + 60e-12))
    assert 0.985 <= aperture.tone_gain(codes, EDGES, tone(phase)) <= 1.015


def test_tone_gain_of_half_amplitude():
    half = aperture.Tone(0.86, 0.151 / 2, 31 / 64 * 1e9, 0.4)
    codes = aperture.quantize(half(EDGES))
    assert aperture.tone_gain(codes, EDGES, tone()) == pytest.approx(0.5, abs=0.03)


def test_tone_gain_rejects_garbled_codes():
    codes = aperture.quantize(tone()(EDGES)).astype(float)
    with pytest.raises(ValueError):
        aperture.tone_gain(codes[:40], EDGES, tone())
    bad = codes.copy()
    bad[10] = numpy.nan
    with pytest.raises(ValueError):
        aperture.tone_gain(bad, EDGES, tone())
    bad[10] = 23
    with pytest.raises(ValueError):
        aperture.tone_gain(bad, EDGES, tone())
