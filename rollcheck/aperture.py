"""Aperture delay of a record against its known tone."""

import math

import numpy

# Ladder of the converter
FIRST_THRESHOLD = 0.72
STEP = 0.02
THRESHOLDS = 15


def quantize(volts):
    thresholds = FIRST_THRESHOLD + STEP * numpy.arange(THRESHOLDS)
    return (numpy.asarray(volts, dtype=float)[..., None] > thresholds).sum(-1)


class Tone:
    """offset + amplitude * sin(2 pi frequency t + phase), with t in seconds."""

    def __init__(self, offset, amplitude, frequency, phase=0.0):
        self.offset, self.amplitude, self.frequency, self.phase = offset, amplitude, frequency, phase

    def __call__(self, times):
        return self.offset + self.amplitude * numpy.sin(2 * math.pi * self.frequency * numpy.asarray(times) + self.phase)


def fit_delay(codes, edges, tone):
    """Delay from each sampling edge to the instant that the codes saw, in seconds.

    The codes are fitted with a sine of the tone's frequency, and the delay is
    its phase lead over the tone, wrapped into half a period either side.
    """
    codes = numpy.asarray(codes, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if codes.shape != edges.shape or len(codes) < 4:
        raise ValueError("the fit needs one edge for each code, and four codes at least")
    seen = sine_fit(edges, codes, tone.frequency)
    if seen.amplitude < 1e-9:
        raise ValueError("the codes hold no trace of the tone")
    lead = seen.phase - tone.phase
    lead = (lead + math.pi) % (2 * math.pi) - math.pi
    return refine(codes, edges, tone, lead / (2 * math.pi * tone.frequency))


def sine_fit(times, values, frequency):
    """The tone of a known frequency that fits the values best in least squares."""
    omega = 2 * math.pi * frequency
    basis = numpy.column_stack([numpy.sin(omega * times), numpy.cos(omega * times), numpy.ones_like(times)])
    (sine, cosine, offset), *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return Tone(offset, math.hypot(sine, cosine), frequency, math.atan2(cosine, sine))


def refine(codes, edges, tone, delay, span=20e-12, step=0.25e-12):
    """The middle of the delays near the sine fit that leave the least squared code error.

    The sine fit of a 4-bit record is off by a few picoseconds, which can be
    enough to put a sample on the wrong side of a threshold.
    """
    trials = delay + numpy.arange(-span, span + step / 2, step)
    scores = numpy.array([numpy.square(code_errors(codes, edges, tone, trial)).sum() for trial in trials])
    best = trials[scores == scores.min()]
    return float(best.mean())


def code_errors(codes, edges, tone, delay):
    """Each code less the ideal quantizer's code of the tone at its edge plus the delay."""
    ideal = quantize(tone(numpy.asarray(edges, dtype=float) + delay))
    return numpy.asarray(codes) - ideal


def tone_gain(codes, edges, tone):
    """Amplitude of the tone in the codes, in volts through the ideal step, over the source's."""
    codes = numpy.asarray(codes, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if codes.ndim != 1 or codes.shape != edges.shape or len(codes) < 8:
        raise ValueError("the gain needs one edge for each code, and eight codes at least")
    if not numpy.all(numpy.isfinite(codes)) or codes.min() < 0 or codes.max() > THRESHOLDS:
        raise ValueError(f"the codes are not all between 0 and {THRESHOLDS}")
    if tone.amplitude <= 0:
        raise ValueError("the source tone has no amplitude")
    return sine_fit(edges, codes, tone.frequency).amplitude * STEP / tone.amplitude


def worst_error(errors):
    """Largest error in magnitude, in LSB."""
    errors = numpy.asarray(errors)
    if errors.size == 0:
        raise ValueError("no errors to judge")
    return int(numpy.abs(errors).max())
