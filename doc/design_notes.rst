Design notes
============

Each design failure met while building the channel: what was seen, its cause, the fix, and the run
that showed it. Runs named "dev" are hand decks outside the repository; runs named after a bench are
``signoff sim signoff/goukev.toml BENCH --corner CORNER`` on that configuration's netlists, which
take the csa and shaper extracted once each was drawn (both since run C7).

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
   Cause: a MOS channel at V_DS near zero on the high-impedance injector gate stalls Newton at
   this tolerance; linear resistors in its place converged, MOS resistors above about 10 MOhm did not.
   Fix: the filter resistor was replaced by a slow transconductance follower (KG follows KD into
   CK, tau about 0.13 ms at tt); the csa alone now converges in all nine cases (three corners,
   0, 1 and 2 nA) at reltol 1e-5. Run: dev op sweep of the csa with the bias cell.

Channel operating point at ss_cold
   Seen: the whole channel's operating point at reltol 1e-5 falls back to a transient one at
   8 of 42 points of trim code and VTHR at ss_cold (and at 5 of 42 at tt, none at ff_hot), far
   from the comparator's threshold where the answer is unique; one of 30 mismatch samples of the
   gain bench failed the same way. Cause: not isolated; with the comparator and DAC removed the
   failures remain, and gmin continuation jumps in the csa and shaper nodes. Fix: open, on the
   pending list through the rows whose runs it stops. Run: dev op sweep of the channel.

Mismatch draws follow the instances that have them
   Seen: with mismatch switched off (mm_ok=0) on every comparator device but one pair, each pair
   gave the same sequence of offsets over seeds 1 to 12, scaled by its own weight. Cause: ngspice
   draws for an instance only where mm_ok is 1, so the first instance left with mismatch takes the
   first draw whatever its name. Fix: shares of an offset are taken from each device's
   sensitivity to a gate source times the kit's delvto sigma (3.9 mV um for NMOS, 2.2 mV um for
   PMOS, over the root of W L), which came within 4 % of the 30-seed figure. A change of W and L
   alone keeps every seed's draws, so the trim bench's samples compare one to one across it.
   Run: dev mismatch and sensitivity decks of the comparator, tt.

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
   Seen: -39 e- at tt and -68 e- at ff_hot at 3 us after 36,000 e-, against the 36 e- budget;
   with the follower of the third pass, -45 e- at tt and -53 e- at ff_hot. Cause: the injector
   gate moves 0.15 to 0.27 mV during the full-scale discharge (time constant 0.13 to 0.17 ms).
   Fix: open. Run: dev pulse deck, tt and ff_hot.

Follower offset and baseline drift after RST
   Seen: the first follower (1u/10u) held KG 3.6 mV (tt) and 5 mV (ff_hot) above KD; the final
   one, 0.28 / 0.36 / 1.75 mV (tt / ss_cold / ff_hot), but after RST falls the baseline then
   drifts 0.9 to 1.4 mV over a millisecond at ss_cold and ff_hot (0.48 mV budget). Cause: the
   diode-connected follower input works at half the V_DS of the other; the follower's own
   offset shows once RST releases KG. Fix: follower inputs 0.15u/40u with MF2 2 % shorter; the
   drift is open. Run: dev RST deck, three corners.

Bias-line noise
   Seen: .noise gave 199 e- at tt with 141 e- from the bias lines. Cause: the bias cell's VBP and
   VCN noise is mirrored into the fold source and cascodes. Fix: local decoupling in the csa
   (1 pF on VBP, 0.5 pF on VBN, VCN, VCP), 165 e- in all; the injector (92 e-) is still undegenerated.
   Run: dev noise deck, tt.

Rise with the real load
   Seen: a 0.2 ns charge gives t63 of 4.36 / 4.38 / 4.67 ns (tt / ss_cold / ff_hot) with the
   channel's 65 fF on OUT (two 6-unit shaper inputs and wiring); the 3.3 ns above was taken with
   a lighter load. Cause: t63 is about C_in x C_L / (gm x Cf); 2 ns needs about 30 uA of input
   current. Fix: open (second pass: 3.9 to 4.2 ns with MIN 8u and the fold source at 16 uA).
   Run: dev fast-pulse deck, three corners.

Injector noise
   Seen: with the csa alone and an ideal 4 ns shaper at tt, 1 nA, the injector MKI gives 94 e-,
   the Ikrum tail with its VBK reference 58 e-, the fold source MPS 59 e-, the bias lines 28 e-
   and the leakage 33 e-, each found by making that one source noiseless. Cause: the injector is
   undegenerated (the plan's 92 e- floor for pair and injector). Four ways to degenerate it failed:
   a long injector (0.15u/120u to 240u) loads KG with gate tunnelling current (a 0.15u/480u PMOS
   passes 4.6 nA at 1.15 V) and held KG 8 to 22 mV above KD; triode PMOS resistors in its source
   add their own gate-current shot noise (140 to 142 e-) and cost 0.4 V of headroom, while an
   ideal 38 MOhm resistor gave 121.5 e- (in rhigh about 14 mm); an NMOS resistor pre-filter at
   MF1's gate cut the injector's move to 3.6 pA but sat 0.5 to 4.7 mV off through gate current
   and stalled Newton; a second follower either failed the operating point or ran too fast.
   Fix: open. Run: dev noise, op and pulse decks, three corners.

Filtered bias lines stop the channel's operating point
   Seen: MOS resistors (0.15u/10u, gates at the rails) from the bias lines into the csa's local
   1 pF and 0.5 pF caps cut the bias-line share from 71 to 28 e-, but with them the channel's
   operating point failed in benches where the first cut's converged; the last Newton updates
   sat on the filtered nodes. Cause: MOS channels at V_DS near zero feeding high-impedance
   capacitor nodes, as with the first cut's filter resistor. Fix: second pass. Run: stability_csa,
   tt, and the operating bench.

Ikrum at ff_hot
   Seen: 12.3 / 11.0 / 14.5 nA (tt / ss_cold / ff_hot), +20 % at ff_hot against +-10 %. A VBK
   diode of three 4.36u/10u units in series with an 11-unit tail gave 11.9 / 10.9 / 13.3 nA but
   raised VBK 40 mV, which tripled the follower's tail and lengthened the residual. Fix: open; the
   follower needs its own tail reference first. Run: dev bias probe and pulse decks.

Second csa pass, not taken
   Seen: rhigh resistors (0.5 MOhm) in place of the MOS bias filters, a VBK reference of the
   tail's own 1u/10u stacks (Ikrum 11.2 / 10.2 / 12.4 nA, within +-10 %) and a 5-unit VBN chain
   at 190 nA brought the channel's ENC to 171 / 169 / 167 e- with the second shaper and
   op_failures to 0 at every corner. The same netlist stopped the startup bench's operating point
   at ss_cold and raised INL at ff_hot to 1.006 %, against 0.64 % with the first-cut csa.
   Cause: not isolated; the csa and the holder converge together or not, and one reorder of
   devices in the netlist changed the outcome. Fix: the channel keeps the first-cut csa; this pass
   counts as the first recorded attempt on ENC. Run: operating, noise, recovery,
   linearity, startup, three corners.

Krummenacher shot noise over its own time constant
   Seen: at tt the noise bench puts 101 e- of the ENC in the decade from 100 kHz to 1 MHz and 114 e-
   in the decade from 10 to 100 MHz, and the csa's share (151 e-) stays put while the bias lines'
   and the shaper's shares move. Cause: no differentiator in the chain is shorter than the csa's own
   feedback. For small signals the Krummenacher pair acts as 2/g_m across Cf, about 0.2 us at 6 nA
   a side, and each shot-noise current on IN (the injector, the pair's input device and the
   leakage) integrates over that time. Each gives an ENC of about sqrt(n kT Cf)/q, 65 e- with
   Cf = 20 fF, whatever Ikrum is, because g_m and the current scale together. Three such sources
   give 110 to 115 e- before the input device's series noise (about 84 e-) and the fold source's
   (59 e-), so the csa alone sits above the 140 e- row. Fix: none that keeps this csa. The
   injector's shot noise goes only with a degeneration of R I well above 2 kT/q (38 MOhm, 14 mm of
   rhigh at 0.5 um), a smaller Cf gives up the swing for 36,000 e-, and a short CR differentiator
   in the shaper is another architecture. Run: noise, tt (run N1, the schematic circuits of commit c804cee with the bias
   filter below), worked by hand.

Bias lines filtered in the bias cell
   Seen: 0.5 MOhm of rhigh (0.5u/184u) between the VBN and VBP references and their lines, into
   the cells' local caps (a pole near 0.3 MHz), cut the bias lines' share from 62 to 24.7 e- and
   the ENC from 189 to 180.8 e- at tt (run N1). With it the operating bench lost one point at
   ff_hot (op_failures 1, none before) and found 15 of 18 points near the threshold missing at
   ss_cold (12 before). Cause: not isolated; the resistors add two high-impedance nodes to a
   channel whose operating point already depends on its starting guess. Fix: not taken; this is
   the second recorded attempt on ENC. Run: noise, tt, and operating, tt / ss_cold / ff_hot, on
   the schematic circuits of commit c804cee with the filter (runs N1, O1).

Ikrum halved
   Seen: with the VBK reference diode at 8u/10u (Ikrum about 6 nA) the noise bench's operating
   point fell back to a transient one at tt (run N2). Cause: not isolated, as above; by the
   analysis above the csa's share would not fall anyway. Fix: not taken; this is the third
   recorded attempt on ENC, which stays pending with its best figure. Run: noise, tt, on the
   circuits of run N1 with the smaller Ikrum (run N2).

Injector follower: residual against reset settling
   Seen: at tt the follower's tail set both the residual after full scale and the settling after
   RST: 1.22 nA gave -211 e- and a 0.09 mV step, 0.45 nA -71 e- and -5 mV, 0.30 nA -37 e- and
   -2.8 mV with VBK creeping 0.4 mV over 500 us. A 4 pF CK cut the injector's move to 9.7 pA but
   left KG 300 mV off at the end of RST; boosting the follower's tail during RST left a 36 mV step.
   Cause: one current slews KG during the discharge and settles the stack's sub-nA nodes.
   Fix: open; the amplified, bounded-current filter of the plan is not built. Run: dev pulse and
   start decks.

