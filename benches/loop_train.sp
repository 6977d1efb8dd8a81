HERON ZREF loop under a train of 130 k-electron events at 100 k events a second
* The channel runs alone, with CLR from the bench after each event. Event k starts at
* 2 us + k 10 us. We compare each event's edge delay and the comparator's reference against the
* SHOUT baseline with those of the first event, which meets a loop settled at rest.
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

* CLR high for the operating point, then a 20 ns pulse 190 ns after each event, about 25 ns after
* the edge, and ZHOLD from CLR until 0.5 us after it, as the logic gives them
VCLR clr_hold 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0)
VCLR_EVENTS clr_src clr_hold PULSE(0 {vddd} 2.19u 0.5n 0.5n 20n 10u)
RCLR clr_src clr 50
VHOLD hold_src 0 PULSE(0 {vddd} 2.19u 0.5n 0.5n 520n 10u)
RHOLD hold_src zhold 50

.subckt train_event IN k=0
XPULSE IN detector_pulse t0={2u + k*10u} ne=130000
.ends train_event
XE0 in train_event k=0
XE1 in train_event k=1
XE2 in train_event k=2
XE3 in train_event k=3
XE4 in train_event k=4
XE5 in train_event k=5
XE6 in train_event k=6
XE7 in train_event k=7
XE8 in train_event k=8
XE9 in train_event k=9
XE10 in train_event k=10
XE11 in train_event k=11
XE12 in train_event k=12
XE13 in train_event k=13
XE14 in train_event k=14
XE15 in train_event k=15

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
save hit xdut.shout xdut.vbl xdut.zref
tran 0.2n 152.5u 0 2n
let shaped = v(xdut.shout) - v(xdut.vbl)
let reference = v(xdut.zref) - v(xdut.shout)

let event = 0
while event < 16
  let start = 2u + event*10u
  let before = start - 10n
  let after_start = start + 60n
  meas tran level find reference at=$&before
  meas tran crossing when shaped=0 fall=1 td=$&after_start
  meas tran edge when v(hit)=0.9 rise=1 td=$&start
  let level_mv = level*1e3
  let delay_ns = (edge - start)*1e9
  let crossing_ns = (crossing - start)*1e9
  if event eq 0
    let first_level_mv = level_mv
    let first_delay_ns = delay_ns
  end
  let shift_mv = level_mv - first_level_mv
  let edge_shift_ns = delay_ns - first_delay_ns
  echo "event $&event: reference shift $&shift_mv mV, edge $&delay_ns ns, crossing $&crossing_ns ns"
  let event = event + 1
end
let reference_shift_mv = shift_mv
echo "reference_shift_mv = $&reference_shift_mv"
echo "edge_shift_ns = $&edge_shift_ns"
.endc
.end
