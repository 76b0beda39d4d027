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
| shaper | `xschem/shaper.sch` | VDD VSS IN OUT VREF_SH RST VBP VCP VBN VCN | Cin = 3 x 5 fF into a folded-cascode OTA with Cfsh = 2 x 5 fF, gain -1.5; slow DC path to VREF_SH, fast while RST is high |
| comparator | `xschem/comparator.sch` | VDD VSS IN VTHR TRIMP TRIMN HIT VBP VBN | continuous-time two-stage comparator with hysteresis; HIT is high while IN is below the trimmed threshold |
| trimdac | `xschem/trimdac.sch` | VDD VSS T4 T3 T2 T1 T0 VBD IOUTP IOUTN | 5-bit binary current DAC into the comparator; code 10000 is about zero shift |
| bias | `xschem/bias.sch` | VDD VSS IREF VBP VCP VBN VCN VBK VBD | cascode bias bus from a 1 uA bench current sunk at IREF |
| channel | `spice/channel.spice` | VDD VSS IN IREF VREF_CSA VREF_SH VTHR RST T4 T3 T2 T1 T0 HIT | the five cells, wire loads, and kit buffers on RST, T4..T0 and HIT |
| trim_search | `rtl/trim_search.sv` | clk rst_n start hit, trim[4:0] done | binary search of the trim code, MSB first, 50 MHz |

The bench references are VREF_CSA = 0.40 V, VREF_SH = 0.75 V and VTHR, each through 10 kOhm with
1 pF. The sensor model (`spice/sensor.spice`) is 100 fF with a DC leakage of 0 to 2 nA, whose shot
noise it adds in `.noise`, and up to six 10 ns charge pulses.

## Results

All figures below are schematic figures of the first cut, from run C2: `bash .ci/run` (which runs
`make check`, and with it `signoff run signoff/goukev.toml`) on a clean clone of the commit that brings
this table, on 2026-12-19, configuration `goukev`, with the bench and corner named in each row. The verdict of
that run is SIGNOFF OPEN: everything that failed is on the pending list, so the channel is not
signed off.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| channel (`channel`): trim and count errors, whole channel with its logic | 0 | 0 | | | met |
| count (`count`): wrong counts, thresholds near 4,000 and 30,000 e- | 0 | 0 | 0 | 0 | met |
| inl (`linearity`) | <= 1 % | 0.88 % | 0.29 % | 1.49 % | pending |
| enc (`noise`), 1 nA | <= 140 e- | 196 e- | no operating point | 210 e- | pending |
| gain_spread (`gain`), 30 samples at tt | <= 1.0 % | 0.84 % over 28 samples | | | pending (2 samples stop) |
| thr_dispersion (`trim`), 30 samples at tt | <= 60 e- | 70.7 e- over 21 samples | | | pending (9 samples stop) |
| thr_dispersion_untrimmed (`trim`), reported | | 349 e- over 22 samples | | | stretch |
| leakage_shift (`leakage`), 0 to 2 nA | <= 200 e- | 35 e- | no operating point | 16 e- | pending |
| recovery_residual (`recovery`) | <= 1 % | 0.15 % | 0.11 % | 1.71 % | pending |
| recovery_reading (`recovery`) | <= 2 % | 2.04 % | 1.50 % | 29.7 % | pending |
| power (`power`), 1.2 V, 27 C | <= 50 uW | 30.4 uW | | | met |
| csa_pm (`stability_csa`) | >= 50 deg | 64.5 | 66.2 | 64.2 | met (method not cross-checked) |
| shaper_pm (`stability_shaper`) | >= 50 deg | 55.1 | 53.2 | 65.1 | met (method not cross-checked) |
| startup (`startup`) | <= 2,000 us | >= 2,100 us | >= 2,100 us | 52 us | pending |
| model_reading, model_low, logic_bench, logic_reset, flow rows | | | | | not built, pending |

"No operating point" means that ngspice fell back to a transient operating point, which the bench
refuses. The untrimmed and trimmed thresholds sit near 5,000 e- rather than 4,000 e- because VTHR
is placed at the 4,000 e- peak and the comparator needs overdrive and time to fire on a 25 ns peak.
The sign-off took 21 minutes of wall time on 8 cores (run C2 prints it).

## Setting up and running

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice with
d_cosim and Icarus Verilog, xschem, Python 3 with NumPy and pytest, and `signoff`, the project's
sign-off tool. Two commands serve a fresh machine:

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
| `goukev/` | measurements that read the benches' output, and the trim bench |
| `tests/` | tests of the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
