HERON edges and reference under a train of 60 k to 130 k events at 100 k a second, with 10 nA of leakage
* The channel runs alone from its operating point, with CLR and ZHOLD replaying heron_ctrl after
* each event, and the leakage ramped in over the first 5 us. Sixteen events from 30 us, their charges
* cycling through 60 k, 90 k, 115 k and 130 k electrons: train=0 spaces them 10 us apart, train=1 at
* the times below, whose gaps were drawn from an exponential distribution with a mean of 10 us
* (numpy.random.default_rng(7).exponential(10, 16), rounded to 0.1 us, gaps under 1 us raised to
* 1 us). Each edge is compared with the same charge alone at 30 us, and ZREF before each event with
* its value before the first. A last run puts a 60 k event 30 us after a 130 k one.
.include $ROOT/benches/include/harness.spice
.param train=0 alone_ne=0 later_ne=0
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50
ILEAK 0 in PWL(0 0 5u 10n)

* one event with heron_ctrl's CLR and ZHOLD after it, each source in series with the next
.subckt train_event IN CLR_HIGH CLR_LOW HOLD_HIGH HOLD_LOW t0=30u ne=0
XPULSE IN detector_pulse t0={t0} ne={ne}
VCLR CLR_HIGH CLR_LOW PWL(0 0 {t0 + 190n} 0 {t0 + 190.5n} {vddd} {t0 + 210n} {vddd} {t0 + 210.5n} 0)
VHOLD HOLD_HIGH HOLD_LOW PWL(0 0 {t0 + 190n} 0 {t0 + 190.5n} {vddd} {t0 + 710n} {vddd} {t0 + 710.5n} 0)
.ends train_event

.param on={alone_ne > 0 ? 0 : 1}
XE0 in c0 c1 h0 h1 train_event t0={train ? 30u : 30u} ne={on*60000}
XE1 in c1 c2 h1 h2 train_event t0={train ? 37.1u : 40u} ne={on*90000}
XE2 in c2 c3 h2 h3 train_event t0={train ? 47.4u : 50u} ne={on*115000}
XE3 in c3 c4 h3 h4 train_event t0={train ? 53.1u : 60u} ne={on*130000}
XE4 in c4 c5 h4 h5 train_event t0={train ? 62.1u : 70u} ne={on*60000}
XE5 in c5 c6 h5 h6 train_event t0={train ? 64.2u : 80u} ne={on*90000}
XE6 in c6 c7 h6 h7 train_event t0={train ? 98u : 90u} ne={on*115000}
XE7 in c7 c8 h7 h8 train_event t0={train ? 99u : 100u} ne={on*130000}
XE8 in c8 c9 h8 h9 train_event t0={train ? 127.1u : 110u} ne={on*60000}
XE9 in c9 c10 h9 h10 train_event t0={train ? 132.9u : 120u} ne={on*90000}
XE10 in c10 c11 h10 h11 train_event t0={train ? 135.9u : 130u} ne={on*115000}
XE11 in c11 c12 h11 h12 train_event t0={train ? 141.3u : 140u} ne={on*130000}
XE12 in c12 c13 h12 h13 train_event t0={train ? 144.4u : 150u} ne={on*60000}
XE13 in c13 c14 h13 h14 train_event t0={train ? 153.4u : 160u} ne={on*90000}
XE14 in c14 c15 h14 h15 train_event t0={train ? 164.1u : 170u} ne={on*115000}
XE15 in c15 c16 h15 h16 train_event t0={train ? 182.9u : 180u} ne={on*130000}

* the event alone at 30 us, and one 30 us after it
XALONE in detector_pulse t0=30u ne={alone_ne}
XLATER in detector_pulse t0=60u ne={later_ne}
VCLR_LATER c16 c17 PWL(0 0 60.19u 0 60.1905u {vddd} 60.21u {vddd} 60.2105u 0)
VHOLD_LATER h16 h17 PWL(0 0 60.19u 0 60.1905u {vddd} 60.71u {vddd} 60.7105u 0)

* CLR high for the operating point
VCLR_REST c17 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0)
RCLR c0 clr 50
RHOLD_END h17 0 0
RHOLD h0 zhold 50

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
* no logic here, so the harness clock would only set the time step
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save hit xdut.zref xdut.vbl

* each charge alone, then 60 k 30 us after 130 k
compose charges values 60000 90000 115000 130000
let alone_delays = vector(4)
let k = 0
while k < 4
  let charge = charges[k]
  alterparam alone_ne = $&charge
  reset
  tran 1n 30.4u 0 20n
  meas tran edge when v(hit)=0.9 rise=1 td=30u
  let alone_delays[k] = (edge - 30u)*1e9
  destroy all
  let k = k + 1
end
alterparam alone_ne = 130000
alterparam later_ne = 60000
reset
tran 1n 60.4u 0 20n
meas tran edge when v(hit)=0.9 rise=1 td=60u
let history_30us_ns = (edge - 60u)*1e9 - alone_delays[0]
echo "history_30us_ns = $&history_30us_ns"
destroy all
alterparam alone_ne = 0
alterparam later_ne = 0

* the two trains
compose train_kinds values 0 1
let worst_shift_mv = vector(2)
let worst_edge_ns = vector(2)
let errors = 0
let m = 0
while m < 2
  let kind = train_kinds[m]
  alterparam train = $&kind
  reset
  tran 1n 183.4u 0 20n
  if kind eq 0
    compose starts values 30u 40u 50u 60u 70u 80u 90u 100u 110u 120u 130u 140u 150u 160u 170u 180u
  else
    compose starts values 30u 37.1u 47.4u 53.1u 62.1u 64.2u 98u 99u 127.1u 132.9u 135.9u 141.3u 144.4u 153.4u 164.1u 182.9u
  end
  let reference = v(xdut.zref) - v(xdut.vbl)
  let event = 0
  while event < 16
    let start = starts[event]
    let before = start - 10n
    let window_end = start + 0.4u
    meas tran level find reference at=$&before
    meas tran edge when v(hit)=0.9 rise=1 td=$&start
    if event eq 0
      let first_level = level
    end
    let shift_uv = (level - first_level)*1e6
    let edge_ns = (edge - start)*1e9
    let edge_shift_ns = edge_ns - alone_delays[event - 4*floor(event/4)]
    if (edge_ns lt 0) or (edge_ns gt 400)
      let errors = errors + 1
    end
    if abs(shift_uv*1e-3) gt worst_shift_mv[m]
      let worst_shift_mv[m] = abs(shift_uv*1e-3)
    end
    if abs(edge_shift_ns) gt worst_edge_ns[m]
      let worst_edge_ns[m] = abs(edge_shift_ns)
    end
    echo "train $&kind event $&event at $&start s: ZREF shift $&shift_uv uV, edge $&edge_ns ns, against alone $&edge_shift_ns ns"
    let event = event + 1
  end
  destroy all
  let m = m + 1
end
let regular_shift_mv = worst_shift_mv[0]
let random_shift_mv = worst_shift_mv[1]
let regular_edge_ns = worst_edge_ns[0]
let random_edge_ns = worst_edge_ns[1]
echo "regular_shift_mv = $&regular_shift_mv"
echo "random_shift_mv = $&random_shift_mv"
echo "regular_edge_ns = $&regular_edge_ns"
echo "random_edge_ns = $&random_edge_ns"
echo "errors = $&errors"
.endc
.end
