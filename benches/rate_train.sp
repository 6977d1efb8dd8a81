HERON edges and reference under a train of 60 k to 130 k events at 100 k a second, with 10 nA of leakage
* The channel runs alone from its operating point, with CLR and ZHOLD replaying heron_ctrl after
* each event, and the leakage ramped in over the first 3 us. Ten events from 6 us, their charges
* cycling through 60 k, 90 k, 115 k and 130 k electrons: part=0 spaces them 10 us apart, part=1 at
* the times below, whose gaps were drawn from an exponential distribution with a mean of 10 us
* (numpy.random.default_rng(7).exponential(10, 16), the first nine, rounded to 0.1 us, gaps under
* 1 us raised to 1 us). Each edge is compared with the same charge alone at 6 us, and ZREF before
* each event with its value before the first. Part 0 also puts a 60 k event 30 us after a 130 k one.
.include $ROOT/benches/include/harness.spice
.param part=0 alone_ne=0 later_ne=0

* ZREF's shift per event is a few uV, so the time step is held to small charges, as in rate_charge
.option chgtol=1e-18 abstol=1e-14

XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50
ILEAK 0 in PWL(0 0 3u 10n)

* the part, read back by the control section
VPART part_flag 0 {part}
RPART part_flag 0 1meg

* one event with heron_ctrl's CLR and ZHOLD after it, each source in series with the next
.subckt train_event IN CLR_HIGH CLR_LOW HOLD_HIGH HOLD_LOW t0=6u ne=0
XPULSE IN detector_pulse t0={t0} ne={ne}
VCLR CLR_HIGH CLR_LOW PWL(0 0 {t0 + 190n} 0 {t0 + 190.5n} {vddd} {t0 + 210n} {vddd} {t0 + 210.5n} 0)
VHOLD HOLD_HIGH HOLD_LOW PWL(0 0 {t0 + 190n} 0 {t0 + 190.5n} {vddd} {t0 + 710n} {vddd} {t0 + 710.5n} 0)
.ends train_event

.param on={alone_ne > 0 ? 0 : 1}
XE0 in c0 c1 h0 h1 train_event t0=6u ne={on*60000}
XE1 in c1 c2 h1 h2 train_event t0={part ? 13.1u : 16u} ne={on*90000}
XE2 in c2 c3 h2 h3 train_event t0={part ? 23.4u : 26u} ne={on*115000}
XE3 in c3 c4 h3 h4 train_event t0={part ? 29.1u : 36u} ne={on*130000}
XE4 in c4 c5 h4 h5 train_event t0={part ? 38.1u : 46u} ne={on*60000}
XE5 in c5 c6 h5 h6 train_event t0={part ? 40.2u : 56u} ne={on*90000}
XE6 in c6 c7 h6 h7 train_event t0={part ? 74u : 66u} ne={on*115000}
XE7 in c7 c8 h7 h8 train_event t0={part ? 75u : 76u} ne={on*130000}
XE8 in c8 c9 h8 h9 train_event t0={part ? 103.1u : 86u} ne={on*60000}
XE9 in c9 c10 h9 h10 train_event t0={part ? 108.9u : 96u} ne={on*90000}

* the event alone at 6 us, and one 30 us after it
XALONE in detector_pulse t0=6u ne={alone_ne}
XLATER in detector_pulse t0=36u ne={later_ne}
VCLR_LATER c10 c11 PWL(0 0 36.19u 0 36.1905u {vddd} 36.21u {vddd} 36.2105u 0)
VHOLD_LATER h10 h11 PWL(0 0 36.19u 0 36.1905u {vddd} 36.71u {vddd} 36.7105u 0)

* CLR high for the operating point
VCLR_REST c11 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0)
RCLR c0 clr 50
RHOLD_END h11 0 0
RHOLD h0 zhold 50

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
* no logic here, so the harness clock would only set the time step
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
op
let kind = v(part_flag)
set kind = "$&kind"
destroy all
save hit xdut.zref xdut.vbl

* each charge alone
compose charges values 60000 90000 115000 130000
let alone_delays = vector(4)
let k = 0
while k < 4
  let charge = charges[k]
  alterparam alone_ne = $&charge
  reset
  tran 1n 6.4u 0 20n
  meas tran edge when v(hit)=0.9 rise=1 td=6u
  let alone_delays[k] = (edge - 6u)*1e9
  destroy all
  let k = k + 1
end

* 60 k 30 us after 130 k
if $kind eq 0
  alterparam alone_ne = 130000
  alterparam later_ne = 60000
  reset
  tran 1n 36.4u 0 20n
  meas tran edge when v(hit)=0.9 rise=1 td=36u
  let history_30us_ns = (edge - 36u)*1e9 - alone_delays[0]
  echo "history_30us_ns = $&history_30us_ns"
  destroy all
  alterparam later_ne = 0
end
alterparam alone_ne = 0

* the train
reset
if $kind eq 0
  tran 1n 96.4u 0 20n
  compose starts values 6u 16u 26u 36u 46u 56u 66u 76u 86u 96u
else
  tran 1n 109.3u 0 20n
  compose starts values 6u 13.1u 23.4u 29.1u 38.1u 40.2u 74u 75u 103.1u 108.9u
end
let reference = v(xdut.zref) - v(xdut.vbl)
let worst_shift_mv = 0
let worst_edge_ns = 0
let errors = 0
let event = 0
while event < 10
  let start = starts[event]
  let before = start - 10n
  meas tran level find reference at=$&before
  meas tran edge when v(hit)=0.9 rise=1 td=$&start
  if event eq 0
    let first_level = level
  end
  let shift_uv = (level - first_level)*1e6
  let edge_ns = (edge - start)*1e9
  let edge_shift_ns = edge_ns - alone_delays[event - 4*floor(event/4)]
  let errors = errors + (edge_ns lt 0) + (edge_ns gt 400)
  if abs(shift_uv) gt worst_shift_mv*1e3
    let worst_shift_mv = abs(shift_uv)*1e-3
  end
  if abs(edge_shift_ns) gt worst_edge_ns
    let worst_edge_ns = abs(edge_shift_ns)
  end
  echo "train $kind event $&event at $&start s: ZREF shift $&shift_uv uV, edge $&edge_ns ns, against alone $&edge_shift_ns ns"
  let event = event + 1
end
echo "train_shift_mv = $&worst_shift_mv"
echo "train_edge_ns = $&worst_edge_ns"
echo "errors = $&errors"
.endc
.end