The entries below are attempts on the injector's move after full scale (recovery_reading). Their
dev pulse deck is the schematic csa with the bias cell, 65 fF on OUT and a 36,000 e- pulse at
50 ns, read at 3 us against the level before the pulse and converted with Cf. Its op deck finds
the csa's operating point with RST low at 0 and 2 nA.

Why the follower moves
   Seen: with the follower, the residual at 3 us is -48.7 / -40.3 / -57.8 e- at 0 nA and
   -53.1 / -39.0 / -62.5 e- at 2 nA (tt / ss_cold / ff_hot), with KG 160 to 263 uV low. KD dips
   56 mV at tt and takes about 1.5 us to return. Cause: the follower is linear over that dip, so
   KG moves by its gm over CK times the area of the dip. A slower follower or a larger CK trades the
   same area against reset settling (above). Only an output that saturates within a few mV of
   KD - KG bounds the move. Run: dev pulse and waveform decks, three corners.

Bounded filter, behavioural output
   Seen: a behavioural transconductor in place of the follower (plus or minus 5 pA, full at about
   3 mV of KD - KG, which is a gain of 25 ahead of a 5 pA pair, 1.8 nS against the follower's
   4 nS) gave -8.3 / -9.8 e- at tt (0 / 2 nA) and -9.3 / -11.2 e- at ff_hot, KG 28 to 38 uV low.
   With a transistor amplifier ahead of it (NMOS pair 1u/4u, PMOS mirror 1u/10u, 1 nA tail of two
   0.5u/40u units at VBK) the figures were -10.5 / -12.1 e- at tt and -8.3 / -4.8 e- at ss_cold, and
   the op converged at tt and ss_cold. Cause: the saturated output moves KG by 5 pA times the
   discharge time, about 10 uV on 0.5 pF. Fix: the output stage below. Run: dev pulse and op decks.

Bounded filter on transistors: no operating point at ss_cold
   Seen: the amplifier above drove an output pair (1u/2u, 1 nA from VBK) that steers its current
   into a PMOS mirror (1u/1u to 0.15u/10u) sourcing into KG, against a PMOS sink (0.15u/5u) from KG
   whose gate sits one PMOS diode (1u/1u at 0.24 nA) below KD, with CK's MINUS plate on KG. With RST
   high the source at balance is 7.6 / 3.1 / 25.8 pA and the sink 9.6 / 4.4 / 26.6 pA
   (tt / ss_cold / ff_hot). With RST low the op converged at tt and ff_hot (KG within 0.4 mV of KD)
   but fell back to a transient op at ss_cold at 0 and 2 nA, and in the channel at tt as well.
   None of these converged at ss_cold: a sink gate from a replica of MKD, the holder's currents
   (0.25 uA amplifier, 16 nA pair from VBN, a 1:1000 mirror), CK of 2 pF with four times the
   currents, a low-gain amplifier (0.3u/0.3u), one output device instead of a pair, the pair's
   other device into its own diode, keep-alive sinks on HM and HO (which also upset the balance at
   tt), more gmin and source steps, and a 10 GOhm resistor from KG to KD (converged at 0 nA only).
   With the transistor pair on an ideal tail and a behavioural sink, a DC sweep of VDD from 0.2 V,
   or of RST from high to low, reaches the RST-low point at ss_cold and 2 nA without trouble, so
   the point exists. With behavioural parts in its place,
   a behavioural pair current into the transistor mirror with a behavioural sink converged, while
   the transistor pair (even on an ideal tail) or the transistor sink each made ss_cold fail.
   Cause: not isolated. Both parts leave KG and HM fed only by saturated devices whose currents
   vanish over part of Newton's path at 0 C. Fix: open, the circuit keeps the follower.
   Run: dev op decks, three corners, and a dev channel op deck, tt and ss_cold.

Follower tail from the Krummenacher pair
   Seen: taking the follower's tail from a third pair device (0.15u/160u, gate at VREF_CSA, source
   on TAIL, 0.8 nA), which turns off while OUT is high, converged at every corner with KG 0.003 to
   0.40 mV from KD, but the residual grew to -143 / -163 / -516 e- (tt / ss_cold / ff_hot, 0 nA).
   Cause: the device's gate adds to TAIL, which charges through MK2 at the pulse edge, so KD dips
   200 mV within 50 ns. FT follows it down and its charge leaves KG through MF2 (KG 5 mV low at
   100 ns), and FT floats while the tail is off. Fix: not taken. Run: dev pulse, waveform and op
   decks.

Follower input held during a discharge
   Seen: MF1's gate is fed from KD through a PMOS switch (0.3u/0.13u) onto a 0.4 pF hold cap. A
   pair at OUT and VREF_CSA (1u/1u against 4 x 1u/1u, PMOS mirror 1u/1u, a 1u/10u tail at VBN)
   opens the switch once OUT is about 47 mV above VREF_CSA, and an inverter whose pull-down is
   starved by a 0.5u/40u device at VBK closes it again about 2 us after OUT has come back. A second
   inverter drives a half-size dummy on the hold node. The follower itself is unchanged, and the
   csa alone converges as before (dev op deck, three corners, 0 and 2 nA). With a 24 mV threshold
   (2u against 1u) KG moved 7 uV or less, and the residual was -1.3 / +4.3 e- at tt,
   +20.7 / +48.9 e- at ss_cold and -6.8 / -5.9 e- at ff_hot (0 / 2 nA). The recovery bench on the
   schematic, with the dev netlist in place of the csa's, gave these reading errors:

   .. list-table::
      :header-rows: 1

      * - Variant
        - tt
        - ss_cold
        - ff_hot
      * - 24 mV threshold
        - 0.99 %
        - 2.56 %
        - 1.39 %
      * - 47 mV threshold
        - 1.10 %
        - 1.89 %
        - 1.45 %
      * - 47 mV, dummy gated by the detector output, no second inverter
        - 5.92 %
        - 3.11 %
        - 5.90 %
      * - 47 mV, no dummy
        - not run
        - not run
        - 5.89 %
      * - 47 mV, second inverter of minimum length
        - 2.03 %
        - 1.44 %
        - 2.90 %

   The 47 mV variant gave the other rows below on the schematic. Its operating points are the
   weak part: the bench found no point at VTHR 0.3 V, code 10000, at ss_cold (0 and 1 nA), the
   startup bench's point failed at ff_hot, and the points near the threshold failed at 12 / 12 /
   11 of 18 (tt / ss_cold / ff_hot). With the short second inverter the startup point at ff_hot
   converged (92.9 us), but that variant misses the row at tt and ff_hot.

   .. list-table::
      :header-rows: 1

      * - Row (bench)
        - 47 mV variant
      * - recovery_residual (recovery)
        - 0.39 / 0.37 / 0.33 %
      * - startup (startup)
        - 242 / 672 us, no operating point at ff_hot
      * - op_failures (operating)
        - 0 / 2 / 0
      * - csa_pm (stability_csa), tt
        - 79.9 deg
      * - enc (noise), tt
        - 184.2 e-, csa share 147.2 e-
      * - leakage_shift, inl, count (tt)
        - 0 e-, 0.076 %, 0

   Cause: with KG held, two things are left. The Krummenacher pair's own return is slow at
   ss_cold and 2 nA, where the discharge lasts about 1.4 us and OUT is still 0.36 mV (49 e-) high
   at 3 us, over the +10 to +20 e- budget. The switch's charge on the hold node is held for the
   whole hold, and the figures follow the dummy's drive by several percent.
   Fix: not taken and not drawn. The 47 mV variant meets the row on the schematic with 0.1 % to
   spare, and it costs 13 devices, a 0.4 pF MIM and operating points at ss_cold and ff_hot.
   Run: dev pulse, waveform and op decks; recovery, startup and operating with ``--schematic``
   and the dev netlist in place of the csa's (commit a014f2a otherwise).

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

Cascode current spread in the shaper
   Seen: the shaper's cascode current spread 0.25 to 1.25 uA over corners. Cause: it was the
   difference of a VBP-mirrored fold source and a VBN-mirrored tail, which track differently.
   Fix: a local fold reference from VBN with replica devices: 0.44 to 0.48 uA. Run: dev op of the
   shaper, three corners.

DC gain and damping
   Seen: OTA gain 62 to 66 dB over the swing (64 dB budget, short by 2 dB at the top at ss_cold);
   2.4 dB of peaking closed-loop, which bends the pulse peak by 1.8 % of full scale. Cause:
   sg13_lv NMOS intrinsic gain of 21 to 49; phase margin of 55 deg at tt. Fix: open.
   Run: stability_shaper, dev step and peak decks.

cap_cmim's series resistance on a pA node
   Seen: with a pA baseline holder the shaper's operating point failed at every corner, even
   with ideal 3 to 300 pA sources in place of the holder; it converged with plain capacitors.
   Cause: the kit's cap_cmim puts 55 mOhm in series with its PLUS plate, and ten such internal
   nodes on the summing node swamp a node whose other entries are pS, so the last gmin step
   fails. Fix: every Cin and Cfsh unit has its MINUS plate on the summing node. Run: dev op
   decks, tt.

pA nodes inside the holder
   Seen: a holder pair on a 2.5 pA tail failed the operating point; 1 GOhm from the tail to VDD
   let it converge. Cause: the last gmin step (1e-12 S at 0.75 V) is as large as the pair's own
   current. Fix: the pair runs at 16 nA and a PMOS mirror divides its output about 1,000 to 1 into
   the summing node, the only pA node of the loop. Run: dev op decks and the channel, three
   corners.

Holder sink on the summing node
   Seen: 149 e- of shaper noise against 110 e- with a noiseless holder, the excess above 100 kHz.
   Cause: the 36 um2 gate of a 0.15u/240u sink device sat on the summing node and lowered the
   feedback factor. Fix: a 0.15u/2u device first in the series sink: 119 e-. The holder's share
   is still 16 to 65 e- against 20 e- (review finding H3). Run: dev noise deck, tt.

Holder bank node starved by a pulse
   Seen: +0.37 mV at 3 us and +0.51 mV at 4 us after full scale. Cause: an 8u/2u bank device
   with 110 fF starved during the pulse, and the current moved was the 4.5 pA sink plus leakage.
   Fix: a 4u/1u bank and a 1 to 3 pA sink: +0.05 mV. Run: dev pulse decks, three corners.

