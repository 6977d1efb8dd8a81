Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix now in the
design. Figures are from the schematic, at the corner named, from ``signoff sim`` runs of the
benches and of development decks that are not kept.

Preamplifier and bias
---------------------

PMOS cascode bias too low
   With a 70 um PMOS cascode that saw body effect, VBPC sat near 0.14 V at ss_cold and its NMOS
   sink had almost no headroom. The cascode now sits in its own well with its body on its source,
   is wider (1 uA/um), and every NMOS mirror of the bias block is twice as wide. The sink keeps at
   least 68 mV of margin at every corner.

False operating point with leakage
   A DC solution with 10 nA forced into IN converged with IN near 5 kV, because only the
   weak-inversion reset can carry the current. Every bench with leakage ramps it in during the
   transient instead.

Reset current written from the sizing, not from the circuit
   Mf's comment promised a 20 nA saturation current, twice the largest leakage. A slow leakage
   ramp into the preamplifier (a development deck, tt, ss_cold and ff_hot) moved CSA_OUT 16 mV at
   10 nA, 27 mV at 20 nA and 36 mV at 30 nA, which fits a forward current of about 14 nA at rest.
   There is no hard limit, because Mf's source is CSA_OUT and its current grows as CSA_OUT falls,
   so the size stayed and the comment gave these figures. Mf was later made larger for matching
   (below), and the same ramp then gave 13 to 15 mV at 10 nA, 24 to 27 mV at 20 nA and 32 to
   36 mV at 30 nA over tt, ss_cold and ff_hot. The start-up bench runs its leakage cases at
   10 nA.

Pole-zero mismatch walks the crossing
   With the comparator's offsets removed by the reference loop, the walk over 30 mismatch samples
   still reached 1.02 ns, and in the four worst samples SHOUT's own zero crossing moved about
   1 ns between 60 k and 130 k electrons. No op-amp node railed. At 130 k CSA_OUT falls about
   59 mV, and Mf, whose source is CSA_OUT, then carries about 63 nA against 21 nA at 60 k, so the
   reset acts on the shaping time scale. If the Mz bank is exactly ten copies of Mf the pole-zero
   network still cancels, but a threshold mismatch between Mf and the bank (5.5 mV sigma at
   0.5 um / 2 um) leaves an error current that grows faster than the charge. Shifting Mf's
   threshold by 5 mV on nominal devices moved the crossing by 0.50 ns between 60 k and 130 k
   (about 0.08 ns per mV). Mf and the ten Mz are now 1 um / 4 um, four times the area at the same
   W/L, so the reset strength is unchanged, and the worst of the same 30 samples fell to 0.51 ns
   with the core's schematic.

Reset gate slow at power-up
   200 nA into 5 pF and twenty-one 1 um / 4 um gates brought VRST up only about 30 us after the
   supply, and CSA_OUT drifted 56 mV after RSTA fell. Mf, Mz and their replicas are now
   0.5 um / 2 um, and the VRST capacitor is 0.25 pF. Noise on VRST reaches Mf and Mz alike, so it
   cancels in the pole-zero current.

Bias filters settling after the reset
   With 200 kohm and 10 pF, VBP and VREF_CSA settled 10 to 14 us after the supply, past the 10 us
   reset hold. They are now 100 kohm and 15 pF, which keeps the same noise at 10 MHz. The cascode
   gate filters went the other way (100 kohm and 2 pF let each add about 70 e of ENC) and are now
   300 kohm and 5 pF.

VREF_CSA above IN
   The replica sat 1.6 to 2.5 mV above IN because the input device gets 1.6% less current than
   nominal. The replica's PMOS source was trimmed from 3.45 to 3.35 um, which leaves 0.1 to 0.8 mV.

Shapers and threshold
---------------------

Peaking time of 48 ns behind the real preamplifier
   The shaper was first tuned to 37 ns behind an ideal step. Behind the real preamplifier the
   chain peaked at 48.2 ns with 13.1 mV/fC at tt (56 ns at ss_cold), because the preamplifier's
   closed loop is slow. Its rise goes as (N + 1) Cin / gm1, with N + 1 = 11 from the pole-zero
   capacitor on its output and Cin near 15 pF, and CSA_OUT took 10.7 ns from 10 to 90%. About
   18 ns of delay from the preamplifier and the two op-amp loops does not scale with the shaper.
   More input current alone barely helped (0.6 mA more gave 46.6 ns), because the low-pass input
   looks like about 1.3 kohm in series with Cpz and the input device's output conductance diverts
   part of the signal current from the cascode. The shaper time constants are now 0.66 of the
   first ones, with the gain split between a smaller Cp1 (0.5 pF, stage gain 5) and a bandpass
   centre gain of 2.6, and the input device runs at 1.9 mA. The chain peaks at 38.2 ns with
   14.9 mV/fC at tt, for 4.74 mW.

