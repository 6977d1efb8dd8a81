HERON function at every corner, preparation: noise source size and the arming code of the 60 k case
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=31

* channel alone, CLR high so that the latches rest cleared, RSTA low
VCLR clr_src 0 {vddd}
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50
VINJ inj_src 0 dc 0 ac 1
RINJ inj_src inj 50

* 60 k-electron event, then the noise current of the main deck at a unit size, so that the noise
* is sized on the very samples that the main deck will see
XP60 in detector_pulse t0=1u ne=60000
.include $NOISE_PWL --seed 2 --start 4.4u --length 4u
XNOISE in noise_current sigma=20n

XLOOP zpre zfast zhold loop_pins

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
let unit_sigma_a = 20n
save xdut.shout xdut.vbl xdut.vth
tran 0.2n 8.4u 0 1n
let shaped = v(xdut.shout) - v(xdut.vbl)
meas tran rest avg shaped from=0.8u to=1u
meas tran peak max shaped from=1u to=1.3u
let threshold_level = v(xdut.vth) - v(xdut.vbl)
meas tran threshold avg threshold_level from=0.8u to=1u
meas tran unit_rms rms shaped from=4.4u to=8.4u
meas tran unit_mean avg shaped from=4.4u to=8.4u
let peak_60k_mv = (peak - rest)*1e3
let lsb_mv = threshold*1e3/37
let code_near_peak = floor(peak_60k_mv/lsb_mv) - 7
let code_near_peak = code_near_peak*(code_near_peak ge 0)
let code_near_peak = code_near_peak - (code_near_peak - 31)*(code_near_peak gt 31)
let unit_noise = sqrt(unit_rms^2 - unit_mean^2)
set unit_noise_v = "$&unit_noise"
echo "peak_60k_mv = $&peak_60k_mv"
echo "lsb_mv = $&lsb_mv"
echo "code_near_peak = $&code_near_peak"

delete all
noise v(xdut.shout, xdut.vbl) VINJ dec 20 1k 1g
setplot noise2
let noise_shout_mv = onoise_total*1e3
let noise_sigma = unit_sigma_a*onoise_total/$unit_noise_v

echo "noise_shout_mv = $&noise_shout_mv"
echo "noise_sigma = $&noise_sigma"
.endc
.end
