"""Noise bench: ENC with 1 nA leakage from .noise at the shaper output, its decade bands, and the
share of each block from diagnostic copies of the channel, each run alone with its own operating point."""
import math
import os
from pathlib import Path

import numpy as np

from goukev.cosim import Runner, code_bits, command
from goukev.runlog import BenchError, figure, records

CHARGE_E = 1000
LEAKAGE = "1n"
SPAN = "dec 20 1 10g"
LOWEST_HZ, HIGHEST_HZ = 1.0, 1e10
# a copy may read this much above the whole before its share counts as garbled
EXCESS = 1.01

LINES = ["vbp", "vcp", "vbn", "vcn", "vbk", "vbd"]
# the copies keep the bench's supply, references and VTHR, but not the channel and its sensor
COPY_EDITS = [("iref vdd iref 1u", ""), ("xsensor in 0 sensor ileak=0 q1=0 t1=0.25u", ""),
              ("xch vdd 0 in iref vref_csa vref_sh vthr rst t4 t3 t2 t1 t0 hit channel", ""), ("chit hit 0 10f", ""),
              (".nodeset v(xch.sh_out)=0.75", "")]

def spectrum_run(output):
    """.noise at one output: its spectrum to a file, its total to the log."""
    return f"""noise v({output}) vrefcsa {SPAN}
setplot noise1
wrdata {{spectrum}} onoise_spectrum
setplot noise2
let total = onoise_total
echo "noise noise_v $&total"
"""


QUIET_LINES = "".join(f"vquiet_{line} {line}_q 0 {{{line}}}\n" for line in LINES)

WHOLE = """goukev noise run: whole channel
{header}
{fixture}
{static}
.control
op
echo "levels """ + " ".join(f"{line}_v $&v(xch.{line})" for line in LINES) + """ csa_v $&v(xch.csa_out)"
""" + spectrum_run("xch.sh_out") + """destroy all
save v(xch.sh_out)
tran 0.1n 0.5u 0 0.2n
meas tran base find v(xch.sh_out) at=0.24u
meas tran low min v(xch.sh_out) from=0.25u to=0.5u
let peak = base - low
echo "gain peak_v $&peak"
.endc
.end
"""

# the channel's front end with every bias line from a DC source at the whole run's level
QUIET_BIAS = """goukev noise run: front end on noiseless bias lines
{header}
{fixture}
""" + QUIET_LINES + """
xsensor_q in_q 0 sensor ileak=""" + LEAKAGE + """
xfe_q vdd 0 in_q vref_csa vref_sh vthr 0 vdd 0 0 0 0 csa_q sh_q hit_q """ + " ".join(f"{line}_q" for line in LINES) + """ frontend
.control
op
""" + spectrum_run("sh_q") + """.endc
.end
"""

# the shaper with the comparator and DAC as its load, on noiseless bias lines, fed from a DC source
SHAPER = """goukev noise run: shaper alone on noiseless bias lines
{header}
{fixture}
""" + QUIET_LINES + """
vcsa_s csa_s 0 {csa}
xshaper_s vdd 0 csa_s sh_s vref_sh 0 vbp_q vcp_q vbn_q vcn_q shaper
xwire_s sh_s 0 cparasitic C=5f
xcomp_s vdd 0 sh_s vthr trimp_s trimn_s hit_s vbp_q vbn_q comparator
xdac_s vdd 0 vdd 0 0 0 0 vbd_q trimp_s trimn_s trimdac
xwtp_s trimp_s 0 cparasitic C=2f
xwtn_s trimn_s 0 cparasitic C=2f
.control
op
""" + spectrum_run("sh_s") + """.endc
.end
"""


def read_spectrum(path):
    """A wrdata file of onoise_spectrum: frequency and V/sqrt(Hz), frequency rising."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected two columns")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0) and np.all(density >= 0) and frequency[0] > 0):
        raise BenchError(f"{path} is no spectrum: frequencies must rise and densities be finite and positive")
    return frequency, density


def band_rms(frequency, density, low, high):
    """rms over [low, high] of a density sampled at the given frequencies, each interval as a power law."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise BenchError(f"the band {low:g}..{high:g} Hz is not inside the spectrum {frequency[0]:g}..{frequency[-1]:g} Hz")
    power = 0.0
    for f1, f2, d1, d2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        if d1 > 0 and d2 > 0:
            slope = 2 * math.log(d2 / d1) / math.log(f2 / f1)
            level = d1 * d1 / f1 ** slope
            if abs(slope + 1) < 1e-9:
                power += level * math.log(b / a)
            else:
                power += level * (b ** (slope + 1) - a ** (slope + 1)) / (slope + 1)
        else:
            # a zero density: straight line in power
            p1, p2 = d1 * d1, d2 * d2
            pa = p1 + (p2 - p1) * (a - f1) / (f2 - f1)
            pb = p1 + (p2 - p1) * (b - f1) / (f2 - f1)
            power += (pa + pb) / 2 * (b - a)
    return math.sqrt(power)


