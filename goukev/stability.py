"""Second figure of the stability benches: the phase margin that the overshoot of a charge step implies."""
import math

import numpy as np

from goukev.runlog import BenchError, figure, main, records, run_folder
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


def measure(text):
    rows = records(text, "step")
    if len(rows) != 1:
        raise BenchError("expected one 'step' line")
    wave = read_columns(run_folder() / "step.txt", ["out"])
    fraction = overshoot(wave["time"], wave["out"], rows[0]["start_s"])
    figure("overshoot_pct", 100 * max(fraction, 0.0))
    figure("pm_step_deg", phase_margin_deg(max(fraction, 0.0)))
    if fraction < NO_OVERSHOOT:
        print("no overshoot: pm_step_deg is the critically damped margin, a lower bound")


if __name__ == "__main__":
    main(measure)
