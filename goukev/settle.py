import numpy as np

from goukev.runlog import BenchError, figure, main, records, run_folder
from goukev.waves import read_columns

HALF_LSB_V = 0.36e-3
BIAS_TOLERANCE = 0.02


def settle_time(time, inside, end_s):
    """First time after which every later sample is inside its band; None if the last sample is not."""
    inside = np.asarray(inside, bool)
    if len(time) != len(inside) or len(time) == 0:
        raise BenchError("time and band samples differ in length")
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if time[-1] < end_s:
        raise BenchError(f"the run ended at {time[-1]} s, before {end_s} s")
    return 0.0 if len(outside) == 0 else time[outside[-1] + 1]


def measure(text):
    finals = records(text, "final")
    if len(finals) != 1:
        raise BenchError("expected one 'final' line")
    final = finals[0]
    wave = read_columns(run_folder() / "startup.txt", ["sh_out", "supply", "hit"])
    inside = (np.abs(wave["sh_out"] - final["sh_out_v"]) <= HALF_LSB_V) \
        & (np.abs(wave["supply"] - final["supply_a"]) <= BIAS_TOLERANCE * abs(final["supply_a"])) \
        & (wave["hit"] < 0.3 * final["vdd_v"])
    settled = settle_time(wave["time"], inside, final["end_s"])
    if settled is None:
        # the run's end is a lower bound, past the row's limit, so the row fails as it should
        print("not settled by the end of the run: settle_us is a lower bound")
        settled = wave["time"][-1]
    figure("settle_us", 1e6 * settled)


if __name__ == "__main__":
    main(measure)
