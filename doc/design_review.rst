Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification followed (findings R1 to R3). Each finding is a failing case worked through the plan.
The table keeps the case, its severity, what was done and the test or run that covers it. "Open"
means the covering row is on the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A 2,000 e- pulse 3 us after 36,000 e-, read from the idle baseline at ff_hot, 2 nA and a low
       Ikrum, reads 3.5 to 10 % high; read from the level just before it, it passes.
     - serious
     - Ikrum 12 nA with the classic compensation; the bench reads every pulse from the idle
       baseline, at 0 and 2 nA. Open: 2.04 % at tt and 29.7 % at ff_hot in run C2 (README).
     - ``recovery`` bench, rows recovery_reading and recovery_residual, every corner
   * - DR2
     - INL of the Krummenacher discharge is 0.86 to 0.97 % with an 8 ns shaper at ss_cold.
     - serious
     - CSA rise 2 ns and shaper tau 4 ns budgeted. Open: the csa rises in 3.3 ns at tt (dev
       fast-pulse deck) and INL is 1.49 % at ff_hot in run C2.
     - ``linearity`` bench, row inl, every corner
   * - DR3
     - Pseudo-resistor DC paths take 2.6 to 5.4 ms to settle after power-up.
     - serious
     - RST (50 us at power-up) shorts the csa's injector filter and the shaper's DC path.
       Open: the shaper's stand-in DC path drifts for milliseconds after RST (startup at least
       2,100 us at tt in run C2).
     - ``startup`` bench, row startup
   * - DR4
     - CSA output headroom at ss_cold: 0.45 V baseline plus full scale plus pair offset
       leaves the output cascode at the edge.
     - serious
     - VREF_CSA 0.40 V; pair V_GS 0.271 V at ss_cold.
     - ``linearity`` at ss_cold (full-scale point); ``stability_csa`` prints pair V_GS, tail and M1 V_DS
   * - DR5
     - The trim's first decision has zero overdrive, ngspice's default tolerance exceeds one LSB,
       and an unknown HIT can reach the trim code.
     - serious
     - The search runs against VTHR 1/2 LSB past the rising trip point; threshold benches run at
       reltol 1e-5; an unknown HIT counts as low in the search, so trim never turns unknown.
     - ``trim`` and ``channel`` benches; the logic bench's unknown-HIT case is not built yet
   * - DR6
     - An ideal leakage source is silent in .noise, so ENC reads about 5 % low.
     - minor
     - The sensor model adds the leakage's shot noise from an AC-coupled resistor of 2kT/(qI);
       the noise bench fails unless ENC with 1 nA exceeds ENC without leakage.
     - ``noise`` bench, row enc
   * - DR7
     - Without hysteresis, noise on the slow trailing edge counts one photon twice.
     - minor
     - Comparator hysteresis; the channel bench adds seeded noise sized from .noise to VTHR and
       counts double edges as errors.
     - ``channel`` bench, row channel
   * - DR8
     - 66 dB of amplifier gain gives a 0.38 % charge error whose change over the swing feeds INL.
     - minor
     - CSA 72 dB and OTA 64 dB budgeted. The csa has 73 to 76 dB (stability_csa, run C2); the
       shaper OTA 62 to 66 dB over the swing (dev deck; open at ss_cold).
     - ``linearity``, ``gain``; ``stability_csa`` and ``stability_shaper`` print DC gain
   * - DR9
     - The noise split left out the shaper OTA and the leakage; the total exceeds 120 e- at ff_hot.
     - minor
     - Series and parallel budgets of 85 e- each. Open: ENC is 196 e- at tt in run C2.
     - ``noise`` bench, row enc
   * - R1
     - Hysteresis of about 5.5 LSB makes a plain binary search end up to 3 LSB inside or outside,
       depending on the side it approaches from; pixels differ by 5 LSB after trim.
     - serious
     - The search sets 11111 before every trial, so HIT falls and each decision sees the rising
       trip point; the search VTHR is placed 1/2 LSB past the rising trip point of code 10000,
       measured in a run without mismatch.
     - ``trim`` and ``channel`` benches; the logic bench with hysteresis is not built yet
   * - R2
     - Every threshold bench uses 4,000 e- (VTHR about 0.70 V); an NMOS-input comparator at
       ss_cold loses its tail near 0.44 V (30,000 e-) and all rows still pass.
     - serious
     - The comparator's input stage is specified for IN and VTHR from 0.36 to 0.80 V at every
       corner (weak-inversion NMOS pair; trip and hysteresis shown at 0.36 and 0.80 V at ss_cold on
       dev decks, the trim step at both ends in the first cut); the count bench has a second train
       with the threshold near 30,000 e-, met at every corner in run C2.
     - ``count`` bench (train 2), row count, every corner; the trimmed threshold near 30,000 e- is
       not measured yet
   * - R3
     - Placing the trim VTHR from each mismatch sample's own baseline cancels the shaper OTA's
       offset, and the reported dispersions read about five times low.
     - serious
     - The trim bench takes both VTHR levels from a run of the same corner without mismatch and
       uses them for every sample; a sample whose search ends at 00000 or 11111 gives no trimmed
       threshold, so the row fails. Run C2: 70.7 e- after trim over 21 samples, 349 e- before.
     - ``trim`` bench, rows thr_dispersion and thr_dispersion_untrimmed

