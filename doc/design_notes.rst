Design notes
============

Each design failure met while building the channel: what was seen, its cause, the fix, and the run
that showed it. Runs named "dev" are hand decks outside the repository; runs named after a bench are
``signoff sim signoff/goukev.toml BENCH --corner CORNER`` on the schematic.

Kit and tools
-------------

PMOS drain and source swapped
   Seen: the first csa and shaper netlists had every PMOS with drain and source exchanged.
   Cause: the kit's ``sg13_lv_pmos`` symbol has its source pin on top and its drain below, the
   opposite of the NMOS symbol. Fix: PMOS terminals are labelled from the symbol's own pin list.
   Run: dev operating points of the csa and shaper, first pass.

Narrow devices carry less than their W/L says
   Seen: an NMOS 1u/10u at the VBK reference voltage carried 8 nA where 11 nA was planned; a shaper
   tail of 0.4 um fingers spread 2.1 to 3.4 uA over corners. Cause: narrow-width effects of
   sg13_lv at W below about 1 um. Fix: mirrors are built from the same unit width as their
   reference (4.36u series devices in the Ikrum tail, 1u fingers in the shaper tail).
   Run: dev bias probe, tt/ss_cold/ff_hot.

Operating point at reltol 1e-5
   Seen: with the csa's slow Krummenacher filter (a replica-biased PMOS of about 0.34 GOhm at the
   injector gate), the DC operating point of the csa, alone or in the channel, did not converge
   at ``reltol=1e-5`` with RST low; ngspice fell back to a transient operating point, which landed
   with OUT at the rail. It converged with RST high, and at ``reltol=1e-4 vntol=1e-4``.
   Cause: a loop closed through a node of a few nS whose currents are at the 1 pA ``abstol``.
   Fix: open, see the pending list; the threshold benches must keep reltol 1e-5 (DR5).
   Run: dev op deck of the csa with the bias cell, tt.

Bias
----

VBN left undriven
   Seen: the first bias cell's VBN port was not connected to its reference; the csa's operating
   point fell back to a transient one. Cause: the reference diode sat on the IREF net, and a
   SPICE port cannot alias another. Fix: a series diode between IREF and the VBN reference.
   Run: dev op of the csa with the bias cell.

Ikrum reference spread over corners
   Seen: a VBK reference made by a 1u/5.7u PMOS at VBP carried 72 / 56 / 88 nA at
   tt / ss_cold / ff_hot, against 44 nA planned. Cause: the ratio of two PMOS of different L
   follows their short-channel effects. Fix: a series chain of 20 NMOS units (1u/1u, gates at VBN)
   mirrored 1:1 into the VBK diode: 44.3 / 41.4 / 47.6 nA. Run: dev bias probe.

IREF pin pulled above the supply
   Seen: during source stepping the IREF node climbed to about 4 V while VDD was near 0.1 V.
   Cause: with VDD low, the VDD-gated switch between IREF and the reference was off and the bench
   current had no path. Fix: the switch became a diode-connected 8u/0.13u device, so IREF sits at
   0.65 / 0.80 / 0.48 V (tt / ss_cold / ff_hot). Run: dev bias probe.

Charge-sensitive amplifier
--------------------------

Krummenacher M1 in triode at ff_hot
   Seen: M1's V_DS was 0.02 V and OUT sat 46 mV below VREF_CSA at ff_hot. Cause: the very low
   threshold of sg13_lv NMOS gave the 40u input only 0.28 V of V_GS, so IN sat too low for M1.
   Fix: input 6u/0.13u (V_GS 0.45 V at tt, 0.38 V at ff_hot), pair 0.2u/10u; M1 V_DS is now
   0.106 V at ff_hot. Run: stability_csa at three corners.

Filter node offset at ss_cold
   Seen: with two anti-parallel V_GS = 0 pseudo-resistors as the injector filter, KG sat 39 mV
   above KD at ss_cold, so the pair split 3.4 / 7.6 nA and OUT sat 30 mV high. Cause: at cold the
   pseudo-resistors are practically open and leakage sets KG. Fix: a filter resistor biased from
   a replica of the sense diode (KG - KD within 0.7 mV at every corner). Run: dev op, three corners.

