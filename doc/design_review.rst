Design review
=============

The plan was reviewed before any circuit was drawn, by readings that worked concrete cases by hand
at the worst corner. A second reading of the plan and the specification found four more cases (R10
to R13). The first channel was then read as at a design review and run in cases its benches never
held (R14 to R17), and the change that answered them was read once more (R18 to R21). The channel
with its core drawn and extracted was then run where no bench looked (supply steps, event trains,
the time since the last event, the loop's start, the model against runs it was not fitted to), which
gave R22 to R31 and R37 to R39, and the change that answered them was read once more (R32 to R36). A
power-up from 0 V, which no bench had run, gave R40. Each row gives the failing case, how bad it
was, the fix now in the design, and the bench or run that covers it. Benches are under ``benches/``
and run through ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 115 k pulse arms at code 20 while SHOUT is 80 mV above VBL. A full latch released there
       regenerates to "above" and the preamplifier cannot overturn it at the crossing, so HIT never
       rises and the channel stays armed until reset.
     - breaks the function
     - The zero-crossing latch is a cross-coupled pair on the second stage's load resistors with a
       loop gain of 1.5 to 2, so it follows the sign of SHOUT and flips once. heron_ctrl clears ARM
       after 64 clocks without a HIT.
     - ``channel_edges`` (60 k event armed just under its peak); ``zc_offset`` prints the
       hysteresis; ``logic`` (the time-out's clock count)
   * - R2
     - The zero-crossing slope is the peak over about 83 ns (1.0 to 2.6 mV/ns), not 2.6 to
       5.6 mV/ns, so the comparator allowance of the plan walks 1.5 to 2 ns.
     - misses the walk row
     - Slopes and jitter are carried per corner. Fixed error at the comparator input under 1.5 mV
       and a delay change under 0.5 ns between 1.0 and 2.6 mV/ns ramps.
     - ``walk``, ``jitter`` at every corner; ``zc_offset`` prints the delay at both ramps
   * - R3
     - With the gain in the low-pass stage its feedback factor is 0.094, so the loop closes at
       5.6 MHz beside the shaping poles and the peaking time and gain miss their rows.
     - misses peaking and gain
     - Gain shared with the bandpass stage (centre gain 2.6), Cp1 0.5 pF for a feedback factor
       near 0.15, each op-amp compensated for its own loop.
     - ``stability`` (lp_pm_deg, bq_pm_deg), ``gain`` (also prints the largest LP_OUT)
   * - R4
     - After power-up the railed preamplifier recovers only through the nA reset current, 0.1 to
       0.4 ms before the first event can be seen.
     - misses start-up
     - An NMOS switch from IN to CSA_OUT, closed by RSTA while RST_N is low, settles the amplifier
       as a follower. VRST comes from ten copies of Mf at 20 nA.
     - ``startup`` at 0 and 10 nA of leakage
   * - R5
     - A test step that returns fast injects the opposite charge, and its second lobe can arm the
       channel at code 31.
     - breaks the test count
     - The test step rises in 1 ns and returns in a ramp of at least 10 us. The armed time-out
       frees the channel after a fast return.
     - ``channel_full`` (fast return, channel free 1 us later)
   * - R6
     - With 1.7 mV rms at SHOUT, code 0 would arm continually and code 1 several hundred thousand
       times a second.
     - breaks "none from noise"
     - Six pedestal units keep code 0 about 24 mV above VBL.
     - ``channel_edges`` (noise-only interval at code 0, noise sized from ``.noise``);
       ``threshold`` prints the code-0 level
   * - R7
     - A synchronised hit in the cycle that sees READ rise is lost or counted twice, and READ and
       TEST had no synchroniser.
     - one count per collision
     - READ and TEST pass two flip-flops. In the READ cycle the counter restarts at 1 if a hit edge
       arrives, else at 0.
     - ``channel_full`` (a hit synchronised in the READ cycle, two reads); ``logic`` (the hit
       stepped across the READ edge from three clocks before to three after)
   * - R8
     - The kit's flicker noise gives an input 1/f ENC near 600 e, not 300 e.
     - budget figure wrong
     - ENC and jitter rebudgeted; the jitter row binds the ENC near 1150 e.
     - ``enc``, ``jitter`` at every corner
   * - R9
     - 1200 um at 1.4 uA/um is 1.68 mA, not 1.40 mA.
     - budget figure wrong
     - Input device near 1000 um at 1.4 mA.
     - ``power``
   * - R10
     - While the zero-crossing latch is shorted its output is set by the offset of the stage
       behind it. On a chip where that makes ZCO high, the rising ARM opens the HIT gate and
       releases the latch together, so HIT fires about 100 ns before the crossing and again at it.
     - breaks the function on some chips
     - While ARM is low the latch is held in its ZCO-low state, the state a pulse above VBL gives,
       and it is released from there.
     - ``edges_mismatch``, a project row: HIT edges of a photopeak and a 60 k event over 30
       fixed-seed mismatch samples
   * - R11
     - HIT = ZCO and ARM follows ZCO. In pile-up SHOUT dips below VBL for 7 to 9 ns and rises again,
       so HIT gives a pulse shorter than the clock and then a second edge from one arming.
     - double edge in pile-up
     - HIT is stored in a reset-dominant latch, set by ZCO and ARM and cleared only by CLR.
     - ``channel_full`` (pile-up, HIT width); ``make pileup`` steps the second event by 1 ns from
       10 ns before to 2 ns after the first crossing
   * - R12
     - The S-curve recovers the gain as VTH over the 50% point and Cinj. With the drawn values it
       passes at the sign-off corners only because resistor and capacitor errors cancel; with
       resistors high and capacitors low the error is 23%.
     - production test wrong off the corners
     - The production test scales the drawn VTH and Cinj by per-chip readings of a monitor
       resistor (drawn as R_TH) and a monitor MIM capacitor (16 units drawn as Cinj). With the
       passives at opposite corners the gain is then within 5%, against 18 to 44% from the drawn
       values alone.
     - ``model`` (``scurve_gain``, ``scurve_enc``, and the project rows ``scurve_gain_passives``
       and ``scurve_enc_passives``, each passive pairing at every corner)
   * - R13
     - The read-out had no defined first bit. The copy comes two or three clocks after READ rises,
       so a tester with another READ phase reads the count doubled or halved.
     - wrong counts on a tester
     - READ must change on the falling edge of CLK. SDO then holds the MSB after the third rising
       CLK edge that follows READ, and one bit follows on each later edge.
     - ``channel_full`` reads with this timing; ``logic`` checks it bit by bit
   * - R14
     - RST_N released at code 0: the start-up switch's charge gives SHOUT -55 mV and then a lobe of
       +19.5 mV at tt and +28.9 mV at ff_hot, against code-0 thresholds of 24.0 and 21.7 mV. At
       ff_hot ARM set with no event.
     - false arm after reset
     - heron_ctrl's start-up sequence ends with CLR held for 128 clocks after RSTA falls.
     - ``startup`` at code 0 and code 10, every corner; ``logic`` (length of every phase)
   * - R15
     - Over 30 mismatch samples the SHOUT baseline sat 1.62 mV (sigma) off VBL and the
       comparator added 1.15 mV, which walks the edge 0.86 ns at one sigma and 2.6 ns at three
       between 60 k and 130 k electrons. No row saw it, since walk uses nominal devices.
     - walk on real chips twice the limit
     - The comparator's reference is ZREF, held by a slow offset-cancelling loop on its first
       stage's output.
     - ``walk_mismatch``, a project row: walk over 30 fixed-seed samples, at most 0.8 ns in every
       sample, met on the extracted core (the results table gives the worst sample)
   * - R16
     - Mf passes about 13 nA at rest, not the 20 nA of its comment.
     - comment wrong
     - Measured with a slow leakage ramp: Mf's source follows CSA_OUT, so its current grows as
       CSA_OUT falls and never limits. Mf and Mz are now 1 um / 4 um for matching (design notes,
       "Pole-zero mismatch walks the crossing"), and CSA_OUT moves 13 to 15 mV at 10 nA and 32 to
       36 mV at 30 nA at every corner. The comment gives these figures.
     - ``startup`` leakage cases
   * - R17
     - ``channel_edges`` judged noise only after 18 us, past the trrandom source's onset.
     - part of the noise case unjudged
     - A seeded PWL source, stationary from its first sample, sized from ``.noise``, judged over
       its whole interval.
     - ``channel_edges``; ``tests/test_noise_pwl.py``
   * - R18
     - The loop cancels only the first stage. The second-stage and latch pairs give 0.68 mV at the
       input, 0.89 ns of added walk at three sigma at tt.
     - budget figure wrong
     - Second-stage pair four times the area.
     - ``zc_offset`` (residual_mv, delays at both ramps); ``walk_mismatch``
   * - R19
     - From 0 V a weak-inversion loop needs 20 to 65 us to bring ZREF to VBL, so every event
       times out after power-up.
     - breaks start-up
     - ZREF precharged to VBL by a switch, then a fast trim of the offset alone.
     - ``startup`` at every corner, with ZREF starting at 0 V
   * - R20
     - A fast mode that runs while SHOUT moves keeps the error for tau afterwards: with a mid-run
       reset and 10 nA of leakage, ZREF 7 to 18 mV low for 60 to 150 us.
     - timing wrong after a reset
     - One sequence from heron_ctrl after every RST_N release: precharge, fast trim with SHOUT
       settled, fast off, RSTA falls, CLR held.
     - ``startup`` (a 100 ns mid-run reset with 10 nA of leakage, then 60 k and 130 k events);
       ``logic`` (short and held resets mid-run)
   * - R21
     - Taking the core's wire loads out of the schematic before the layout exists leaves the
       schematic rows without them.
     - breaks the wire-load rule
     - The loads left ``cells/core.spice`` in the same change that gave the core its layout.
     - ``signoff/heron.toml`` and ``cells/core.spice`` in that change
   * - R22
     - A 10 mV step on VDDA 1 us before a 60 k event moves its edge 3.84 ns, and 3 us before a
       130 k event 1.72 ns (extracted core, tt). VBL follows VDDA, but ZREF was held on a capacitor
       to VSS.
     - timing follows the supply
     - ZREF's capacitor and its shield tracks on VBL (design notes, "Reference held against ground
       while the baseline follows the supply").
     - ``supply_step`` (project row, every corner): steps on VDDA and on VDDD
   * - R23
     - 130 k events at 100 k a second: ZREF 1.41 mV off and the edge 0.67 ns early, about 1.7 fC
       per event from the saturated slow integrator.
     - timing follows the event rate
     - The slow integrator is blind from arming until ZHOLD falls 50 clocks after CLR, with its
       sense nodes shorted, and behind a 1 Mohm filter against the clipping before ARM rises.
     - ``rate_charge`` (project row, every corner); ``make rate`` (regular and random trains with
       10 nA of leakage); ``make loop-shift``
   * - R24
     - The level stage's idle branch drifts with the time since the last event and moves the next
       edge 0.14 to 0.2 ns; the walk bench's events 2 us apart measure this order.
     - timing follows the history
     - A 1 uA bleed in each branch of the level stage.
     - ``history_shift`` (project row, every corner); the 30 us case in ``make rate``; ``walk``
       now replays ZHOLD too
   * - R25
     - After the start-up sequence ZREF sits 0.29 mV under its operating point and takes about
       150 us to return; the fast trim's idle output kicked ZREF by 1.2 to 19.6 mV when FAST closed.
     - timing drifts after reset
     - The fast output rests on VBL while FAST is low and has its own input switches; the slow
       integrator is blind in the precharge and from the handover until ZHOLD falls, across RSTA's
       fall.
     - ``startup_zref`` (project row, every corner, met on the extracted core); the 200 us run
       in ``make rate``
   * - R26
     - The stability bench loaded SHOUT with 53 fF; the drawn core presents about ten times that.
     - margin overstated
     - The bench loads SHOUT with the core itself, ARM low and high.
     - ``stability``
   * - R27
     - The DAC's bit-4 switch is in triode at code 31, where its comment called it a cascode.
     - comment wrong
     - Every on-switch was measured at codes 16 and 31; the comment now gives what they do.
     - ``threshold`` (rows unchanged)
   * - R28
     - The model's agreement row compares its 115 k edge with the run whose 60 k and 130 k edges
       fixed its comparator delay.
     - figure weaker than it reads
     - Not built yet: the model work that follows the encoder.
     - open, in ``signoff/pending``
   * - R29
     - The model's walk leaves out the shaper's own crossing shift and is not compared with the
       extracted walk.
     - model figure unchecked
     - Not built yet, as R28.
     - open, in ``signoff/pending``
   * - R30
     - The S-curve fit is weighted least squares and the datasheet's claim rests on one seed.
     - figure weaker than it reads
     - Not built yet, as R28.
     - open, in ``signoff/pending``
   * - R31
     - The model's offset sigmas and baseline are typed in, and its photopeak follows the drawn
       Cinj.
     - model does not follow the circuit
     - Not built yet, as R28.
     - open, in ``signoff/pending``
   * - R32
     - A linear integrator with a hold from ARM to CLR still collects -1.6 to +0.2 fC, since a
       window cut out of a bipolar pulse has area.
     - rate fix cannot reach its budget
     - The hold lasts until ZHOLD falls, after the negative lobe, and the remaining tail is small:
       the charge moves by under 0.01 fC between holds of 0.5, 1 and 2 us (tt, schematic core).
     - ``rate_charge`` at 60 k and code 10 and at 130 k and code 0
   * - R33
     - 0.37 fC per event keeps ZREF under 0.3 mV only on average.
     - budget too loose
     - The budget is 0.2 fC per event.
     - ``rate_charge``
   * - R34
     - Two channels in one clock give a word with one's address and the other's edge.
     - wrong timing without a flag
     - Part of the encoder, not built yet.
     - open, in ``signoff/pending`` (encoder)
   * - R35
     - The edge rows as first planned need 135 to 675 CPU-minutes a corner.
     - CI over budget
     - Each row runs the channel alone from its settled operating point, with heron_ctrl's CLR and
       ZHOLD replayed by the bench; rate as charge per event; trains and settling as make targets.
     - ``time .ci/run`` (user plus sys) in the README
   * - R36
     - Checking the production test on the transistors to the binomial spread cannot pass.
     - check impossible as worded
     - Not built yet, as R28.
     - open, in ``signoff/pending``
   * - R37
     - A 130 k event during the fast trim leaves ZREF 1.88 mV off at 5 us and 0.87 mV at 40 us.
     - timing wrong after some resets
     - CLR is low during the trim, so the event arms, and heron_ctrl reruns the trim (up to eight
       times). A pulse under the code's threshold is not seen (design notes, "An event during the
       fast trim").
     - ``startup_zref`` with a 130 k event in the trim; ``logic`` (ARM at every clock of the trim,
       reruns past the limit)
   * - R38
     - An event on the undershoot of the one before, 0.30 to 0.37 us later, comes 1.4 to 3.8 ns
       early with nothing to flag it.
     - timing wrong without a flag
     - Part of the encoder's word, not built yet.
     - open, in ``signoff/pending`` (encoder)
   * - R39
     - The jitter estimate takes its noise and slope against VBL, not ZREF.
     - figure 2 to 3.5 % optimistic
     - Not built yet, as R28.
     - open, in ``signoff/pending``
   * - R40
     - After a power-up the first trim leaves ZREF 4.7 mV high (2.24 ns walk, ss_cold) and the
       slow loop sleeps 100 to 300 us.
     - walk missed after power-up
     - Fast inputs biased through 1 Mohm; start-up for the slow integrator.
     - ``powerup_walk``
