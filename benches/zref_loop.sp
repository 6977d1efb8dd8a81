zc_comp reference loop: stability, time constants, fast trim, leakage and pulse shift
.include $ROOT/cells/zc_comp.spice
.include $ROOT/cells/arm_latch.spice
.param fast=0 trim=0 pulse=0 itest=0

* VBL-like reference: res_high_po divider with MIM decoupling, as in the bias block
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBZC vdda ib 10u
XRTOP vdda vbl 0 sky130_fd_pr__res_high_po w=1.41 l=66
XRBOT vbl 0 0 sky130_fd_pr__res_high_po w=1.41 l=66
XCBL vbl 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* SHOUT-like input on a buffered copy of VBL, through the bandpass output's 1 kohm:
* the AC drive, a 6 mV baseline step for the trim, and a 130 k electron pulse
* (the schematic channel's SHOUT at tt, less than 0.6 mV off the simulated shape)
EVBL vblcopy 0 vbl 0 1
VSIG sigac vblcopy dc 0 ac 1
VTRIM sigtrim sigac {6m*trim}
EPULSE sigsrc sigtrim shape 0 {pulse}
VSHAPE shape 0 PWL(0 0 500n 0 507n 0.1m 510n 1.4m 514n 6.2m 517n 13.4m 520n 24.6m 524n 40.5m
+ 527n 55.3m 535n 99.4m 539n 118.0m 543n 136.3m 547n 152.0m 551n 165.4m 555n 174.3m 560n 180.2m
+ 564n 181.8m 568n 180.4m 573n 174.8m 578n 165.6m 583n 153.5m 588n 139.1m 592n 124.1m 613n 54.7m
+ 622n 25.7m 632n -2.6m 637n -15.0m 642n -26.2m 647n -36.1m 652n -44.8m 657n -52.3m 663n -59.7m
+ 674n -69.3m 685n -74.8m 693n -76.2m 700n -76.3m 716n -73.1m 736n -65.3m 788n -39.9m 815n -29.0m
+ 851n -18.3m 891n -10.8m 937n -5.8m 995n -2.8m 1074n -1.2m 1200n 0)
RSRC sigsrc inp 1k

* ARM while the pulse is above a code-0 threshold (24 mV) until CLR, 25 ns after the crossing
VEN ensrc 0 PWL(0 0 520n 0 520.5n {pulse*vddd} 656n {pulse*vddd} 656.5n 0)
REN ensrc en 50

* HOLD from the logic, two clocks after ARM until 0.5 us after CLR
VHOLD holdsrc 0 PWL(0 0 545n 0 545.5n {pulse*vddd} 1156n {pulse*vddd} 1156.5n 0)
RHOLD holdsrc hold 50

* start-up order: PRE for 1 us, then FAST for 1 us, then the slow loop
VPRE presrc 0 PWL(0 {trim*vddd} 1000n {trim*vddd} 1000.5n 0)
RPRE presrc pre 50
VFASTDC fastmid 0 {fast*vddd}
VFAST fastsrc fastmid PWL(0 0 1000n 0 1000.5n {trim*vddd} 2000n {trim*vddd} 2000.5n 0)
RFAST fastsrc fast 50

XDUT inp vbl en hold pre fast zref zco ib vdda 0 zc_comp

* test current into ZREF for the loop's DC transresistance
ITEST 0 zref {itest}

* next stage: the HIT latch input of arm_latch, held clear
VCLR clr 0 {vddd}
XLOAD 0 clr zco arm hit vddd 0 arm_latch

.control
set num_threads=1

* Settled error of the slow loop on nominal devices: leakage into ZREF and the
* integrator's own systematic offset together. A 10 pA test current gives the
* loop's DC transresistance, and the error over it the equivalent current.
op
let e_null = v(inp) - v(zref)
alterparam itest=10p
reset
op
let e_test = v(inp) - v(zref)
let e_null = op1.e_null
alterparam itest=0
let transres_mv_per_pa = abs(1e3*(e_test - e_null)/10)
let leak_offset_mv = 1e3*abs(e_null)
let leak_current_pa = leak_offset_mv/transres_mv_per_pa
set null_error = "$&e_null"
echo "leak_offset_mv = $&leak_offset_mv"
echo "leak_current_pa = $&leak_current_pa"
echo "transres_mv_per_pa = $&transres_mv_per_pa"

* The loop closes inside the cell on the single node ZREF, so neither a break nor
* an injection from outside isolates it. Below its crossover it makes ZREF follow
* INP, so we read its loop gain as a follower's open-loop gain, v(zref) over
* v(inp) - v(zref), with INP driven. Nothing is broken, so the operating point
* and every load stay as in use.
reset
ac dec 50 1 1g
let loop = v(zref)/(v(inp) - v(zref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac slow_fc when loop_db=0 fall=1
meas ac slow_ph find loop_ph at=slow_fc
let slow_pm_deg = 180 + slow_ph
let slow_tau_us = 1e6/(2*pi*slow_fc)
echo "slow_pm_deg = $&slow_pm_deg"
echo "slow_tau_us = $&slow_tau_us"
set slow_tau = "$&slow_tau_us"

alterparam fast=1
reset
op
let e_fast = v(inp) - v(zref)
set fast_null = "$&e_fast"
ac dec 50 1 1g
let loop = v(zref)/(v(inp) - v(zref))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fast_fc when loop_db=0 fall=1
meas ac fast_ph find loop_ph at=fast_fc
let fast_pm_deg = 180 + fast_ph
let fast_tau_us = 1e6/(2*pi*fast_fc)
echo "fast_pm_deg = $&fast_pm_deg"
echo "fast_tau_us = $&fast_tau_us"

* fast trim of a 6 mV baseline step: ZREF precharged to VBL, FAST from 1 to 2 us
alterparam fast=0
alterparam trim=1
reset
save v(inp) v(zref)
tran 1n 2300n 0 2n
let err = v(inp) - v(zref) - $null_error
meas tran trim_start find err at=900n
let err_fast = v(inp) - v(zref) - $fast_null
meas tran trim_fast find err_fast at=2000n
meas tran trim_after find err at=2300n
let trim_start_mv = 1e3*trim_start
let trim_residual_mv = 1e3*abs(trim_fast)
let trim_handover_mv = 1e3*abs(trim_after)
echo "trim_start_mv = $&trim_start_mv"
echo "trim_residual_mv = $&trim_residual_mv"
echo "trim_handover_mv = $&trim_handover_mv"

* one 130 k electron event in the slow loop
alterparam trim=0
alterparam pulse=1
reset
save v(zref) v(zco) v(vdda)
tran 1n 1300n 0 2n
let half = 0.5*v(vdda)
let vhalf = half[0]
meas tran zref_before find v(zref) at=450n
meas tran zref_after find v(zref) at=1300n
meas tran zref_high max v(zref) from=450n to=1300n
meas tran zref_low min v(zref) from=450n to=1300n
meas tran edge when v(zco)=$&vhalf rise=1 td=500n
let pulse_shift_uv = 1e6*(zref_after - zref_before)
let zref_swing_mv = 1e3*(zref_high - zref_low)
let edge_ns = 1e9*edge - 500
echo "pulse_shift_uv = $&pulse_shift_uv"
echo "zref_swing_mv = $&zref_swing_mv"
echo "edge_ns = $&edge_ns"

* at 100 k events a second the loop settles where its restoring current balances the shift
let rate_offset_mv = 1e-3*abs(pulse_shift_uv)*1e5*$slow_tau*1e-6
echo "rate_offset_mv = $&rate_offset_mv"
.endc
.end
