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
| comparator | `xschem/comparator.sch` | VDD VSS IN VTHR TRIMP TRIMN HIT VBP VBN | continuous-time two-stage comparator with hysteresis; HIT is high while IN is below the trimmed threshold |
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

The figures below are schematic figures from run C3: `signoff run signoff/goukev.toml` on commit
56e7289 (the second shaper, the first-cut csa and the faster comparator), made by
`signoff run signoff/goukev.toml --only faults`, whose clean run is the whole specification, on
2026-12-20, configuration `goukev`, with the bench and corner named in each row; the channel row
comes from run C4, `signoff sim signoff/goukev.toml channel --corner tt` on the commit that brings
this table. The extracted column gives the rows that the drawn csa moves, simulated with the csa
on its extracted netlist and the other blocks on their schematics by
`signoff sim signoff/goukev.toml BENCH --corner CORNER` on commit cbcc02b (later commits keep its
layout), at tt or at
tt / ss_cold / ff_hot as in the other columns; csa_pm there comes from
`signoff run signoff/csa.toml` on the same commit, at three corners. "not run" marks rows that
were not simulated on the extraction. The verdict of the sign-off is
SIGNOFF OPEN: everything that fails is on the pending list (`signoff/pending`), so the channel is
not signed off. The design notes name the dev runs behind every cause.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Extracted | Status |
|---|---|---|---|---|---|---|
| channel (`channel`): trim and count errors under noise, two seeds | 0 | 1 (run C4) | | | not run | pending |
| count (`count`): wrong counts, pulses 15 % either side of 4,000 and 30,000 e- | 0 | 0 | 0 | 0 | 0 at tt | met |
| inl (`linearity`), VTHR 5 mV under the baseline | <= 1 % | 0.14 % | 0.08 % | 0.64 % | 0.13 / 0.10 / 0.49 % | met |
| enc (`noise`), 1 nA, from 1 Hz | <= 140 e- | 189 e- | 187 e- | 184 e- | 200 / 197 / 196 e- | pending |
| gain_spread (`gain`), 30 samples at tt | <= 1.0 % | 0.60 % over 29 samples | | | not run | pending (1 sample stops) |
| thr_dispersion (`trim`), 30 samples at tt | <= 60 e- | 26.0 e- over 21 samples | | | not run | pending (7 out of range, 2 stop) |
| thr_dispersion_untrimmed (`trim`), reported | | 703 e- over 28 samples | | | not run | stretch |
| leakage_shift (`leakage`), 0 to 2 nA | <= 200 e- | 3.9 e- | 7.8 e- | 0 e- | not run | met |
| recovery_residual (`recovery`) | <= 1 % | 0.25 % | 0.19 % | 0.22 % | 0.22 / 0.17 / 0.17 % | met |
| recovery_reading (`recovery`), 0 and 2 nA | <= 2 % | 3.36 % | 2.31 % | 2.96 % | 2.83 / 2.14 / 1.88 % | pending |
| power (`power`), 1.2 V, 27 C | <= 50 uW | 34.6 uW | | | not run | met |
| csa_pm (`stability_csa`), two-port method | >= 50 deg | 80.2 | 82.6 | 78.9 | 78.6 / 81.0 / 77.5 | met |
| csa second figures: Tian probe / step | | 80.3 / >= 76.3 | 82.7 / >= 76.3 | 79.0 / >= 76.3 | | agree within 0.2 deg |
| shaper_pm (`stability_shaper`), Tian probe | >= 50 deg | 57.2 | 58.3 | 54.6 | not run | met |
| shaper second figures: step / VREF_SH injection | | 53.6 / 62.3 | 55.2 / 62.9 | 52.2 / 62.1 | | step within 3.5 deg |
| startup (`startup`) | <= 2,000 us | 239 us | 752 us | 93 us | not run | met |
| model, logic and flow rows | | | | | | not built, pending |

The noise bench splits the ENC with diagnostic copies of the channel, each run alone: at tt the
csa gives 151 e-, the shaper with the comparator as its load 89 e- (14 e- of it below 100 kHz,
where the holder acts), the bias lines 62 e- and the leakage 34 e-. With the shaper drawn the
ENC at tt is 182.6 e- against 193.1 e- on the schematic of the same commit: the shaper's share is
83.8 e- (91.6 e-), of which 26.0 e- (13.9 e-) below 100 kHz, where the holder's nodes still couple
into the summing node (design notes, Layout). The operating-point bench
(`operating`, run with `signoff sim` while designing, since no row reads it) found every operating
point that the benches start from at every corner (`signoff sim signoff/goukev.toml operating` on
commit 7827107, the circuits of run C3), and again with the shaper drawn (commit f57f648),
where more of the points near the baseline fail than on the schematic (design notes). The trimmed
thresholds sit near 4,370 e- rather than 4,000 e-, because VTHR is placed at the 4,000 e- peak
and the comparator needs overdrive and time to fire. The planted circuit fault
(`tests/faults/shaper_tail_width.patch`, the shaper's tail entered with one finger's width) was
caught through the inl row in run C3 (1.68 % at ss_cold). The clean-clone CI runs C5 (commit
7421faa) and C6 (commit bb40dec, `bash .ci/run`) gave every figure of this table again; C5 ended on
a goal that has since been removed (design notes), and C6 ended SIGNOFF OPEN with 74 tests passed,
after 1,452 s of sign-off and 24 minutes in all on 8 cores.

Sweeps outside CI: `make crossed` runs each block's shortest bench once at the crossed corners
(`crossed/crossed.toml`); its results are in the design notes.

## Layout

The csa and shaper cores are drawn by Magic scripts (`layout/csa.tcl`, `layout/shaper.tcl`) that
place the kit's own device and MIM generators and paint their wires and vias; `layout/fixup.py`
adds the two layers that Magic leaves out of rhigh resistors. Both are first cuts, a row of devices
under routing channels with the MIM arrays beside them, clean in the kit's KLayout DRC deck and
matched by netgen. Every goukev row runs with both cores on their C-only extraction.

| Core | Area | Matching | Sensitive nets |
|---|---|---|---|
| csa | 16,354 um2 | Cf: four units in the centre of a 4 x 4 array, ringed by shorted dummies; the Krummenacher pair as one two-finger device with split gates and end dummies; the follower pair side by side with end dummies | IN on a track between two VSS tracks, no VDD beside it |
| shaper | 32,773 um2 | Cin and Cfsh: ten units in one common-centroid array with 18 shorted dummies; the input pair interdigitated A B B A | SUM on its own Metal4 drop between VSS tracks, holder trunks 12 um away; IN on TopMetal1 over a grounded strip |

Extraction adds 1.7 fF between IN and OUT of the csa, about 8 % of Cf, from the MIM top plates'
fringe, so the channel's gain falls by about 9 %, and 12 fF of wiring on IN raises the csa's noise
share. The two cores together take about 49,000 um2, five times the 100 um pixel that the wire
estimates assumed; they are not compacted yet.

![csa layout](doc/csa_layout.png)

![shaper layout](doc/shaper_layout.png)

`signoff run signoff/csa.toml` and `signoff/shaper.toml` check DRC, LVS and extraction and the
cell's loop margin on its extracted layout. Each ends SIGNOFF FAIL on its row alone: the margin is
met at every corner, but the bench runs the cell inside the channel, and the sign-off holds a drawn
block's row open while the other blocks in its bench are schematics (both rows are on the pending
list).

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
