HERON SHOUT pulse shapes at 60 k, 115 k and 130 k electrons, for the datasheet
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=31

* channel alone, the latches held cleared
VCLR clr_src 0 {vddd}
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50
VINJ inj_src 0 0
RINJ inj_src inj 50

XP60 in detector_pulse t0=1u ne=60000
XP115 in detector_pulse t0=4u ne=115000
XP130 in detector_pulse t0=7u ne=130000

XLOOP zpre zfast zhold loop_pins

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
save xdut.shout xdut.vbl
tran 0.5n 7.5u 0 1n
let shaped_mv = (v(xdut.shout) - v(xdut.vbl))*1e3
set wr_singlescale
wrdata pulse_shapes.txt shaped_mv
meas tran peak_115k max shaped_mv from=4u to=4.3u
echo "peak_115k_mv = $&peak_115k"
.endc
.end