Low-pass phase margin after the retune
   The faster low-pass stage had 56.6 degrees at ff_hot. Its Cc went to 0.33 pF and the nulling
   resistor to 4.3 kohm, for 61.7 degrees.

Preamplifier margin flattered by an ideal virtual ground
   With an ideal source standing in for the low-pass input, the preamplifier loop read 120 to 126
   degrees at 1 pF. The real low-pass input is resistive above a few MHz, and with it the margin is
   86 to 102 degrees. The stability bench now loads the preamplifier with the real stages.

Op-amp tail in triode at the low-pass input level
   At VREF_CSA (0.62 V) the tail had 0.106 V across it against a saturation voltage of 0.126 V.
   A wider lvt pair lowers its gate-source voltage, and the tail and its diode are wider.

Bandpass moved by the impedance of VBL
   The first bandpass had a centre gain of 1.47 at 3.63 MHz instead of 2.0 at 2.75 MHz, because
   about 18 uA of signal current flowed into the VBL divider through a 10 kohm resistor and C1. The
   impedance level was raised, C1 now returns to VSS and the gain divider is bypassed, so VBL moves
   the response by 0.4%.

SHOUT baseline offset
   A systematic offset of -0.54 mV came from tail and sink currents at unequal drain voltages. The
   second-stage width was trimmed, so the baseline sits within 0.4 mV of VBL at every corner. The
   mismatch sigma of the baseline was 4.2 mV with small pair and mirror areas, and is 2.3 mV with
   the present sizes.

Bandpass compression at ss_cold
   With a 15/1 mirror load the first-stage drain sat at 0.46 V, and a 130 k-electron pulse went out
   of the bandpass input range (7.6% compression, 0.19 ns of walk from the shaper alone). A 60/1
   mirror brings this to 0.7% and 0.05 ns.

One compensation capacitor for both op-amps
   A single Cc left the low-pass loop crossing at only 25.6 MHz (ss, 70 C). The op-amp takes its Cc
   as a subcircuit parameter, 0.29 pF in the low-pass stage and 0.40 pF in the bandpass. A
   second-stage nulling resistor of 5.6 kohm then gave the bandpass 48 degrees at ss_cold and is
   now 2.8 kohm.

Comparators and latches
-----------------------

Hold state that pulled both outputs low
   The first hold of the zero-crossing latch was a 60 uA sink on one output, which dragged both
   outputs low through the second-stage pair running backwards. The hold now steers the
   second-stage tail current into one output, which sets ZCO low without changing the supply
   current.

Latch too strong and too slow
   With a loop gain of 2.3, a slow first stage and a large second-stage pair, the hysteresis was
   1.6 mV and the delay changed by 1.1 ns between 1.0 and 2.6 mV/ns ramps. Smaller second-stage
   devices, 15 kohm first-stage loads and narrow second-stage loads bring this to 0.6 mV and
   0.34 to 0.37 ns.

Latch loop gain across corners
   With a plain mirror in the latch tail the loop gain moved by about 20% over the corners. A
   Widlar tail sets its current by the thermal voltage over a res_high_po resistor, so gm times the
   load tracks, and the loop gain is 1.51 to 1.79.

Arming comparator slow, offset, and pushing VTH
   The first arming comparator took 20 ns at 5 mV of overdrive, with an offset sigma near 5 mV from
   PMOS diode loads. It now has resistive loads and faster mirrors (7.8 ns, 1.3 mV sigma). Its
   kickback lifted VTH by 12 mV just before the peak, so pulses 6 mV over the threshold did not
   arm. Half-width neutralising devices and a 1.8 pF capacitor from VTH to VBL leave 1.6 mV.

Zero-crossing reference loop
----------------------------

Integrator offset from its output mirror
   A plain NMOS output mirror in the slow integrator, with 0.33 V and 0.9 V on its two drains,
   gained 7%, which is 3 mV at the integrator input and 0.33 mV at the comparator input. The
   mirror is now cascoded and its output drain held at the diode's level, which leaves at most
   0.015 mV at tt.

Integrator gates slowing the comparator
   The integrator's input gates on p1 and n1 added 1 ns to the comparator's delay and pushed its
   change between 1.0 and 2.6 mV/ns ramps to 0.55 ns. A 200 kohm isolating resistor made it worse,
   because the kit's resistor model puts half of its body capacitance on each end. Sense switches
   now open while ARM is high, and the integrator holds the input it last saw.

Trip point half the hysteresis below the reference
   The second-stage pair at four times its area raised the hysteresis to 0.78 mV and the delay
   change to 0.50 to 0.57 ns, mostly because a falling input tripped half the hysteresis below
   ZREF. The b2 side of the pair is 5.6% wider, which centres the falling trip on ZREF and brings
   the delay change to 0.26 to 0.30 ns.

