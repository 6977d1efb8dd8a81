HERON model reference: crossings, slopes and timing edges of three events on the extracted core
* The 60 k and 130 k events give the zero-crossing comparator's delay at two slopes in place, with
* the channel's own bias, SHOUT drive and ZREF; the photopeak event is the one the model predicts.
.include $ROOT/benches/include/harness.spice
* the zero-crossing comparator alone, from its schematic, for its input noise
.include $ROOT/cells/zc_comp.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10

* channel alone; CLR clears the latches for the operating point, is released at 0.5 us, and
* clears them again 400 ns after each event
XLOOP zpre zfast zhold loop_pins
VCLR clr_src 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0
+ 1.0u 0 1.0005u {vddd} 1.02u {vddd} 1.0205u 0
+ 2.0u 0 2.0005u {vddd} 2.02u {vddd} 2.0205u 0)
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50
VINJ inj_src 0 0
RINJ inj_src inj 50

XP60 in detector_pulse t0=0.6u ne=60000
XP115 in detector_pulse t0=1.6u ne=115000
XP130 in detector_pulse t0=2.6u ne=130000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

* time steps around the events
* The edge times depend on the time steps by a few hundredths of a ns, so from 20 ns before to
* 200 ns after each event these sources put breakpoints at the harness clock's corners, as the
* benches with the logic see them. Between the events only CLR moves.
VSTEPS60 steps60 0 PULSE(0 1 0.585u 0.5n 0.5n 4.5n 10n 22)
VSTEPS115 steps115 0 PULSE(0 1 1.585u 0.5n 0.5n 4.5n 10n 22)
VSTEPS130 steps130 0 PULSE(0 1 2.585u 0.5n 0.5n 4.5n 10n 22)
RSTEPS60 steps60 0 1meg
RSTEPS115 steps115 0 1meg
RSTEPS130 steps130 0 1meg

* comparator alone, enabled and 5 mV off balance so that its latch rests in one state
IZC_BIAS 0 zc_ib 10u
VZC_REF zc_ref 0 {vdd/2}
VZC_IN zc_in zc_ref dc 5m ac 1
XZC zc_in zc_ref vdda vdda vdda 0 zc_ref zc_out zc_ib vdda 0 zc_comp
CZC_OUT zc_out 0 10f

.control
set num_threads=1
op
noise v(xzc.p1, xzc.n1) VZC_IN dec 20 1k 10g
setplot noise2
set comparator_out_noise_v = "$&onoise_total"
ac dec 20 1k 10g
let stage_out = mag(v(xzc.p1) - v(xzc.n1))
meas ac first_stage_gain find stage_out at=1meg
let comparator_noise_mv = $comparator_out_noise_v/first_stage_gain*1e3
echo "comparator_noise_mv = $&comparator_noise_mv"

* no logic here, so the harness clock is stopped
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save hit xdut.shout
tran 0.1n 3.0u 0.45u 0.5n
let n = length(time)
let t = time[1,n-1]
let hit_high = v(hit) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let early = floor(mean(hit_rise and (t lt 0.6u))*(n-1) + 0.5)
echo "early_edges = $&early"

* each event against SHOUT's rest level before it, which the comparator's held reference follows
compose starts values 0.6u 1.6u 2.6u
compose names values 60 115 130
let event = 0
while event < 3
  let start = starts[event]
  let finish = start + 0.4u
  let label = names[event]
  let edges = floor(mean(hit_rise and (t gt start) and (t lt finish))*(n-1) + 0.5)
  echo "edges_$&label = $&edges"
  let rest_from = start - 50n
  meas tran shout_rest avg v(xdut.shout) from=$&rest_from to=$&start
  let moved = v(xdut.shout) - shout_rest
  let after_peak = start + 60n
  meas tran crossing when moved=0 fall=1 td=$&after_peak
  let before = crossing - 2n
  let after = crossing + 2n
  meas tran level_before find moved at=$&before
  meas tran level_after find moved at=$&after
  let slope = (level_before - level_after)/4n*1e-6
  let crossing_ns = (crossing - start)*1e9
  echo "crossing_$&label = $&crossing_ns"
  echo "slope_$&label = $&slope"
  if edges eq 1
    meas tran edge when v(hit)=0.9 rise=1 td=$&start
    let edge_ns = (edge - start)*1e9
    echo "edge_$&label = $&edge_ns"
  end
  let event = event + 1
end
.endc
.end
