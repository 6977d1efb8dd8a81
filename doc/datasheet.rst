HERON datasheet
===============

HERON is one channel of an armed zero-crossing timing discriminator for an APD and LSO PET
detector, in SKY130 1.8 V devices (1.71 to 1.89 V, 0 to 70 C). It turns the detector charge into
one timing edge (HIT) per armed event. The edge is taken where the bipolar shaped pulse falls back
through its baseline, so its time does not depend on the pulse height to first order.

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
offset no longer walk the edge. The loop's time constant is about 30 us, so a shaped pulse, whose
net area is zero, barely moves it: a 130 k-electron event leaves ZREF 11 to 14 uV off.

The threshold is VTH = VBL + (6 + code) x LSB, with a nominal LSB of 4 mV. The six pedestal units
keep code 0 about 24 mV above the baseline, well clear of the noise.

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
     - threshold code, static while events are taken; VTH settles in about 70 ns after a change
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
     - ZPRE low, ZFAST high. The loop runs about 200 times faster (time constant 0.14 to
       0.17 us) and trims the few mV of offset.
   * - Handover
     - 1 clock
     - ZFAST low, the loop is slow again.
   * - Settle
     - 128 clocks
     - RSTA low, CLR still high. The start-up switch opens and its charge gives SHOUT a lobe of
       up to 34 mV, which dies out while the latches are held clear.
   * - Running
     -
     - CLR follows HIT and the armed time-out.

From the rising edge of RST_N to the falling edge of CLR takes 3.31 us at 100 MHz (two clocks of
synchronisation included). Events that come earlier are not seen. At power-up hold RST_N low for
at least 10 us after the supplies reach 1.71 V.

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

Performance
-----------

The figures of every row of the specification, with the corner of the worst case, the run that
made them and their source, are in the results table of the README. The drawn core is simulated
from its extracted layout and the rest of the channel from its schematic.