Rise slower than 2 ns
   Seen: t63 of 3.3 ns at tt for a 0.2 ns charge, against the 2 ns budget (DR2). Cause: about
   120 fF at IN and 58 fF at OUT need about 20 uA of input current for 2 ns, over the 14 uA
   budget. Fix: open. Run: dev fast-pulse deck, tt.

Residual after full scale
   Seen: -39 e- at tt and -68 e- at ff_hot at 3 us after 36,000 e-, against the 36 e- budget.
   Cause: the filter's 0.17 ms time constant lets the injector gate move 154 uV (tt) during the
   full-scale discharge. Fix: open. Run: dev pulse deck, tt and ff_hot.

Bias-line noise
   Seen: .noise gave 199 e- at tt with 141 e- from the bias lines. Cause: the bias cell's VBP and
   VCN noise is mirrored into the fold source and cascodes. Fix: local decoupling in the csa
   (1 pF on VBP, 0.5 pF on VBN, VCN, VCP), 165 e- in all; the injector (92 e-) is still undegenerated.
   Run: dev noise deck, tt.

Shaper
------

Summing-node leakage defeats a linear DC path
   Seen: 0.1 to 0.8 pA of gate leakage at the summing node (ss to ff) holds OUT 12.8 mV off the
   summing node through the slow DC path, whose conductance the leakage sets. Cause: a linear
   element of 300 GOhm or more (tau >= 3 ms on 10 fF) meets that leakage with tens of mV.
   A servo with an integrator needs a zero and, with the kit's off-state leakage floors, a large
   integrating capacitor; a first transistor servo latched at every corner. Fix: open; the
   shaper keeps the first cut's four-PMOS DC path, which misses tau (about 33 us at ff_hot) and
   offsets the baseline by +11 / +54 / 0 mV (tt / ss_cold / ff_hot). Run: dev decks, three corners.

Reset charge injection
   Seen: a minimum PMOS reset switch moved OUT by 8.8 mV when RST fell. Fix: a complementary
   switch, +0.2 mV at tt in the first cut; with the second cut's OTA it is +0.50 mV (tt) and
   +0.73 mV (ss_cold), over the 0.36 mV budget. Run: dev reset deck.

Headroom at ss_cold
   Seen: the OTA fell out of saturation at ss_cold (DC gain 30 dB) with VREF_SH 0.8 V. Cause: at
   1.08 V only 0.28 V remained above OUT for the fold source and cascode. Fix: VREF_SH 0.75 V and
   local cascode biases that leave the fold sources 0.14 to 0.17 V. Run: stability_shaper.

DC gain and damping
   Seen: OTA gain 62 to 66 dB over the swing (64 dB budget, short by 2 dB at the top at ss_cold);
   2.4 dB of peaking closed-loop, which bends the pulse peak by 1.8 % of full scale. Cause:
   sg13_lv NMOS intrinsic gain of 21 to 49; phase margin of 55 deg at tt. Fix: open.
   Run: stability_shaper, dev step and peak decks.

Benches
-------

Operating-point check too broad
   Seen: every bench failed as "fell back to a transient operating point" although ngspice had
   reached the operating point by source stepping. Cause: the check matched "gmin stepping
   failed", which ngspice prints before it tries source stepping. Fix: the check matches the
   transient operating point itself. Run: linearity, tt.

Linearity took minutes a corner
   Seen: 20 transients, each with its own operating point, took 5 to 7 minutes at tt. Cause: the
   channel's operating point takes about 10 s, and every reset recomputes it. Fix: one transient
   with the 20 charges 5 us apart, each peak read from the baseline just before it: 24 s.
   Run: linearity, tt.

Sensor pulses out of order
   Seen: ngspice warned of non-increasing PWL time points in the sensor. Cause: the unused sixth
   slot kept its default time of 6 us, before the fifth slot's 40 us. Fix: the fixture places
   every slot. Run: power, tt.
