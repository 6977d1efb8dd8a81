HERON reference after a power-up from 0 V: ZREF against the SHOUT baseline for 200 us after CLR falls
.include $ROOT/benches/include/harness.spice
.param ne=0
.include $ROOT/benches/include/powerup.spice
.param clock_periods=600
.csparam t_release={t_release}

* No event: the clock stops 6 us after the release, once ZHOLD has fallen, and the logic holds.
.control
set num_threads=1
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save xdut.clr xdut.xchannel.shout xdut.xchannel.zref
let stop = t_release + 203.4u
tran 1n $&stop 0 50n
let release = t_release
let zref_offset = (v(xdut.xchannel.zref) - v(xdut.xchannel.shout))*1e3

* CLR's fall ends the sequence
let clr_low = (v(xdut.clr) lt 0.9) and (time gt release + 3u)
let clr_fall = vecmin(clr_low*time + (1 - clr_low)*1)
let sequence_us = (clr_fall - release)*1e6
let errors = abs(sequence_us - 3.32) gt 0.03

* ZREF from CLR's fall to 200 us after it
let after = clr_fall + 200u
meas tran highest max zref_offset from=$&clr_fall to=$&after
meas tran lowest min zref_offset from=$&clr_fall to=$&after
let settle_excursion_mv = max(abs(highest), abs(lowest))
echo "sequence_us = $&sequence_us"
let when = clr_fall + 10u
meas tran zref_10us_mv find zref_offset at=$&when
let when = clr_fall + 40u
meas tran zref_40us_mv find zref_offset at=$&when
let when = clr_fall + 100u
meas tran zref_100us_mv find zref_offset at=$&when
meas tran zref_200us_mv find zref_offset at=$&after
meas tran zref_clr_mv find zref_offset at=$&clr_fall
echo "settle_excursion_mv = $&settle_excursion_mv"
echo "errors = $&errors"
.endc
.end
