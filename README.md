# goukev

goukev is the analog channel of a photon-counting pixel for a CdTe X-ray line scanner, on IHP
SG13G2 with `sg13_lv` MOS only, for 1.08 to 1.32 V and 0 to 70 C. Electrons from a 100 fF pixel
are integrated by a charge-sensitive amplifier whose Krummenacher feedback resets it at a constant
current and sinks the detector's leakage, shaped by a stage whose gain is a ratio of cap_cmim
units, and compared with a global threshold that a 5-bit DAC trims in every pixel. A SystemVerilog
binary search sets the trim code. The channel is linear from the noise floor to 36,000 e-
(160 keV at 4.43 eV per pair).

```
            IREF (bench)                          VTHR (global)
               |                                      |
          +----v----+  VBP VCP VBN VCN VBK VBD        |       T4..T0
          |  bias   |=========================+       |          |
          +---------+                         |       |     +----v----+
 sensor   +---------+   +-----------------+   |  +----v---+ | trimdac |
 100 fF ->|   csa   |-->| shaper          |-->+->|  comp  |<+ IOUTP/N |
 Q, Ileak |Cf, Krum.|   | Cin/Cfsh, OTA   |      | 2-stage|  +---------+
          +----^----+   +--------^--------+      +---+----+
   RST (power-on) +--------------+        SH_OUT falls|HIT --> counter, trim_search
```

## Blocks

| Block | File | Ports, in order | What it does |
|---|---|---|---|
| csa | `xschem/csa.sch` | VDD VSS IN OUT VREF_CSA RST VBP VCP VBN VCN VBK | NMOS-input folded cascode, Cf = 4 x 5 fF; Krummenacher pair on a 12 nA tail, injector gate held by a slow follower; RST shorts the follower |
| shaper | `xschem/shaper.sch` | VDD VSS IN OUT VREF_SH RST VBP VCP VBN VCN | Cin = 6 x 5 fF into a folded-cascode OTA with degenerated fold sources and Cfsh = 4 x 5 fF, gain -1.5; an amplified, bounded-current baseline holder keeps OUT at VREF_SH, boosted while RST is high |
| comparator | `xschem/comparator.sch` | VDD VSS IN VTHR TRIMP TRIMN HIT VBP VBN | continuous-time two-stage comparator with hysteresis and a fixed 20 fF of MIM at IN, so that its state moves the shaper's load little; HIT is high while IN is below the trimmed threshold |
| trimdac | `xschem/trimdac.sch` | VDD VSS T4 T3 T2 T1 T0 VBD IOUTP IOUTN | 5-bit binary current DAC into the comparator; code 10000 is about zero shift |
| bias | `xschem/bias.sch` | VDD VSS IREF VBP VCP VBN VCN VBK VBD | cascode bias bus from a 1 uA bench current sunk at IREF |
| channel | `spice/channel.spice` | VDD VSS IN IREF VREF_CSA VREF_SH VTHR RST T4 T3 T2 T1 T0 HIT | the bias cell, kit buffers on RST, T4..T0 and HIT, and the front end below the bias bus (`frontend`: csa, shaper, comparator, DAC and wire loads) |
| trim_search | `rtl/trim_search.sv` | clk rst_n start hit, trim[4:0] done | binary search of the trim code, MSB first, 50 MHz; each bit is the majority of 64 looks, each taken after parking at 11111 |

The bench references are VREF_CSA = 0.40 V, VREF_SH = 0.75 V and VTHR, each through 10 kOhm with
1 pF. The sensor model (`spice/sensor.spice`) is 100 fF with a DC leakage of 0 to 2 nA, whose shot
noise it adds in `.noise`, and up to six 10 ns charge pulses. Every simulation runs at reltol 1e-5
with abstol 1e-13 and chgtol 1e-15, ten times under ngspice's defaults, because the holder and the
injector move pA and the pulses fC.

## Results

