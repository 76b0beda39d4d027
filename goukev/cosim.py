"""ngspice runs of the whole channel for the command benches (trim, channel): fixture, decks, runner."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from goukev.runlog import BenchError, check_operating_point, records

HALF_LSB_V = 0.36e-3
THRESHOLD_E = 4000
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

FIXTURE = """
.include {root}/spice/sensor.spice
.include {root}/spice/channel.spice
.options method=gear reltol=1e-5
vdd vdd 0 {vdd}
iref vdd iref 1u
vrefcsa ref_csa_src 0 dc 0.40 ac 1
rrefcsa ref_csa_src vref_csa 10k
crefcsa vref_csa 0 1p
vrefsh ref_sh_src 0 0.75
rrefsh ref_sh_src vref_sh 10k
crefsh vref_sh 0 1p
rthr thr_src vthr 10k
cthr vthr 0 1p
rrst rst 0 1k
xsensor in 0 sensor ileak=0 q1={charge} t1=0.25u
xch vdd 0 in iref vref_csa vref_sh vthr rst t4 t3 t2 t1 t0 hit channel
chit hit 0 10f
* Newton starts from the design's levels: the baseline holder keeps the shaper output at VREF_SH,
* and the bench current's diode sits near 0.65 V (source stepping alone drives IREF above VDD)
.nodeset v(xch.sh_out)=0.75 v(iref)=0.65
* 200 Newton iterations a gmin or source step, as in the benches' own fixture
.options itl2=200
"""

STATIC_CODE = """
vthr thr_src 0 {vthr_source}
""" + "".join(f"vt{bit} t{bit}_src 0 {{bit{bit}}}\nrt{bit} t{bit}_src t{bit} 1k\n" for bit in range(5))

OPERATING = """goukev channel run: idle baseline
{header}
{fixture}
{static}
.control
op
let baseline = v(xch.sh_out)
echo "idle baseline_v $&baseline"
.endc
.end
"""

RAMP = """goukev channel run: rising trip point of a code
{header}
{fixture}
{static}
.control
save v(vthr) v(hit) v(vdd)
tran 1n 4.6u 0 5n
meas tran supply find v(vdd) at=0.4u
meas tran trip find v(vthr) when v(hit)={half} rise=1
echo "ramp trip_v $&trip vdd_v $&supply"
.endc
.end
"""

# the trim search co-simulated in Icarus, with bridges both ways and 1 kOhm into the T pins
LOGIC = """aadc [clk rstn start hit] [d_clk d_rstn d_start d_hit] to_logic
.model to_logic adc_bridge(in_low={low} in_high={high} rise_delay=0.1n fall_delay=0.1n)
alogic [d_clk d_rstn d_start d_hit] [d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_sampling] search
.model search d_cosim simulation="ivlng" sim_args=["./trim_search.vvp"]
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_sampling] [t4_src t3_src t2_src t1_src t0_src done sampling] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.2n t_fall=0.2n)
""" + "".join(f"rt{bit} t{bit}_src t{bit} 1k\n" for bit in range(5))

SEARCH = """goukev channel run: co-simulated trim search
{header}
{fixture}
vthr thr_src 0 pwl(0 0.2 0.2u 0.2 0.3u {vthr})
vclk clk 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
vrstn rstn 0 pwl(0 0 0.5u 0 0.5005u {vdd})
vstart start 0 pwl(0 0 1u 0 1.0005u {vdd} 1.04u {vdd} 1.0405u 0)
""" + LOGIC + """
.control
save v(t4_src) v(t3_src) v(t2_src) v(t1_src) v(t0_src) v(done)
tran 1n 4.5u 0 5n
""" + "".join(f"meas tran level{bit} find v(t{bit}_src) at=4.4u\n" for bit in range(5)) + """meas tran finished find v(done) at=4.4u
echo "search t4_v $&level4 t3_v $&level3 t2_v $&level2 t1_v $&level1 t0_v $&level0 done_v $&finished"
.endc
.end
"""

NOISE = """goukev channel run: output noise at rest
{header}
{fixture}
{static}
.control
op
noise v(xch.sh_out) vrefcsa dec 20 1 10g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let total = onoise_total
echo "quiet noise_v $&total"
.endc
.end
"""

TRIAL = """goukev channel run: threshold trial
{header}
{fixture}
{static}
.control
save v(xch.sh_out) v(hit) v(vdd)
tran 0.1n 0.4u 0 1n
meas tran base find v(xch.sh_out) at=0.24u
meas tran low min v(xch.sh_out) from=0.25u to=0.4u
meas tran hmax max v(hit) from=0.25u to=0.4u
meas tran supply find v(vdd) at=0.24u
echo "trial base_v $&base hmax_v $&hmax vdd_v $&supply low_v $&low"
.endc
.end
"""


class Runner:
    """ngspice runs in the sample's folder, one thread each."""

    def __init__(self, folder, root, header, netlist, vdd, logic=None):
        self.folder, self.root, self.vdd = Path(folder), Path(root), vdd
        self.header = f".include {header}\n.include {netlist}"
        self.count = 0
        spiceinit = f"set num_threads=1\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath {self.root} )\n" + "".join(
            f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
        (self.folder / ".spiceinit").write_text(spiceinit)
        # ngspice lowercases the d_cosim argument, so the logic is copied beside the decks
        if logic:
            built = self.root / "build" / "cosim" / logic
            if not built.is_file():
                raise BenchError(f"{built} is missing")
            shutil.copy(built, self.folder / "trim_search.vvp")

    def run(self, template, tag, **values):
        return self.execute(self.prepare(template, **values), tag)

    def prepare(self, template, **values):
        """A deck from a template: the fixture with its edits, a static trim code and VTHR."""
        fixture = FIXTURE.format(root=self.root, vdd=self.vdd, charge=values.pop("charge", 0))
        for old, new in values.pop("edits", []):
            if old not in fixture:
                raise BenchError(f"the fixture has no line '{old}'")
            fixture = fixture.replace(old, new)
        # VTHR starts far below the baseline: near its threshold the comparator has no single operating point
        source = values.pop("vthr_source", f"pwl(0 0.2 0.1u 0.2 0.15u {values.get('vthr', 0.2)})")
        levels = {f"bit{bit}": self.vdd * values.get(f"bit{bit}", 0) for bit in range(5)}
        static = STATIC_CODE.format(vthr_source=source, **levels)
        return template.format(header=self.header, fixture=fixture, static=static, root=self.root,
                               vdd=self.vdd, half=self.vdd / 2, low=0.3 * self.vdd, high=0.7 * self.vdd, **values)

    def deck(self, path, tag):
        """A project deck as it stands, with the run's header after its title line."""
        title, _, rest = Path(path).read_text().partition("\n")
        return self.execute(f"{title}\n{self.header}\n{rest}", tag)

    def simulate(self, text):
        """One ngspice run of a deck; its name and log."""
        self.count += 1
        deck = self.folder / f"run_{self.count:02d}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        deck.with_suffix(".log").write_text(log)
        return deck, result.returncode, log

    def execute(self, text, tag):
        deck, returncode, log = self.simulate(text)
        if returncode != 0 or re.search(r"^Error|fatal", log, re.M):
            raise BenchError(f"{deck.name} failed; see {deck.with_suffix('.log').name}")
        check_operating_point(log)
        self.log = log
        rows = records(log, tag)
        if not rows:
            raise BenchError(f"{deck.name} printed no '{tag}' line")
        return rows


def code_bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}