Holder boost during RST
   Seen: a 0.5 to 1 uA tail boost stopped the transient with "timestep too small" at iref, a
   boosted sink made the holder loop peak 2 to 8 times, and a 30-fold boost stopped the startup
   run at ff_hot. Fix: a tenfold tail boost alone. Open: at ss_cold OUT is pushed to the top rail
   about 25 us after the ramp and then moves at a few pA (not settled in 2.1 ms), and the release
   moves OUT 1.4 to 1.9 mV (review findings H1, H2). Run: startup, dev decks.

OTA gain against fold current
   Seen: 46 to 50 dB of OTA gain after the fold sources were raised to 3.5 uA. Cause: the mirror
   had 0.10 V of V_DS and the input device and cascode loaded the fold node. Fix: mirror resized:
   54 to 59 dB. Cascodes of 8u/2u and 8u/4u gave 55 to 60 dB but cut the margin to 31 to 42 deg,
   and a 6u/4u mirror cost bandwidth. Open against 64 dB. Run: dev DC and step decks.

OTA noise and speed
   Seen: closed-loop tau 5.0 to 5.5 ns (4 ns wanted) and an OTA share of 99 to 123 e- (40 e-
   wanted), found with a copy whose holder is a noiseless transconductor. Cause: about 80 fF of
   effective load including the input device's gate on the summing node; fold and mirror noise at
   3.5 uA; no band limit after the OTA. Fix: second pass. Run: dev noise and step decks.

Fold-source noise of the kit's PMOS
   Seen: the shaper's own share stayed near 130 e- after the first pass; with the fold sources
   swapped for ideal current sources the OTA's input noise at 1 MHz fell from 43 to 22 nV/rtHz.
   Cause: in single-device .noise runs at 4 uA the kit's PMOS shows an excess noise factor of 1.5
   (16u/4u) to 4.5 (4u/8u) against 0.64 for the NMOS pair, so an undegenerated fold source weighs
   like 65 uS of transconductance. Fix: fold sources degenerated by 12 kOhm of rhigh (the headroom
   at ss_cold leaves 0.33 V for resistor, source and cascode), a 12u/0.5u input pair at 2.8 uA a
   side (gm1 about 80 uS) and 15 fF on OUT to set the noise bandwidth: 80 e- (tt) and 79 e-
   (ss_cold). Open against 40 e-: at 10 uA the target needs about 2.5 times the current or a
   quieter fold. Run: noise, dev single-device and copy decks.

Second DC solution at ff_hot
   Seen: the channel had a second DC solution at ff_hot with OUT at 0.14 V. Cause: the input
   device's gate-drain leakage (2.5 pA into the summing node) balanced the 3.1 pA sink. Fix: the
   holder's range tripled (MHS 0.15u/13u, MHK2 0.15u/80u). It costs about 0.75 % of recovery
   reading at tt. Run: dev op decks, ff_hot; recovery.

Release of the holder's boost
   Seen: series RST switches beside long boost devices left a floating node that stopped Newton,
   and boosting the tail alone moved the balance point 1.4 to 1.9 mV at the release. Fix: an RST
   inverter drives one gate that boosts the pair's tail and the sink's reference together; the
   balance moves -0.12 / +0.10 / +0.09 mV (tt / ss_cold / ff_hot) when RST falls, and startup
   settles in 239 / 752 / 93 us. Run: startup, dev op decks with RST high and low.

Shaper gain, speed and step response
   Seen: OTA DC gain 52.6 to 62.8 dB over the swing (64 dB wanted), the probe's crossover 30 to
   32 MHz (tau about 5 ns against 4 ns), and with an ideal 2 ns input step the peak overshoots 15 %
   for small steps and slews at full scale (1.73 % peak INL of the shaper alone at ff_hot, 0.06 %
   once settled). Cause: 0.33 V of headroom at the top at ss_cold; 2 um cascodes and mirror cut the
   margin to 36 deg; the slew limit 2 I_F - I_T is about 2.2 uA. Fix: open. The channel's
   linearity bench meets its row (0.14 / 0.08 / 0.64 %). Run: stability_shaper, linearity, dev
   DC and step decks.

Holder amplifier offset (review H4)
   Seen: with the shaper and the bias cell under mismatch, OUT sat at VREF_SH with sigma 5.82 mV
   over 20 seeds at tt. The amplifier pair MHA1/MHA2 (0.5u/2u) alone accounts for 5.5 mV, and
   its offset is the baseline's own, so it moves every threshold. Fix: MHA1/MHA2 3u/4u (12 um2,
   1.6 mV for the pair) and the mirror MHL1/MHL2 1u/8u, whose lower gm counts its offset at about
   0.4: sigma 1.70 mV over the same seeds. The nominal offset is -2.4 / -2.5 / -3.5 mV
   (tt / ss_cold / ff_hot, -2.2 / -2.0 / -3.4 mV before) and every operating point converged. The
   larger gate adds about 18 fF to OUT at 10 MHz (a copy of the amplifier: 2.3 fF before, 19.8 fF
   now, 44 fF at 1 MHz through its own gain), so CL went from 15 fF to the smallest MIM
   (1.15 um square, 2 fF) to keep the load on OUT. On commit 62fb4d3 at tt the shaper's margin is
   60.9 deg by the probe (57.2 deg in run C3), 56.9 deg by the step and 68.7 deg by injection, INL
   0.22 % (0.14 %) and the count bench makes no error. On commit e7185f5 at tt the count bench
   makes no error, recovery_reading is 3.59 % (3.36 %) with a residual of 0.25 % (0.25 %), and the
   ENC is 185.6 e- (189 e-), the shaper's share 84.9 e- (89 e-) with 13.2 e- below 100 kHz
   (14 e-). Run: dev baseline and gate decks; stability_shaper, linearity, count, recovery and
   noise, tt.

Unequal pair areas, not taken
   Seen: a larger device on the fixed side of each pair (VREF_SH in the holder, VTHR in the
   comparator) at the same W/L would cut the offset without more gate on OUT. Cause: at equal
   W/L the sg13_lv NMOS V_GS moves with size. At 50 nA a 1u/4u device sits 13.5 / 24.2 / 3.0 mV
   below 0.5u/2u (tt / ss_cold / ff_hot) and 4u/16u 51 / 74 / 28 mV below; at 0.5 uA 16u/1.5u
   sits 37 to 47 mV below 8u/0.75u. Fix: none; both pairs stay matched, and the gate area on OUT
   is shared between them. Run: dev V_GS deck, three corners.

Comparator and trim DAC
-----------------------

Slow first comparator
   Seen: 120 to 140 ns of delay at 5 mV overdrive in the first version (diode loads, a mirror
   second stage and an inverter). Cause: the second stage's output had to fall 0.6 V on about
   10 fF with 60 to 110 nA. Fix: loads that keep the preamp's gain of about 4 off the signal path,
   an NMOS second stage and a level-restoring PMOS stage: 27 to 32 ns. Open against 20 ns.
   Run: dev delay deck, tt.

HIT never switched
   Seen: the first two-stage cut never toggled HIT. Cause: the second stage's output can fall only
   to its tail node, about 0.5 V, above the inverter's trip point. Fix: the M15/M16 stage, which
   trips when the second stage's output is 0.3 V below VDD. Run: dev trip deck, tt.

Narrow DAC units and hysteresis source
   Seen: DAC units of 0.15 um width spread about 40 % over corners, and a 0.15u/5u hysteresis
   source gave 62 / 90 / 120 nA (ss / tt / ff). Cause: narrow-width effects against the VBD
   reference. Fix: DAC units 0.3u/46u (8.5 to 8.8 nA) and hysteresis 0.4u/14u (hysteresis 4.0 to
   5.4 mV). Run: dev trim and trip decks, three corners.

Operating point at code 00000
   Seen: the channel's operating point failed with code 00000 and VTHR 0.2 or 0.5 V but converged
   at 0.3 and 0.65 V; the co-simulated search drives 00000 at its start. Cause, in part: the
   comparator's rhigh common-mode loads. Fix: PMOS diode loads with weaker cross-coupled devices
   (ratio 0.6), which bound the preamp's swing and keep its loop gain below one; the remaining
   failures are the channel's, above. Run: dev op sweep of the channel.

Input capacitance and a double transition
   Seen: 30 fF at the comparator input, which loads the shaper's single-stage OTA; at ff_hot on a
   slow ramp HIT crossed mid-rail up, down and up within 0.4 ns. Cause: the 10 um^2 input devices
   for offset, with Miller gain; the level-restoring stage's trip sits near the second stage's
   balance at ff. Fix: open. Run: dev AC and ramp decks.

Faster comparator, larger offset
   Seen: the second cut's comparator switches in 12 to 19 ns at 5 mV overdrive over VTHR 0.32 to
   0.75 V at every corner (releases in 15 to 26 ns), with 5.3 to 7.1 mV of hysteresis and 11 to
   15 fF at IN, but its offset rose from sigma 2.54 mV to 4.56 mV over 10 seeds at tt. Cause: the
   preamp's gain fell from 4.4 to about 2.5 (weaker cross-coupled loads, ratio 0.2), so the small
   second stage (0.8u/0.8u, sigma of about 6.9 mV) counts about 2.8 mV at the input. A 1u/1u
   second stage gives 21.9 ns and a 2u/2u one 26 ns at ss_cold, 0.32 V. Fix: open (second pass).
   Run: dev delay and mismatch decks.

Trim step and systematic trip
   Seen: the trim step is 0.59 to 0.97 mV over the corners and VTHR (0.72 mV +-20 % wanted), and
   code 10000 trips 1.0 to 2.4 mV above VTHR. Cause: gm1 in weak inversion follows temperature,
   the tail current grows about 20 % with its V_DS from VTHR 0.32 to 0.75 V, and M15 trips
   before OUT2 reaches the mirror's balance. DAC units are 0.3u/102u (5.7 nA each at tt by the
   trim DAC bench on commit 98d7125).
   Fix: open. Run: dev trim-step decks, three corners.

