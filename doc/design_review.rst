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