def trip_point(runner, baseline, code, span=0.01):
    """VTHR at which HIT rises as VTHR ramps slowly up across the baseline, at a static code."""
    ramp = f"pwl(0 0.2 0.2u 0.2 0.5u {baseline - span} 4.5u {baseline + span})"
    trip = runner.run(RAMP, "ramp", vthr_source=ramp, **code_bits(code))[0]["trip_v"]
    if not baseline - span < trip < baseline + span:
        raise BenchError(f"code {code} trips at {trip} V, outside {baseline - span:.4f}..{baseline + span:.4f} V")
    return trip


def nominal_levels(runner):
    """Baseline, rising trip point of code 10000 and the 4,000 e- peak, without mismatch."""
    baseline = runner.run(OPERATING, "idle", vthr=0.2, **code_bits(16))[0]["baseline_v"]
    trip = trip_point(runner, baseline, 16)
    trial = runner.run(TRIAL, "trial", vthr=0.2, charge=THRESHOLD_E, **code_bits(16))[0]
    peak = trial["base_v"] - trial["low_v"]
    if peak <= 0:
        raise BenchError(f"nominal peak of {THRESHOLD_E} e- is {peak} V")
    return baseline, trip, peak




def nominal_header(header, folder):
    """The sample's header with every mismatch library swapped for its plain corner."""
    text = Path(header).read_text()
    plain = folder / "nominal_header.spice"
    plain.write_text(re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.M))
    return plain


def command(measure, name):
    """Run a command bench from the project's root; any failure exits non-zero with its reason."""
    try:
        measure(Path.cwd())
    except KeyError as error:
        print(f"{name} bench failed: {error} is not set", file=sys.stderr)
        sys.exit(1)
    except (BenchError, ValueError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
