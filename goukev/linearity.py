import numpy as np

from goukev.runlog import BenchError, figure, main, records


def inl_pct(charges, peaks):
    """Largest residual from the least-squares line, in percent of full scale (the largest charge's peak)."""
    charges = np.asarray(charges, float)
    peaks = np.asarray(peaks, float)
    if len(charges) < 3 or len(charges) != len(peaks):
        raise BenchError(f"need three or more (charge, peak) pairs, got {len(charges)} and {len(peaks)}")
    if np.any(peaks <= 0):
        raise BenchError("a peak is not positive")
    slope, offset = np.polyfit(charges, peaks, 1)
    residual = peaks - (slope * charges + offset)
    full_scale = peaks[np.argmax(charges)]
    return 100 * np.max(np.abs(residual)) / full_scale


def measure(text):
    points = records(text, "point")
    if len(points) != 20:
        raise BenchError(f"expected 20 charges, read {len(points)}")
    charges = [point["q_e"] for point in points]
    peaks = [point["peak_v"] for point in points]
    figure("inl_pct", inl_pct(charges, peaks))
    figure("fs_mv", 1e3 * peaks[int(np.argmax(charges))])


if __name__ == "__main__":
    main(measure)
