HERON power-up from 0 V at codes 0 and 10, without and with 10 nA of leakage, and a reset pulse in mid-run
.include $ROOT/benches/include/harness.spice
.param supply_start=0 supply_ramp=2u

* Four power-ups, each with RST_N held 10 us after the supplies are up and one event after the
* start-up sequence:
*   code 0, no leakage, ZREF from 0 V     release 12 us, event 15.6 us
*   code 10, no leakage                   release 30.2 us, event 33.8 us
*   code 0, 10 nA                         release 48.4 us, event 52 us
*   code 10, 10 nA                        release 66.6 us, 60 k and 130 k events at 70.2 and 71.4 us
* then RST_N low for 100 ns at 72.6 us and the same two events at 76.3 and 77.5 us. Only the first
* power-up starts ZREF from 0 V, and the later ones start from what the supply cycle left on it.
.ic v(xdut.xchannel.zref)=0
XCODE thr0 thr1 thr2 thr3 thr4 code_steps code_a=0 code_b=10 code_c=0 code_d=10 t_b=17u t_c=35u t_d=53.5u

* supplies cycled to 0 V between the power-ups
VDDA_CYCLE vdda_cycle 0 PWL(0 0 16.7u 0 17.2u {-vdd} 18.2u {-vdd} 20.2u 0 34.9u 0 35.4u {-vdd} 36.4u {-vdd} 38.4u 0
+ 53.1u 0 53.6u {-vdd} 54.6u {-vdd} 56.6u 0)
VDDD_CYCLE vddd_cycle 0 PWL(0 0 16.7u 0 17.2u {-vddd} 18.2u {-vddd} 20.2u 0 34.9u 0 35.4u {-vddd} 36.4u {-vddd} 38.4u 0
+ 53.1u 0 53.6u {-vddd} 54.6u {-vddd} 56.6u 0)
EDDA_CYCLE vdda_pin vdda vdda_cycle 0 1
EDDD_CYCLE vddd_pin vddd vddd_cycle 0 1

VRST s_rst 0 PWL(0 0 12u 0 12.0005u {vddd} 16.6u {vddd} 16.6005u 0 30.2u 0 30.2005u {vddd} 34.8u {vddd} 34.8005u 0
+ 48.4u 0 48.4005u {vddd} 53u {vddd} 53.0005u 0 66.6u 0 66.6005u {vddd} 72.6u {vddd} 72.6005u 0 72.7u 0 72.7005u {vddd})
RRST s_rst rst_n 50
VTEST s_test 0 0
RTEST s_test test 50
VREAD s_read 0 0
RREAD s_read read 50
VSDI s_sdi 0 0
RSDI s_sdi sdi 50
VINJ inj_src 0 0
RINJ inj_src inj 50

* Clock in bursts, from 0.2 us before each release of RST_N until just after the next fall, and for
* 100 ns at power-up. The logic is held in reset in the gaps, and a running clock there would set
* the time step for about 50 us of the run. The harness clock is stopped in the control section.
VCLK_POWER clk_1 0 PULSE(0 {vddd} 5n 0.5n 0.5n 4.5n 10n 10)
VCLK_FIRST clk_2 clk_1 PULSE(0 {vddd} 11.805u 0.5n 0.5n 4.5n 10n 490)
VCLK_SECOND clk_3 clk_2 PULSE(0 {vddd} 30.005u 0.5n 0.5n 4.5n 10n 490)
VCLK_THIRD clk_4 clk_3 PULSE(0 {vddd} 48.205u 0.5n 0.5n 4.5n 10n 490)
VCLK_FOURTH clk_5 clk_4 PULSE(0 {vddd} 66.405u 0.5n 0.5n 4.5n 10n 1220)
RCLK_BURST clk_5 clk_burst 50

ILEAK 0 in PWL(0 0 34.8u 0 34.801u 10n)
XFIRST in detector_pulse t0=15.6u ne=115000
XSECOND in detector_pulse t0=33.8u ne=115000
XTHIRD in detector_pulse t0=52u ne=115000
XREF60 in detector_pulse t0=70.2u ne=60000
XREF130 in detector_pulse t0=71.4u ne=130000
XRESET60 in detector_pulse t0=76.3u ne=60000
XRESET130 in detector_pulse t0=77.5u ne=130000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk_burst rst_n read sdi sdo hit vdda_pin vddd_pin 0 heron

.control
set num_threads=1
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save hit xdut.arm xdut.clr xdut.rsta xdut.xchannel.shout xdut.xchannel.vbl xdut.xchannel.zref
save xdut.xchannel.csa_out xdut.xchannel.vref_csa vdda_pin
tran 0.5n 78.6u 0 2n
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
compose cycle_starts values 0 16.6u 34.8u 53u 72.6u
compose releases values 12u 30.2u 48.4u 66.6u 72.7u
compose first_events values 15.6u 33.8u 52u 70.2u 76.3u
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
while k < 5
  let start = cycle_starts[k]
  let release = releases[k]
  let event = first_events[k]

  * no HIT from power-up or reset, and no ARM once RST_N is released
  let early_edges = early_edges + floor(mean(hit_rise and (t gt start) and (t lt event))*(n-1) + 0.5)
  let early_arms = early_arms + floor(mean(arm_rise and (t gt release) and (t lt event))*(n-1) + 0.5)

  * sequence: RSTA and CLR fall, read from the waveforms
  let rsta_low = (v(xdut.rsta) lt 0.9) and (time gt release) and (time lt event)
  let clr_low = (v(xdut.clr) lt 0.9) and (time gt release) and (time lt event)
  let rsta_fall = vecmin(rsta_low*time + (1 - rsta_low)*1)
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
compose event_times values 15.6u 33.8u 52u 70.2u 71.4u 76.3u 77.5u
compose event_ends values 16.6u 34.8u 53u 71.4u 72.6u 77.5u 78.6u
let delays = vector(7)*0
let zref_worst_mv = 0
let k = 0
foreach name first_code0 first_code10 first_code0_leakage reference_60k reference_130k reset_60k reset_130k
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
let shift_60k_ns = abs(delays[5] - delays[3])
let shift_130k_ns = abs(delays[6] - delays[4])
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
