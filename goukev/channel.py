import numpy as np

from goukev.runlog import BenchError

WINDOW_S = 2e-6
BITS = ["t4", "t3", "t2", "t1", "t0"]


def code_at(wave, index, vdd):
    return sum(int(wave[bit][index] > vdd / 2) << (4 - position) for position, bit in enumerate(BITS))


def decisions(wave, vdd, final_code=None, looks=1):
    """(code, hit, clear) for each decision of the search, in order, from its sampling windows.

    Each decision takes `looks` windows in a row, one a look. A decision whose HIT holds one level
    through all its windows is clear. Noise at the threshold can make HIT differ between or inside
    them; such a decision belongs to the noise, and the logic's own choice is taken from its final
    code (the search is MSB first, so decision k tried bit 4 - k)."""
    sampling = wave["sampling"] > vdd / 2
    starts = np.nonzero(sampling[1:] & ~sampling[:-1])[0] + 1
    ends = np.nonzero(~sampling[1:] & sampling[:-1])[0] + 1
    if len(starts) != len(ends) or len(starts) == 0:
        raise BenchError(f"{len(starts)} sampling windows open and {len(ends)} close")
    if len(starts) % looks:
        raise BenchError(f"{len(starts)} sampling windows do not make decisions of {looks} looks")
    trials = []
    for index in range(len(starts) // looks):
        group = range(index * looks, (index + 1) * looks)
        high = np.concatenate([wave["hit"][starts[k]:ends[k]] > vdd / 2 for k in group])
        codes = {code_at(wave, starts[k], vdd) for k in group}
        if len(codes) != 1:
            raise BenchError(f"the looks of decision {index} tried codes {sorted(codes)}")
        code = codes.pop()
        if high.all() or not high.any():
            trials.append((code, bool(high[0]), True))
            continue
        if final_code is None or index > 4:
            raise BenchError(f"HIT changed within decision {index} at {wave['time'][starts[index * looks]] * 1e6:.3f} us")
        trials.append((code, bool((final_code >> (4 - index)) & 1), False))
    return trials
