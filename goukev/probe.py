"""Return ratio of the csa and shaper loops by Tian's method, from a copy of each cell whose
amplifier input is cut from its summing node and joined again through a probe.

The copy replaces the cell in the channel, so the loop keeps the channel's loads. The probe is a
series voltage source from the summing node (the feedback network's side) to the amplifier's
gate, and a current source into the summing node; one AC run drives each."""
import re

from goukev.cosim import code_bits
from goukev.runlog import BenchError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# cell: summing net inside the cell, its node in the channel, the cell's instance in the channel
LOOPS = {
    "csa": ("IN", "in", "xch.xfe.xcsa"),
    "shaper": ("SUM", "xch.xfe.xshaper.sum", "xch.xfe.xshaper"),
}

PROBE = """goukev loop probe: {cell}
{header}
{fixture}
{static}
{copy}
.control
op
alter vrefcsa acmag = 0
ac dec 40 100 10g
alter v.{instance}.vprobe acmag = 0
alter i.{instance}.iprobe acmag = 1
ac dec 40 100 10g
let vx1 = ac1.v({node})
let ix1 = ac1.v.{instance}.vprobe#branch
let vx2 = ac2.v({node})
let ix2 = ac2.v.{instance}.vprobe#branch
let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=last
meas ac phase find loop_ph at=crossover
let pm = 180 + phase
echo "probe pm_deg $&pm crossover_hz $&crossover"
.endc
.end
"""


def subcircuit(netlist, cell):
    """The lines of one .subckt block, its first and last line included."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return match.group(0).splitlines()


def probed_copy(netlist, cell, net):
    """Subcircuit CELL_probed: every MOS gate on `net` moves to probe_gate, joined to `net` by the probe."""
    lines = subcircuit(netlist, cell)
    lines[0] = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_probed", lines[0], flags=re.I)
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in MOS and words[2].lower() == net.lower():
            words[2] = "probe_gate"
            lines[index] = " ".join(words)
            moved += 1
    if moved == 0:
        raise BenchError(f"no transistor of {cell} has its gate on {net}")
    probe = [f"vprobe {net} probe_gate dc 0 ac 1", f"iprobe 0 {net} dc 0 ac 0"]
    return "\n".join(lines[:-1] + probe + lines[-1:])


def channel_with(channel, cell):
    """The channel's text with the cell's instance taking the probed copy."""
    pattern = rf"^(x{cell}\s[^\n]*\s){cell}\s*$"
    text, count = re.subn(pattern, rf"\g<1>{cell}_probed", channel, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"the channel has {count} instances of {cell}, expected one")
    return text


def probe_margin(runner, root, netlist, cell):
    """Phase margin (deg) and crossover (Hz) of the cell's loop, probed in the channel."""
    net, node, instance = LOOPS[cell]
    channel = (root / "spice" / "channel.spice").read_text()
    edits = [(f".include {root}/spice/channel.spice", channel_with(channel, cell))]
    if cell == "csa":
        edits.append(("ileak=0", "ileak=1n"))
    row = runner.run(PROBE, "probe", cell=cell, copy=probed_copy(netlist, cell, net), node=node,
                     instance=instance, edits=edits, vthr_source="0.74", **code_bits(16))[0]
    return row["pm_deg"], row["crossover_hz"]
