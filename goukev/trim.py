"""Trim bench: the co-simulated search trims one mismatch sample, then its 4,000 e- threshold is bisected
at code 10000 and at the trimmed code. VTHR levels come once from a run of the same corner without mismatch."""
import os
from pathlib import Path

from goukev.cosim import HALF_LSB_V, SEARCH, THRESHOLD_E, TRIAL, Runner, code_bits, command, nominal_header, nominal_levels, trip_point
from goukev.runlog import BenchError, figure
from goukev.threshold import bisect, threshold_from_trials
from goukev.trimcheck import CODES

BRACKET_E = (1500, 6500)
# the trimmed threshold is first bisected this close to its prediction from the two trip points
NARROW_E = 60
# offset and trim shift together stay inside this span around the nominal baseline
TRIP_SPAN_V = 0.025
# These runs carry no noise, so the search decides each bit from eight looks in a row rather than
# the product's looks spread over microseconds; the decisions are the same and the runs 3.6 times shorter.
SEARCH_BUILD = "trim_search_quiet.vvp"


def search(runner, vthr):
    row = runner.run(SEARCH, "search", vthr=vthr)[0]
    if row["done_v"] < runner.vdd / 2:
        raise BenchError("the trim search did not finish")
    return sum(int(row[f"t{bit}_v"] > runner.vdd / 2) << bit for bit in range(5))


def threshold_e(runner, vthr, code, bracket):
    def decide(charge):
        row = runner.run(TRIAL, "trial", vthr=vthr, charge=charge, **code_bits(code))[0]
        return row["hmax_v"] > runner.vdd / 2
    return threshold_from_trials(bisect(decide, *bracket))


def predicted_threshold_e(reference_e, trip_v, reference_trip_v, peak_v, charge_e):
    """Threshold at another code: a higher trip point needs that much more charge at the same gain."""
    if peak_v <= 0 or charge_e <= 0:
        raise BenchError(f"peak {peak_v} V of {charge_e} e- gives no gain")
    return reference_e + (trip_v - reference_trip_v) * charge_e / peak_v


def measure(root):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    nominal = Runner(folder, root, nominal_header(header, folder), netlist, vdd, SEARCH_BUILD)
    baseline, trip, peak = nominal_levels(nominal)
    vthr_trim, vthr_count = trip + HALF_LSB_V, trip - peak
    figure("vthr_trim_v", vthr_trim)
    figure("vthr_count_v", vthr_count)

    sample = Runner(folder, root, header, netlist, vdd, SEARCH_BUILD)
    sample.count = nominal.count
    code = search(sample, vthr_trim)
    figure("trim_code", code)
    untrimmed = threshold_e(sample, vthr_count, 16, BRACKET_E)
    figure("thr_untrimmed_e", untrimmed)
    # a search that ends at either end of the range has not trimmed this sample
    if code in (0, CODES - 1):
        print(f"no trimmed threshold: the search ran out of range at code {code}")
        return
    if code == 16:
        figure("thr_trimmed_e", untrimmed)
        return

    guess = predicted_threshold_e(untrimmed, trip_point(sample, baseline, code, TRIP_SPAN_V),
                                  trip_point(sample, baseline, 16, TRIP_SPAN_V), peak, THRESHOLD_E)
    figure("thr_predicted_e", guess)
    try:
        trimmed = threshold_e(sample, vthr_count, code, (guess - NARROW_E, guess + NARROW_E))
    except BenchError as error:
        print(f"the narrow bracket missed ({error}); bisecting the whole bracket")
        trimmed = threshold_e(sample, vthr_count, code, BRACKET_E)
    figure("thr_trimmed_e", trimmed)


if __name__ == "__main__":
    command(measure, "trim")