The figures below come from run C11, the clean-clone CI run (`bash .ci/run`) on commit 3006047,
configuration `goukev`, with the csa and shaper on their C-only extracted layouts and the
comparator, trim DAC and bias on their schematics, at the corner and with the bench named in each
row. The schematic column repeats run C3 (commit 56e7289, an earlier design with every block on its
schematic). The sign-off is not passed: everything that fails is on the pending list
(`signoff/pending`). The design notes name the dev runs behind every cause.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Schematic, run C3 (tt / ss_cold / ff_hot) | Status |
|---|---|---|---|---|---|---|
| channel (`channel`): trim and count errors under noise, two seeds | 0 | 0 | | | 1 (run C4) | met |
| count (`count`): wrong counts, pulses 15 % either side of 4,000 and 30,000 e- | 0 | 0 | 0 | 0 | 0 / 0 / 0 | met |
| inl (`linearity`), worst of three VTHR placements | <= 1 % | 0.50 % | 0.38 % | 0.80 % | 0.14 / 0.08 / 0.64 %, one placement | met |
| enc (`noise`), 1 nA, from 1 Hz | <= 140 e- | 189.9 e- | 185.0 e- | 191.5 e- | 189 / 187 / 184 e- | pending |
| gain_spread (`gain`), 30 samples at tt | <= 1.0 % | 0.52 % | | | 0.60 % over 29 | met |
| thr_dispersion (`trim`), 30 samples at tt | <= 60 e- | 30.6 e- over 21 samples, 9 out of range | | | 26.0 e- over 21 | pending |
| thr_dispersion_untrimmed (`trim`), reported | | 737 e- | | | 703 e- over 28 | stretch |
| leakage_shift (`leakage`), 0 to 2 nA, threshold near 4,000 e- | <= 200 e- | 3.9 e- | 0 e- | 0 e- | 3.9 / 7.8 / 0 e- | met |
| recovery_residual (`recovery`) | <= 1 % | 0.28 % | 0.22 % | 0.26 % | 0.25 / 0.19 / 0.22 % | met |
| recovery_reading (`recovery`), 0 and 2 nA | <= 2 % | 4.65 % | 3.40 % | 4.06 % | 3.36 / 2.31 / 2.96 % | pending |
| power (`power`), 1.2 V, 27 C | <= 50 uW | 34.6 uW | | | 34.6 uW | met |
| csa_pm (`stability_csa`), two-port method | >= 50 deg | 78.3 | 79.9 | 77.0 | 80.2 / 82.6 / 78.9 | met |
| csa second figures: Tian probe / step | | 78.5 / >= 76.3 | 80.1 / >= 76.3 | 77.2 / >= 76.3 | | agree within 0.2 deg |
| shaper_pm (`stability_shaper`), Tian probe | >= 50 deg | 66.0 | 66.7 | 62.9 | 57.2 / 58.3 / 54.6 | met |
| shaper second figures: step / VREF_SH injection | | 67.4 / 71.6 | 67.6 / 71.9 | 62.7 / 69.2 | | step within 1.4 deg |
| startup (`startup`), VDD, IREF and references ramp in 10 us, RST high from power-up until 50 us | <= 2,000 us | 327 us | 963 us | 96 us | 239 / 752 / 93 us | met |
| model, logic and flow rows | | | | | | not built, pending |

The linearity bench runs its 20 charges three times: with VTHR 5 mV under the baseline (HIT rises
on the first pulse and stays high), and with VTHR at the 4,000 and the 30,000 e- peak levels of the
count bench, where HIT switches on every pulse above the threshold. The row reads the worst, which
is the 30,000 e- placement at every corner. The placement matters because the comparator's input
capacitance follows IN - VTHR from 12 to 24 fF and the shaper's peak follows its load. Before the
comparator took a fixed 20 fF of MIM at its input, the 30,000 e- placement gave 1.02 % at ff_hot
(design notes). The leakage shift is measured with the threshold near 4,000 e- only, and the
trimmed threshold at 4,000 e- only (pending, threshold-30ke). The startup figures hold for the
bench's power-up sequence, with RST held high from power-up, and other sequences are not measured.