Resistor loads and a series hysteresis source
   Seen: rhigh preamp loads put the trip 7 to 13 mV above VTHR at ff_hot and let the common mode
   fall to 0.38 to 0.51 V at ss_cold (delay 26 to 100 ns); a hysteresis source of 12 VBN units in
   series stalled source stepping at 2 of 50 operating points. Cause: resistor spread against the
   level restorer's trip; high-impedance inner nodes of the chain. Fix: PMOS diode loads and one
   0.3u/14u hysteresis source (50 of 50 operating points). Run: dev decks.

HIT's release stops the transient
   Seen: with VTHR 5 mV under the baseline, the linearity transient stopped with "timestep too
   small" at node iref as HIT released after a pulse, with the first and the second comparator.
   0.5 pF more on VBN let the run through at tt but not at ff_hot, where 1 pF on any of VBN, VBP
   or IREF did, and 1 pF on IREF did not at tt. Cause: numerical; the release is a regenerative
   edge driven by a slow input, and ngspice's default absolute tolerances (1 pA, 10 fC) are as
   large as the holder's currents and the pulses' charge. Fix: abstol 1e-13 and chgtol 1e-15 for
   every run (the sign-off's [spice] options), with which linearity runs at every corner; the
   comparator keeps 0.5 pF on VBN against the kick of HIT's edges on the bias line.
   Run: linearity, tt and ff_hot.

Second comparator pass, not taken
   Seen: a 12u/1u pair at 1.4 uA, 2.8u/1u loads and a 1.2u/1.2u second stage brought sigma(Vos)
   to 2.48 mV over 10 seeds at tt (from 4.56 mV), with the trim units at 0.3u/67u. The delay at
   ss_cold, VTHR 0.32 V rose to 20.05 ns, IN's capacitance to 21 to 30 fF, the current to 3.1 to
   3.4 uA, and the channel lost 2 operating points at ss_cold, one count in the channel bench at
   tt and the linearity transient at ss_cold. Cause: at 3 uA the delay and the offset trade through
   the preamp's gain (gain 3 to 10 gave 19 to 42 ns at tt); the second stage's offset over the
   preamp gain still dominates (2.3 mV). Fix: the channel keeps the first pass; the offset stays
   open. Run: dev mismatch and delay decks; operating, linearity, channel.

Third comparator pass: the stages after the preamp
   Seen: sigma(Vos) 5.53 mV over 30 seeds at tt, VTHR 0.70 V (4.51 mV over the first 10, the
   4.56 mV above). By each device's sensitivity the input pair gives 2.25 mV, the diode loads
   2.0 mV (they count at gm3/gm1, about 0.7), the cross-coupled loads 1.0 mV, the second stage
   4.2 mV and its mirror 2.2 mV, 5.74 mV in all. Cause: the preamp's gain is about 1.6, not 2.5,
   so the second stage counts at 0.6 of its own offset. Fix: second stage 1.6u/1.6u on a 2 uA
   tail (M9 2u/1u), mirror 0.9u/0.9u, diode loads 3u/0.6u and cross-coupled loads 0.6u/0.6u
   (ratio still 0.2): 3.85 mV by sensitivity (pair 2.25, loads 1.68, cross-coupled 0.85, second
   stage 2.10, mirror 1.35 mV). With IN stepped from VTHR + 20 mV to VTHR - 5 mV and 10 fF on HIT,
   HIT rises in 13.5 to 18.9 ns over the three corners and VTHR 0.32 to 0.75 V (15.3 to 19.0 ns
   before, worst at ss_cold and 0.32 V); IN is 14.8 to 15.5 fF at 10 MHz, hysteresis and trim
   step (before the DAC change below) are unchanged, and the comparator draws about 1.3 uA more. Run: dev mismatch, sensitivity and delay
   decks, three corners; trim at tt (below).

Cross-coupled ratio for preamp gain, not taken
   Seen: cross-coupled loads at 0.4 of the diode (1u/0.5u) cut sigma(Vos) to 4.49 mV but raised
   the delay at ss_cold, VTHR 0.32 V from 19.0 to 21.5 ns; with the larger second stage and a
   1.2u/1.2u mirror 3.48 mV and 24.1 ns; with 2u/1u cross-coupled devices 3.30 mV and 31.9 ns.
   Cause: the preamp starts further from balance and its outputs carry more gate. Fix: none, the
   ratio stays 0.2. Run: dev sensitivity and delay decks.

Second stage at 3 uA, not taken
   Seen: a 2u/2u second stage on a 3 uA tail gave 4.09 mV and 16.6 ns, but on a slow ramp
   (3 mV/us) at tt HIT rose, fell and rose again within 4 ns. Larger loads (3.5u/0.7u) on the
   2 uA tail did the same at 18.4 ns, and the 0.9u mirror without the larger loads lost the
   operating point of the comparator deck at ss_cold, VTHR 0.32 V. Cause: on a slow ramp the level
   restorer's output lingers at the inverter's trip while OUT2 drifts, and the hysteresis acts
   only once HIT is high. Fix: none for these. The third pass shows the same double edge on the
   slow ramp at tt with VTHR 0.32 and 0.50 V (not at 0.70 or 0.75 V, nor at ss_cold or ff_hot);
   it stays open with the double transition above. Run: dev ramp decks.

Trim range above the nominal code
   Seen: with the third pass, trim sample 1 ended at 11111, although its own rising trip points at
   codes 10000 and 11111 (0.7394 and 0.7477 V) bracket the search VTHR (0.7448 V); near the
   baseline the step was 0.56 mV, not 0.72 mV. Cause: the search parks at 11111 so that HIT falls
   before each trial, but HIT falls only a hysteresis (about 4.4 mV) below the rising trip point.
   Above the nominal code the range is therefore 15 steps less the hysteresis, about 4 mV, where
   a sigma near 4 mV needs about 10 mV; this bears on run C3's samples that ended at 11111 as
   well. Fix: trim DAC units 0.3u/51u at twice the current. In sample 1 the step is then 0.99 mV
   up and 1.05 mV down, 11111 trips 14.9 mV above 10000, and the range above the nominal code is
   about 10.5 mV. The plan's 0.72 mV step does not hold with this search and hysteresis, so the
   trim step is now about 1.0 mV (83 e-). Run: trim, tt (commit 62fb4d3, stopped after 4
   samples), dev ramps of sample 1; trim, tt, 30 samples asked on commit e7185f5, stopped after
   sample 26 for time: every search of samples 1 to 25 ended inside the range (codes 6 to 22),
   the untrimmed sigma is 432 e- over 23 samples (703 e- over 28 in run C3) and the trimmed sigma
   30.1 e- over 22 (26.0 e- over 21), while samples 14, 20 and 26 stopped on their operating point
   (below).

Trim samples whose operating point falls back
   Seen: in the trim run on commit e7185f5 the operating point of samples 14 and 26 fell back to a
   transient one (sample 14 landed with OUT at 0.18 V) and that of sample 20 failed in the search
   deck, against 2 of 30 samples in run C3. The same decks with run C3's sizes converged for
   samples 14 and 26, and so did sample 14 with only the new holder or only the new comparator and
   DAC. Cause: not isolated, as in "Channel operating point at ss_cold"; the outcome follows the
   whole netlist, not one block. Fix: open. Run: trim, tt; dev reruns of the samples' own decks.

Gmin steps cut short on mismatch sample 13
   Seen: in CI runs C7 to C10 the gain bench's operating point of sample 13 fell back to a
   transient one, and the trim bench stopped on the same sample. A gain run of the first 13
   samples on commit 2a53f38 at tt repeated it: dynamic gmin stepping stalled at 1.24 nS, true gmin
   stepping failed and source stepping stalled at 22.4 % of the supplies. The fallback runs for
   only 10 us and left the csa output at 1.187 V and the shaper output at 0.327 V. The same deck's
   second operating point (the transient's) was found by source stepping at 0.3982 V and 0.7521 V.
   In a dev run of the trim command on sample 13 (same commit), 12 of its first 17 operating points
   needed source stepping, and the trip-point ramp at the searched code 00100 lost its point, after
   which the fallback stopped with "timestep too small".

   Cause: numerical. The circuit of sample 13 has one state, and ngspice gave up on the way to it.

   * Two transients of 3 ms from power-up (supply, bench current and references ramped in 10 us,
     RST high until 50 us or low throughout) settled within 0.5 ms to the same state. It is the
     operating point that source stepping found, within 12 uV at every node of the channel but
     three floating nets of the drawn shaper, whose level only their 1 POhm ties set. Every
     operating point of this sample that converged in the runs below, by whichever stepping, lay
     at that state, and no other solution was met.
   * The summing node of the shaper is the only pA node. In this sample MHS sources 4.85 pA into it
     and MHK1 sinks 4.62 pA, while the input pair's gates take 0.23 pA, so its bias is about 20
     times its leakage at tt.
   * A shunt conductance on every node, lowered step by step, shows two knees. Between 1.3 and
     1.2 nS the csa loop takes over from the shunt (IN falls from 0.51 to 0.46 V, the fold node
     rises from 0.06 to 0.97 V). Between 100 and 10 pS the holder does (the summing node rises from
     0.17 to 0.75 V and the shaper output leaves the rail). Dynamic gmin stepping slows down at
     both (1.24 nS and 16 pS). There a step needs more than the 50 Newton iterations it is allowed
     (itl2), so ngspice shrinks the step until it gives up.
   * The outcome follows details that leave the solution alone. With only the sensor's noise
     resistor changed (1 GOhm to 52 POhm, behind its 1 uF), the operating point failed at 3 of 8
     values. A nodeset of the csa output at VREF_CSA failed at 2 of 6 and a comparator without
     hysteresis at 4 of 7, so neither a nodeset nor the comparator's hysteresis mends it.

   Fix: every gmin and source step may take 200 Newton iterations (``.options itl2=200`` in both
   fixtures). It only lets a step finish that would have been cut short, and it adds no element
   and no setting of its own to any sample. With it sample 13's operating point converged by
   dynamic gmin stepping at all 7 noise-resistor values tried, each time at the settled state
   (within 12 uV). On the same 7 values source stepping alone (``gminsteps=0``) failed at 2 and
   50 fixed source steps at 2.

   .. list-table::
      :header-rows: 1

      * - Run on commit bf3ca76
        - Result
      * - gain, tt, 30 samples
        - gain spread 0.781 % over 30 samples (sample 13 slope 9,805 uV/ke), all 60 operating
          points by dynamic gmin stepping
      * - trim, tt, sample 13 (dev run of the command)
        - code 00100, untrimmed threshold 5,123 e-, trimmed 4,337 e-, all 32 operating points by
          dynamic gmin stepping
      * - trim, tt, sample 14 (dev run of the command)
        - code 11111 (out of range), untrimmed 3,546 e-, all 16 operating points by dynamic gmin
          stepping
      * - trim, tt, sample 20 (dev run of the command)
        - code 01001, untrimmed 4,786 e-, trimmed 4,306 e-, all 25 operating points by dynamic gmin
          stepping
      * - trim, tt, sample 26 (dev run of the command)
        - code 01110, untrimmed 4,508 e-, trimmed 4,375 e-, all 25 operating points by dynamic gmin
          stepping
      * - operating, tt / ss_cold / ff_hot
        - every far point converged by dynamic gmin stepping at tt, ss_cold and ff_hot
          (op_failures 0 / 0 / 0 of 18). Near the baseline 6 / 12 / 0 of 18 still fail, close to the
          counts on the pending list (channel-op-near-threshold), so the aid does not reach them

   Samples 14, 20 and 26 lost their points on commit e7185f5 with the offset pass's sizes, and those
   sizes were not rerun with the fix. The startup deck, which has no fixture, took the same option
   on commit 4f15496.
   Run: gain, tt, first 13 samples (commit 2a53f38); dev copies of sample 13's gain deck (operating
   points, shunt continuation, 3 ms transients) and dev runs of the trim command, tt, on commits
   2a53f38 and bf3ca76; gain, tt, 30 samples, and operating, tt, ss_cold and ff_hot, on bf3ca76.

Startup operating point with the doubled trim step
   Seen: on commit e7185f5 the startup bench at tt stopped on its operating point ("timestep too
   small" in the transient fallback). The same deck's operating point converged with the holder,
   the comparator or only the trim DAC of commit 62fb4d3, and with 62fb4d3's netlists the bench
   settles in 241 us (239 us in run C3), so the larger holder amplifier keeps its speed. The
   operating bench on e7185f5 finds 0 / 0 / 1 of 18 far points failing (tt / ss_cold / ff_hot;
   the one at ff_hot is 2 nA, VTHR 0.3 V, code 00000) and 1 / 15 / 0 of 18 near the baseline,
   against 0 / 0 / 0 and 1 / 12 / 0 for run C3's circuits. Cause: not isolated, as above. Fix: open. Run: startup, operating, tt,
   ss_cold and ff_hot; dev operating points of the startup deck.
Offset pass, not taken
   Seen: the holder amplifier, comparator and trim-step changes above (commits 62fb4d3 and e7185f5
   of their branch) cut the untrimmed sigma from 703 to 432 e- and left no sample out of range, but
   3 of 26 trim samples and the startup bench at tt lost their operating point, and the operating
   bench one far point at ff_hot. The shaper was drawn meanwhile with the first holder sizes; the
   new ones pass DRC and LVS once CL is 2 um square, the smallest MIM Magic's generator draws
   (a dev run of the layout). Cause: as in "Trim samples whose operating point falls back".
   Fix: not taken, so the channel keeps the comparator, holder and trim DAC of run C3. With the
   comparator's second pass this makes three recorded attempts on thr_dispersion, which stays
   pending. The trim range above the nominal code, which the hysteresis cuts to about 4 mV, is the
   finding to carry forward. Run: as in the entries above.

The comparator's load moves the shaper's peaks
   Seen: with VTHR at the 30,000 e- peak level, so that HIT switches only on the 36,000 e- pulse,
   the INL over the 20 charges is 0.62 / 0.50 / 1.03 % (tt / ss_cold / ff_hot), against 0.10 /
   0.04 / 0.35 % with VTHR 5 mV under the baseline and 0.15 / 0.10 / 0.30 % at the 4,000 e- level.
   The peaks themselves move with VTHR: at the 30,000 e- placement the peaks of 3,000 to 9,000 e-
   are 2.5 to 2.9 % higher than with VTHR 5 mV under the baseline, and the 36,000 e- peak 0.3 %.
   Cause: the comparator's input capacitance follows IN - VTHR. It is 12.0 fF with IN 0.3 V above
   VTHR, 17.4 fF at VTHR, 24.2 fF at 50 mV below and 14.8 fF at 0.3 V below (dev AC deck at 1 MHz,
   tt, the comparator with the bias cell and the DAC at code 10000, commit 2a53f38). The shaper's single-stage OTA
   drives it beside about 27 fF of its own wiring, and its peak follows the load. With VTHR at the
   30,000 e- level every pulse peaks while IN is above VTHR, where the load is lightest, and the
   lighter load raises the small peaks more than the large ones, which bends the line. In the
   waveform at ff_hot HIT rises about 2 ns after the 36,000 e- peak, so the switch itself does not
   cut that peak.
   Fix: the linearity bench runs its train three times, with VTHR 5 mV under the baseline and at
   the count bench's 4,000 and 30,000 e- levels, and the row reads the worst. At ff_hot it read
   1.02 % (commit 9b2d8ff). Three changes were tried in dev copies at ff_hot with VTHR at the
   30,000 e- level:

   - the input pair at half width (4u/0.75u): 0.905 %, but the pair's own share of the offset
     grows by the square root of 2 (from its area, not simulated) and the comparator's extra
     charge on a shaped pulse from 298 to 322 e- (entry below); not taken;
   - two 5 fF MIM units from IN to VSS in the comparator: 0.908 %;
   - four such units: 0.803 %, taken. The fixed 20 fF outweighs the pair's swing, and full scale
     falls by 1.5 % (389.95 to 384.22 mV at ff_hot).

   The fixed load narrows the swing of the shaper's load. It does not remove the cause, the
   shaper's peak following its load, which a faster shaper OTA would address (the drawn shaper,
   not changed).

   With the four units run C11 gives INL 0.50 / 0.38 / 0.80 % (tt / ss_cold / ff_hot), the worst
   at the 30,000 e- placement each time. The load moved other rows too (run C11 against run C7):

   - the channel bench counts without error (1 error before), and the comparator's extra charge
     on a shaped pulse falls to 213 / 228 / 259 e- (298 / 314 / 353 e-; the dev deck of the entry
     below, on the netlists of commit 3006047);
   - gain spread 0.52 % over 30 samples, against 0.78 % on commit bf3ca76, which fits each
     sample's comparator offset moving the shaper's load less (not run apart);
   - ENC 189.9 / 185.0 / 191.5 e- (193.7 / 189.5 / 193.4 e-);
   - shaper margin 66.0 / 66.7 / 62.9 deg (60.2 / 60.9 / 57.6 deg), csa margin 78.3 / 79.9 /
     77.0 deg (81.0 / 82.8 / 79.7 deg);
   - recovery reading error 4.65 / 3.40 / 4.06 % (4.14 / 2.95 / 3.74 %), worse, on a row that
     was already pending. The cause was not isolated.

   Run: dev copies of the linearity bench at three corners (commit 2a53f38, the circuits of run
   C10) with HIT recorded; the same at ff_hot with the variants; linearity at every corner on
   commit bc51f6b; dev AC deck at tt; run C11.

Extra charge on a shaped pulse, not taken
   Seen: the comparator fires later on a real pulse than its static trip point says. With VTHR
   placed a 4,000 e- peak below the rising trip point of a slow VTHR ramp (code 10000, no
   mismatch), HIT first rises at 4,298 / 4,314 / 4,353 e- (tt / ss_cold / ff_hot), an extra
   298 / 314 / 353 e- or 3.0 / 2.9 / 4.1 mV. At tt the pulse peaks 1.9 % lower at the comparator
   near its threshold than with VTHR far below, where the trim bench takes the peak (40.09 against
   40.85 mV per 4,000 e-), which accounts for about 75 e- and is the load effect of "The
   comparator's load moves the shaper's peaks". In the miss at 4,250 e- the pulse stays
   above the static trip for about 20 ns with at most 1.7 mV to spare. The preamp output lags IN by
   about 3 ns, OUT2 reaches the level restorer's trip 6 ns after the peak, and Z then climbs to
   0.35 V and falls back. Every change below was measured the same way at tt:

   .. list-table::
      :header-rows: 1

      * - Change
        - Extra (e-)
        - What else moved
      * - none (commit 2a53f38)
        - 298
        - delay 14.8 to 15.9 ns, hysteresis 4.3 to 5.4 mV on the ramp
      * - second stage tail 2 uA (M9 2u/1u)
        - 259
        - delay 10.3 to 11.2 ns, but a double edge on the slow ramp at VTHR 0.50 and 0.70 V
      * - second stage tail 4 uA
        - 252
        - static trip 7.2 mV from VTHR, restorer far from the stage's balance
      * - restorer at 3 times the current (M15 1u/0.13u, M16 0.5u/1u)
        - 314
        - double edge at VTHR 0.70 and 0.75 V
      * - 2 uA tail and restorer at twice the current
        - 275
        -
      * - 4 uA tail, mirror 2.4u/0.6u, restorer at twice the current
        - 291
        -
      * - hysteresis switched by Z instead of HIT, M13 removed
        - 291
        - hysteresis 3.8 to 4.8 mV
      * - hysteresis steered by OUT2 against NP
        - not measured
        - hysteresis 0.4 mV
      * - diode loads 1u/1.25u (preamp gain 2.5)
        - 298
        - preamp output crosses zero 8.5 ns after the step, against 5 ns
      * - diode and cross-coupled loads at half width
        - 298
        - preamp bandwidth unchanged at 56 MHz
      * - input pair at half width
        - 322
        -
      * - PMOS from VDD to NP, gate OUT2, 0.15u/1.5u and 0.3u/1.2u
        - 322 and 330
        - HIT no longer released on a 15 mV ramp

   With the 2 uA tail the extra charge is 259 / 259 / 314 e- (tt / ss_cold / ff_hot).
   Cause: the delay near threshold is shared by the preamp, the second stage and the level
   restorer, so making one stage twice as fast removed at most 40 e-. The preamp's gm is tied to
   the trim step and the hysteresis, and with it its bandwidth, so the 150 e- aimed at would need
   every stage faster at once, at more current and with the double edges that a stronger second
   stage brings. Fix: not taken, so the comparator stays as on main. The peak taken with the
   comparator far from its threshold is a share of the extra charge that lies in how VTHR is
   placed, not in the comparator's speed. Run: dev extra-charge deck (the trim bench's trial and
   ramp decks, bisection to 10 e-) on commit 2a53f38 at tt, ss_cold and ff_hot, variants at tt.
   Delay, ramp and hysteresis come from a dev comparator deck (comparator, trim DAC at 10000 and
   bias cell, 10 fF on the buffered HIT) on the same commit at tt.