Second round and the revised plan
---------------------------------

The first cut was read again with its netlists, benches and one ``.noise`` run split by decade
(findings DR10 to DR16), and the revised plan was worked through by hand and with a behavioural
model of the ideal chain (DR17 to DR22). DR23 comes from a reading of the README's results. Runs named here are ``signoff sim`` runs of the
schematic at the corner given; "dev" runs are decks outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR10
     - The first cut's shaper DC path meets 0.1 to 0.8 pA of summing-node leakage: the baseline
       sits up to 54 mV off, drifts for milliseconds after RST, and its time constant falls to
       33 us at ff_hot (recovery_reading 29.7 %).
     - serious
     - An amplified, bounded-current baseline holder in the shaper (review H1 to H8 below),
       boosted during RST. Run C3: startup 239 / 752 / 93 us and recovery_residual 0.19 to 0.25 %
       at tt / ss_cold / ff_hot; recovery_reading stays open (2.3 to 3.4 %, mostly the csa).
     - ``startup`` and ``recovery`` at every corner; the noise bench's shaper share
   * - DR11
     - The noise budget had no line for the DC path or the bias lines, and the bench integrated
       from 100 Hz, above the DC path's own corner.
     - serious
     - ``.noise`` from 1 Hz; the noise bench prints the ENC in each decade and the shares of the
       leakage, the bias lines, the shaper and the csa from diagnostic copies of the channel,
       each run alone.
     - ``noise`` bench, row enc
   * - DR12
     - The search decides each bit from one look of about 0.2 us, so noise below 1 MHz frozen in
       a look moves the trim by about 1.6 LSB.
     - serious
     - The channel bench adds noise drawn from this corner's ``.noise`` spectrum over the whole
       run, the trim included, with two seeds. The search decides each bit by the majority of 64
       looks (8 in the channel bench), each taken after parking at 11111, so the comparator's
       hysteresis cannot hold HIT from one look to the next. Both seeds trim to code 16 with no
       error (run L2, design notes "Trim logic").
     - ``channel``; the logic bench when built
   * - DR13
     - Shaper OTA fold sources below the tail slew full-scale pulses.
     - serious
     - Fold sources of 3.65 to 4.15 uA, degenerated by 12 kOhm, against a 5.2 to 6.2 uA tail,
       so OUT is pulled down with about 2.2 uA. In the channel INL is 0.14 / 0.08 / 0.64 % (run C3);
       with an ideal 2 ns input the shaper alone still slews at full scale (design notes).
     - ``linearity`` at every corner, comparator near the baseline
   * - DR14
     - The stability benches loaded the shaper with 5 fF; its printed margin did not describe
       the channel's loop.
     - serious
     - Both stability benches run in the channel. Each prints a second method: Tian's probe in a
       copy of the cell and the margin implied by a step's overshoot. In run C3 the probe and the
       two-port method agree within 0.2 deg for the csa (78.9 to 82.7 deg); for the shaper the
       probe (54.6 to 58.3 deg) and the step (52.2 to 55.2 deg) agree within 3.5 deg, while the
       injection method reads 5 to 8 deg high, so the shaper's row takes the probe. The comparator
       idles during these runs, because the operating point with VTHR near the baseline is not
       always found (pending, channel-op-near-threshold).
     - ``stability_csa``, ``stability_shaper``, every corner
   * - DR15
     - Hysteresis below 3 times the rms noise at the comparator input lets slow trailing edges
       count twice.
     - serious
     - Hysteresis 5.3 to 7.1 mV at every corner (comparator, dev decks). Against the present
       2.2 mV of noise at the comparator (channel bench, tt) that is 2.4 to 3.3 times; it holds 3
       times everywhere only once the ENC meets its row (pending, comparator-hysteresis).
     - ``channel`` with noise and pulses near threshold
   * - DR16
     - Benches with slack: count pulses far from threshold, one noise seed, VTHR railed in the
       linearity and gain benches.
     - minor
     - Count pulses 15 % either side of both thresholds; channel pulses at 3,400 and 4,600 e- and
       two seeds; linearity and gain place VTHR 5 mV under the baseline.
     - ``count``, ``channel``, ``linearity``, ``gain``
   * - DR17
     - The holder stays saturated for 1.5 to 2 us after full scale and moves its bound current
       plus the leakage all that time.
     - serious
     - 6:4 shaper units (Cfsh 20 fF); the holder's source is bounded to 1 to 2.4 pA, and OUT moves
       +0.05 mV at 3 us after full scale (limit 0.38 mV, dev decks, three corners).
     - ``recovery`` at every corner, 0 and 2 nA
   * - DR18
     - A 40 pA injector budget moves the csa output by 61 to 78 e- at 3 us.
     - serious
     - Budget 5 pA. Open: the injector moves 24 to 29 pA (csa, first pass, dev decks).
     - ``recovery`` at every corner
   * - DR19
     - The holder's amplifier adds its own noise.
     - minor
     - Amplifier at about 0.1 uA. The noise bench puts 14 to 16 e- of the shaper's share below
       100 kHz (run C3); dev copies with an ideal holder give about 18 e- at tt and 25 e- at
       ff_hot, so ff_hot stays open.
     - ``noise`` bench, shaper share
   * - DR20
     - Pair and injector together cannot go below the pair's own floor of 62 to 69 e-.
     - minor
     - Budget 70 e- with the injector degenerated. Open: the injector alone gives 94 e-, and four
       ways to degenerate it failed (design notes, "Injector noise").
     - ``noise`` bench
   * - DR21
     - Shorting OUT to the summing node during RST leaves an offset step at the release.
     - minor
     - The short is gone; one gate boosts the holder's tail and its sink's reference together
       during RST, and the release moves OUT by 0.12 mV or less (dev decks, three corners).
     - ``startup``
   * - DR22
     - 37 uA at 1.2 V is 44.4 uW, over a 44 uW budget.
     - minor
     - Budget 45 uW. The channel draws 29 to 34 uW.
     - ``power``
   * - DR23
     - README rows inl, leakage_shift and startup stated wider conditions than measured.
     - minor
     - Rows name the 4,000 e- threshold and the power-up sequence, and the linearity bench now
       places VTHR at three thresholds (DR24). Open: the leakage shift and the trimmed threshold
       at a high threshold (pending, threshold-30ke).
     - README results; dev linearity copy at tt (design notes)
   * - DR24
     - The comparator's input capacitance follows IN - VTHR from 12 to 24 fF, and the shaper's
       peaks follow its load, so with VTHR at the 30,000 e- level the INL is 1.02 % at ff_hot.
     - serious
     - The linearity bench runs its train at three VTHR placements and the row reads the worst.
       Four 5 fF MIM units at the comparator's input hold the shaper's load near constant.
     - ``linearity`` bench, row inl, every corner

