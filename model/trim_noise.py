# ----------------------------------------------------------------------------
# trim_noise.py    Seeded frequency noise played into the trim search
# ----------------------------------------------------------------------------
"""Fractional frequency noise of one part as a seeded time series.

ngspice's devices are silent in transient, so the noise that a trim search
sees is drawn here from the part's own .noise spectra:

    S_y(f) = S_I(f) / I^2 + S_v(f) / (V_trip - V_low)^2

The copy path's current noise moves f in proportion, and the comparator's
input noise moves the trip level of each ramp. Below the series' Nyquist
frequency y(t) is a sum of one sinusoid a bin, each with seeded Gaussian
quadrature amplitudes of variance S_y df, from F_LOW up, so flicker is
common to all windows of one search. Above it the comparator's noise is
independent jitter on each ramp, drawn as white samples of the same
window variance.
"""

import numpy

F_LOW     = 0.01            # lowest noise frequency of a trim
STEP      = 20e-6           # series sample time
DURATION  = 0.12            # longer than a whole search
PER_DECADE = 40


def fractional_spectrum(spectra, swing):
    """Frequency grid and S_y of the copy path and comparator below the grid's top."""
    frequency, copy = spectra["copy"]
    comparator_f, comparator = spectra["comparator"]
    referred = numpy.interp(frequency, comparator_f, comparator / spectra["gain2"])
    if swing <= 0:
        raise ValueError("the ramp's swing must be positive")
    return frequency, copy / spectra["current"] ** 2 + referred / swing ** 2


def jitter_variance(spectra, swing, f_osc, step=STEP):
    """Variance of white y samples that carries the comparator's noise above
    the series' Nyquist frequency as independent jitter on each ramp."""
    frequency, density = spectra["comparator"]
    nyquist = 0.5 / step
    above = frequency >= nyquist
    if numpy.count_nonzero(above) < 2:
        return 0.0
    volts2 = float(numpy.trapezoid(density[above], frequency[above])) / spectra["gain2"]
    return volts2 / (2 * f_osc * step)


def series(frequency, density, seed, jitter=0.0, duration=DURATION, step=STEP, lowest=F_LOW):
    """Seeded y(t) on a grid of step from 0 to duration."""
    frequency, density = numpy.asarray(frequency, float), numpy.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("the spectrum must be two equal rows")
    if numpy.any(density < 0) or not numpy.all(numpy.isfinite(density)):
        raise ValueError("a noise density is negative or not finite")
    nyquist = 0.5 / step
    if frequency[0] > lowest or frequency[-1] < nyquist:
        raise ValueError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {lowest:g} to {nyquist:g} Hz")
    decades = numpy.log10(nyquist / lowest)
    edges = numpy.logspace(numpy.log10(lowest), numpy.log10(nyquist), int(decades * PER_DECADE) + 1)
    centres = numpy.sqrt(edges[:-1] * edges[1:])
    spread = numpy.sqrt(numpy.interp(numpy.log(centres), numpy.log(frequency), density) * numpy.diff(edges))
    generator = numpy.random.default_rng(seed)
    cosine, sine = generator.standard_normal((2, len(centres)))
    time = numpy.arange(int(round(duration / step)) + 1) * step
    phase = 2 * numpy.pi * numpy.outer(time, centres)
    values = numpy.cos(phase) @ (spread * cosine) + numpy.sin(phase) @ (spread * sine)
    if jitter > 0:
        values += generator.normal(0.0, numpy.sqrt(jitter), len(time))
    return time, values


def window_average(time, values, start, length):
    """Mean of y over one window, as the count of that window sees it."""
    keep = (time >= start) & (time <= start + length)
    if numpy.count_nonzero(keep) < 2:
        raise ValueError("the window lies outside the series")
    return float(numpy.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
