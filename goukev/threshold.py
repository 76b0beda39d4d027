from goukev.runlog import BenchError

TOLERANCE_E = 5


def threshold_from_trials(trials, tolerance=TOLERANCE_E):
    """The charge at which HIT first rises, from (charge, hit) trials of a bisection.

    The answer is the smallest charge that hit; the largest charge that missed must lie below it
    and within the tolerance, and no miss may lie above a hit.
    """
    hits = [charge for charge, hit in trials if hit]
    misses = [charge for charge, hit in trials if not hit]
    if not hits or not misses:
        raise BenchError("the trials do not bracket the threshold")
    lowest_hit, highest_miss = min(hits), max(misses)
    if highest_miss >= lowest_hit:
        raise BenchError(f"HIT is not monotonic in charge: a miss at {highest_miss} e-, a hit at {lowest_hit} e-")
    if lowest_hit - highest_miss > tolerance:
        raise BenchError(f"the bracket {highest_miss}..{lowest_hit} e- is wider than {tolerance} e-")
    return lowest_hit


def bisect(decide, low, high, tolerance=TOLERANCE_E):
    """Bisect decide(charge) -> hit between a miss at low and a hit at high; returns the trials."""
    trials = [(low, decide(low)), (high, decide(high))]
    if trials[0][1] or not trials[1][1]:
        raise BenchError(f"no bracket: HIT {int(trials[0][1])} at {low} e-, {int(trials[1][1])} at {high} e-")
    while high - low > tolerance:
        middle = (low + high) / 2
        hit = decide(middle)
        trials.append((middle, hit))
        if hit:
            high = middle
        else:
            low = middle
    return trials
