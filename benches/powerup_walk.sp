HERON walk after a power-up, second run: a 130 k event 1.48 us after CLR falls
.include $ROOT/benches/include/harness.spice
.param ne=130000
.include $ROOT/benches/include/powerup.spice
.csparam t_release={t_release}
.csparam t_event={t_event}

* figures of the first run, from two_pass.py
.param edge_60k_ns=0 errors_60k=1
.csparam first_edge_ns={edge_60k_ns}
.csparam first_errors={errors_60k}

.control
set num_threads=1
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save hit xdut.arm xdut.clr xdut.rsta xdut.zhold xdut.xchannel.shout xdut.xchannel.zref
let stop = t_event + 0.4u
tran 0.5n $&stop 0 3n
let release = t_release
let event = t_event

* no edge or arming between the release and the event
let n = length(time)
let t = time[1,n-1]
let hit_rise = (v(hit)[1,n-1] gt 0.9) and (v(hit)[0,n-2] le 0.9)
let arm_rise = (v(xdut.arm)[1,n-1] gt 0.9) and (v(xdut.arm)[0,n-2] le 0.9)
let early_edges = floor(mean(hit_rise and (t lt event))*(n-1) + 0.5)
let early_arms = floor(mean(arm_rise and (t gt release) and (t lt event))*(n-1) + 0.5)

* the sequence ran once, with no rerun of the trim, and ZHOLD is low at the event
let rsta_low = (v(xdut.rsta) lt 0.9) and (time gt release) and (time lt event)
let rsta_fall = vecmin(rsta_low*time + (1 - rsta_low)*1)
let clr_low = (v(xdut.clr) lt 0.9) and (time gt rsta_fall) and (time lt event)
let clr_fall = vecmin(clr_low*time + (1 - clr_low)*1)
let sequence_us = (clr_fall - release)*1e6
let hold_window = (time gt event - 0.9u) and (time lt event)
let hold_high = vecmax((v(xdut.zhold) gt 0.9)*hold_window)
let errors = early_edges + early_arms + (abs(sequence_us - 3.32) gt 0.03) + hold_high

* ZREF against the SHOUT baseline before the event
let zref_offset = v(xdut.xchannel.zref) - v(xdut.xchannel.shout)
let before = event - 0.2u
meas tran zref_rest avg zref_offset from=$&before to=$&event
let zref_baseline_mv = zref_rest*1e3

* one edge, at the crossing
let after = event + 0.4u
let hits = floor(mean(hit_rise and (t gt event) and (t lt after))*(n-1) + 0.5)
let edge_130k_ns = 0
if hits eq 1
  let crossing_from = event + 40n
  meas tran crossing when v(xdut.xchannel.shout)=v(xdut.xchannel.zref) fall=1 td=$&crossing_from
  meas tran edge when v(hit)=0.9 rise=1 td=$&event
  let edge_130k_ns = (edge - event)*1e9
  let errors = errors + (edge lt crossing - 2n)
else
  let errors = errors + 1
end

echo "sequence_us = $&sequence_us"
echo "zref_baseline_mv = $&zref_baseline_mv"
echo "edge_130k_ns = $&edge_130k_ns"
echo "errors_130k = $&errors"

* walk only where both runs gave their edge
let errors = errors + first_errors
if errors eq 0
  let walk_ns = abs(edge_130k_ns - first_edge_ns)
  echo "walk_ns = $&walk_ns"
end
echo "errors = $&errors"
.endc
.end
