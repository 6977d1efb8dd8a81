* zero-crossing comparator with its offset-cancelling reference loop
.subckt zc_comp INP VBL EN HOLD PRE FAST ZREF OUT IB VDDA VSS

* bias diode, 10 uA
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first stage, 30 uA a side, gain about 9
XMT1 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=2 ad=17.4 as=17.4 pd=120.6 ps=120.6
* two W 40 L 1 fingers a side for a pair offset sigma near 0.8 mV
XM1P1 p1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1P2 p1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1N1 n1 ZREF tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1N2 n1 ZREF tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 15 kohm for a 0.45 V drop. A larger R lets the second stage's gate-drain
* capacitance slow the latch and makes the delay depend on the ramp slope.
* Narrow poly for less capacitance on p1 and n1; the loop removes its mismatch.
XR1P VDDA p1 VSS sky130_fd_pr__res_high_po w=0.69 l=30.6
XR1N VDDA n1 VSS sky130_fd_pr__res_high_po w=0.69 l=30.6

* second stage, 40 uA a side
XMT2 steer IB VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* Four times the area of a W 8 L 0.25 pair, 0.3 mV at the input, because the loop
* cannot see this stage. The b2 side is 5.6 percent wider, which puts the trip of a
* falling input on ZREF instead of half the hysteresis below it, and halves the
* delay change between 1.0 and 2.6 mV/ns ramps. The rising trip times nothing.
XM2A a2 n1 tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2B b2 p1 tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=16.9 L=0.5 nf=2 ad=2.45 as=4.9 pd=17.48 ps=34.96
* 12.5 kohm, about 0.55 V drop with the latch current; narrow poly keeps the node near 0.3 ns
XR2A VDDA a2 VSS sky130_fd_pr__res_high_po w=0.69 l=25.43
XR2B VDDA b2 VSS sky130_fd_pr__res_high_po w=0.69 l=25.43

* latch on the second-stage loads, loop gain gm3 R2 1.6 to 1.9
XM3A a2 b2 tail3 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3B b2 a2 tail3 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Widlar tail, 11 to 15 uA. Its current goes as UT over a res_high_po, so gm3 R2 holds
* across corners where a plain mirror would move the loop gain by 20 percent.
XMT3 tail3 IB degen VSS sky130_fd_pr__nfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XRDEG degen VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26.17

* hold: with EN low the second-stage tail current goes into a2 (ZCO low)
XMS1 tail2 enbuf steer VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS2 a2 enb steer VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMENP enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMEBP enbuf enb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEBN enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* logic level: symmetric stage, rail-to-rail at cmp, 30 uA a branch, because cmp
* carries about 14 fF of wiring in the drawn core and must slew 0.9 V
XMT4 tail4 IB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* svt pair, whose larger gate-source voltage leaves the drains room at ss_cold
XM4A pa a2 tail4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4B pb b2 tail4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5A pa pa VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM5B pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6A cmp pa VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6B nmir pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM7A nmir nmir VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7B cmp nmir VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1 uA bleed on each side, so that the idle diode of the level stage does not
* drift with the time since the last event and move the next edge
XMKA pa IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
XMI1P zcb cmp VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N zcb cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P OUT zcb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N OUT zcb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ZREF hold capacitor, 3 pF, on VBL because the SHOUT baseline follows VBL when
* the supply moves
XCZ ZREF VBL sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7