Trim logic
----------

HIT held by the hysteresis biased the search
   Seen: with 16 looks spread over 1.6 us and the trial code held through them (run L1, a dev
   build), both noise seeds trimmed above the noiseless code (18 and 20 against 16), HIT was high in 0.5 to 0.73 of
   each look at codes 18 to 21, and both seeds missed the 4,600 e- pulse (errors 2, against 1
   with the first cut's 8 looks in a row). Cause: once noise lifts HIT over the comparator's upper
   trip point, 5 to 7 mV of hysteresis hold it high until the noise falls about 3 sigma, so looks
   taken while the trial code stays count hits that the rising trip point would not give, and bits
   near the threshold are kept. Fix: every look parks at 11111 first, so each sees the rising trip
   point alone, and a bit is the majority of 64 looks (8 in the channel bench, with a shorter park
   and settle). Both seeds then trim to 16 with 0 errors (run L2). Run: channel, tt (run L1 on a
   dev build, run L2 on commit a91a9a8).

The co-simulated search ran at twice its clock
   Seen: the channel bench's sampling windows lasted half the time their cycle counts give (0.85 us
   for 80 cycles of 20 ns). Cause: the adc_bridge gives X between its two thresholds, so every
   rising clock edge went 0 to X to 1, which are two positive edges: every flop was clocked twice,
   the synchroniser passed HIT within one edge and every count ran at 100 MHz. Fix: the co-simulation
   shell takes only a clean 1 as high. Run: channel, tt (run L1).

