Shaper loop stability, double injection at each op-amp output
.param vlp=0 ilp=0 vbq=0 ibq=0 rcsa=50

VDD VDDA 0 {vdd}

* bias cell with the bench's 10 uA reference; the comparators' bias outputs end
* in stand-in diodes
IBIAS 0 IBIAS 10u
Xbias IBIAS VBP VBPC VBNC VRST VREF VBL IB_LP IB_BQ IB_ARM IB_ZC IB_DAC VDDA 0 bias
XDARM IB_ARM IB_ARM 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDZC IB_ZC IB_ZC 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* threshold DAC at code 0 for its constant current into VBL
XDAC 0 0 0 0 0 VTH VBL IB_DAC VDDA 0 threshold_dac

* CSA_OUT stand-in behind Cpz
VCSA SRC 0 0.62
RCSA SRC CSA_OUT {rcsa}
XCPZ CSA_OUT LP_IN sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2

* Middlebrook's double injection: a series voltage and a shunt current go in, in
* turn, at the op-amp output, which is not a one-way point (it drives the network
* and the next stage). Both sources are zero at DC, so the operating point and
* every load stay as in the channel.

* low-pass stage, opened at the op-amp output
XLP LP_IN LP_OUT LPA VREF IB_LP VDDA 0 shaper_lp_open
VLPB LP_OUT LPA dc 0 ac {vlp}
ILPB 0 LP_OUT dc 0 ac {ilp}

* bandpass stage, opened at the op-amp output
XBQ LP_OUT SHOUT BQA VBL IB_BQ VDDA 0 shaper_bq_open
VBQB SHOUT BQA dc 0 ac {vbq}
IBQB 0 SHOUT dc 0 ac {ibq}

* comparator gates and wiring on SHOUT, 53 fF
XCLD SHOUT 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

.include $ROOT/cells/shaper_lp.spice
.include $ROOT/cells/shaper_bq.spice

.control
set num_threads=1
save v(lp_out) v(lpa) i(vlpb) v(shout) v(bqa) i(vbqb)

* low-pass loop, voltage then current injection
alterparam vlp=1
reset
ac dec 40 10k 2g
let lp_tv = -v(lpa)/v(lp_out)
alterparam vlp=0
alterparam ilp=1
reset
ac dec 40 10k 2g
let lp_ti = i(vlpb)/(1 - i(vlpb))
alterparam ilp=0

* bandpass loop
alterparam vbq=1
reset
ac dec 40 10k 2g
let bq_tv = -v(bqa)/v(shout)
alterparam vbq=0
alterparam ibq=1
reset
ac dec 40 10k 2g
let bq_ti = i(vbqb)/(1 - i(vbqb))

* T = (Tv Ti - 1)/(Tv + Ti + 2); Tv = -v(op-amp side)/v(network side), and
* Ti = -i1/i2 with i1 the current from the op-amp into the network and i2 the
* network's whole current. The four runs are plots ac1 to ac4.
let lp_t = (ac1.lp_tv*ac2.lp_ti - 1)/(ac1.lp_tv + ac2.lp_ti + 2)
let bq_t = (ac3.bq_tv*bq_ti - 1)/(ac3.bq_tv + bq_ti + 2)
let lp_mag = db(lp_t)
let bq_mag = db(bq_t)
let lp_ph = 180/pi*cph(lp_t)
let bq_ph = 180/pi*cph(bq_t)

* phase margin at the last 0 dB crossing, phase referred to its low-frequency branch
meas ac lp_fc_hz when lp_mag=0 fall=last
meas ac bq_fc_hz when bq_mag=0 fall=last
meas ac lp_ph_fc find lp_ph at=lp_fc_hz
meas ac bq_ph_fc find bq_ph at=bq_fc_hz
meas ac lp_ph_low find lp_ph at=10k
meas ac bq_ph_low find bq_ph at=10k
let lp_pm = 180 + lp_ph_fc - 360*floor((lp_ph_low + 180)/360)
let bq_pm = 180 + bq_ph_fc - 360*floor((bq_ph_low + 180)/360)
let lp_fc_mhz = lp_fc_hz/1e6
let bq_fc_mhz = bq_fc_hz/1e6
echo "lp_pm_deg = $&lp_pm"
echo "bq_pm_deg = $&bq_pm"
echo "lp_crossover_mhz = $&lp_fc_mhz"
echo "bq_crossover_mhz = $&bq_fc_mhz"
.endc
.end
