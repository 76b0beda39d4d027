import numpy as np

from goukev.runlog import BenchError, figure, main, records

CHARGES = 20
# VTHR 5 mV under the baseline, then at the 4,000 and 30,000 e- peaks
TRAINS = {1: "low", 2: "4ke", 3: "30ke"}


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


def trains(points):
    """The points of each threshold's train, by train number; every train must be whole."""
    grouped = {}
    for point in points:
        if "set" not in point:
            raise BenchError(f"a point has no train number: {point}")
        grouped.setdefault(int(point["set"]), []).append(point)
    if sorted(grouped) != sorted(TRAINS):
        raise BenchError(f"expected trains {sorted(TRAINS)}, read {sorted(grouped)}")
    charges = [point["q_e"] for point in grouped[1]]
    for number, train in grouped.items():
        if len(train) != CHARGES:
            raise BenchError(f"train {number}: expected {CHARGES} charges, read {len(train)}")
        if [point["q_e"] for point in train] != charges:
            raise BenchError(f"train {number} has other charges than train 1")
    return grouped


def check_thresholds(rows):
    """VTHR must fall from train to train: 5 mV under the baseline, then the 4,000 and 30,000 e- peaks."""
    levels = {int(row["set"]): row["vthr_v"] for row in rows if "set" in row and "vthr_v" in row}
    if len(rows) != len(TRAINS) or sorted(levels) != sorted(TRAINS):
        raise BenchError(f"expected a VTHR level for trains {sorted(TRAINS)}, read {len(rows)} lines")
    ordered = [levels[number] for number in sorted(levels)]
    if any(lower >= upper for upper, lower in zip(ordered, ordered[1:])):
        raise BenchError(f"VTHR levels do not fall from train to train: {ordered}")


def measure(text):
    check_thresholds(records(text, "threshold"))
    worst = None
    for number, train in sorted(trains(records(text, "point")).items()):
        charges = [point["q_e"] for point in train]
        peaks = [point["peak_v"] for point in train]
        inl = inl_pct(charges, peaks)
        figure(f"inl_{TRAINS[number]}_pct", inl)
        figure(f"fs_{TRAINS[number]}_mv", 1e3 * peaks[int(np.argmax(charges))])
        worst = inl if worst is None else max(worst, inl)
    figure("inl_pct", worst)


if __name__ == "__main__":
    main(measure)
