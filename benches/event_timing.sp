HERON arming, HIT and CLR around one photopeak event, with the logic in the loop, for the datasheet
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XPINS rst_n test read sdi control_pins t_release=1u
VINJ inj_src 0 0
RINJ inj_src inj 50

* RST_N is released at 1 us and CLR falls near 4.3 us, at the end of the start-up sequence
XPEAK in detector_pulse t0=4.6u ne=115000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save clk hit xdut.arm xdut.clr xdut.xchannel.shout xdut.xchannel.vbl xdut.xchannel.vth
tran 0.1n 5u 4.5u 0.5n

* waveforms for the plot
let shaped_mv = (v(xdut.xchannel.shout) - v(xdut.xchannel.vbl))*1e3
let threshold_mv = (v(xdut.xchannel.vth) - v(xdut.xchannel.vbl))*1e3
let clk_v = v(clk)
let arm_v = v(xdut.arm)
let hit_v = v(hit)
let clr_v = v(xdut.clr)
set wr_singlescale
set wr_vecnames
wrdata event_timing.txt shaped_mv threshold_mv clk_v arm_v hit_v clr_v

* edges after the event starts
meas tran arm_time when v(xdut.arm)=0.9 rise=1 td=4.6u
meas tran crossing when shaped_mv=0 fall=1 td=4.66u
meas tran hit_time when v(hit)=0.9 rise=1 td=4.6u
meas tran clr_time when v(xdut.clr)=0.9 rise=1 td=4.6u
meas tran hit_fall when v(hit)=0.9 fall=1 td=4.6u
let arm_ns = (arm_time - 4.6u)*1e9
let crossing_ns = (crossing - 4.6u)*1e9
let edge_ns = (hit_time - 4.6u)*1e9
let clr_after_edge_ns = (clr_time - hit_time)*1e9
let hit_width_ns = (hit_fall - hit_time)*1e9
echo "arm_ns = $&arm_ns"
echo "crossing_ns = $&crossing_ns"
echo "edge_ns = $&edge_ns"
echo "clr_after_edge_ns = $&clr_after_edge_ns"
echo "hit_width_ns = $&hit_width_ns"
.endc
.end
