HERON HIT edges under mismatch: one edge at the crossing of each armed event, none at arming
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XPINS rst_n test read sdi control_pins t_release=1u
VINJ inj_src 0 0
RINJ inj_src inj 50

XPEAK in detector_pulse t0=2.5u ne=115000
XLOW in detector_pulse t0=4u ne=60000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save hit xdut.arm xdut.xchannel.shout xdut.xchannel.vbl
tran 0.2n 5u 2u 1n
let shaped = v(xdut.xchannel.shout) - v(xdut.xchannel.vbl)

let n = length(time)
let t = time[1,n-1]
let hit_high = v(hit) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let hits_peak = floor(mean(hit_rise and (t gt 2.5u) and (t lt 3.9u))*(n-1) + 0.5)
let hits_low = floor(mean(hit_rise and (t gt 4u) and (t lt 5u))*(n-1) + 0.5)
let hits_before = floor(mean(hit_rise and (t lt 2.5u))*(n-1) + 0.5)

* an edge that comes with ARM, ahead of the crossing, is an error
let early = 0
if hits_peak ge 1
  meas tran crossing_peak when shaped=0 fall=1 td=2.56u
  meas tran edge_peak when v(hit)=0.9 rise=1 td=2.5u
  let early = early + (edge_peak lt crossing_peak - 2n)
end
if hits_low ge 1
  meas tran crossing_low when shaped=0 fall=1 td=4.06u
  meas tran edge_low when v(hit)=0.9 rise=1 td=4u
  let early = early + (edge_low lt crossing_low - 2n)
end

let errors = (hits_peak ne 1) + (hits_low ne 1) + (hits_before ne 0) + early
echo "errors = $&errors"
echo "hits_peak = $&hits_peak"
echo "hits_low = $&hits_low"
.endc
.end
