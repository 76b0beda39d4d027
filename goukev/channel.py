import numpy as np

from goukev.runlog import BenchError

WINDOW_S = 2e-6
BITS = ["t4", "t3", "t2", "t1", "t0"]


def code_at(wave, index, vdd):
    return sum(int(wave[bit][index] > vdd / 2) << (4 - position) for position, bit in enumerate(BITS))


def decisions(wave, vdd):
    """(code, hit) for each sampling window of the search; HIT must hold one level through its window."""
    sampling = wave["sampling"] > vdd / 2
    starts = np.nonzero(sampling[1:] & ~sampling[:-1])[0] + 1
    ends = np.nonzero(~sampling[1:] & sampling[:-1])[0] + 1
    if len(starts) != len(ends) or len(starts) == 0:
        raise BenchError(f"{len(starts)} sampling windows open and {len(ends)} close")
    trials = []
    for start, end in zip(starts, ends):
        hit = wave["hit"][start:end]
        if hit.max() > vdd / 2 and hit.min() < vdd / 2:
            raise BenchError(f"HIT changed inside the window at {wave['time'][start] * 1e6:.3f} us")
        trials.append((code_at(wave, start, vdd), bool(hit.max() > vdd / 2)))
    return trials
