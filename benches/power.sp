HERON channel power at rest, from a transient after the start-up sequence
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=16

XPINS rst_n test read sdi control_pins t_release=1u
VINJ inj_src 0 0
RINJ inj_src inj 50

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save vdda vddd ibias vdda#branch vddd#branch
tran 2n 6.5u
let supply_power = -v(vdda)*vdda#branch - v(vddd)*vddd#branch + v(ibias)*10u
meas tran power_w avg supply_power from=5u to=6.5u
meas tran analog_a avg vdda#branch from=5u to=6.5u
let power_mw = power_w*1e3
let vdda_ma = -analog_a*1e3
echo "power_mw = $&power_mw"
echo "vdda_ma = $&vdda_ma"
.endc
.end
