import numpy as np

from goukev.runlog import BenchError

WINDOW_S = 2e-6
BITS = ["t4", "t3", "t2", "t1", "t0"]


def code_at(wave, index, vdd):
    return sum(int(wave[bit][index] > vdd / 2) << (4 - position) for position, bit in enumerate(BITS))


def decisions(wave, vdd, final_code=None):
    """(code, hit, clear) for each sampling window of the search, in order.

    A window in which HIT holds one level is clear. Noise at the threshold can make HIT change
    inside a window; such a decision belongs to the noise, and the logic's own choice is taken
    from its final code (the search is MSB first, so window k tried bit 4 - k)."""
    sampling = wave["sampling"] > vdd / 2
    starts = np.nonzero(sampling[1:] & ~sampling[:-1])[0] + 1
    ends = np.nonzero(~sampling[1:] & sampling[:-1])[0] + 1
    if len(starts) != len(ends) or len(starts) == 0:
        raise BenchError(f"{len(starts)} sampling windows open and {len(ends)} close")
    trials = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        high = wave["hit"][start:end] > vdd / 2
        code = code_at(wave, start, vdd)
        if high.all() or not high.any():
            trials.append((code, bool(high[0]), True))
            continue
        if final_code is None or index > 4:
            raise BenchError(f"HIT changed inside the window at {wave['time'][start] * 1e6:.3f} us")
        trials.append((code, bool((final_code >> (4 - index)) & 1), False))
    return trials