* precharge to VBL
XMPRN ZREF PRE VBL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRP ZREF pre_b VBL VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPIP pre_b PRE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPIN pre_b PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Slow integrator inputs, blind from arming (EN) until HOLD falls, half a
* microsecond after CLR. The sense nodes are shorted together, so a pulse that
* clips the first stage cannot swing the weak-inversion pair.
XMBLP1 blank_x EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBLP2 blank_b HOLD blank_x VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBLN1 blank_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBLN2 blank_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Series switches of the filter, open only while armed (en_filt is EN buffered).
* Open, they keep the filter's 70 fF (wire and the long device's channel) off p1
* and n1 in a decision, which would add about 0.1 ns of walk. Closed at all other
* times, in reset too, so that the sense nodes never float and come up with the
* first stage's outputs at power-up; after CLR the shorting switch keeps them blind.
XMBIP en_filt enb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIN en_filt enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSWP p1_filter en_filt p1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWN n1_filter en_filt n1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About 1 Mohm each, always on, for a 150 ns filter with the integrator's gates.
* Between the pulse clipping the first stage and ARM rising the sense nodes then
* move only a few tens of mV. A switch this long would dump tens of fC of
* channel charge on the sense nodes at each edge of en_filt.
XMSRP p1_sense VSS p1_filter VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRN n1_sense VSS n1_filter VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWS p1_sense blank_b n1_sense VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast integrator inputs, on p1 and n1 only during the trim and shorted together
* otherwise, so that their gates do not load the first stage in a decision
XMFWP p1_fast fast_b p1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFWN n1_fast fast_b n1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFWS p1_fast FAST n1_fast VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About 1 Mohm each, always on, so the shorted inputs rest on the first stage's
* common mode between trims. Left floating they came up near 0.2 V after a power-up,
* and the fast pair was still waking when the first trim ended.
XMFRP p1_fast VSS p1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRN n1_fast VSS n1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slow tail, about 4 nA: 200 nA from IB, a PMOS mirror of one wide device against
* five narrow ones in series, and a 3.5:1 NMOS mirror
XMRN slow_ref IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP slow_ref slow_ref VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS1 slow_s1 slow_ref VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS2 slow_s2 slow_ref slow_s1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS3 slow_s3 slow_ref slow_s2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS4 slow_s4 slow_ref slow_s3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS5 slow_bias slow_ref slow_s4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD slow_bias slow_bias VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=8 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMST slow_tail slow_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow integrator, weak inversion. Outputs of a fifth the width keep the mirror
* poles well above the 5.5 kHz crossover; each pair is sized for about 1 mV,
* which reaches the comparator input divided by the first stage's gain.
XMSU slow_up n1_sense slow_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD slow_down p1_sense slow_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSUL slow_up slow_up VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSDL slow_down slow_down VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSUO ZREF slow_up VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSDO slow_cascode slow_down VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The NMOS mirror is cascoded, and its output drain held at the diode's level.
* A plain mirror with 0.33 and 0.9 V on its drains gains 7 percent, a 3 mV
* offset at the integrator input.
XMSMC slow_cascode slow_cascode slow_mirror VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSMD slow_mirror slow_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMO slow_drain slow_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMK ZREF slow_cascode slow_drain VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast trim. It runs all the time and FAST only connects its output to ZREF.
* Gating its tail or clamping its mirrors left them 0.3 us to come up, and
* switches in the mirror sources dumped 0.6 mV of charge onto ZREF at turn-off.
XMFT fast_tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFU fast_up n1_fast fast_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFD fast_down p1_fast fast_tail VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFUL fast_up fast_up VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMFDL fast_down fast_down VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMFUO fast_out fast_up VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFDO fast_cascode fast_down VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide NMOS mirror, so that its cascode diode sits near ZREF and both PMOS outputs
* see the same drain voltage
XMFMC fast_cascode fast_cascode fast_mirror VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFMD fast_mirror fast_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFMO fast_drain fast_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFMK fast_out fast_cascode fast_drain VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* With FAST low the output sits on VBL, so the switch at ZREF has almost no
* voltage across it, leaks nothing, and closes onto ZREF without a kick.
XMFS1 ZREF FAST fast_out VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Dummy on ZREF, which takes back the channel charge of the first switch. A half-size
* one left ZREF 0.06 to 0.12 mV low after the trim in the extracted core, once the
* fast inputs were biased and the trim settled fully, so it is 0.6 um wide.
XMFSX ZREF fast_b ZREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* The drawn dummy couples about 0.2 fF more from fast_b to ZREF than the switch's gate
* track does from FAST. A standard-Vt dummy on FAST takes that charge back.
XMFSY ZREF FAST ZREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFS3 fast_out fast_b VBL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFIP fast_b FAST VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFIN fast_b FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start-up of the slow integrator. After a power-up its loads sit near VDDA and its
* mirror near 150 mV, and with 2 nA they need 100 to 300 us to reach their running
* levels, while ZREF is held by nothing. Three small loops keep copies of those levels
* on buses at all times, and switches put the slow nodes on the buses once ZPRE has
* been high for about 3.5 us: through a power-up and its reset, and in a reset held
* that long, while a short reset pulse in mid-run (ZPRE high about 1.1 us) leaves
* the settled integrator alone.

* timer: its capacitor rides VDDA up, so the switches are closed through the ramp
XMUTI su_t slow_ref VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUTR su_t pre_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUTC VDDA su_t VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUT1P su_enb su_t VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUT1N su_enb su_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUT2P su_en su_enb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUT2N su_en su_enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Load bus su_p: a load at the slow loads' L carries half the slow tail (two tail
* units in series), and an lvt follower with a 1 uA sink holds its level. Its width
* was set in simulation for a bus within 1.3 mV of the loads at the three corners.
XMUPD su_gp su_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=24.5 L=8 ad=7.105 as=7.105 pd=49.58 ps=49.58
XMUPS1 su_gp slow_bias su_sp1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUPS2 su_sp1 slow_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUPA VDDA su_gp su_p VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUPB su_p IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUPC VSS su_gp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror bus su_m: five units of the slow mirror sense a copy of the load bus's
* current. The units are drawn like the mirror itself, because one wide device moved
* the bus by 9 to 21 mV through the narrow-width threshold term. The follower's load
* is a diode, so the bus cannot latch low while the bias wakes.
XMUMI su_gm su_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.85 L=2 ad=1.406 as=1.406 pd=10.28 ps=10.28
XMUMD1 su_gm su_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUMD2 su_gm su_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUMD3 su_gm su_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUMD4 su_gm su_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUMD5 su_gm su_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUMA VDDA su_gm su_m VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUMB su_m su_m VSS VSS sky130_fd_pr__nfet_01v8_lvt W=54 L=1 ad=15.66 as=15.66 pd=108.6 ps=108.6
XMUMC VSS su_gm VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bus su_c, five units of the cascode on the mirror bus
XMUCI su_gc su_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.3 L=2 ad=1.537 as=1.537 pd=11.18 ps=11.18
XMUCD1 su_gc su_c su_m VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUCD2 su_gc su_c su_m VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUCD3 su_gc su_c su_m VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUCD4 su_gc su_c su_m VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUCD5 su_gc su_c su_m VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUCA VDDA su_gc su_c VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUCB su_c su_c su_m VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMUCC VSS su_gc VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switches onto the buses
XMUSWU slow_up su_enb su_p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUSWD slow_down su_enb su_p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUSWM slow_mirror su_en su_m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUSWC slow_cascode su_en su_c VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
