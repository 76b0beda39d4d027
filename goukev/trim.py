"""Trim bench: the co-simulated search trims one mismatch sample, then its 4,000 e- threshold is bisected
trimmed and at code 10000. VTHR levels come once from a run of the same corner without mismatch."""
import os
from pathlib import Path

from goukev.cosim import SEARCH, TRIAL, Runner, code_bits, command, nominal_header, nominal_levels
from goukev.runlog import BenchError, figure
from goukev.threshold import bisect, threshold_from_trials
from goukev.trimcheck import CODES

BRACKET_E = (1500, 6500)


def search(runner, vthr):
    row = runner.run(SEARCH, "search", vthr=vthr)[0]
    if row["done_v"] < runner.vdd / 2:
        raise BenchError("the trim search did not finish")
    return sum(int(row[f"t{bit}_v"] > runner.vdd / 2) << bit for bit in range(5))


def threshold_e(runner, vthr, code):
    def decide(charge):
        row = runner.run(TRIAL, "trial", vthr=vthr, charge=charge, **code_bits(code))[0]
        return row["hmax_v"] > runner.vdd / 2
    return threshold_from_trials(bisect(decide, *BRACKET_E))


def measure(root):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    nominal = Runner(folder, root, nominal_header(header, folder), netlist, vdd)
    vthr_trim, vthr_count = nominal_levels(nominal)
    figure("vthr_trim_v", vthr_trim)
    figure("vthr_count_v", vthr_count)

    sample = Runner(folder, root, header, netlist, vdd)
    sample.count = nominal.count
    code = search(sample, vthr_trim)
    figure("trim_code", code)
    untrimmed = threshold_e(sample, vthr_count, 16)
    figure("thr_untrimmed_e", untrimmed)
    # a search that ends at either end of the range has not trimmed this sample
    if code in (0, CODES - 1):
        print(f"no trimmed threshold: the search ran out of range at code {code}")
        return
    # code 10000 was bisected already
    figure("thr_trimmed_e", untrimmed if code == 16 else threshold_e(sample, vthr_count, code))


if __name__ == "__main__":
    command(measure, "trim")