Fast trim overshoot and its turn-off charge
   Gating the fast integrator's tail, or clamping its mirrors, left the mirrors 0.3 us to come up,
   and the trim overshot by 7 mV. The fast integrator now runs all the time and FAST switches only
   its output, through a T switch whose middle node rests on VBL, with a half-size dummy. Switches
   in the mirror sources had dumped 0.6 mV onto ZREF at turn-off, and the T switch leaves at most
   0.11 mV, which the slow loop removes.

Fast integrator settling point
   The fast integrator settled 0.35 mV off, because its two PMOS outputs saw drains at 0.9 V and
   1.33 V. A wide NMOS mirror puts its cascode diode near ZREF and removes it.

Walk over mismatch still over 0.8 ns in a few samples
   The project row walk_mismatch asks for at most 0.8 ns of walk from 60 k to 130 k electrons in
   every one of 30 fixed-seed samples at tt. Three changes were made for it: the reference loop
   (worst sample 2.2 ns before, 1.02 ns after, with the core's schematic), Mf and Mz at
   1 um / 4 um ("Pole-zero mismatch walks the crossing", 0.51 ns with the schematic core), and the
   core's fast nets re-routed ("Extracted comparator three times slower than its schematic"). On
   the extracted core the walk deck then gave a worst sample of 0.818 ns at tt (2 of 30 over
   0.8 ns, median 0.45 ns), 0.882 ns at ss_cold (4 of 30) and 0.685 ns at ff_hot (none), outside
   CI. What was left then was the comparator's delay against ramp slope on the extracted core
   (0.47 ns between 1.0 and 2.6 mV/ns at tt, against 0.38 ns on the schematic) and its residual
   offset after the loop (0.38 mV sigma at tt), which costs about 0.45 ns per mV, and, as the
   next review showed, the order of the walk deck's events, 2 us apart, which the level stage's
   idle branch carried from one event to the next ("Level stage with an idle branch"). With the
   bleeds, the blind integrator and the deck replaying ZHOLD, the nominal extracted walk fell from
   0.40 to 0.19 ns at tt (0.18 ns at ss_cold, 0.22 ns at ff_hot), and the worst of the 30 samples
   at tt to 0.783 ns (``signoff run signoff/heron.toml`` on the redrawn core). The second trim
   dummy then added one device, which changes the mismatch draw of every sample after it, and in
   the final CI run sample 10 reached 1.077 ns while the other 29 stayed under 0.8 ns. The row is
   back in the pending list with that figure, and the result shows that a few samples still
   depend on the draw. With the fast trim's inputs biased, the wider dummy on fast_b and the
   start-up drawn, every sample stayed under 0.8 ns again (at most 0.686 ns at tt, ``signoff
   sim`` of the walk deck with 30 samples), and the row left the pending list ("Sense filter on
   p1 and n1 in a decision").

Reference held against ground while the baseline follows the supply
   A 10 mV step on VDDA moved a 60 k edge 1 us later by 3.8 ns (extracted core, tt). VBL, and
   with it the SHOUT baseline, is 12/25 of VDDA, but ZREF sat on a capacitor to VSS, and the loop
   follows at 5.5 kHz. The hold capacitor's bottom plate is now on VBL, and in the drawn core
   ZREF's shield tracks are VBL as well, so most of its wiring capacitance follows the baseline
   too. ``supply_step`` gives at most 0.068 ns at tt, 0.049 ns at ss_cold and 0.060 ns at
   ff_hot on the schematic core, and 0.058, 0.082 and 0.060 ns with the core extracted. A step
   on VDDD moves nothing (0.004 ns at most).

Each event pushing charge into the reference
   Under 130 k events at 100 k a second ZREF stood 1.4 mV off and the edge came 0.67 ns early.
   The sense switches opened at arming and held the first stage's output at that moment, which a
   clipped pulse had already swung by several hundred mV, so the weak-inversion integrator stayed
   saturated until CLR and its internal nodes kept feeding ZREF for tens of us afterwards. The
   integrator is now blind from arming until ZHOLD falls, 50 clocks after CLR: ``blank`` (ARM or
   ZHOLD) opens the sense switches and shorts the sense nodes together. That alone still left
   0.17 fC for a 60 k event at code 10, independent of the hold length, because the first stage
   clips for 10 to 20 ns before ARM rises and the sense nodes followed it. An always-on
   1 Mohm PMOS (W 0.42 um, L 20 um) between each sense switch and its node now filters them with
   the integrator's gates at about 150 ns, which the 5.5 kHz loop never sees. The charge that one
   event leaves (``rate_charge``, ZREF held by a source on VBL) is -0.011 fC at 60 k and code 10
   and -0.023 fC at 130 k and code 0 at tt, and at most 0.037 fC at ss_cold and 0.015 fC at
   ff_hot, against 1.7 fC before. With the core extracted the worst charge is 0.022, 0.027 and
   0.017 fC at the three corners. One 130 k event therefore leaves ZREF about 8 uV off once the
   loop has settled, and the 11 to 14 uV quoted earlier was read 800 ns after the pulse, when
   most of the old charge had not arrived yet.

A long switch as the filter
   The filter was first the sense switch itself, lengthened to L 20 um. Its channel holds tens of
   fC, and every edge of ``blank`` dumped it onto the sense nodes, whose common-mode step reached
   ZREF through the integrator's unequal mirrors: after a reset ZREF ran 0.13 mV off its operating
   point between 10 and 40 us. The switch is back to minimum length and the filter is a separate
   PMOS whose gate never moves, which brought the same case to 0.036 mV.

Charge per event that depended on the time step
   The first ``rate_charge`` runs gave +0.21 fC with the harness clock running and -0.40 fC
   without it, for the same circuit. The charge sought is a few hundred aC beside tens of fC
   that the input pair's gate capacitance moves through the holding source and returns, and
   ngspice's default charge tolerance of 10 fC let the time step grow far past what resolves that
   difference. The deck sets ``chgtol`` to 1e-18 and ``abstol`` to 1e-14, after which a maximum
   step of 20 ns and of 0.5 ns agree within 0.01 fC.

Level stage with an idle branch
   With ARM low the hold steers the second stage fully to one side, and one branch of the level
   stage carried no current. Its diode node pa drifted between 1.54 V at rest and 1.28 V after an
   event, so the next edge depended on the time since the last one by 0.14 to 0.2 ns. Each branch
   now carries a 1 uA bleed from the comparator's bias, so the idle diode sits at the same level
   whatever came before. ``history_shift`` (a 60 k or 130 k event 1 and 3 us after one of the
   other charge, against the same event from rest) gives at most 0.015 ns at tt, 0.048 ns at
   ss_cold and 0.027 ns at ff_hot on the schematic core, and 0.018, 0.032 and 0.028 ns with the
   core extracted.

Fast trim output drifting while it was off
   While FAST was low the fast integrator's output node had nowhere to go and drifted 0.3 to
   0.7 V under VBL, so closing FAST kicked ZREF by 1 to 20 mV, disturbed the slow integrator, and
   at ss_cold the trim ended before it had recovered. The output now sits on VBL through the T
   switch's shunt device whenever FAST is low, so it closes onto ZREF with only the few mV of
   offset across it. The fast integrator also has its own input switches, on p1 and n1 only while
   FAST is high and shorted together otherwise, so its balanced output into VBL is its offset
   current alone.

An event during the fast trim
   A 130 k event during the trim left ZREF 1.9 mV off 2.5 us later, and 0.9 mV at 40 us. With
   RSTA high the start-up switch turns the detector current into a voltage at CSA_OUT (about
   90 kohm), and SHOUT still peaks at 103 mV (tt), which the fast trim integrates clipped. CLR is
   now low during the trim, so such an event arms, and heron_ctrl reruns the trim when it sees
   ARM: 64 clocks with the trim off and the integrators blind, then a full trim. The pulse arms
   36 ns after it starts, later than a normal event, so the bench's replay of the rerun starts
   there. ``startup_zref`` (ZREF from 10 to 40 us after the release, against the operating point
   of the same deck) gave at most 0.036 mV at tt, 0.042 mV at ss_cold and 0.017 mV at ff_hot
   with and without that event, on the schematic core before the second dummy below. Note that a pulse under the code's
   threshold does not arm and is not seen: at code 31 a 130 k event during the trim stays under
   VTH and still disturbs the trim, by the amount above at most.

Trim switch coupling in the drawn core
   With the core drawn, ``startup_zref`` gave 0.13 to 0.17 mV where the schematic had given 0.02
   to 0.04 mV, and ZREF sat high after the trim at every corner. The extraction showed 0.41 fF
   from fast_b, the gate of the half-size dummy whose source and drain are both on ZREF, to ZREF,
   against 0.22 fF from ZFAST, the switch's gate, so the end of the trim left about 0.33 fC
   (0.10 mV) on ZREF. A second dummy, standard-Vt, on ZFAST (``XMFSY``) takes charge back: the
   figure fell to 0.047 mV at tt and 0.035 mV at ss_cold, but reached 0.109 mV at ff_hot with the
   event in the trim (0.078 mV without), where it now takes back too much. With the fast inputs
   biased this balance changed again, and the wider dummy on fast_b settled it ("First trim after
   a power-up").

First trim after a power-up
   After a power-up from 0 V (20 us ramp, RST_N released 10 us after the supplies pass 1.71 V)
   the first trim left ZREF 4.70 mV above the SHOUT baseline at ss_cold, and a 60 k and a 130 k
   event 1.48 us after CLR fell walked 2.24 ns (``powerup_walk``, extracted core, heron_ctrl in
   the loop). Every bench before it started from an operating point. The fast integrator's
   inputs are shorted together and float whenever FAST is low, and after the ramp they sat near
   0.2 V with the fast pair and its tail off, so the integrator was still waking when the
   100-clock trim ended. Each input now rests on its first-stage output through a 1 Mohm PMOS
   (W 0.42, L 20), which biases the integrator before the trim and loads p1 and n1 with 2 Mohm
   between them while FAST is low. The same power-up then left ZREF within 0.26 mV of the
   baseline and walked 0.24 to 0.30 ns at the three corners.

   With the integrator biased the trim also settles fully within its 100 clocks, where before it
   was still moving at its end. ZREF then came out 0.06 to 0.12 mV under its operating point
   after a mid-run reset (``startup_zref`` 0.120 mV at ff_hot), because the charge of the trim
   switch's turn-off had been balanced against the unfinished trim. The dummy on fast_b is
   0.6 um wide now instead of half the switch (0.42 um), and ``startup_zref`` gave 0.008, 0.024
   and 0.041 mV at tt, ss_cold and ff_hot with the core extracted.

Slow integrator asleep after a power-up
   The slow integrator runs on 2 nA a side. After the ramp its PMOS loads sat near VDDA (VSG of
   50 to 100 mV against 670 to 833 mV running) and its NMOS mirror near 150 mV (234 to 362 mV
   running), and they took 100 to 300 us to wake. Until then nothing held ZREF, which leaked
   3.9 mV down in 100 us at ff_hot, and when the loads woke the NMOS mirror lagged the PMOS
   output and pushed ZREF up to +6.8 mV at 200 to 300 us (development deck, 400 us after the
   release, extracted core with the fast inputs biased). Any preset that misses the running
   levels leaves the same kind of bump, since the charge that the mirror's gates gain or lose
   afterwards goes into ZREF, about 70 to 80 fF times the mirror's change of voltage. Presets
   20 mV off gave a 0.55 mV bump, and the running levels cannot be reached from a cold start
   within 10 us at 2 nA, because a node settles as its current density over L squared.

   Four attempts were recorded. Boosting the slow tail 100 times while ZPRE is high woke the
   nodes but left them far past their running levels: ZREF drifted 8 mV after the sequence and
   a mid-run reset moved it 6 mV. Three small loops that hold copies of the running levels on
   buses, with switches onto the slow nodes while ZPRE is high, failed first because the mirror
   loop latched at 0 V while the bias woke (+7.3 mV at ss_cold), and then, with diode loads,
   because forcing the nodes in a mid-run reset imposed the buses' few mV of error
   (``startup_zref`` 0.29 mV at ff_hot). The fourth, now in the design, adds a timer that closes
   the switches only once ZPRE has been high for about 3.5 us. Its capacitor rides VDDA at
   power-up, so the switches are closed through the ramp and the reset, while a mid-run reset
   (ZPRE high about 1.1 us) leaves the integrator alone. The loops' sense devices copy the slow
   devices at their own L, and the mirror and cascode copies are five separate units each,
   because one wide device moved the buses 9 to 21 mV through the narrow-width threshold term.
   The buses sit within 1.3 mV (loads), 3.8 mV (mirror) and 9.6 mV (cascode) of the running
   nodes, and they cost 1 uA. With the start-up drawn (the core is now 195 by 265 um, from 192 by
   188) and extracted, ZREF stayed within 0.20 mV of the SHOUT baseline from the end of the
   sequence to 200 us after it at the three corners (``make powerup``: 0.087, 0.106 and 0.199 mV
   at tt, ss_cold and ff_hot), ``powerup_walk`` gave 0.33, 0.37 and 0.30 ns with ZREF -0.03,
   -0.02 and -0.12 mV off the baseline before the events, and ``startup_zref`` gave 0.023, 0.020
   and 0.056 mV (``signoff sim`` of those rows at the three corners).

Sense filter on p1 and n1 in a decision
   To keep the sense nodes from floating through the reset after a power-up, the filter's series
   switches (MSWP, MSWN) were first made always on. The walk at tt then rose from 0.23 to
   0.35 ns and the edge came 1.1 ns later (walk deck, extracted core with the start-up drawn, the
   same netlist with only those two gates changed), because p1 and n1 carried the filter side in
   every decision: the wire of p1_filter and n1_filter (35 fF each) and the drain share of the
   long filter device's channel, about half its 70 fF of gate. The 30-sample walk reached
   0.759 ns against 0.8. The switches now open while armed (their gate is EN buffered, from
   enb) and are closed at every other time, in reset too, so the sense nodes still come up with
   the first stage. After CLR the shorting switch alone keeps the integrator blind until ZHOLD
   falls. The redrawn core gave a walk of 0.23, 0.29 and 0.24 ns at tt, ss_cold and ff_hot,
   ``rate_charge`` 0.018, 0.034 and 0.012 fC, ``startup_zref`` 0.018, 0.022 and 0.053 mV,
   ``powerup_walk`` 0.24, 0.27 and 0.25 ns (``signoff sim`` of those rows), and ZREF stayed
   within 0.087, 0.111 and 0.197 mV of the SHOUT baseline for 200 us after a power-up
   (``make powerup``). The walk over the 30 mismatch samples at tt was at most 0.686 ns.

   At the five crossings of the specification's ranges (``signoff sim benches/crossings.toml``)
   ``powerup_walk`` gave 0.03 to 0.46 ns, with ZREF within 0.11 mV of the SHOUT baseline.
   ``startup_zref`` missed at ss 0 C with low passives: 0.159 mV with an event in the trim, against 0.101 mV on the core before the fast
   inputs were biased and 0.181 mV with them biased and the wider dummy, before the start-up. It
   is listed in the pending list, not yet analysed.

SHOUT loaded by a stand-in
   The stability bench loaded SHOUT with 53 fF while the core presents about 0.4 to 0.5 pF. It
   now loads SHOUT with the core itself, in both states of ARM, and the bandpass margin went from
   80.6 to 71.3 degrees at tt (69.7 at ff_hot, schematic core).

DAC switches that are not cascodes
   The comment on the DAC's steering switches called the one that is on its group's cascode. At
   code 31 every on-switch is in triode at tt and ff_hot (VSD 0.07 to 0.84 of VDSAT), since its
   gate sits on VSS and its VSG is little above its threshold. The unit sources stay saturated
   with a gigaohm of output resistance, so bit 4's current moves by under 0.002 LSB between code
   16 and 31, and the comment now says so.

Core layout
-----------

Resistors extracted as generic poly
   Magic's full-rules DRC style also switches its GDS output style, which dropped the high-value
   poly marker, so the resistors came back from extraction as res_generic_po. The script writes
   the GDS before it runs the DRC.

Straps of two rows shorting in one channel
   Connections from the row above and the row below shared one routing channel and shorted most of
   the latch's nets. Gates now leave each row upwards and sources and drains downwards, each row
   side has its own channel, and the latch's NMOS row is shifted half a pitch.

Shield tracks that were never drawn
   Naming VSS twice in a channel overwrote the first entry, so the shields beside SHOUT, VBL, VTH
   and ZREF were missing. It showed up as 1.7 fF from ZREF to the comparator's buffer node.
   Repeated names now become full-width shield tracks joined to VSS.

Extracted comparator three times slower than its schematic
   The first drawn core gave its edge 14.2 ns after a 1.0 mV/ns crossing, against 4.3 ns on the
   schematic, and 12.5 against 3.9 ns at 2.6 mV/ns, so the walk on the extracted channel was
   1.45 ns at tt. Loading the schematic with the extracted capacitances showed where it went. The
   level stage's nodes carried 42 to 54 fF each of long channel tracks, and cmp, which 10 uA must
   slew by about 0.9 V, alone cost 2.4 ns. cmp also ran beside zcb, its own inverter's output
   (7.3 fF, multiplied by that inverter's gain), and a2 and b2 ran side by side (19 fF across the
   cross-coupled pair). The fast nets now have their own short risers over their devices, with VSS
   or a supply between nets that swing against each other, and the level stage runs 30 uA a
   branch. The wiring on p1, n1, a2, b2, pa, pb, nmir, cmp and zcb fell to 10 to 32 fF, a2 to b2
   to 1.5 fF, and the extracted delay to 6.0 and 5.6 ns (4.1 and 3.7 ns on the schematic). The
   rest is mostly the devices' own contacts and first metal.

Drawn arming comparator needing twice the overdrive
   With the core drawn, the function bench's 60 k event at the code just under its peak (4.5 to
   5.1 mV of peak overdrive) no longer armed at tt and ff_hot. A core deck with a 60 k-like pulse
   showed the schematic arming from 3 mV of overdrive and the extracted core from 6 mV at tt and
   8 mV at ff_hot. The second stage's nets ran on long neighbouring tracks to the shared riser
   field, with 32 to 51 fF each, and cmp coupled 19 fF to armb, the inverter it drives. The second
   stage's PMOS and NMOS rows now face one drain channel with partner drains on shared columns,
   with local risers and quiet tracks between nets that swing against each other. The extracted
   core arms from 3.25 to 3.5 mV at tt, ss_cold and ff_hot, with no change to the circuit.

Channel and benches
-------------------

Two clock edges per cycle in the co-simulation
   The logic counted every clock edge twice, so the two-flop synchronisers acted as one. An XSPICE
   adc_bridge drives an unknown while its input lies between its two thresholds, and Verilog takes
   0 to X and X to 1 as two rising edges. The input bridges now switch at one threshold, VDDD/2.

Noise sizing and the logic in one run
   Icarus runs only once in an ngspice process, so a deck with the logic can hold one analysis
   only, and the operating point of a ``.noise`` run counts as one. The benches that need both
   (``channel_edges``, ``channel_full``) run a preparation deck on the channel alone first, whose
   figures (noise size, arming code, edge delay) become parameters of the main deck with the logic.
   ``benches/two_pass.py`` runs the pair.

Undefined latches at the operating point
   With CLR low at the operating point the latches have no defined state, HIT can start high, and
   the ``.noise`` run did not converge. Every channel bench without the logic holds CLR high for the
   operating point, and releases it in the transient where the core must act.

Transient noise that depended on the time step
   A trrandom current that changed every 1 ns gave 2.4 times the intended SHOUT noise in the main
   deck, whose time steps are shorter than the preparation's. With a new value every 5 ns both
   runs resolve the waveform, and the noise in the main deck is within 10% of the ``.noise`` level.
   Note also that trrandom gives nothing in a transient that follows an AC or noise analysis.

A HIT from nowhere in one mismatch sample
   In one of 30 mismatch samples HIT rose about 85 ns before the crossing of a 60 k-electron event,
   with ZCO, ARM and CLR all low. The stored HIT latch flipped inside one 0.28 ns time step, as
   the arming comparator began to switch: with the default relative tolerance of 1e-3 Newton's
   solution at the new time point landed in the latch's other stable state. With a relative
   tolerance of 1e-4 the same sample gives its edge at the crossing. The channel benches set it.

A photopeak that did not arm at the top code
   The first ``channel_edges`` bench put its photopeak event at code 31 and expected one edge at
   every corner. At ss_cold the LSB is 4.34 mV, so VTH at code 31 is 160.8 mV, and the 115 k
   event peaks at 163.0 mV. The arming comparator did not fire on 2.3 mV of peak overdrive, ARM
   stayed low, and there was no HIT, which is what the channel should do with an event it does not
   arm. The bench's expectation was wrong, not the channel. The event at code 31 now only has to
   give one edge per arming, and a second photopeak event at code 16, more than 60 mV over its
   threshold at every corner, must arm and give its edge near the crossing. Note that an event
   needs a few mV of peak overdrive to arm, so the threshold seen by a pulse sits slightly above
   VTH.

A READ-cycle hit counted in the first read
   With the zero-crossing reference held on its own capacitor, the event train's preparation deck
   still had ZREF tied to VBL. The held reference keeps the comparator's kickback, which moved the
   edge 1.3 ns earlier in the main deck (135.1 against 136.4 ns at tt), so the hit meant for the
   READ cycle was synchronised one clock before it and went into the first count. The preparation
   now precharges and then holds ZREF as the running channel does, and the READ-cycle event is
   placed so that its edge falls on READ's own falling clock edge, half a cycle from the rising
   edges on either side.

Noise that settles after it starts
   The seeded trrandom current carries excess low-frequency power for a few us after it starts.
   At ff_hot its first microsecond had 14.6 nA rms and a mean of -1.4 nA against 10.7 nA and zero
   later, CSA_OUT drifted by 6 mV, and SHOUT showed 9.4 mV rms against 2.4 mV from ``.noise``. A
   peak of 23.7 mV in that stretch crossed the 21.7 mV code-0 threshold and gave one ARM and one
   HIT. After about 18 us the SHOUT noise is within 10% of the ``.noise`` level. The preparation
   deck now calibrates the noise size after the onset, and the main deck judges false edges and
   the noise level from 18 us to 28 us, 5 us after the noise starts. The onset is a property of
   the stimulus, not of the channel, so it was left out of the count, until the seeded PWL source
   below replaced it.

Seeded PWL noise source
   ``benches/noise_pwl.py`` writes a Gaussian white current of unit sigma, a new sample every
   5 ns, as a PWL source whose amplitude is a deck parameter. ``two_pass.py`` writes it into the
   run folder and both decks include the same file, so the preparation sizes the noise on exactly
   the samples that the main deck sees. It is stationary from its first sample, and
   ``channel_edges`` now judges false edges and the noise level over the whole interval (SHOUT
   2.02 mV against 2.01 mV from ``.noise`` at tt, 1.72 against 1.72 mV at ss_cold and 2.41
   against 2.39 mV at ff_hot).

Edge times that depended on the time step
   Most channel benches without the logic let the harness clock run, some because a ``reset`` in
   their control loop brought back the clock that the deck had stopped before the loop. Its corners
   held every time step near 0.2 ns for the whole run. With the clock stopped the HIT edges moved
   by up to 0.03 ns, and by as much with a uniform 0.2 ns step, so the edges hang on where the
   steps fall and not only on their size. ``walk``, ``history_shift``, ``jitter``, ``gain`` and
   the model's event and front-end decks now stop the clock and put breakpoints at its corners
   only from 20 ns before to 200 ns after each event or tester step. ``supply_step`` lets the
   clock run to 2.2 us, through the supply step and the first event, and ``startup_zref`` to
   6.2 us, through the start-up sequence. Against runs with the clock throughout, the edges agree
   within 0.005 ns and ZREF within 0.02 uV, while ``walk`` with its 30 mismatch samples takes half
   the time and ``startup_zref`` a sixth.

Model, logic and flow
---------------------

Injected charge read from a current integral
   The model bench first took the charge of its 1 ns tester step as the integral of the INJ
   current, which read 18.78 fC where the step carried 19.21 fC at tt, so the gain came out 2.3%
   high. The integral depends on how many time steps land on the current spike. The charge is
   now the step's height times the injection capacitance seen at 1 MHz from an AC run (104.2 fF at
   tt, against 100 fF drawn, since the MIM's edge adds to its area), and gives 15.13 mV/fC, the
   same as the ``gain`` bench.

A shaper model with one zero at the origin
   The first model took the whole chain as one bandpass behind two poles. Fitted to the simulated
   step response it missed by 30 mV rms out of a 290 mV peak, because the low-pass stage is a CR-RC
   stage on the pole-zero current, so the chain has two zeros at the origin, not one. With both,
   a double pole for the preamplifier's rise and the op-amps, and a slow pole-zero pair for the
   long negative tail, the fit is within 0.4 to 0.7% rms at the three corners and the modelled
   photopeak crossing within 0.22 ns of the channel's.

VBL moves under a large pulse
   The bandpass stage returns its signal current into VBL, whose divider and decoupling let VBL rise
   by 4.4 mV under a photopeak event, 3.4 mV of it still there at the crossing (tt). SHOUT falls
   through VBL 1.5 ns before it falls through its own rest level, and the zero-crossing comparator,
   whose reference is held on a capacitor, follows the rest level. The model is therefore fitted to
   SHOUT against its rest level, and the channel's crossing is measured the same way. The
   threshold rides on VBL, so the gain and the S-curve stay against VBL. VBL's share of the walk is
   inside the walk rows, which are met. VTH, filtered in the core, lags VBL, so at code 10 VTH -
   VBL is 1.25 mV up at the arming point and 3.3 mV up at the peak (``event_timing``, tt), which
   the S-curve's 50% point includes.

Comparator delay alone and in the channel
   The model first took the zero-crossing comparator's delay from the drawn core alone, driven with
   the model's own pulses, and missed the channel's photopeak edge by 0.54 ns. Replaying the
   channel's own SHOUT waveform into the core alone gave 5.06 ns from the crossing to HIT, against
   5.72 ns in the channel. ZREF, kicked by about 11 mV through the input pair's gate capacitance,
   decays to 0.1 mV by the crossing in the channel but only to 1.1 mV in the deck. Feeding the core
   from the bias block instead of ideal sources gave back 0.2 ns. The rest is not explained. The
   model now takes the delay in place, from the 60 k and 130 k events of the extracted channel,
   and predicts the photopeak edge, which it never sees, within 0.03 to 0.29 ns. The core-alone
   delays are still printed beside it.

S-curve gain from drawn values alone
   With the drawn VTH and Cinj the production test recovers the gain within 2 to 9% at the
   sign-off corners, but with resistors and capacitors at opposite corners it is 18 to 44% off
   (tt, ss_cold and ff_hot). Scaled by the monitor resistor and monitor MIM readings it is within
   5% in all nine cases. The 2% left at tt is the arming overdrive, which the test does not know.

Outputs unknown before the first clock
   A reset test that starts with RST_N already low found every output of heron_ctrl unknown until
   the first clock edge, and for ever with no clock, because an asynchronous reset in simulation
   acts only on an edge. Asserting the internal reset straight from RST_N was not enough on its
   own, since the flip-flops never see the value at time 0. The reset levels now reach the
   outputs through gates on the internal reset as well. Each flip-flop already holds its reset
   level when the reset releases, so the gates cannot glitch.

RST_N to the outputs in the flow
   With those gates the flow timed RST_N, at 5 ns into the cycle, against the outputs' 5 ns budget
   and reported -1.02 ns of setup slack. The path is the reset's assertion, which has no timing
   against CLK, and the SDC now says so with a false path from RST_N to the outputs. The release is
   still timed by the recovery and removal checks behind the synchroniser.

Stock flow settings
   Detailed placement stopped with DPL-0039 because ``set_placement_padding -masters`` takes cell
   names, not the objects that ``get_lib_cells`` returns. The stock flow read the SDC's clock period
   in ns into a variable that it treats as ps, so ABC was told 10 ps until
   ``ABC_CLOCK_PERIOD_IN_PS`` was set. Running ``extract_parasitics`` alone left 254 drivers without
   parasitics in OpenSTA, so the flow script writes the SPEF and reads it back.
