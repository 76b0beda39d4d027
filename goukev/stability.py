"""Stability benches of the csa and shaper loops, in the channel: the project deck (csa: return ratio
from two-port admittances; shaper: injection at VREF_SH, and the OTA's DC gain), Tian's probe in a
copy of the cell, and the phase margin that the overshoot of a charge step implies.

The csa's row takes the two-port figure and the shaper's the probe's, because injection at the
OTA's non-inverting input reads the shaper's margin high."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from goukev.cosim import Runner, command
from goukev.probe import probe_margin
from goukev.runlog import BenchError, NUMBER, figure, records
from goukev.waves import read_columns

PEAK_WINDOW_S = 30e-9
FIT_WINDOW_S = (40e-9, 120e-9)
# below this overshoot the loop is taken as critically damped, and its margin as a lower bound
NO_OVERSHOOT = 1e-3


def overshoot(time, signal, start):
    """Overshoot of a step that starts at `start`, against its plateau.

    The plateau may decay (the Krummenacher discharge does): an exponential fitted to the plateau
    is extrapolated back under the peak. The sign of the step does not matter.
    """
    before = (time > start - 20e-9) & (time <= start)
    fit = (time >= start + FIT_WINDOW_S[0]) & (time <= start + FIT_WINDOW_S[1])
    peak = (time > start) & (time <= start + PEAK_WINDOW_S)
    if before.sum() < 2 or fit.sum() < 4 or peak.sum() < 4:
        raise BenchError("the step record does not cover the baseline, the peak and the plateau")
    step = signal - signal[before].mean()
    plateau = step[fit]
    sign = np.sign(plateau.mean())
    if sign == 0 or np.any(sign * plateau <= 0):
        raise BenchError("the step has no plateau of one sign")
    slope, intercept = np.polyfit(time[fit], np.log(sign * plateau), 1)
    if slope > 1 / FIT_WINDOW_S[0]:
        raise BenchError("the plateau grows after the step")
    level = sign * np.exp(intercept + slope * time[peak])
    return float(np.max(step[peak] / level) - 1)


def phase_margin_deg(fraction):
    """Phase margin of the second-order loop whose closed-loop step overshoots by `fraction`."""
    if fraction < 0 or fraction >= 1:
        raise BenchError(f"overshoot {fraction:.3g} is outside 0..1")
    if fraction < NO_OVERSHOOT:
        damping = 1.0
    else:
        logarithm = math.log(fraction)
        damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan2(2 * damping, math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def wrapped_deg(margin):
    """A margin read from a continuous phase, brought into -180..180 deg: cph may carry whole turns."""
    if not math.isfinite(margin):
        raise BenchError(f"phase margin {margin} is not a number")
    return (margin + 180.0) % 360.0 - 180.0 if not -180.0 < margin <= 180.0 else margin


def printed(log):
    """The deck's own figures, 'name = value'."""
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", log, re.M)}


def measure(root, cell):
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    float(os.environ["SIGNOFF_VDD"]))
    start = runner.deck(root / "benches" / f"stability_{cell}.sp", "step")[0]["start_s"]
    figures = printed(runner.log)
    if "pm_deg" not in figures:
        raise BenchError(f"the stability_{cell} deck printed no pm_deg")
    wave = read_columns(folder / "step.txt", ["out"])
    fraction = max(overshoot(wave["time"], wave["out"], start), 0.0)
    probe, crossover = probe_margin(runner, root, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), cell)

    figures["pm_deg"] = wrapped_deg(figures["pm_deg"])
    probe = wrapped_deg(probe)
    if cell == "shaper":
        figures["pm_injection_deg"] = figures.pop("pm_deg")
        figures["pm_deg"] = probe
    else:
        figures["pm_probe_deg"] = probe
    figures["probe_crossover_mhz"] = crossover / 1e6
    figures["overshoot_pct"] = 100 * fraction
    figures["pm_step_deg"] = phase_margin_deg(fraction)
    for name, value in figures.items():
        figure(name, value)
    if fraction < NO_OVERSHOOT:
        print("no overshoot: pm_step_deg is the critically damped margin, a lower bound")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("csa", "shaper"):
        print("usage: python3 -m goukev.stability csa|shaper", file=sys.stderr)
        sys.exit(2)
    command(lambda root: measure(root, sys.argv[1]), f"stability_{sys.argv[1]}")
