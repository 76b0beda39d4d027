from goukev.runlog import BenchError, figure, main, records
from goukev.threshold import threshold_from_trials


def thresholds_by_leakage(trials):
    """Threshold charge at each leakage, from rows with leak_na, q_e and hit."""
    grouped = {}
    for row in trials:
        grouped.setdefault(row["leak_na"], []).append((row["q_e"], row["hit"] > 0.5))
    return {leak: threshold_from_trials(pairs) for leak, pairs in grouped.items()}


def largest_shift_e(thresholds):
    if 0.0 not in thresholds or len(thresholds) < 2:
        raise BenchError("need the threshold without leakage and at least one with it")
    return max(abs(value - thresholds[0.0]) for leak, value in thresholds.items() if leak != 0.0)


def measure(text):
    thresholds = thresholds_by_leakage(records(text, "trial"))
    if set(thresholds) != {0.0, 1.0, 2.0}:
        raise BenchError(f"expected leakages 0, 1 and 2 nA, read {sorted(thresholds)}")
    for leak, value in sorted(thresholds.items()):
        figure(f"thr_{int(leak)}na_e", value)
    figure("thr_shift_e", largest_shift_e(thresholds))


if __name__ == "__main__":
    main(measure)
