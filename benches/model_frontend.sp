HERON model parameters: gain, shaped step, noise, threshold and the tester's monitors
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=31

* channel alone, latches held clear, loop settled by the operating point
XLOOP zpre zfast zhold loop_pins
VCLR clr_src 0 {vddd}
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

* tester steps on Cinj: the photopeak charge at 0.3 us, then 100 mV more at 1.3 us, near the
* code-31 threshold. Both rise in 1 ns; their slow return lies beyond the end of the run.
.param v_photopeak={115000*1.602177e-19/100f}
.param v_scurve=0.1
VINJ inj_src 0 dc 0 ac 1 PWL(0 0 0.3u 0 0.301u {v_photopeak} 1.3u {v_photopeak} 1.301u {v_photopeak + v_scurve})
RINJ inj_src inj_probe 50
VQ inj_probe inj 0

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

* time steps around the tester steps
* The shaped pulse and its peak depend on the time steps that land on the steps' rise, so from
* 20 ns before to 200 ns after each of them these sources put breakpoints at the harness clock's
* corners, as the benches with the logic see them. In between the channel only settles.
VSTEPS_PHOTOPEAK steps_photopeak 0 PULSE(0 1 0.285u 0.5n 0.5n 4.5n 10n 22)
VSTEPS_SCURVE steps_scurve 0 PULSE(0 1 1.285u 0.5n 0.5n 4.5n 10n 22)
RSTEPS_PHOTOPEAK steps_photopeak 0 1meg
RSTEPS_SCURVE steps_scurve 0 1meg

* monitor resistor, drawn as R_TH (40 kohm), read with 1 uA
IRMON 0 rmon 1u
XRMON rmon 0 0 sky130_fd_pr__res_high_po w=1 l=121.8

* monitor capacitor, 16 units drawn as Cinj (1.6 pF), read at 1 MHz
VCMON cmon 0 dc 0 ac 0
XCMON1 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON2 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON3 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON4 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON5 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON6 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON7 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON8 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON9 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON10 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON11 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON12 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON13 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON14 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON15 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
XCMON16 cmon 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07

.control
set num_threads=1
op
let vth_mv = (v(xdut.vth) - v(xdut.vbl))*1e3
let monitor_r_kohm = v(rmon)/1e-6*1e-3
echo "vth_mv = $&vth_mv"
echo "monitor_r_kohm = $&monitor_r_kohm"

* output noise over the whole band; the poly resistors must be noisy
noise v(xdut.shout, xdut.vbl) VINJ dec 20 1k 1g 1
setplot noise2
let noise_out = onoise_total
set noise_out_v = "$&noise_out"
let poly_noise = "onoise_total_r.xdut.xlp.xnet.xrp1.rbody"
set poly_noise_v = "$&poly_noise"
let noise_shout_mv = $noise_out_v*1e3
let poly_noise_uv = $poly_noise_v*1e6
echo "noise_shout_mv = $&noise_shout_mv"
echo "poly_noise_uv = $&poly_noise_uv"

* charge into the preamplifier per volt of tester step, and the monitor capacitor
alter VCMON ac = 1
ac lin 1 1meg 1meg
let cinj_ff = abs(imag(i(vq)))/(2*pi*1meg)*1e15
let monitor_c_pf = abs(imag(i(vcmon)))/(2*pi*1meg)*1e12
set cinj_v = "$&cinj_ff"
echo "cinj_ff = $&cinj_ff"
echo "monitor_c_pf = $&monitor_c_pf"

* no logic here, so the harness clock is stopped
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save inj vq#branch xdut.shout xdut.vbl
tran 0.2n 2u 0 0.5n
let shaped = v(xdut.shout) - v(xdut.vbl)

* photopeak step: gain and the shaped pulse that the model is fitted to
* The charge is the step times the injection measured at 1 MHz, since the integral of the 1 ns
* current spike depends on the time steps that land on it.
meas tran baseline avg shaped from=0.2u to=0.3u
meas tran peak max shaped from=0.3u to=0.6u
meas tran inj_base find v(inj) at=0.25u
meas tran inj_high find v(inj) at=0.4u
let charge_fc = (inj_high - inj_base)*$cinj_v
let inj_half = (inj_base + inj_high)/2
meas tran step_time when v(inj)=$&inj_half rise=1
let gain_mv_per_fc = (peak - baseline)*1e3/charge_fc
let step_ns = step_time*1e9
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "charge_fc = $&charge_fc"
echo "step_ns = $&step_ns"

* The zero-crossing comparator holds its reference on a capacitor, while VBL moves by a few mV
* with the signal current into its divider, so the timing model is fitted to SHOUT against its
* own rest level.
meas tran shout_rest avg v(xdut.shout) from=0.2u to=0.3u
let shout_moved = v(xdut.shout) - shout_rest
wrdata step_response.txt shout_moved

* the second step: SHOUT peak per volt of tester step, near the code-31 threshold
meas tran rest avg shaped from=1.2u to=1.3u
meas tran peak2 max shaped from=1.3u to=1.6u
meas tran inj_low find v(inj) at=1.25u
meas tran inj_top find v(inj) at=1.4u
let step_gain = (peak2 - rest)/(inj_top - inj_low)
let rest_mv = rest*1e3
echo "step_gain = $&step_gain"
echo "rest_mv = $&rest_mv"
.endc
.end
