HERON walk of the timing edge from 60 k to 130 k electrons
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=4

XPINS rst_n test read sdi control_pins t_release=1u
VINJ inj_src 0 0
RINJ inj_src inj 50

* detector pulses
XP60 in detector_pulse t0=5u ne=60000
XP90 in detector_pulse t0=8u ne=90000
XP115 in detector_pulse t0=11u ne=115000
XP130 in detector_pulse t0=14u ne=130000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save hit xdut.xchannel.shout xdut.xchannel.vbl
tran 0.1n 14.5u 4.5u 0.5n
let shaped = v(xdut.xchannel.shout) - v(xdut.xchannel.vbl)

meas tran hit60 when v(hit)=0.9 rise=1 td=5u
meas tran hit90 when v(hit)=0.9 rise=1 td=8u
meas tran hit115 when v(hit)=0.9 rise=1 td=11u
meas tran hit130 when v(hit)=0.9 rise=1 td=14u
meas tran zc60 when shaped=0 fall=1 td=5.06u
meas tran zc90 when shaped=0 fall=1 td=8.06u
meas tran zc115 when shaped=0 fall=1 td=11.06u
meas tran zc130 when shaped=0 fall=1 td=14.06u

let edge_60k_ns = (hit60 - 5u)*1e9
let edge_90k_ns = (hit90 - 8u)*1e9
let edge_115k_ns = (hit115 - 11u)*1e9
let edge_130k_ns = (hit130 - 14u)*1e9
compose edge_delays values $&edge_60k_ns $&edge_90k_ns $&edge_115k_ns $&edge_130k_ns
let walk_ns = vecmax(edge_delays) - vecmin(edge_delays)
let crossing_60k_ns = (zc60 - 5u)*1e9
let crossing_130k_ns = (zc130 - 14u)*1e9
let crossing_90k_ns = (zc90 - 8u)*1e9
let crossing_115k_ns = (zc115 - 11u)*1e9

echo "walk_ns = $&walk_ns"
echo "edge_60k_ns = $&edge_60k_ns"
echo "edge_90k_ns = $&edge_90k_ns"
echo "edge_115k_ns = $&edge_115k_ns"
echo "edge_130k_ns = $&edge_130k_ns"
echo "crossing_60k_ns = $&crossing_60k_ns"
echo "crossing_90k_ns = $&crossing_90k_ns"
echo "crossing_115k_ns = $&crossing_115k_ns"
echo "crossing_130k_ns = $&crossing_130k_ns"
.endc
.end
