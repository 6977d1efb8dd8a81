HERON timing edges from 60 k to 130 k electrons: walk, and one edge per event at its crossing
* The channel runs alone, with CLR from the bench 400 ns after each event starts, which is later
* than the logic gives it (2 to 3 clocks after the edge), and ZHOLD until 0.5 us after CLR. The
* operating point settles the ZREF loop, so no start-up sequence is needed.
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

* CLR high for the operating point, low at 0.5 us, then 20 ns long 400 ns after each event
VCLR clr_src 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0
+ 1.9u 0 1.9005u {vddd} 1.92u {vddd} 1.9205u 0
+ 3.9u 0 3.9005u {vddd} 3.92u {vddd} 3.9205u 0
+ 5.9u 0 5.9005u {vddd} 5.92u {vddd} 5.9205u 0)
RCLR clr_src clr 50

* ZHOLD from CLR until 0.5 us after it, as heron_ctrl holds the reference loop
VHOLD hold_src 0 PWL(0 0 1.9u 0 1.9005u {vddd} 2.42u {vddd} 2.4205u 0 3.9u 0 3.9005u {vddd} 4.42u {vddd} 4.4205u 0
+ 5.9u 0 5.9005u {vddd} 6.42u {vddd} 6.4205u 0)
RHOLD hold_src zhold 50

XP60 in detector_pulse t0=1.5u ne=60000
XP90 in detector_pulse t0=3.5u ne=90000
XP115 in detector_pulse t0=5.5u ne=115000
XP130 in detector_pulse t0=7.5u ne=130000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

* time steps around the events
* The edge times depend on the time steps by a few hundredths of a ns, so from 20 ns before to
* 200 ns after each event these sources put breakpoints at the harness clock's corners, as the
* benches with the logic see them. Between the events only CLR and ZHOLD move.
VSTEPS60 steps60 0 PULSE(0 1 1.485u 0.5n 0.5n 4.5n 10n 22)
VSTEPS90 steps90 0 PULSE(0 1 3.485u 0.5n 0.5n 4.5n 10n 22)
VSTEPS115 steps115 0 PULSE(0 1 5.485u 0.5n 0.5n 4.5n 10n 22)
VSTEPS130 steps130 0 PULSE(0 1 7.485u 0.5n 0.5n 4.5n 10n 22)
RSTEPS60 steps60 0 1meg
RSTEPS90 steps90 0 1meg
RSTEPS115 steps115 0 1meg
RSTEPS130 steps130 0 1meg

.control
set num_threads=1
* no logic here, so the harness clock is stopped
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save hit xdut.shout xdut.vbl
tran 0.1n 8u 0 1n
let shaped = v(xdut.shout) - v(xdut.vbl)
let n = length(time)
let t = time[1,n-1]
let hit_high = v(hit) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]

* edges before the first event
let errors = floor(mean(hit_rise and (t lt 1.5u))*(n-1) + 0.5)

* each event: one edge in its window, none ahead of its crossing
compose starts values 1.5u 3.5u 5.5u 7.5u
let edge_delays = vector(4)
let crossings = vector(4)
let rests = vector(4)
let event = 0
while event < 4
  let start = starts[event]
  let finish = start + 0.4u
  let hits = floor(mean(hit_rise and (t gt start) and (t lt finish))*(n-1) + 0.5)
  let after_start = start + 60n
  meas tran rest find shaped at=$&start
  meas tran crossing when shaped=0 fall=1 td=$&after_start
  let crossings[event] = (crossing - start)*1e9
  let rests[event] = rest*1e3
  if hits eq 1
    meas tran edge when v(hit)=0.9 rise=1 td=$&start
    let edge_delays[event] = (edge - start)*1e9
    let errors = errors + (edge lt crossing - 2n)
  else
    let errors = errors + 1
  end
  let event = event + 1
end

let crossing_60k_ns = crossings[0]
let crossing_90k_ns = crossings[1]
let crossing_115k_ns = crossings[2]
let crossing_130k_ns = crossings[3]
let rest_60k_mv = rests[0]
let rest_130k_mv = rests[3]
echo "crossing_60k_ns = $&crossing_60k_ns"
echo "crossing_90k_ns = $&crossing_90k_ns"
echo "crossing_115k_ns = $&crossing_115k_ns"
echo "crossing_130k_ns = $&crossing_130k_ns"
echo "rest_60k_mv = $&rest_60k_mv"
echo "rest_130k_mv = $&rest_130k_mv"

* walk only where every event gave its edge
if errors eq 0
  let walk_ns = vecmax(edge_delays) - vecmin(edge_delays)
  let edge_60k_ns = edge_delays[0]
  let edge_90k_ns = edge_delays[1]
  let edge_115k_ns = edge_delays[2]
  let edge_130k_ns = edge_delays[3]
  echo "walk_ns = $&walk_ns"
  echo "edge_60k_ns = $&edge_60k_ns"
  echo "edge_90k_ns = $&edge_90k_ns"
  echo "edge_115k_ns = $&edge_115k_ns"
  echo "edge_130k_ns = $&edge_130k_ns"
end
echo "errors = $&errors"
.endc
.end
