HERON power-up from 0 V, without and then with 10 nA of detector leakage
.include $ROOT/benches/include/harness.spice
.param supply_start=0 supply_ramp=2u
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10

* The supplies are ramped again at 20 us with the leakage on. RST_N is held low for 10 us after
* each ramp reaches 1.71 V.
VDDA_CYCLE vdda_cycle 0 PWL(0 0 17u 0 18u {-vdd} 20u {-vdd} 22u 0)
VDDD_CYCLE vddd_cycle 0 PWL(0 0 17u 0 18u {-vddd} 20u {-vddd} 22u 0)
EDDA_CYCLE vdda_pin vdda vdda_cycle 0 1
EDDD_CYCLE vddd_pin vddd vddd_cycle 0 1

VRST s_rst 0 PWL(0 0 12u 0 12.0005u {vddd} 17u {vddd} 17.0005u 0 32u 0 32.0005u {vddd})
RRST s_rst rst_n 50
VTEST s_test 0 0
RTEST s_test test 50
VREAD s_read 0 0
RREAD s_read read 50
VSDI s_sdi 0 0
RSDI s_sdi sdi 50
VINJ inj_src 0 0
RINJ inj_src inj 50

ILEAK 0 in PWL(0 0 17u 0 17.001u 10n)
XFIRST in detector_pulse t0=15u ne=115000
XSECOND in detector_pulse t0=35u ne=115000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda_pin vddd_pin 0 heron

.control
set num_threads=1
save hit xdut.xchannel.shout xdut.xchannel.vbl xdut.xchannel.csa_out xdut.xchannel.vref_csa vdda_pin
tran 0.5n 36.5u 0 2n
let shaped = v(xdut.xchannel.shout) - v(xdut.xchannel.vbl)

let n = length(time)
let t = time[1,n-1]
let hit_high = v(hit) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let early_first = floor(mean(hit_rise and (t lt 15u))*(n-1) + 0.5)
let hits_first = floor(mean(hit_rise and (t gt 15u) and (t lt 16.5u))*(n-1) + 0.5)
let early_second = floor(mean(hit_rise and (t gt 20u) and (t lt 35u))*(n-1) + 0.5)
let hits_second = floor(mean(hit_rise and (t gt 35u) and (t lt 36.5u))*(n-1) + 0.5)

* operating point just before each event
meas tran rest_first find shaped at=14.9u
meas tran rest_second find shaped at=34.9u
let csa_offset = v(xdut.xchannel.csa_out) - v(xdut.xchannel.vref_csa)
let vbl_offset = v(xdut.xchannel.vbl) - 0.5*v(vdda_pin)
meas tran csa_first find csa_offset at=14.9u
meas tran csa_second find csa_offset at=34.9u
meas tran vbl_first find vbl_offset at=14.9u
meas tran vbl_second find vbl_offset at=34.9u
let unsettled = (abs(rest_first) gt 5m) + (abs(rest_second) gt 5m)
let unsettled = unsettled + (abs(csa_first) gt 60m) + (abs(csa_second) gt 60m)
let unsettled = unsettled + (abs(vbl_first) gt 30m) + (abs(vbl_second) gt 30m)

* settling: the last time after each release that SHOUT is 2 mV or more off its level before the event
let shaped_late = shaped[1,n-1]
let off_first = (abs(shaped_late - rest_first) ge 2m) and (t gt 12u) and (t lt 14.9u)
let off_second = (abs(shaped_late - rest_second) ge 2m) and (t gt 32u) and (t lt 34.9u)
let settle_first_us = (vecmax(off_first*t) - 12u)*1e6
let settle_second_us = (vecmax(off_second*t) - 32u)*1e6
let settle_us = settle_first_us
if settle_second_us gt settle_us
  let settle_us = settle_second_us
end
if settle_us lt 0
  let settle_us = 0
end

let errors = (early_first ne 0) + (hits_first ne 1) + (early_second ne 0) + (hits_second ne 1) + unsettled
echo "errors = $&errors"
echo "settle_us = $&settle_us"
echo "hits_first = $&hits_first"
echo "hits_second = $&hits_second"
echo "early_edges = $&early_first"
echo "early_edges_leakage = $&early_second"
let shout_rest_mv = rest_first*1e3
echo "shout_rest_mv = $&shout_rest_mv"
.endc
.end
