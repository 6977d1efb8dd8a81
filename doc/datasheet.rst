HERON datasheet
===============

HERON is one channel of an armed zero-crossing timing discriminator for an APD and LSO PET
detector, in SKY130 1.8 V devices (1.71 to 1.89 V, 0 to 70 C). It turns the detector charge into
one timing edge (HIT) per armed event. The edge is taken where the bipolar shaped pulse falls back
through its baseline, so its time does not depend on the pulse height to first order. A 5-bit
threshold decides which events are armed, and a test counter with a serial read-out counts the
edges, so that a tester can take S-curves through the on-chip injection capacitor.

The channel is meant to be placed 32 times beside an encoder, which is not part of this IP. Each
copy holds the analog chain (preamplifier, shapers, threshold DAC and bias), the drawn core (both
comparators, their latches and the reference loop, 195 by 265 um) and its control logic (54
flip-flops, 81.3 um square after the kit's stock flow).

Operation
---------

The charge-sensitive preamplifier integrates the detector current on Cf (250 fF MIM) with a
continuous NMOS reset. A pole-zero network of ten times Cf and ten copies of the reset transistor
feeds the first-order low-pass stage, so the preamplifier's decay is cancelled and the charge
gain is 10. The single-amplifier bandpass makes the pulse bipolar around VBL, at mid-supply.

At rest ARM is low, the zero-crossing latch is held with ZCO low, and HIT is low. When SHOUT passes
the threshold VTH the arming latch sets ARM, which releases the zero-crossing comparator while
SHOUT is still above VBL. When the pulse falls through VBL, ZCO rises and sets the HIT latch. HIT
stays high until CLR, which the control logic raises two to three clocks after it sees HIT, so HIT
is 20 to 30 ns wide and the channel is armed again about 50 ns after the edge. ARM held for 64
clocks without a HIT is cleared by the same CLR.

The zero-crossing comparator does not compare SHOUT with VBL itself. Its reference is ZREF, a node
held on a 3 pF capacitor by a slow integrator that watches the comparator's first-stage output and
moves ZREF until that output averages zero. ZREF therefore sits on SHOUT's own baseline, less the
first stage's offset, and the baseline offset of the bandpass stage and the comparator's input
offset no longer walk the edge. The loop's time constant is about 30 us, from the end of the
start-up sequence on, also after a power-up with a 20 us supply ramp. Its capacitor sits on VBL,
so ZREF follows the baseline when the supply moves.

A pulse clips the comparator's first stage, and a clipped pulse no longer has zero area, so the
integrator is kept blind to it. From the arming edge until ZHOLD falls, 50 clocks after CLR, its
inputs are shorted together, and while ARM is high they are also cut off from the first stage. A
1 Mohm filter in front of them keeps the clipping before ARM rises from swinging them. One
event then leaves at most 0.034 fC in ZREF (``rate_charge``, extracted core, the three corners,
from the channel's sign-off run), about 11 uV on the 3 pF capacitor before the loop removes it.

The threshold is VTH = VBL + (6 + code) x LSB, with a nominal LSB of 4 mV. The six pedestal units
keep code 0 about 24 mV above the baseline, well clear of the noise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Parameter
     - Value
     - Note
   * - VDDA, VDDD
     - 1.71 to 1.89 V
     - 1.8 V nominal, one ground (VSS)
   * - Temperature
     - 0 to 70 C
     -
   * - IBIAS
     - 10 uA
     - sunk by the channel; every bias current is a copy of it
   * - CLK
     - 100 MHz
     - the start-up lengths and the time-out count its periods
   * - Detector
     - 12 pF, 60 k to 130 k electrons
     - 1 ns rise and 40 ns decay; the photopeak is 115 k electrons
   * - Leakage into IN
     - 0 to 10 nA
     - carried by the preamplifier's reset
   * - INJ step
     - 1 ns rise, return ramp of at least 10 us
     - a fast return injects the opposite charge and can arm the channel
   * - HIT load
     - 50 fF and one logic input
     -

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD, VSS
     - supply
     - analog and digital 1.8 V supplies, common ground
   * - IN
     - analog in
     - APD anode; conventional current flows into IN
   * - INJ
     - analog in
     - test step onto the 100 fF injection capacitor. The step must rise in about 1 ns and
       return in a ramp of at least 10 us, because a fast return injects the opposite charge
   * - IBIAS
     - analog in
     - 10 uA reference current, sunk to VSS by a diode-connected NMOS
   * - THR[4:0]
     - digital in
     - threshold code, static while events are taken. VTH follows a change with a time
       constant of about 70 ns (R_TH on the core's VTH filter), so a change of many LSB needs
       several time constants to settle within half an LSB
   * - TEST
     - digital in
     - high: every HIT edge is counted
   * - CLK
     - digital in
     - 100 MHz clock of the control logic
   * - RST_N
     - digital in
     - asynchronous reset, active low. It clears the latches, closes the preamplifier's start-up
       switch and precharges ZREF, then starts the sequence below. Hold it low for at least
       10 us after the supplies reach 1.71 V
   * - READ, SDI
     - digital in
     - count read-out, see below
   * - SDO
     - digital out
     - serial count, MSB first
   * - HIT
     - digital out
     - rising edge at the zero crossing of an armed event, held until CLR; drives 50 fF and a
       logic input

Start-up and reset
------------------

RST_N low holds CLR and RSTA high, closes the preamplifier's start-up switch, and precharges ZREF
to VBL. After RST_N rises the logic runs one sequence from its own clock. The same sequence runs
after every reset, including a short pulse in mid-run, so no part of it sees a moving SHOUT.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Phase
     - Length
     - What happens
   * - Precharge
     - 100 clocks
     - ZPRE high, RSTA and CLR high. ZREF sits on VBL while SHOUT settles after the start-up
       switch closed.
   * - Trim
     - 100 clocks
     - ZPRE low, ZFAST high, CLR low. The loop runs about 200 times faster (time constant 0.14 to
       0.17 us) and trims the few mV of offset. An event that arms here reruns the trim.
   * - Rerun
     - 64 clocks
     - ZFAST low, CLR high, the integrators blind while the event's pulse dies out. Then the
       trim starts again from its first clock, at most eight times after one release.
   * - Handover
     - 2 clocks
     - ZFAST low, the loop is slow again. The integrators go blind (ZHOLD high) in the second
       clock, before RSTA falls.
   * - Settle
     - 128 clocks
     - RSTA low, CLR still high. The start-up switch opens and its charge gives SHOUT a lobe of
       up to 34 mV, which dies out while the latches are held clear and the integrators blind.
   * - Running
     -
     - CLR follows HIT and the armed time-out. ZHOLD stays high 50 clocks after every CLR, the
       first included.

From the rising edge of RST_N to the falling edge of CLR takes 3.32 us at 100 MHz (two clocks of
synchronisation included), and each rerun of the trim adds the trim clocks already spent plus 64.
Hits during the sequence are not counted. Note that an event during the trim whose pulse stays
under the code's threshold does not arm and is not seen, so it can leave the trim off by up to
about 2 mV at the highest codes until the slow loop removes it. Events that come earlier are
not seen. At power-up hold RST_N low for at least 10 us after the supplies reach 1.71 V.

The channel needs no wait after the sequence, after a power-up either. Two parts of the core see
to that. The fast integrator's inputs rest on the first stage's outputs through 1 Mohm whenever
the trim is off, so the trim starts from a biased integrator. The slow integrator runs on 2 nA a
side, and after a power-up its loads and mirror would need 100 to 300 us to reach their running
levels; a start-up circuit holds copies of those levels on three buses (1 uA in all) and puts
the slow integrator's nodes on them once ZPRE has been high for about 3.5 us. That happens in the
reset after a power-up and in any reset that holds ZPRE high that long (RST_N low for more than
about 2.5 us), while a short reset pulse in mid-run, as in the row ``startup_zref`` (ZPRE high
for about 1.1 us), leaves the settled integrator alone. After a power-up from 0 V (20 us
supply ramp, RST_N released 10 us after the supplies pass 1.71 V, extracted core) ZREF stayed
within 0.20 mV of the SHOUT baseline from the fall of CLR to 200 us after it at tt, ss_cold
and ff_hot (``make powerup``), and a 60 k and a 130 k event 1.48 us after CLR fell walked 0.24 to
0.27 ns (row ``powerup_walk``), as events from rest do (row ``walk``, 0.23 to 0.29 ns). After
a faster supply ramp ZREF can swing about the baseline for a few hundred microseconds after the
sequence, and events there walk more than events from rest, though within the specification.

Count read-out
--------------

With TEST high the logic counts HIT edges in a 10-bit counter that stops at 1023. READ must change
on the falling edge of CLK. Counting the rising CLK edges from the first one after READ rises,
the third edge copies the count into the shift register and restarts the counter, and SDO then
holds the MSB. Each later rising edge shifts one bit, with SDI entering at the LSB, so the tenth
bit (the LSB) is on SDO after the twelfth edge. A hit whose edge is synchronised in the copying
cycle goes into the new count, so none is lost or counted twice. Keep READ high for at least 13
clocks.

For example, with READ rising at the falling edge at 100 ns (clock rising at 5, 15, 25 ns, ...),
the copy happens at the rising edge at 125 ns, the MSB is read after it, and the LSB after the
rising edge at 215 ns.

Timing diagrams
---------------

An armed event at the photopeak, with the control logic in the loop: SHOUT passes VTH and sets
ARM, falls through its baseline and sets HIT, and CLR follows two to three clocks later and clears
both latches.

.. image:: timing_diagram.png

The count read-out, with READ changing on a falling edge of CLK.

.. image:: readout_timing.png

Performance
-----------

Every row of the specification is run at tt (27 C, 1.8 V), ss_cold (0 C, 1.71 V, passives high)
and ff_hot (70 C, 1.89 V, passives low), unless the table leaves a corner empty. The drawn core
is simulated from its extracted layout and the rest of the channel from its schematic with
estimated wire loads. The source column says which. Rows marked as open are unmet and listed with
their reason in ``signoff/pending``. The second table holds the model's own figures at each
corner.

.. include:: results_table.rst

The shaped pulses at the three charges of the specification:

.. image:: shout_pulses.png

The timing edge and the jitter against charge, from the model, with the transistor points:

.. image:: timing_vs_charge.png

The threshold against the code:

.. image:: threshold_transfer.png

Production test
---------------

The gain and the noise of every channel are measured through its injection capacitor with the
test counter, at code 31. The tester holds TEST high and, for each step height, gives a number of
INJ steps (1 ns rise, then at least 10 us of return ramp before the next) and reads the count. A coarse scan in 2 mV steps with 50 injections each finds the middle, and a fine
scan of 0.2 mV steps over 10 mV either side with 400 injections each gives the S-curve. An error
function fitted to the fine scan gives its 50% step V50 and its width sigma_V.

The threshold and the injection capacitor are not known well enough from their drawn values.
The resistor and MIM corners move each of them by up to 15%, and on a chip whose resistors come
out high and capacitors low the drawn values read the gain 18 to 44% off. Each chip therefore carries two monitor structures that the tester reads once: a
res_high_po resistor drawn as R_TH (w = 1 um, l = 121.8 um, 40 kohm drawn) and a MIM capacitor of
16 units drawn as Cinj (7.07 um square each, 1.6 pF drawn). Then

.. code-block:: text

   VTH     = (6 + 31) x 4 mV x R_monitor / 40 kohm
   Cinj    = 100 fF x C_monitor / 1.6 pF
   gain    = VTH / (V50 x Cinj)
   ENC     = sigma_V x Cinj / e

The model runs this procedure at every corner, with the counts drawn from its S-curve by a seeded
generator, and again with resistors and capacitors at opposite corners. The gain comes within 5%
of the transistor gain and the ENC within 5% of the ``.noise`` ENC in every case, against up to
44% from the drawn values alone (results table). The test reads the gain about 2% low, because an
event must pass VTH by a few mV to arm.

.. image:: scurve.png

Model
-----

``model/heron_model.py`` describes the channel by its equations, and the bench ``model`` fits it
at each corner to block runs of that corner. The shaped pulse against SHOUT's rest level is

.. code-block:: text

   H(s) = K s^2 tau_1 tau_0 (1 + s tau_z)
          / ((1 + s tau_a)^2 (1 + s tau_1) (1 + s tau_0/Q + s^2 tau_0^2) (1 + s tau_p))

with the preamplifier's rise and the op-amps in tau_a, the low-pass stage's CR-RC in tau_1, the
bandpass biquad in tau_0 and Q, and a slow pole-zero pair for the long tail. It is fitted to a
simulated 1 ns injection step. The noise is the ``.noise`` output at SHOUT, the jitter that noise
plus the comparator's input noise over the modelled slope, and the edge time the modelled
crossing plus a comparator delay a + b/slope taken from the 60 k and 130 k events of the channel
with the extracted core. The model predicts the photopeak edge, which it was not fitted to, and
the row ``model_agreement`` compares it with the extracted channel.

The model leaves the transistors in three places. Arming needs about 3.4 mV of peak overdrive on
the drawn core, which it adds to the threshold as a constant. It takes the noise once, at the
peak, while the comparator watches the whole top of the pulse. And its delay term is fitted to two
slopes only. The offsets whose added walk it gives are the 30-sample sigmas of the comparator
bench at tt (0.38 mV residual with the loop on, 0.99 mV untrimmed, 1.62 mV of baseline).

Integration and layout
----------------------

The drawn core is 195 by 265 um. Its pins, floor plan and matching are described in
``layout/README.md``. SHOUT, VBL, VTH and ZREF run shielded from the latch outputs and CLR. The
control logic is placed and routed by the kit's stock OpenROAD flow (sky130hd) and timed at the
slow and fast Liberty corners with a 5% derate. The monitor resistor and capacitor of the
production test are placed once per chip, outside the channels, and are drawn as given above.

.. image:: core_layout.png

Open items
----------

At one crossing of the specification's ranges, ss at 0 C and 1.71 V with low passives, ZREF
comes back from a reset with an event in the trim 0.159 mV off its operating point against the
project row's 0.1 mV (0.103 mV without the event; extracted core, outside CI). The encoder and
the model's comparison with runs it was not fitted to are not built yet. All three are listed in
``signoff/pending``.
