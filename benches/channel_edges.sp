HERON function at every corner: one edge per armed event, none from a sub-threshold pulse or from noise
.include $ROOT/benches/include/harness.spice
.param code_near_peak=20
.param noise_sigma=0
.param noise_shout_mv=0

* the .noise level of the preparation, for the check on the transient noise
VNOISE_REF noise_ref 0 {noise_shout_mv}

* RST_N is released at 1 us and the start-up sequence ends near 4.3 us. Code 0 comes first, for
* the channel just after the sequence and then the noise. Code 31 follows for the sub-threshold
* pulse and a photopeak event at the top code, code 16 for a photopeak event well over the
* threshold, and then the code just under the 60 k peak. At the top code the photopeak can peak
* within a few mV of VTH (2.3 mV at ss_cold), so it need not arm there, but if it arms it must give
* its edge.
XCODE thr0 thr1 thr2 thr3 thr4 code_steps code_a=0 code_b=31 code_c=16 code_d={code_near_peak} t_b=8.4u t_c=11.2u t_d=12.7u
XPINS rst_n test read sdi control_pins t_release=1u
VINJ inj_src 0 0
RINJ inj_src inj 50

* seeded noise from 4.4 us to 8.4 us, sized from .noise in the preparation
.include $NOISE_PWL --seed 2 --start 4.4u --length 4u
XNOISE in noise_current sigma={noise_sigma}

XSUB in detector_pulse t0=8.6u ne=60000
XTOP in detector_pulse t0=9.9u ne=115000
XPEAK in detector_pulse t0=11.4u ne=115000
XNEAR in detector_pulse t0=12.9u ne=60000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save hit xdut.arm xdut.xchannel.shout xdut.xchannel.vbl noise_ref
tran 0.2n 14.1u 3.5u 1n
let shaped = v(xdut.xchannel.shout) - v(xdut.xchannel.vbl)

* rising edges of HIT and ARM
let n = length(time)
let t = time[1,n-1]
let hit_high = v(hit) gt 0.9
let arm_high = v(xdut.arm) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let arm_rise = arm_high[1,n-1] gt arm_high[0,n-2]
let hits_noise = floor(mean(hit_rise and (t lt 8.6u))*(n-1) + 0.5)
let arms_noise = floor(mean(arm_rise and (t lt 8.6u))*(n-1) + 0.5)
let hits_subthreshold = floor(mean(hit_rise and (t gt 8.6u) and (t lt 9.9u))*(n-1) + 0.5)
let arms_subthreshold = floor(mean(arm_rise and (t gt 8.6u) and (t lt 9.9u))*(n-1) + 0.5)
let hits_top_code = floor(mean(hit_rise and (t gt 9.9u) and (t lt 11.2u))*(n-1) + 0.5)
let arms_top_code = floor(mean(arm_rise and (t gt 9.9u) and (t lt 11.2u))*(n-1) + 0.5)
let hits_photopeak = floor(mean(hit_rise and (t gt 11.4u) and (t lt 12.7u))*(n-1) + 0.5)
let arms_photopeak = floor(mean(arm_rise and (t gt 11.4u) and (t lt 12.7u))*(n-1) + 0.5)
let hits_near_peak = floor(mean(hit_rise and (t gt 12.9u))*(n-1) + 0.5)
let arms_near_peak = floor(mean(arm_rise and (t gt 12.9u))*(n-1) + 0.5)

* photopeak edge against its zero crossing
let edge_offset_ns = 0
if hits_photopeak ge 1
  meas tran crossing when shaped=0 fall=1 td=11.46u
  meas tran edge when v(hit)=0.9 rise=1 td=11.4u
  let edge_offset_ns = (edge - crossing)*1e9
end
let edge_late = (edge_offset_ns lt -2) or (edge_offset_ns gt 15)

meas tran noise_rms rms shaped from=4.4u to=8.4u
meas tran noise_mean avg shaped from=4.4u to=8.4u
let noise_tran_mv = sqrt(noise_rms^2 - noise_mean^2)*1e3
* noise under 80% of the .noise level would leave the noise case without force
let noise_short = noise_tran_mv lt 0.8*v(noise_ref)[0]

let errors = (hits_subthreshold ne 0) + (arms_subthreshold ne 0) + (hits_top_code ne arms_top_code) + (arms_top_code gt 1)
let errors = errors + (arms_photopeak ne 1) + (hits_photopeak ne 1) + edge_late + (arms_near_peak ne 1) + (hits_near_peak ne 1)
let errors = errors + (hits_noise ne 0) + (arms_noise ne 0) + noise_short
echo "errors = $&errors"
echo "hits_subthreshold = $&hits_subthreshold"
echo "arms_top_code = $&arms_top_code"
echo "hits_top_code = $&hits_top_code"
echo "hits_photopeak = $&hits_photopeak"
echo "edge_offset_ns = $&edge_offset_ns"
echo "hits_near_peak = $&hits_near_peak"
echo "hits_noise = $&hits_noise"
echo "arms_noise = $&arms_noise"
echo "noise_tran_mv = $&noise_tran_mv"
.endc
.end