The noise bench splits the ENC with diagnostic copies of the channel, each run alone: at tt in run
C7 the csa gave 149.7 e-, the shaper with the comparator as its load 91.7 e-, the bias lines 72.5 e-
and the leakage 37.7 e-. The ENC, recovery and threshold rows stay pending after three recorded
attempts each (design notes), and the design notes give the analysis that puts the ENC out of reach
with this csa. The fixed load at the comparator lowered the ENC by 2 to 5 e- and raised the recovery
reading error by 0.3 to 0.5 %. Of the 30 trim samples, 7 end at code 11111 and 2 at 00000, so the
threshold dispersion has no figure. The search parks at 11111 and HIT falls only a hysteresis below
its rising trip point, which leaves about 4 mV of range above the nominal code. The two samples at
00000 were not looked into. The 21 samples that trimmed sit at 4,250 e- on average, because the
comparator fires later on a shaped pulse than at its static trip point (213 e- later at tt without
mismatch, by a dev deck on commit 3006047). Both seeds of the channel bench trim and count without
error. The planted layout fault (`tests/faults/csa_cf_via.patch`, a missing via in the Cf array) is
caught by LVS; the planted circuit slip (`tests/faults/shaper_tail_width.patch`, the shaper's tail
entered with one finger's width) is caught by LVS against the drawn shaper (design notes).

Run C11 ended SIGNOFF FAIL on goukev for one item, the pending row of the channel, under which
nothing failed any more, and the row is gone from the pending list. The shaper's own configuration
did not run in C11, because `make check` stops at the first configuration that fails. Run C12, the
clean-clone CI run on commit 3911163 (documents and a deck comment after C11), ended SIGNOFF OPEN on
goukev, csa and shaper with 117 tests passed and the same goukev figures, and the shaper's own
margin was 63.2 to 67.0 deg. C12 took 59.5 minutes, 3,356 s of them goukev's sign-off, over the 30
minutes aimed at (pending, ci-time), because the channel bench starts only after the trim bench's 30
samples.

Sweeps outside CI: `make crossed` runs each block's shortest bench once at 11 crossed corners
(`crossed/crossed.toml`), with the csa and shaper extracted, and the trim DAC has a short bench of
its own there (`benches/trimdac.sp`). Run X4 on commit 3006047 passed at every one of them (design
notes).

## Layout

The csa and shaper cores are drawn by Magic scripts (`layout/csa.tcl`, `layout/shaper.tcl`) that
place the kit's own device and MIM generators and paint their wires and vias; `layout/fixup.py`
adds the two layers that Magic leaves out of rhigh resistors. Both are first cuts, a row of devices
under routing channels with the MIM arrays beside them, clean in the kit's KLayout DRC deck and
matched by netgen (runs C7, C8 and C12, `signoff run` of `signoff/csa.toml` and `signoff/shaper.toml`).
Every goukev row runs with both cores on their C-only extraction.

| Core | Area | Matching | Sensitive nets |
|---|---|---|---|
| csa | 16,354 um2 | Cf: four units in the centre of a 4 x 4 array, ringed by shorted dummies; the Krummenacher pair as one two-finger device with split gates and end dummies; the follower pair side by side with end dummies | IN on a track between two VSS tracks, no VDD beside it |
| shaper | 32,773 um2 | Cin and Cfsh: ten units in one common-centroid array with 18 shorted dummies; the input pair interdigitated A B B A | SUM on its own Metal4 drop between VSS tracks, holder trunks 12 um away; IN on TopMetal1 over a grounded strip |

Extraction adds 1.7 fF between IN and OUT of the csa, about 8 % of Cf, from the MIM top plates'
fringe, so the channel's gain falls by about 9 %, and 12 fF of wiring on IN raises the csa's noise
share (`signoff extract signoff/csa.toml csa` and the linearity bench at tt with and without
`--schematic`, commit cbcc02b). The areas are the sign-off's figures in run C8. The two cores together take about 49,000 um2, five times the 100 um pixel that the wire
estimates assumed; they are not compacted yet.

![csa layout](doc/csa_layout.png)

![shaper layout](doc/shaper_layout.png)

`signoff run signoff/csa.toml` and `signoff/shaper.toml` check DRC, LVS and extraction and the
cell's loop margin on its extracted layout. Both end SIGNOFF OPEN in runs C8 and C12 on their row alone: the
margin is met at every corner, but the bench runs the cell inside the channel, and the sign-off
holds a drawn block's row open while the other blocks in its bench are schematics (both rows are
on the pending list).

## Setting up and running

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice with
d_cosim and Icarus Verilog, xschem, Magic and KLayout's Python module (`$PYTHON_EXE`) for the
layout, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. `make` builds
the netlists and the GDS of every drawn core (`make layout`); `make pictures` draws their PNGs in
`doc/`. Two commands serve a fresh machine:

- `make demo` is the main job: it builds the netlists and the co-simulated logic, then runs the
  whole channel at the typical corner (power-on reset, trim by the logic, a noisy pulse train) and
  prints its figures.
- `make check` is the test command: the measurement tests (pytest), then `signoff run` on every
  configuration in `signoff/`, then the pending list.

`signoff` prints one verdict as its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands on the pending list (`signoff/pending`), which `make check`
prints. While designing, one bench runs at one corner with
`signoff sim signoff/goukev.toml BENCH --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | the channel and the sensor model |
| `rtl/` | the trim search |
| `benches/` | ngspice decks, one a bench, and the d_cosim shell of the trim search |
| `goukev/` | measurements that read the benches' output, and the command benches (noise, stability, trim, channel, operating points) |
| `tests/` | tests of the measurements; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossed/` | the configuration of the crossed corners, outside CI |
| `layout/` | Magic scripts of the drawn cores, the GDS fix-up of their rhigh resistors, the picture script |
| `doc/` | design review table, design notes and layout pictures |
