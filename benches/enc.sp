HERON equivalent noise charge with 12 pF, from .noise on the schematic chain
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=31

* channel alone, CLR high so the latches rest cleared, RSTA low; the sensor capacitance is noiseless
* and carries no leakage
VCLR clr_src 0 {vddd}
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

* photopeak test step for the gain
VINJ inj_src 0 dc 0 ac 1 PWL(0 0 2u 0 2.001u {115000*1.602177e-19/100f})
RINJ inj_src inj_probe 50
VQ inj_probe inj 0

XLOOP zpre zfast zhold loop_pins

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
op
noise v(xdut.shout, xdut.vbl) VINJ dec 20 1k 1g 1
setplot noise2
let noise_out = onoise_total
set noise_out_v = "$&noise_out"
let poly_noise = "onoise_total_r.xdut.xlp.xnet.xrp1.rbody"
set poly_noise_v = "$&poly_noise"

save xdut.shout xdut.vbl vq#branch
tran 0.2n 2.4u 1.8u 1n
let shaped = v(xdut.shout) - v(xdut.vbl)
meas tran baseline avg shaped from=1.9u to=2u
meas tran peak max shaped from=2u to=2.3u
meas tran charge integ vq#branch from=1.99u to=2.4u
let electrons = charge/1.602177e-19
let enc_e = $noise_out_v*electrons/(peak - baseline)
let noise_shout_mv = $noise_out_v*1e3
let poly_noise_uv = $poly_noise_v*1e6

* The ENC is not reported when the poly resistors are silent, as with a model that drops their noise.
if poly_noise_uv gt 0
  echo "enc_e = $&enc_e"
end
echo "noise_shout_mv = $&noise_shout_mv"
echo "poly_noise_uv = $&poly_noise_uv"
.endc
.end
