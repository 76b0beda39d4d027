"""Channel bench: power-on reset, trim by the co-simulated search, then a pulse train, with noise
of this corner's .noise spectrum over the whole run, for two seeds.

The levels come from runs of the same corner at code 10000 (the co-simulation can run once in an
ngspice process, so they are separate runs), taken after the same power-on reset as the main run:
the baseline and the 4,000 e- peak, the rising trip point of code 10000 as VTHR ramps across the
baseline, and the noise spectrum at the shaper output from .noise. The search then runs against
VTHR 1/2 LSB past that trip point, VTHR moves 4,000 e- below it, and six pulses arrive, two of them
15 % either side of the threshold. The noise is a PWL drawn from the spectrum with a fixed seed and
added to VTHR, which the comparator compares with the shaper output."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from goukev.channel import BITS, WINDOW_S, code_at, decisions
from goukev.cosim import HALF_LSB_V, LOGIC, NOISE, Runner, code_bits, command
from goukev.counting import count_errors
from goukev.noise import read_spectrum
from goukev.noisegen import noise_series, pwl
from goukev.runlog import BenchError, figure
from goukev.trimcheck import trim_errors
from goukev.waves import read_columns, rising_edges

PULSES = [(17e-6, 6000), (20e-6, 3400), (23e-6, 20000), (26e-6, 4600), (29e-6, 36000), (33e-6, 8000)]
THRESHOLD_E = 4000
COUNT_FROM_S = 16.5e-6
SAMPLE_S = 5e-9
# VTHR reaches the comparator through 10 kOhm and 1 pF
FILTER_S = 10e-9
RUN_S = 36e-6
SEEDS = (1, 2)
# 8 looks a decision, with a shorter park and settle than the product's 64 looks, to fit CI
SEARCH_BUILD = "trim_search_short.vvp"
LOOKS = 8

RESET = "vrst rst_src 0 pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)\nrrst rst_src rst 1k"

PEAK = """goukev channel: baseline and 4,000 e- peak after the power-on reset
{header}
{fixture}
{static}
.control
save v(xch.sh_out) v(vdd)
tran 0.5n 3.3u 0 5n
meas tran base find v(xch.sh_out) at=2.95u
meas tran low min v(xch.sh_out) from=3u to=3.3u
echo "level base_v $&base low_v $&low"
.endc
.end
"""

RAMP = """goukev channel: rising trip point of code 10000 after the power-on reset
{header}
{fixture}
{static}
.control
save v(vthr) v(hit)
tran 1n 7.1u 0 5n
meas tran trip find v(vthr) when v(hit)={half} rise=1
echo "ramp trip_v $&trip"
.endc
.end
"""

MAIN = """goukev channel: power-on reset, co-simulated trim, noisy pulse train
{header}
{fixture}
* VTHR: far below for the operating point, the search level from 0.3 us, the count level from 16 us,
* with the seeded noise over the whole run
vthrlevel thr_level 0 pwl(0 0.2 0.2u 0.2 0.3u {vthr_trim} 16u {vthr_trim} 16.01u {vthr_count})
vnoise noise_raw 0 pwl(
{noise}
+ )
bthr thr_src 0 v = v(thr_level) + v(noise_raw)
* power-on reset of the analog chain, 0.1 to 1.1 us
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)
* 50 MHz clock, 780 cycles: it stops once the search is done
vclk clk 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n 780)
vrstn rstn 0 pwl(0 0 1.5u 0 1.5005u {vdd})
vstart start 0 pwl(0 0 2u 0 2.0005u {vdd} 2.04u {vdd} 2.0405u 0)
""" + LOGIC + """
.control
save v(hit) v(t4_src) v(t3_src) v(t2_src) v(t1_src) v(t0_src) v(done) v(sampling)
tran 0.5n 36u 0 5n
wrdata {wave} v(hit) v(t4_src) v(t3_src) v(t2_src) v(t1_src) v(t0_src) v(done) v(sampling)
echo "main done 1"
.endc
.end
"""


def sensor_line():
    slots = " ".join(f"q{index} = {charge} t{index} = {start:.3g}".replace(" = ", "=")
                     for index, (start, charge) in enumerate(PULSES, start=1))
    return f"xsensor in 0 sensor ileak=0 {slots}"


def measure(root):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, SEARCH_BUILD)

    reset = [("rrst rst 0 1k", RESET.format(vdd=vdd))]
    # the sensor's third slot arrives at 3 us, after the reset
    pulse = ("xsensor in 0 sensor ileak=0 q1=0 t1=0.25u", "xsensor in 0 sensor ileak=0 q1=0 t1=0.25u q3=4000")
    level = runner.run(PEAK, "level", edits=reset + [pulse], vthr=0.2, **code_bits(16))[0]
    baseline, peak = level["base_v"], level["base_v"] - level["low_v"]
    ramp = f"pwl(0 0.2 2.9u 0.2 3u {baseline - 0.01} 7u {baseline + 0.01})"
    trip = runner.run(RAMP, "ramp", edits=reset, vthr_source=ramp, **code_bits(16))[0]["trip_v"]
    if not baseline - 0.01 < trip < baseline + 0.01 or peak <= 0:
        raise BenchError(f"levels out of reach: baseline {baseline} V, trip {trip} V, peak {peak} V")
    vthr_trim, vthr_count = trip + HALF_LSB_V, trip - peak
    noise_v = runner.run(NOISE, "quiet", vthr=0.2, **code_bits(16))[0]["noise_v"]
    frequency, density = read_spectrum(folder / "noise_spectrum.txt")
    figure("vthr_trim_v", vthr_trim)
    figure("vthr_count_v", vthr_count)
    figure("noise_mv", 1e3 * noise_v)

    edits = [("xsensor in 0 sensor ileak=0 q1=0 t1=0.25u", sensor_line()),
             ("rrst rst 0 1k", "rrst rst_src rst 1k")]
    noise = {}
    for seed in SEEDS:
        samples = int(RUN_S / SAMPLE_S) + 1
        noise[seed] = noise_series(frequency, density, SAMPLE_S, samples, seed, filter_s=FILTER_S)
        # rms as the comparator sees it, behind the VTHR filter
        seen = noise_series(frequency, density, SAMPLE_S, samples, seed)
        figure(f"noise_seed{seed}_mv", 1e3 * float(np.std(seen)))

    def main_run(seed):
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(exist_ok=True)
        seed_runner = Runner(seed_folder, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                             SEARCH_BUILD)
        # the main deck brings its own reset source
        seed_runner.run(MAIN, "main", edits=edits, vthr_trim=vthr_trim, vthr_count=vthr_count,
                        noise=pwl(noise[seed], SAMPLE_S), wave="channel.txt")
        return seed_folder / "channel.txt"

    # the seeds' main runs go at once, each in its own folder and ngspice process
    with ThreadPoolExecutor(len(SEEDS)) as pool:
        waves = list(pool.map(main_run, SEEDS))
    figure("errors", sum(seed_errors(wave, vdd, seed) for seed, wave in zip(SEEDS, waves)))


def seed_errors(path, vdd, seed):
    """Wrong trim decisions and wrong counts of one seed's run."""
    wave = read_columns(path, ["hit"] + BITS + ["done", "sampling"])
    if wave["done"][-1] < vdd / 2:
        raise BenchError("the trim search never finished")
    final = code_at(wave, len(wave["time"]) - 1, vdd)
    trials = decisions(wave, vdd, final, LOOKS)
    if len(trials) != 5:
        raise BenchError(f"expected five trim decisions, saw {len(trials)}")
    trim = trim_errors([(code, hit) for code, hit, _ in trials], final)
    figure(f"noisy_decisions_seed{seed}", sum(not clear for _, _, clear in trials))
    after = wave["time"] >= COUNT_FROM_S
    edges = rising_edges(wave["time"][after], wave["hit"][after], 0.3 * vdd, 0.7 * vdd)
    counting = count_errors(edges, [(start, charge > THRESHOLD_E) for start, charge in PULSES], WINDOW_S)
    figure(f"trim_code_seed{seed}", final)
    figure(f"trim_errors_seed{seed}", trim)
    figure(f"count_errors_seed{seed}", counting)
    return trim + counting


if __name__ == "__main__":
    command(measure, "channel")
