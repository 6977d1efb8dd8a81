HERON power-up from 0 V at code 0 without leakage and at code 10 with 10 nA, and a reset pulse in mid-run
.include $ROOT/benches/include/harness.spice
.param supply_start=0 supply_ramp=2u

* Two power-ups, each with RST_N held 10 us after the supplies are up:
*   code 0, no leakage, ZREF from 0 V     release 12 us, 115 k event at 16 us
*   code 10, 10 nA                        release 30.6 us, 60 k and 130 k events at 34.6 and 35.8 us
* then RST_N low for 100 ns at 37 us and the same two events at 41.1 and 42.3 us. Each first event
* comes 4 us after its release, once ZHOLD has fallen at the end of the sequence. The leakage is
* switched on before the supplies are cycled, so the second power-up starts with it. Code 10
* without leakage and code 0 with 10 nA have no power-up of their own: each code and each leakage
* is powered up once, which halves the run.
.ic v(xdut.xchannel.zref)=0
XCODE thr0 thr1 thr2 thr3 thr4 code_steps code_a=0 code_b=10 code_c=10 code_d=10 t_b=17.05u

* supplies cycled to 0 V between the power-ups
VDDA_CYCLE vdda_cycle 0 PWL(0 0 17.1u 0 17.6u {-vdd} 18.6u {-vdd} 20.6u 0)
VDDD_CYCLE vddd_cycle 0 PWL(0 0 17.1u 0 17.6u {-vddd} 18.6u {-vddd} 20.6u 0)
EDDA_CYCLE vdda_pin vdda vdda_cycle 0 1
EDDD_CYCLE vddd_pin vddd vddd_cycle 0 1

VRST s_rst 0 PWL(0 0 12u 0 12.0005u {vddd} 17u {vddd} 17.0005u 0 30.6u 0 30.6005u {vddd}
+ 37u {vddd} 37.0005u 0 37.1u 0 37.1005u {vddd})
RRST s_rst rst_n 50
VTEST s_test 0 0
RTEST s_test test 50
VREAD s_read 0 0
RREAD s_read read 50
VSDI s_sdi 0 0
RSDI s_sdi sdi 50
VINJ inj_src 0 0
RINJ inj_src inj 50

* clock bursts
* The clock runs for 100 ns at power-up and from 0.2 us before each release of RST_N until 0.1 us
* after its next fall or the end of the run. The logic is held in reset in the gaps. Each burst is a
* raised cosine from a B source, since a pulse source puts a breakpoint at every corner and needed
* about three times as many time steps a cycle. The logic sees an edge at the first time step past
* VDDD/2, so the maximum step (3 ns) must stay well under the 5 ns half period. The harness clock
* is stopped in the control section.
.func clock_burst(start, cycles) {time > start && time < start + cycles*10n ?
+ 0.5*vddd*(1 - cos(2*pi*1e8*(time - start))) : 0}
BCLK_BURST s_clk 0 V={clock_burst(0, 10) + clock_burst(11.8u, 530) + clock_burst(30.4u, 1290)}
RCLK_BURST s_clk clk_burst 50

ILEAK 0 in PWL(0 0 17u 0 17.001u 10n)
XFIRST in detector_pulse t0=16u ne=115000
XREF60 in detector_pulse t0=34.6u ne=60000
XREF130 in detector_pulse t0=35.8u ne=130000
XRESET60 in detector_pulse t0=41.1u ne=60000
XRESET130 in detector_pulse t0=42.3u ne=130000

* breakpoints at the onset and peak of each event
* The detector sources are B sources and give the step control no corners. Without these a step
* could straddle the 1 ns rise, and the edges moved by 0.2 ns.
VONSET onsets 0 PWL(0 0 16u 0 16.001u 1 34.6u 1 34.601u 0 35.8u 0 35.801u 1 41.1u 1 41.101u 0
+ 42.3u 0 42.301u 1)
RONSET onsets 0 1meg

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk_burst rst_n read sdi sdo hit vdda_pin vddd_pin 0 heron

.control
set num_threads=1
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save hit xdut.arm xdut.clr xdut.rsta xdut.xchannel.shout xdut.xchannel.vbl xdut.xchannel.zref
save xdut.xchannel.csa_out xdut.xchannel.vref_csa vdda_pin
tran 0.5n 43.3u 0 3n
let shaped = v(xdut.xchannel.shout) - v(xdut.xchannel.vbl)
let zref_offset = v(xdut.xchannel.zref) - v(xdut.xchannel.vbl)
let csa_offset = v(xdut.xchannel.csa_out) - v(xdut.xchannel.vref_csa)
let vbl_offset = v(xdut.xchannel.vbl) - 0.5*v(vdda_pin)

let n = length(time)
let t = time[1,n-1]
let hit_high = v(hit) gt 0.9
let arm_high = v(xdut.arm) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let arm_rise = arm_high[1,n-1] gt arm_high[0,n-2]