Review of the baseline holder
-----------------------------

The shaper's holder is not the plan's circuit: its pair runs at nA and a PMOS mirror divides its
output about 1,000 to 1 into the summing node, with a separate pA sink. One review, given only the
specification, the plan and the netlist, worked it through by hand and with ngspice runs of the
cell with the bias cell at tt, ss_cold and ff_hot. It found the faults below and found sound:
the offset against 0.8 pA of summing-node leakage (0.38 to 0.71 mV, within 1 mV), the pile-up
after full scale (+0.05 to +0.11 mV at 3 us), headroom at 1.08 V, the holder loop's stability
(monotonic release and recovery), and the amplifier's gain of about 32.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - Cold start at ss_cold: the summing node needs about 12 fC, and the boosted holder moves
       about 29 pA, so OUT settles only at 2,359 us.
     - serious
     - Mended in the second pass: the holder's range tripled and the boost reaches the sink as
       well; startup settles in 239 / 752 / 93 us (run C3). At ss_cold the csa output still sits
       at the top rail for about 35 us into RST (design notes).
     - ``startup`` at ss_cold
   * - H2
     - The release of RST moves OUT by 1.4 to 1.9 mV: the boost changes the pair's split, whose
       current is fixed by what the summing node needs.
     - serious
     - Mended: the tail and the sink's reference are boosted by one gate, and the release moves
       OUT by 0.12 mV or less (dev decks, three corners).
     - ``startup``
   * - H3
     - The sink's 36 um2 gate couples VGL's noise into the summing node: 55 e- at tt and 80 e- at
       ff_hot between 0.1 Hz and 1 MHz, against 20 e-.
     - serious
     - In part: a short first sink device and a smaller sink; the shaper's share below 100 kHz
       is 14 to 16 e- (run C3), dev copies give 18 e- at tt and 25 e- at ff_hot. Open at ff_hot.
     - ``noise`` bench, shaper share
   * - H4
     - The holder's amplifier pair (0.5/2 um) sets the baseline with sigma 4.8 mV over 30 seeds
       at tt, above the 3.6 mV budget for the shaper and comparator together.
     - serious
     - Open. An amplifier pair of 3u/4u with a 1u/8u mirror gave sigma 1.70 mV over 20 seeds at
       tt (dev deck) but was not taken, because the channel then lost operating points (design
       notes, "Offset pass, not taken").
     - ``trim`` (untrimmed dispersion, trim range)
   * - H5
     - The current is bounded on one side only: a pulse of the other sign leaves -0.60 mV at tt
       and -1.66 mV at ff_hot 3 us later.
     - minor
     - Open: derive the sink from the pair's other half, so both directions are bounded near
       2.5 pA.
     - a bench with bipolar pulses, not built
   * - H6
     - g is 0.89 nS at ss_cold, under 1 nS, and the controllable source is 2.1 times the leakage
       at ff_hot, under the 3 times rule.
     - minor
     - Open: follows from H5's balanced split.
     - ``recovery``, dev decks
   * - H7
     - The boost source's node is set by leakage alone after RST.
     - minor
     - Open: switch the boost device's gate, not its source. Its effect on OUT is under 1 uV.
     - none needed
   * - H8
     - A systematic baseline offset of -1.8 to -3.5 mV between corners.
     - minor
     - Open: follows from H5.
     - ``trim``
