HERON timing jitter at 115 k electrons, an estimate from .noise and the zero-crossing slope
* ngspice devices are silent in transient, so the jitter is estimated as the rms noise at SHOUT
* (.noise) plus the zero-crossing comparator's input noise, over the SHOUT slope at the crossing of a
* transient with the core in place.
.include $ROOT/benches/include/harness.spice
* the zero-crossing comparator alone, from its schematic
.include $ROOT/cells/zc_comp.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=16

* channel alone; CLR clears the latches for the operating point and is released at 1 us
VCLR clr_src 0 PWL(0 {vddd} 1u {vddd} 1.0005u 0)
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50
VINJ inj_src 0 dc 0 ac 1
RINJ inj_src inj 50

XPEAK in detector_pulse t0=3u ne=115000

XLOOP zpre zfast zhold loop_pins

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

* time steps around the event
* The crossing moves by 0.01 ns with the time steps, so from 20 ns before to 200 ns after the
* event this source puts breakpoints at the harness clock's corners, as the benches with the logic
* see them. Before it only CLR moves.
VSTEPS_PEAK steps_peak 0 PULSE(0 1 2.985u 0.5n 0.5n 4.5n 10n 22)
RSTEPS_PEAK steps_peak 0 1meg

* zero-crossing comparator alone for its input noise, enabled, 5 mV off balance so that its latch
* rests in one state, the first stage loaded by the second as in the core
IZC_BIAS 0 zc_ib 10u
VZC_REF zc_ref 0 {vdd/2}
VZC_IN zc_in zc_ref dc 5m ac 1
XZC zc_in zc_ref vdda vdda vdda 0 zc_ref zc_out zc_ib vdda 0 zc_comp
CZC_OUT zc_out 0 10f

.control
set num_threads=1
op
noise v(xdut.shout, xdut.vbl) VINJ dec 20 1k 1g
setplot noise2
set shout_noise_v = "$&onoise_total"
noise v(xzc.p1, xzc.n1) VZC_IN dec 20 1k 10g
setplot noise4
set comparator_out_noise_v = "$&onoise_total"
ac dec 20 1k 10g
let stage_out = mag(v(xzc.p1) - v(xzc.n1))
meas ac first_stage_gain find stage_out at=1meg
let comparator_noise = $comparator_out_noise_v/first_stage_gain
set comparator_noise_v = "$&comparator_noise"

* no logic here, so the harness clock is stopped
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save xdut.shout xdut.vbl
tran 0.1n 3.4u 2.9u 0.5n
let shaped = v(xdut.shout) - v(xdut.vbl)
meas tran crossing when shaped=0 fall=1 td=3.06u
let before = crossing - 2n
let after = crossing + 2n
meas tran level_before find shaped at=$&before
meas tran level_after find shaped at=$&after
let slope = (level_before - level_after)/4n
let total_noise = sqrt($shout_noise_v^2 + $comparator_noise_v^2)
let jitter_ns = total_noise/slope*1e9
let slope_mv_per_ns = slope*1e-6
let shout_noise_mv = $shout_noise_v*1e3
let comparator_noise_mv = $comparator_noise_v*1e3
let crossing_ns = (crossing - 3u)*1e9

echo "jitter_ns = $&jitter_ns"
echo "slope_mv_per_ns = $&slope_mv_per_ns"
echo "shout_noise_mv = $&shout_noise_mv"
echo "comparator_noise_mv = $&comparator_noise_mv"
echo "crossing_ns = $&crossing_ns"
.endc
.end
