HERON gain and peaking time at SHOUT for a fast injected step
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=31

XPINS rst_n test read sdi control_pins t_release=1u

* tester steps on Cinj: the photopeak charge at 5 us, then a 130 k-electron step at 8 us
* Both rise in 1 ns. Their slow return (10 us ramps) lies beyond the end of the run.
.param q_photopeak={115000*1.602177e-19}
.param q_large={130000*1.602177e-19}
VINJ inj_src 0 PWL(0 0 5u 0 5.001u {q_photopeak/100f} 8u {q_photopeak/100f} 8.001u {(q_photopeak + q_large)/100f})
RINJ inj_src inj_probe 50
VQ inj_probe inj 0

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save inj vq#branch xdut.xchannel.shout xdut.xchannel.vbl xdut.xchannel.lp_out
tran 0.2n 8.5u 4.5u 1n
let shaped = v(xdut.xchannel.shout) - v(xdut.xchannel.vbl)

* photopeak step
meas tran baseline avg shaped from=4.8u to=5u
meas tran charge integ vq#branch from=4.99u to=5.6u
meas tran peak max shaped from=5u to=5.3u
meas tran peak_time max_at shaped from=5u to=5.3u
meas tran inj_high find v(inj) at=5.1u
let inj_half = inj_high/2
meas tran step_time when v(inj)=$&inj_half rise=1
let gain_mv_per_fc = (peak - baseline)*1e3/(charge*1e15)
let peaking_ns = (peak_time - step_time)*1e9
let baseline_mv = baseline*1e3

* 130 k-electron step on the first one's settled level
meas tran lp_rest avg v(xdut.xchannel.lp_out) from=7.8u to=8u
meas tran lp_out_max max v(xdut.xchannel.lp_out) from=8u to=8.5u
meas tran large_peak max shaped from=8u to=8.3u
meas tran large_base avg shaped from=7.8u to=8u
let large_lobe_mv = (large_peak - large_base)*1e3

echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "peaking_ns = $&peaking_ns"
let charge_fc = charge*1e15
echo "charge_fc = $&charge_fc"
echo "baseline_mv = $&baseline_mv"
echo "lp_out_max_v = $&lp_out_max"
echo "large_lobe_mv = $&large_lobe_mv"
.endc
.end