Channel bench time with looks from 11111
   Seen: with 8 looks a bit, each from 11111, one seed's main run took 12 minutes against 5 before,
   and the bench ran out of its 20 minutes. Cause: 80 code changes, each a DAC step and a HIT edge
   that the transient resolves in fine steps. Fix: the two seeds' main runs go at once, each in its
   own folder and ngspice process: 9.9 minutes for the bench (run L2). Run: channel, tt.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at the crossings of the specification's
ranges (``crossed/crossed.toml``), with the csa and shaper on their extracted layouts and the
sign-off's tolerances: the csa and shaper stability benches, the count bench for the comparator in
the whole channel, the trim DAC bench and the power bench for the bias. The crossings are slow and
fast process at the other ends of supply and temperature, the cross processes sf and fs at 1.2 V,
27 C and at both ends, and passives against transistors. Run X4 (commit 3006047, the circuits of
run C11 with the comparator's fixed load) gave SIGNOFF PASS over the 11 corners in 14 minutes:

.. list-table::
   :header-rows: 1

   * - Corner
     - csa_pm (deg)
     - shaper_pm (deg)
     - count errors
     - trim DAC non-monotonic steps / DNL (LSB)
     - idle power (uW)
   * - ss_hot_low (ss, 1.08 V, 70 C, passives wcs)
     - 78.2
     - 69.4
     - 0
     - 0 / 0.047
     - 28.1
   * - ff_hot_low (ff, 1.08 V, 70 C, passives bcs)
     - 78.0
     - 65.5
     - 0
     - 0 / 0.039
     - 33.1
   * - ff_cold_high (ff, 1.32 V, 0 C, passives bcs)
     - 77.8
     - 63.8
     - 0
     - 0 / 0.034
     - 42.5
   * - sf (sf, 1.2 V, 27 C)
     - 79.3
     - 66.3
     - 0
     - 0 / 0.042
     - 33.1
   * - fs (fs, 1.2 V, 27 C)
     - 76.8
     - 65.5
     - 0
     - 0 / 0.034
     - 36.0
   * - sf_cold_low (sf, 1.08 V, 0 C)
     - 80.4
     - 66.1
     - 0
     - 0 / 0.047
     - 28.2
   * - fs_cold_low (fs, 1.08 V, 0 C)
     - 77.9
     - 65.8
     - 0
     - 0 / 0.037
     - 30.8
   * - sf_hot_high (sf, 1.32 V, 70 C)
     - 78.1
     - 65.7
     - 0
     - 0 / 0.038
     - 38.6
   * - fs_hot_high (fs, 1.32 V, 70 C)
     - 75.5
     - 64.5
     - 0
     - 0 / 0.031
     - 41.6
   * - ss_passives_fast (ss, 1.08 V, 0 C, passives bcs)
     - 84.1
     - 66.1
     - 0
     - 0 / 0.047
     - 26.2
   * - ff_passives_slow (ff, 1.32 V, 70 C, passives wcs)
     - 73.7
     - 62.6
     - 0
     - 0 / 0.033
     - 43.9

Nothing failed. The lowest margins are at ff, 1.32 V, 70 C with slow passives (csa 73.7 deg, shaper
62.6 deg), and the idle power there is 43.9 uW, which the power row does not bound (it holds at
1.2 V, 27 C). Run X3 (commit 2eed7a5, before the comparator's fixed load) also passed, with shaper
margins 4.8 to 5.9 deg lower (57.3 deg at the same worst corner) and csa margins 1.6 to 2.8 deg
higher.
Run X2 (commit 2a53f38, the first seven corners) gave X3's figures there. Run X1, on commit 7200a38
(the design of run C3, every block on its schematic, ngspice's default tolerances), had nothing
failing either.

The crossed corners carry no linearity, noise, recovery or trim bench. The locked corners already
miss rows there (pending list). The inl row missed at ff_hot itself with VTHR at a high threshold
until the comparator took its fixed load (above, "The comparator's load moves the shaper's
peaks"), and it is not run at these corners.

The trim DAC has a short bench of its own, ``benches/trimdac.sp``. It places the bias cell (fed
with 1 uA sunk at IREF), the trim DAC and the comparator alone, with IOUTP into TRIMP and IOUTN into
TRIMN through zero-volt sources, and takes an operating point at each of the 32 codes, the bits
driven through 1 kOhm. The comparator is held with HIT low (IN at 0.75 V, VTHR at 0.70 V). This is
the state the channel rests in, where the hysteresis source draws from VDD rather than from TRIMN,
and 50 mV lies beyond the trim range and the hysteresis, so the comparator has one operating point.
HIT stayed below 2 uV at every code of every run. The post step reads IOUTP - IOUTN, which the
preamp takes as a shift of IN, and prints its mean step over the 32 codes, the worst deviation of a
step from that mean (DNL), the steps that do not raise it, and its value at code 10000. The crossed
configuration has two project rows on it: no non-monotonic step, and DNL at most 0.5 LSB.

Every run below was made on commit 98d7125 with bench trimdac, by ``signoff sim`` on the crossed
configuration (crossed corners) or on the sign-off's own (locked corners). Every run meets both
rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run (configuration, corner)
     - step (nA)
     - DNL (LSB)
     - non-monotonic steps
     - code 10000 (LSB)
   * - ss, 1.08 V, 70 C, res/cap wcs
     - crossed, ss_hot_low
     - 9.23
     - 0.047
     - 0
     - -0.036
   * - ff, 1.08 V, 70 C, res/cap bcs
     - crossed, ff_hot_low
     - 11.90
     - 0.039
     - 0
     - -0.032
   * - ff, 1.32 V, 0 C, res/cap bcs
     - crossed, ff_cold_high
     - 14.62
     - 0.034
     - 0
     - -0.027
   * - sf, 1.2 V, 27 C
     - crossed, sf
     - 11.27
     - 0.042
     - 0
     - -0.033
   * - fs, 1.2 V, 27 C
     - crossed, fs
     - 11.88
     - 0.034
     - 0
     - -0.031
   * - ss, 1.08 V, 0 C, res/cap bcs
     - crossed, ss_passives_fast
     - 10.21
     - 0.047
     - 0
     - -0.036
   * - ff, 1.32 V, 70 C, res/cap wcs
     - crossed, ff_passives_slow
     - 12.73
     - 0.033
     - 0
     - -0.026
   * - tt, 1.2 V, 27 C
     - goukev, tt
     - 11.43
     - 0.040
     - 0
     - -0.031
   * - ss, 1.08 V, 0 C, res/cap wcs
     - goukev, ss_cold
     - 10.21
     - 0.047
     - 0
     - -0.036
   * - ff, 1.32 V, 70 C, res/cap bcs
     - goukev, ff_hot
     - 12.73
     - 0.033
     - 0
     - -0.026

We note the following from these runs:

- The worst step is the carry from 01111 to 10000 at every corner, 0.953 to 0.967 of the mean step.
- A unit carries 4.6 nA (ss, 1.08 V, 70 C) to 7.3 nA (ff, 1.32 V, 0 C), and 5.7 nA at tt, more
  than the 4 nA that the schematic's note gives. The step spreads from -19 % to +28 % about tt.
- No passive sets a current in the DAC, its load or the VBD and VBN branches, and the passives'
  corner moves a figure at most in its fifth digit. The ss_passives_fast run repeats ss_cold, and
  ff_passives_slow repeats ff_hot.
- The bench reads currents only. The step in mV at the comparator is the subject of "Trim step and
  systematic trip" above.
- Not run: mismatch samples of the bench.

Benches
-------

Loop gain where no series probe fits
   Seen: both loops close inside their cells, so no Middlebrook or Tian source fits at a port.
   The csa bench takes the return ratio from two-port admittances with currents injected at IN
   and OUT; the shaper bench injects at VREF_SH and reads T = v(SUM) / (v(VREF_SH) - v(SUM)).
   A 4 mV step of the shaper overshoots 22 %, which points to about 45 deg, where the bench gives
   55 deg at tt. Cause: the shaper method ignores the loading of the injection point. Fix: a Tian
   probe inside a copy of each cell (below). Run: stability_shaper, dev step deck.

The co-simulated search runs once a process
   Seen: the channel deck's second analysis stopped with "This VVP simulation has already run and
   can not be reused". Cause: ngspice loads Icarus's simulation once in a process, and the deck's
   operating point, .noise and level runs had used it. Fix: the channel bench became a command
   bench, like the trim bench: its level runs hold the trim code static, and the co-simulated
   search runs in its own ngspice process. Run: channel, tt.

A comparator near its threshold has no single operating point
   Seen: operating points failed when VTHR sat within tens of mV of the shaper's baseline, as the
   count and trim benches first placed it. Cause: with hysteresis, two states exist near the
   threshold. Fix: every bench starts with VTHR far below the baseline and moves it to its level
   at 0.15 us, as a DAC would. Run: count and trim, tt.

Bridges drive zero at the operating point
   Seen: the co-simulated search's operating point saw code 00000 whatever the logic's reset
   value. Cause: the dac_bridge outputs sit at their low level until the first digital event.
   Fix: none in the bench; the channel must converge at 00000 (above). Run: trim, tt.

Channel trimmed against levels from another state
   Seen: the channel bench's search kept every bit and ended at 11111, a range error, although
   the counts were right. Cause: its levels came from operating points with RST low, where the
   shaper's stand-in DC path holds the baseline at 0.761 V, while after the bench's power-on reset
   the baseline sits at 0.750 V and creeps back over milliseconds. Fix: the channel bench takes
   its levels (baseline, 4,000 e- peak, rising trip point) after the same reset as its main run;
   the creep itself stays open under the startup row. Run: channel, tt.

Trim and channel runs too slow
   Seen: one trim sample took 6 minutes (a 100 s search and 24 threshold trials of 10 s), and the
   channel's main run took more than 15 minutes. Cause: long quiet lead-ins and a 50 MHz clock and
   1 ns noise steps across the whole run. Fix: trials start at 0.25 us and end at 0.5 us; a sample
   whose search ends at 10000 reuses that bisection; the clock stops after 450 cycles and the
   noise steps are 5 ns. Run: trim and channel, tt.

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

Linearity read with the comparator held high
   Seen: the inl row was read as covering the channel in use. In a dev copy of the linearity bench
   at tt, HIT rose on the 500 e- pulse and stayed high through the other 19 peaks. With VTHR 0.296 V
   under the baseline (a threshold near 30,000 e-), HIT switched only on the 36,000 e- pulse and
   the INL was 0.62 %, against 0.10 % with VTHR 5 mV under the baseline (full scale 356 and 355 mV).
   Cause: 5 mV lies inside the comparator's hysteresis, so HIT never falls and the comparator's
   input does not switch while a peak forms. Fix: the README names the condition. A placement near
   full scale in CI is open (pending, threshold-30ke). Run: dev copies of the linearity bench at tt
   from run C9's folder (commit b347048, csa and shaper extracted), one thread each.

Sensor pulses out of order
   Seen: ngspice warned of non-increasing PWL time points in the sensor. Cause: the unused sixth
   slot kept its default time of 6 us, before the fifth slot's 40 us. Fix: the fixture places
   every slot. Run: power, tt.

ngspice lowercases the co-simulation's path
   Seen: in a clone whose folder name had capitals, every trim sample and the channel run stopped
   with "the trim search did not finish"; ngspice reported "Unable to open input file" for the
   logic and zero co-simulator ports. Cause: ngspice lowercases the d_cosim argument, so an
   absolute path with capitals points nowhere. Fix: the command benches copy the compiled logic
   beside their decks and name it relatively. Run: bash .ci/run on a clean clone.

Noise copies in one deck lost the operating point
   Seen: with the front end on noiseless bias lines and the shaper alone placed beside the channel
   in one noise deck, every operating point fell back to a transient one and the ENC read 7.2 mV
   of output noise instead of 2.5 mV. Cause: one Newton solution for three loosely coupled copies
   of high-impedance circuits; the channel alone converges. Fix: the noise bench became a command
   bench that runs each copy in its own deck with its own operating point, the copies' bias lines
   from DC sources at the whole channel's levels. Run: noise, tt.

Shaper loop gain read high by injection at VREF_SH
   Seen: in the channel, the injection method gave 67.3 deg at 21.4 MHz, Tian's probe in a copy of
   the shaper 62.1 deg at 19.7 MHz and the step overshoot (8.5 %) 60.3 deg; for the csa the
   two-port method and the probe agreed within 0.1 deg (69.5 and 69.6 deg at 49.5 MHz). Cause: the
   injection method takes the OTA's output as a function of its differential input only, while
   the common mode moves with the injected VREF_SH. Fix: the shaper's row takes the probe's figure
   and prints the injection method's beside it. Run: stability_shaper and stability_csa, tt, first
   cut.

Count bench with pulses near its thresholds
   Seen: with pulses 15 % either side of 4,000 and 30,000 e-, the first cut missed one pulse in
   each of the two trains around 4,000 e- at tt (count_errors 2). Cause: VTHR sits at the
   4,000 e- peak, and a 4,600 e- pulse stays 7 mV or less past it for about 30 ns, shorter than
   the first comparator's delay. Fix: the comparator's delay (open in the first cut). Run: count, tt.

Operating points that depend on the starting guess
   Seen: the channel's operating point fell back to a transient one in a trim sample at code 10000,
   in the stability_csa bench at 1 nA with VTHR near threshold, and in the channel bench's second
   noise seed, whose only difference from the first is the noise sample at t = 0. Cause: several
   high-impedance nodes of the first cut. Fix, in part: a nodeset at the shaper output equal to
   VREF_SH, where the baseline holder keeps it, made the trim sample and the stability bench
   converge; the same nodeset in the shaper-alone noise copy made it fail, so the copies do without.
   Run: trim sample 1 (dev), stability_csa and noise, tt.

HIT chatters inside a trim window under noise
   Seen: with noise over the whole run, the channel bench stopped with "HIT changed inside the
   window at 2.507 us" (run C3). Cause: at the trim's decision level the noise crosses the
   comparator's threshold within one 8-sample window, which the logic settles by its majority.
   Fix: a window whose HIT changes takes the logic's own choice of that bit from its final code,
   only clear windows are checked, and the bench prints the number of noisy decisions (2 and 1 for
   the two seeds in run C4). Run: channel, tt.

Trim bench cost
   Seen: the trim bench took about 137 of the first cut's 179 CPU-minutes of sign-off, 24 runs a
   sample. Fix: trials end at 0.4 us, and the trimmed threshold is bisected within 60 e- of its
   prediction from the untrimmed threshold and the two codes' trip points (a higher trip point
   needs that much more charge at the nominal gain), with the whole bracket as a fallback. In run
   C3 the whole sign-off took 142 CPU-minutes with the noise, stability and operating benches added;
   in a dev run of 4 samples the prediction fell 15 and 33 e- from the bisected threshold.
   Run: trim, tt, 4 samples (dev) and run C3.

A goal on a figure that no row reads
   Seen: the clean-clone CI run C5 (commit 7421faa) ended SIGNOFF FAIL on its one goal, "this run
   measured no figure operating.op_failures", with every spec failure on the pending list. Cause:
   the sign-off runs only the benches that rows read, and no locked row reads the operating
   bench. Fix: the goal is gone; the operating bench stays for `signoff sim` while designing, and
   every bench still refuses an operating point that fell back to a transient one. Run: C5.

Channel bench on the drawn cores
   Seen: with the csa drawn (schematic shaper) the channel bench made no error (run L3,
   ``signoff sim signoff/goukev.toml channel --corner tt`` on commit 1131592), but with both cores
   drawn run C7 counted one error: both seeds trimmed to code 16 and the first missed the 4,600 e-
   pulse. Cause: the comparator fires about 370 e- above the level that VTHR is placed at (its
   delay against the Krummenacher discharge of a 4,000 e- pulse, which falls about 0.45 mV/ns from
   its peak), so the 4,600 e- pulse clears the effective threshold by about 230 e-, against about
   160 e- rms of noise at the comparator. Fix: open; the row goes back on the pending list. A faster
   comparator at small overdrive, or a lower ENC, would give the margin. Run: C7.

The planted tail slip on the drawn shaper
   Seen: in run C7 the fault run of the shaper's tail slip (the tail entered with one finger's
   width) reported no item of the inl row going from pass to fail. Cause: with the shaper drawn,
   the sign-off simulates the extracted layout, which the schematic patch does not reach. Entered
   in both views (w=1u, and 2u as well), the slip stops the channel's operating point at tt and
   ss_cold and gives 30.6 % at ff_hot, and the sign-off counts the unmeasured corners as an error of
   the row, not as a catch. Fix: the slip is planted in the schematic alone, in signoff/shaper.toml,
   where LVS catches it against the drawn shaper; a slip caught by a bench on the drawn cores is on
   the pending list. Run: C7; linearity at three corners on a dev copy with the slip in both views;
   ``signoff run signoff/shaper.toml --only faults``.

CI time with the channel bench last
   Seen: run C7 took 38.7 minutes. Cause: the sign-off starts benches in the order of the
   configuration, and the channel bench (13 minutes on two cores) started only when the trim
   bench's 30 samples were done, 24 minutes in. Fix: none found. With the channel and trim benches
   first in signoff/goukev.toml, run C8 took 35.6 minutes and the channel bench again started
   after the trim samples (14:28 against 14:08 for the first sample), so the configuration's order
   does not set the order of the runs. Open on the pending list. Run: C7 and C8, bench start times
   from their run folders.

Layout
------

csa
~~~

The csa core is drawn by ``layout/csa.tcl`` from the kit's Magic generators. Runs named "csa
run" are ``signoff run signoff/csa.toml``; extraction figures come from
``signoff extract signoff/csa.toml csa`` (``build/extracted/csa.spice``).

Gate contact too close on narrow devices
   Seen: DRC of the generated devices found M1.b, 0.135 um between the gate contact's Metal1 and
   the drain contact's on the 0.15 and 0.2 um wide devices, and V1.c at our gate vias.
   Cause: the generator's gate_to_polycont of 0.22 um leaves too little room beside the widened
   contact of a narrow device. Fix: gate_to_polycont of 0.34 um on every device, and a 0.23 um
   gate bar around each via. Run: ``signoff run signoff/csa.toml --only drc``.

Finger width cut to a whole number
   Seen: LVS found MPS at W = 40 um and MNC at 2 um against 46 and 3 um. Cause: the finger width
   was W divided by the finger count in Tcl's integer arithmetic. Fix: the division is done in
   floating point. Run: extraction.

TopMetal1 between two MIMs
   Seen: MIM.e (TopMetal1 0.07 um from a MIM) where IN's top-plate strip left the Cf array.
   Cause: the 1.64 um strip ran down the 1.77 um gap between two units. Fix: the strip leaves from
   under a unit's own top plate. Run: drc, as above.

One long row and long parallel tracks
   Seen: the first complete layout was one row 836 um long. Extraction gave OUT 51 fF, of which
   19 fF went to KD and 19 fF to VBK on the neighbouring tracks, KD 75 fF and VBK 245 fF.
   Cause: the follower and tail devices of 10 to 40 um length lay flat in the row, and tracks
   0.3 um apart ran side by side for about 100 um. Fix: devices of 10 um and longer are turned,
   the track pitch is 1.0 um, OUT, FOLD and NI take the lowest free tracks, and sources on a tie
   net reach the tie on Metal1. The row is now 190 um and OUT carries 21.6 fF (9.5 fF of it to
   VSS). Run: extraction.

Injector pair beside IN
   Seen: with MKI and MKD turned, the script's own check stopped on a VDD riser 0.65 um from the
   IN stub; once IN was led away, LU.a flagged the tops of the pair and its dummies, 21 um from
   the tie strip below the group. Cause: a turned device's other strips rise next to it, and the
   shared VDD strip is the middle one; the two fingers stack to 21 um. Fix: IN leaves on the gate
   side, 1.2 um beyond the gate vias, VDD and KD rise on the far side, and every turned device
   has its own tie column; a strip below joins them, so that the dummy nearest IN has no VDD
   stub. Run: drc and extraction.

Feedback capacitance from the plate rims
   Seen: extraction adds 1.7 fF between IN and OUT, about 8 % of Cf, whether the four top plates
   are joined by a TopMetal1 sheet (1.9 fF) or by narrow links (1.7 fF). Cause: Magic counts the
   fringe from each top plate's edge down to the 0.6 um rim of its bottom plate. The kit's
   cap_cmim model carries only the area term and a perimeter term of 0.04 fF/um, and leaves the
   plate parasitics to extraction. The channel's gain falls with it: the linearity bench's full
   scale at tt is 371 mV on the extracted csa against 408 mV on the schematic (9 % less); benches
   that set their thresholds from this corner's peaks follow it. Fix: none in the layout; the
   extracted rows include it. Run: extraction; linearity, tt, with and without ``--schematic``
   (commit cbcc02b).

Input node and ENC after extraction
   Seen: ENC at tt rose from 189 e- on the schematic to 200 e- with the drawn csa, its csa share
   from 151 to 158 e-. Cause: IN carries 12.2 fF of wiring against the 10 fF estimate (7.7 fF to
   VSS, which includes the shield tracks, 1.7 fF to OUT, 1.8 fF to VDD and KG near MKI), NI 9.2 fF
   against 2 fF and FOLD 14.7 fF against 3 fF. Fix: open; the row was already pending. Run: noise, tt, on the
   extracted csa (commit cbcc02b).

shaper
~~~~~~

The shaper is drawn by ``layout/shaper.tcl`` from Magic's own IHP device generators, with its
wires painted by the script, and closed on its extracted netlist (C only). Runs named "extract"
are ``signoff extract signoff/shaper.toml shaper``; "drc" is ``signoff run signoff/shaper.toml
--only drc``.

Narrow fingers from Magic's MOS generator
   Seen: 42 Metal1 area, 77 Metal1 space and 8 Via1 space errors, all at fingers of 0.15 to 0.3 um
   (the holder's long devices and the reset inverter). Cause: below about 0.5 um the generator
   puts the gate contact's Via1 and Metal1 within 0.16 um of the drain and source contacts, and
   the drain and source Metal1 stays under 0.09 um2. Fix: such fingers are drawn without the
   generator's vias (viagate, viasrc, viadrn 0), and the script adds Metal1 and Via1 away from the
   gate, with the drain and source vias staggered for the 0.13 um gates. Run: drc.

A staggered source via on the tap
   Seen: LVS found 10 NMOS missing, their sources on VSS. Cause: the lower, staggered source via
   of the 0.91 um high stack devices reached the row's substrate tap. Fix: the taps sit 1.4 um
   below the devices. Run: extract.

Wire load of a first floorplan
   Seen: 101 fF on OUT and 47 fF on SUM, against the 3 fF and 2 fF that the schematic estimated.
   Cause: every multi-row net ran on a trunk at the cell's left edge, down to the bottom for its
   label, so OUT's tracks crossed most of the cell next to VDD and VREF_SH. Fix: SUM drops from
   the cap plate on its own Metal4 onto the input pair and the holder's source and sink, which
   stand under it, between VSS tracks; every other trunk is Metal4 among its own pins, and none
   within 3 um of SUM's. SUM now carries 17.5 fF (8.6 fF to VSS, 2.9 fF to OUT, 2.7 fF to IN,
   1.1 fF to VDD, 0.7 fF to VREF_SH) and OUT 26.8 fF. Run: extract, commit f57f648.

The sink bank split into fingers
   Seen: on the extracted netlist at ff_hot the channel's operating point had OUT at 6 mV and SUM
   at 0.783 V, and the probe found no crossover. Cause: the sink bank XMHG was drawn as four 8u
   fingers. In the model four 8u/2u fingers carry 1.46 nA at V_SG 0.115 V, one 32u/2u finger at
   0.206 V (ff, 70 C), so VGL rose by 91 mV and the sink fell from 9.4 pA to 1.9 pA, under the
   leakage into SUM. Fix: XMHG is drawn as the schematic's single 32 um finger, with a well tie
   along both sides for the latch-up reach. The holder's balance at ff_hot rests on this width
   dependence of the model, which no other check covers (open). Run: stability_shaper on
   signoff/shaper.toml, ff_hot, and a dev op deck of the channel.

Input pair in four fingers
   Seen: with XM1 and XM2 entered as ng=4 for the interdigitated pair, the schematic's shaper
   margin at ff_hot went from 54.6 to 52.2 deg (probe), with no layout involved. Cause: one 12u
   finger and four 3u fingers differ in the model. Fix: none needed; the README's extracted figures
   are taken with ng=4 in both. Run: stability_shaper --schematic on signoff/shaper.toml, ff_hot.

A phase margin of -299 deg
   Seen: on the first floorplan's extracted netlist the probe printed pm_deg = -299.0 at tt, while
   the step gave 76 deg. Cause: with 101 fF on OUT the loop phase at crossover passed -360 deg,
   and the probe takes 180 deg plus the unwrapped phase without bringing it into range. Fix: gone
   with the lower wire load (60.8 deg); the probe's arithmetic is unchanged (open).
   Run: stability_shaper on signoff/shaper.toml, tt.

The shaper's own row with undrawn neighbours
   Seen: ``signoff run signoff/shaper.toml`` measures shaper_pm on the extracted shaper (60.6,
   61.2 and 58.0 deg at tt, ss_cold and ff_hot) but fails the row, "csa, comparator, trimdac, bias
   has no layout yet". Cause: the loop bench holds the whole channel, and an analog configuration
   judges a row only when every cell of its bench is drawn. Fix: open; the row is pending until
   the other blocks are drawn or the bench holds the shaper alone. Run: signoff run
   signoff/shaper.toml on commit f57f648.

Holder nodes coupled into SUM
   Seen: on the extracted shaper the noise bench gave 200.3 e- at tt against 193.1 e- on the
   schematic of the same commit; the shaper's share below 100 kHz rose from 13.9 to 41.2 e-,
   while the bands above 10 MHz fell with the extracted load. Cause: 0.54 fF from the holder's
   own nodes into SUM: HM 0.29 fF, whose Metal4 trunk ran 7.7 um beside SUM's for 37 um, NK1
   0.16 fF around the first sink unit XMHK1, and VGL 0.08 fF where its track passes under SUM's
   trunk. At 10 kHz 0.29 fF is as large a path from HM into SUM as the source's own pA-level gm.
   In dev copies of that run, taking the three capacitors out of the extracted netlist gave
   182.9 e-, and taking out SUM's couplings to VDD, VREF_SH, VBN and the OTA's nodes changed
   nothing. Fix: the holder's trunks keep 12 um from SUM's, which leaves NK1 and VGL (0.25 fF);
   the bench then gives 182.6 e-, with 26.0 e- below 100 kHz. Run: noise, tt, on the extracted
   shaper (commits 2fe482e and f57f648) and with --schematic, and dev copies with edited
   netlists of an earlier run (commit baf8ee1).

Floating resistor bodies in the extracted netlist
   Seen: on the layout of commit 2fe482e the operating bench failed one point at ss_cold of those
   that the benches start from (no leakage, VTHR 0.3 V, code 00000): gmin and source stepping
   both failed, where the schematic converges at every such point. On the final layout (commit
   f57f648) every such point converges at tt, ss_cold and ff_hot, but more of the points near the
   baseline fail: 7 of 18 at tt and 14 at ss_cold, against 4 and 11 on the schematic, and none at
   ff_hot. Cause of the failing point: the extraction gives each rhigh body a node of its own,
   joined to the circuit only by its wiring capacitance (1.9 to 5.6 fF), and the sign-off ties
   each such node to ground through 1e15 Ohm. In a dev copy of the failing deck the point converged (baseline 0.748 V)
   once those three nodes were left out, or once the junction areas of the extracted devices were
   left to the model, and failed with the nodes but without their 1e15 Ohm. Fix: open; the nodes
   come from the extraction, not from a wire of the layout, and the margin is thin either way.
   Run: operating at tt, ss_cold and ff_hot on the extracted shaper (commits 2fe482e and f57f648)
   and with --schematic, and dev copies of run_04 at ss_cold.

Slower start on the drawn shaper
   Seen: the startup bench settles in 333 us at tt on the extracted shaper (358.6 us on the
   layout of commit 2fe482e), against 225.9 us on the schematic of the same commit (limit
   2,000 us). Cause: not traced; the holder's pA-level nodes now carry their wiring (VGL 59 fF,
   SUM 17.5 fF, HM 20 fF). Fix: none needed for the row; the other corners were not run on the
   layout. Run: startup, tt, commits 2fe482e and f57f648, on the extracted shaper and with
   --schematic.