def decade_bands(frequency, density):
    """(low, rms) for each whole decade of the spectrum."""
    bands, low = [], 10 ** math.ceil(math.log10(frequency[0]) - 1e-9)
    while low * 10 <= frequency[-1] * (1 + 1e-9):
        bands.append((low, band_rms(frequency, density, low, low * 10)))
        low *= 10
    return bands


def enc_e(noise_v_rms, peak_v, charge_e):
    """Equivalent noise charge: output rms noise over the peak gain per electron."""
    if noise_v_rms <= 0 or peak_v <= 0 or charge_e <= 0:
        raise BenchError(f"noise {noise_v_rms} V, peak {peak_v} V and charge {charge_e} e- must be positive")
    return noise_v_rms * charge_e / peak_v


def remainder(whole, *parts):
    """What is left of the whole (rms) once uncorrelated parts are taken out."""
    left = whole * whole - sum(part * part for part in parts)
    if left < -((EXCESS * EXCESS - 1) * whole * whole):
        raise BenchError(f"the parts ({', '.join(f'{part:.4g}' for part in parts)}) exceed the whole ({whole:.4g})")
    return math.sqrt(max(left, 0.0))


def leakage_share(total_e, no_leakage_e):
    """The leakage's shot noise must show, or the sensor model has gone silent."""
    if total_e <= no_leakage_e:
        raise BenchError(f"ENC with 1 nA ({total_e:.1f} e-) is not above ENC without leakage ({no_leakage_e:.1f} e-)")
    return remainder(total_e, no_leakage_e)


def band_name(low):
    for unit, scale in (("ghz", 1e9), ("mhz", 1e6), ("khz", 1e3), ("hz", 1)):
        if low >= scale:
            return f"band_{low / scale:.0f}{unit}_e"


def spectrum_total(folder, name, printed):
    """The spectrum's own rms, which must agree with ngspice's onoise_total."""
    frequency, density = read_spectrum(folder / name)
    total = band_rms(frequency, density, frequency[0], frequency[-1])
    if abs(total - printed) > 0.02 * printed:
        raise BenchError(f"{name} integrates to {total:.4g} V, ngspice printed {printed:.4g} V")
    return frequency, density


def measure(root):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    runner = Runner(folder, root, header, netlist, float(os.environ["SIGNOFF_VDD"]))
    leak = [("ileak=0", f"ileak={LEAKAGE}")]
    code = code_bits(16)

    quiet = runner.run(WHOLE, "noise", spectrum="spectrum_whole_0na.txt", **code)[0]["noise_v"]
    spectrum_total(folder, "spectrum_whole_0na.txt", quiet)
    whole_deck = dict(spectrum="spectrum_whole_1na.txt", charge=CHARGE_E, edits=leak, **code)
    whole = runner.run(WHOLE, "noise", **whole_deck)[0]["noise_v"]
    levels = records(runner.log, "levels")[0]
    peak = records(runner.log, "gain")[0]["peak_v"]
    frequency, density = spectrum_total(folder, "spectrum_whole_1na.txt", whole)

    bias = {line: levels[f"{line}_v"] for line in LINES}
    front = runner.run(QUIET_BIAS, "noise", spectrum="spectrum_quiet_bias.txt", edits=COPY_EDITS, **bias, **code)[0]["noise_v"]
    spectrum_total(folder, "spectrum_quiet_bias.txt", front)
    shaper = runner.run(SHAPER, "noise", spectrum="spectrum_shaper.txt", csa=levels["csa_v"], edits=COPY_EDITS,
                        **bias, **code)[0]["noise_v"]
    shaper_frequency, shaper_density = spectrum_total(folder, "spectrum_shaper.txt", shaper)

    scale = CHARGE_E / peak
    total_e = enc_e(whole, peak, CHARGE_E)
    no_leakage_e = enc_e(quiet, peak, CHARGE_E)
    leakage_e = leakage_share(total_e, no_leakage_e)
    figure("enc_e", total_e)
    figure("enc_no_leakage_e", no_leakage_e)
    for low, rms in decade_bands(frequency, density):
        figure(band_name(low), rms * scale)

    bias_e = remainder(total_e, front * scale)
    shaper_e = shaper * scale
    figure("share_leakage_e", leakage_e)
    figure("share_bias_lines_e", bias_e)
    figure("share_shaper_e", shaper_e)
    figure("share_shaper_below_100khz_e", band_rms(shaper_frequency, shaper_density, LOWEST_HZ, 1e5) * scale)
    figure("share_csa_e", remainder(front * scale, shaper_e, leakage_e))


if __name__ == "__main__":
    command(measure, "noise")