* releases of RST_N: from power-up or the reset pulse, to the first event after the sequence
compose cycle_starts values 0 17u 37u
compose releases values 12u 30.6u 37.1u
compose first_events values 16u 34.6u 41.1u
let errors = 0
let early_edges = 0
let early_arms = 0
let sequence_us = 0
let settle_us = 0
let trim_shout_mv = 0
let release_lobe_mv = 0
let open_shout_mv = 0
let shout_rest_mv = 0
let k = 0
while k < 3
  let start = cycle_starts[k]
  let release = releases[k]
  let event = first_events[k]

  * no HIT from power-up or reset, and no ARM once RST_N is released
  let early_edges = early_edges + floor(mean(hit_rise and (t gt start) and (t lt event))*(n-1) + 0.5)
  let early_arms = early_arms + floor(mean(arm_rise and (t gt release) and (t lt event))*(n-1) + 0.5)

  * sequence: RSTA and CLR fall, read from the waveforms
  * CLR is also low during the trim, so its fall is the first one after RSTA's.
  let rsta_low = (v(xdut.rsta) lt 0.9) and (time gt release) and (time lt event)
  let rsta_fall = vecmin(rsta_low*time + (1 - rsta_low)*1)
  let clr_low = (v(xdut.clr) lt 0.9) and (time gt rsta_fall) and (time lt event)
  let clr_fall = vecmin(clr_low*time + (1 - clr_low)*1)
  let sequence_length = (clr_fall - release)*1e6
  if sequence_length gt sequence_us
    let sequence_us = sequence_length
  end

  * SHOUT during the fast trim, 1 us from the end of the precharge
  let trim_start = release + 1.02u
  let trim_end = release + 2.01u
  meas tran trim_max max shaped from=$&trim_start to=$&trim_end
  meas tran trim_min min shaped from=$&trim_start to=$&trim_end
  let trim_moved = (trim_max - trim_min)*1e3
  if trim_moved gt trim_shout_mv
    let trim_shout_mv = trim_moved
  end

  * operating point just before the first event
  let before = event - 0.1u
  meas tran rest find shaped at=$&before
  meas tran csa_rest find csa_offset at=$&before
  meas tran vbl_rest find vbl_offset at=$&before
  let errors = errors + (abs(rest) gt 5m) + (abs(csa_rest) gt 60m) + (abs(vbl_rest) gt 30m)
  if abs(rest)*1e3 gt abs(shout_rest_mv)
    let shout_rest_mv = rest*1e3
  end

  * the lobe that RSTA's fall leaves on SHOUT while CLR holds, and SHOUT once the channel is open
  let holding = (time gt rsta_fall) and (time lt clr_fall)
  let lobe = vecmax(shaped*holding)*1e3
  if lobe gt release_lobe_mv
    let release_lobe_mv = lobe
  end
  let open = (time gt clr_fall) and (time lt before)
  let open_peak = vecmax(abs(shaped)*open)*1e3
  if open_peak gt open_shout_mv
    let open_shout_mv = open_peak
  end

  * settling: the last time after RSTA falls that SHOUT is 2 mV or more off its level before the event
  let off = (abs(shaped - rest) ge 2m) and (time gt rsta_fall) and (time lt before)
  let settle = (vecmax(off*time) - rsta_fall)*1e6
  if settle gt settle_us
    let settle_us = settle
  end
  let k = k + 1
end
let errors = errors + (early_edges ne 0) + (early_arms ne 0)

* events: one edge each, near the crossing
compose event_times values 16u 34.6u 35.8u 41.1u 42.3u
compose event_ends values 17u 35.8u 37u 42.3u 43.3u
let delays = vector(5)*0
let zref_worst_mv = 0
let k = 0
foreach name first_code0 reference_60k reference_130k reset_60k reset_130k
  let event = event_times[k]
  let event_end = event_ends[k]
  let hits = floor(mean(hit_rise and (t gt event) and (t lt event_end))*(n-1) + 0.5)
  let errors = errors + (hits ne 1)

  let before = event - 0.1u
  meas tran zref_rest find zref_offset at=$&before
  let zref_mv = zref_rest*1e3
  if abs(zref_mv) gt abs(zref_worst_mv)
    let zref_worst_mv = zref_mv
  end

  let delay_ns = 0
  let edge_offset_ns = 0
  if hits ge 1
    let crossing_from = event + 60n
    meas tran crossing when shaped=0 fall=1 td=$&crossing_from
    meas tran edge when v(hit)=0.9 rise=1 td=$&event
    let delay_ns = (edge - event)*1e9
    let edge_offset_ns = (edge - crossing)*1e9
    let errors = errors + (edge_offset_ns lt -2) + (edge_offset_ns gt 15)
  end
  let delays[k] = delay_ns
  echo "hits_$name = $&hits"
  echo "edge_delay_ns_$name = $&delay_ns"
  echo "edge_offset_ns_$name = $&edge_offset_ns"
  echo "zref_mv_$name = $&zref_mv"
  let k = k + 1
end

* the events after the reset pulse against the same events before it
let shift_60k_ns = abs(delays[3] - delays[1])
let shift_130k_ns = abs(delays[4] - delays[2])
let errors = errors + (shift_60k_ns gt 1) + (shift_130k_ns gt 1)

echo "errors = $&errors"
echo "early_edges = $&early_edges"
echo "early_arms = $&early_arms"
echo "sequence_us = $&sequence_us"
echo "settle_us = $&settle_us"
echo "trim_shout_mv = $&trim_shout_mv"
echo "release_lobe_mv = $&release_lobe_mv"
echo "open_shout_mv = $&open_shout_mv"
echo "shout_rest_mv = $&shout_rest_mv"
echo "zref_worst_mv = $&zref_worst_mv"
echo "shift_60k_ns = $&shift_60k_ns"
echo "shift_130k_ns = $&shift_130k_ns"
.endc
.end
