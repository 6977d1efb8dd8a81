HERON gain and peaking time at SHOUT for a fast injected step
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=31

* channel alone, latches held clear
XLOOP zpre zfast zhold loop_pins
VCLR clr_src 0 {vddd}
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

* tester steps on Cinj: the photopeak charge at 1 us, then a 130 k-electron step at 4 us
* Both rise in 1 ns. Their slow return (10 us ramps) lies beyond the end of the run.
.param q_photopeak={115000*1.602177e-19}
.param q_large={130000*1.602177e-19}
VINJ inj_src 0 PWL(0 0 1u 0 1.001u {q_photopeak/100f} 4u {q_photopeak/100f} 4.001u {(q_photopeak + q_large)/100f})
RINJ inj_src inj_probe 50
VQ inj_probe inj 0

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

* time steps around the tester steps
* The charge integral and the peak depend on the time steps that land on the steps' rise, so from
* 20 ns before to 200 ns after each of them these sources put breakpoints at the harness clock's
* corners, as the benches with the logic see them. In between the channel only settles.
VSTEPS_PEAK steps_peak 0 PULSE(0 1 0.985u 0.5n 0.5n 4.5n 10n 22)
VSTEPS_LARGE steps_large 0 PULSE(0 1 3.985u 0.5n 0.5n 4.5n 10n 22)
RSTEPS_PEAK steps_peak 0 1meg
RSTEPS_LARGE steps_large 0 1meg

.control
set num_threads=1
* no logic here, so the harness clock is stopped
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save inj vq#branch xdut.shout xdut.vbl xdut.lp_out
tran 0.2n 4.5u 0.5u 1n
let shaped = v(xdut.shout) - v(xdut.vbl)

* photopeak step
meas tran baseline avg shaped from=0.8u to=1u
meas tran charge integ vq#branch from=0.99u to=1.6u
meas tran peak max shaped from=1u to=1.3u
meas tran peak_time max_at shaped from=1u to=1.3u
meas tran inj_high find v(inj) at=1.1u
let inj_half = inj_high/2
meas tran step_time when v(inj)=$&inj_half rise=1
let gain_mv_per_fc = (peak - baseline)*1e3/(charge*1e15)
let peaking_ns = (peak_time - step_time)*1e9
let baseline_mv = baseline*1e3

* 130 k-electron step on the first one's settled level
meas tran lp_rest avg v(xdut.lp_out) from=3.8u to=4u
meas tran lp_out_max max v(xdut.lp_out) from=4u to=4.5u
meas tran large_peak max shaped from=4u to=4.3u
meas tran large_base avg shaped from=3.8u to=4u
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
