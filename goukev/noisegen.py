"""Seeded noise with the shape of a .noise spectrum, as a PWL source for transient benches."""
import numpy as np

from goukev.runlog import BenchError


def noise_series(frequency, density, step_s, count, seed, span_s=1e-3, filter_s=0.0):
    """`count` samples, `step_s` apart, of gaussian noise whose one-sided density follows
    `density` (V/sqrt(Hz)) at `frequency`, drawn over `span_s` so that slow noise shows as drift.

    filter_s pre-emphasises the series for a first-order filter of that time constant that the
    noise passes through on its way to the circuit, so the circuit sees the spectrum itself.
    Frequencies outside the spectrum, and those below 1/span_s, carry no noise."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0):
        raise BenchError("the spectrum needs rising frequencies and densities of zero or more")
    if step_s <= 0 or count < 2 or span_s < step_s * count:
        raise BenchError(f"{count} samples of {step_s} s do not fit a span of {span_s} s")
    length = 1 << int(np.ceil(np.log2(span_s / step_s)))
    bins = np.fft.rfftfreq(length, step_s)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    level = np.zeros_like(bins)
    floor = np.maximum(density, 1e-30)
    level[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(floor)))
    level *= np.sqrt(1 + (2 * np.pi * bins * filter_s) ** 2)
    generator = np.random.default_rng(seed)
    spectrum = np.sqrt(length * level ** 2 / (2 * step_s)) * (
        generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size)) / np.sqrt(2)
    return np.fft.irfft(spectrum, length)[:count]


def pwl(values, step_s, start_s=0.0):
    """ngspice PWL arguments, one point a line."""
    return "\n".join(f"+ {start_s + index * step_s:.6e} {value:.6e}" for index, value in enumerate(values))
