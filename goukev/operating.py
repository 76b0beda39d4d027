"""Operating-point bench: the whole channel's DC operating point at reltol 1e-5, with the transient
fallback turned off, over leakage and trim code at the corner it runs at, with VTHR far below the
baseline as every bench starts it, and apart from those with VTHR just under and above the
baseline, which the holder keeps near VREF_SH (0.75 V). Codes 00000 and 11111 load the
comparator's preamp unevenly."""
import itertools
import os
from pathlib import Path

from goukev.cosim import Runner, code_bits, command
from goukev.runlog import BenchError, figure, records

LEAKAGES = ("0", "1n", "2n")
# far below the baseline, as the benches start; then just under it and above it
VTHRS = (0.2, 0.3)
NEAR = (0.74, 0.8)
CODES = (0, 16, 31)
FAILED = "operating point could not be simulated"

OPERATING = """goukev operating point: leakage {leakage}, VTHR {vthr} V, code {code}
{header}
{fixture}
{static}
.control
optran 1 1 1 0 0 0
op
let baseline = v(xch.sh_out)
echo "point baseline_v $&baseline"
.endc
.end
"""


def converged(log):
    """True for a converged operating point, False for a failed one; anything else is an error."""
    if FAILED in log:
        return False
    rows = records(log, "point")
    if len(rows) != 1:
        raise BenchError("the operating point neither converged nor failed")
    return True


def measure(root):
    runner = Runner(Path(os.environ["SIGNOFF_DIR"]), root, os.environ["SIGNOFF_HEADER"],
                    os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    for name, levels in (("op_failures", VTHRS), ("op_failures_near", NEAR)):
        failures = 0
        for leakage, vthr, code in itertools.product(LEAKAGES, levels, CODES):
            text = runner.prepare(OPERATING, leakage=leakage, vthr=vthr, code=code, vthr_source=str(vthr),
                                  edits=[("ileak=0", f"ileak={leakage}")], **code_bits(code))
            deck, _, log = runner.simulate(text)
            if not converged(log):
                failures += 1
                print(f"no operating point: leakage {leakage}A, VTHR {vthr} V, code {code:05b} ({deck.name})")
        figure(name, failures)


if __name__ == "__main__":
    command(measure, "operating")
