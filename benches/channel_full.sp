HERON typical event train with pile-up, a fast test-step return and the test-count read-out
.include $ROOT/benches/include/harness.spice
.param hit_delay_ns=170
.param crossing_ns=160

* READ rises on the falling CLK edge nearest to 17 us plus the edge delay, and the event is placed
* so that its edge comes on that same falling edge, half a cycle from the rising edges on either
* side. HIT and READ are then synchronised in the same cycle, and the second READ collects the hit.
.param read_first={10n*floor((17u + hit_delay_ns*1n)/10n + 0.5)}
.param read_second=19.5u
.param read_length=200n

* the read times, for the control section
VREAD_FIRST read_first_ref 0 {read_first}
VREAD_SECOND read_second_ref 0 {read_second}

XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10

VRST s_rst 0 PWL(0 0 1u 0 1.0005u {vddd})
RRST s_rst rst_n 50
VTEST s_test 0 PWL(0 0 1.5u 0 1.5005u {vddd})
RTEST s_test test 50
VREAD s_read 0 PWL(0 0 {read_first} 0 {read_first + 0.5n} {vddd} {read_first + read_length} {vddd} {read_first + read_length + 0.5n} 0
+ {read_second} 0 {read_second + 0.5n} {vddd} {read_second + read_length} {vddd} {read_second + read_length + 0.5n} 0)
RREAD s_read read 50
VSDI s_sdi 0 0
RSDI s_sdi sdi 50

* test step of 130 k electrons at 13 us that returns in 1 ns at 14 us
VINJ inj_src 0 PWL(0 0 13u 0 13.001u {130000*1.602177e-19/100f} 14u {130000*1.602177e-19/100f} 14.001u 0)
RINJ inj_src inj 50

* events, from 4.6 us, after the start-up sequence that follows the release of RST_N at 1 us
XE60 in detector_pulse t0=4.6u ne=60000
XE115 in detector_pulse t0=6u ne=115000
XE130 in detector_pulse t0=8u ne=130000
XPILE1 in detector_pulse t0=10u ne=115000
XPILE2 in detector_pulse t0={10u + crossing_ns*1n - 8n} ne=115000
XFREE in detector_pulse t0=15.2u ne=115000
XREAD in detector_pulse t0={read_first - hit_delay_ns*1n} ne=115000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save hit sdo read xdut.arm read_first_ref read_second_ref
tran 0.2n 20u 3.5u 1n

* HIT edges and widths
let n = length(time)
let t = time[1,n-1]
let dt = time[1,n-1] - time[0,n-2]
let hit_high = v(hit) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let hits_early = floor(mean(hit_rise and (t lt 4.6u))*(n-1) + 0.5)
let hits_60k = floor(mean(hit_rise and (t gt 4.6u) and (t lt 6u))*(n-1) + 0.5)
let hits_115k = floor(mean(hit_rise and (t gt 6u) and (t lt 7.5u))*(n-1) + 0.5)
let hits_130k = floor(mean(hit_rise and (t gt 8u) and (t lt 9.5u))*(n-1) + 0.5)
let hits_pileup = floor(mean(hit_rise and (t gt 10u) and (t lt 12u))*(n-1) + 0.5)
let hits_after_return = floor(mean(hit_rise and (t gt 15.2u) and (t lt 16.5u))*(n-1) + 0.5)
let hits_total = floor(mean(hit_rise)*(n-1) + 0.5)
let hit_time_ns = mean(hit_high[1,n-1]*dt)*(n-1)*1e9
let hit_width_ns = hit_time_ns/(hits_total + (hits_total eq 0))
meas tran arm_after_return find v(xdut.arm) at=15u

* the READ-cycle edge and the counts that the two reads must give
let read_edge_time = v(read_first_ref)[0] + 0.25n
let read_second_time = v(read_second_ref)[0] + 0.25n
let hits_on_read = floor(mean(hit_rise and (t gt read_edge_time - 5n) and (t lt read_edge_time + 5n))*(n-1) + 0.5)
let expected_first = floor(mean(hit_rise and (t lt read_edge_time - 5n))*(n-1) + 0.5)
let expected_second = floor(mean(hit_rise and (t gt read_edge_time - 5n) and (t lt read_second_time))*(n-1) + 0.5)

* SDO holds the MSB after the third rising CLK edge that follows READ; one bit follows on each later edge
let count_first = 0
let count_second = 0
let bit = 0
while bit < 10
  let sample_first = read_edge_time + 29n + bit*10n
  let sample_second = read_second_time + 29n + bit*10n
  meas tran level_first find v(sdo) at=$&sample_first
  meas tran level_second find v(sdo) at=$&sample_second
  let count_first = 2*count_first + (level_first gt 0.9)
  let count_second = 2*count_second + (level_second gt 0.9)
  let bit = bit + 1
end

* the edges, for the log
let edge = 1
while edge le hits_total
  meas tran edge_time when v(hit)=0.9 rise=$&edge
  let edge_us = edge_time*1e6
  echo "HIT edge $&edge at $&edge_us us"
  let edge = edge + 1
end

let errors = (hits_early ne 0) + (hits_60k ne 1) + (hits_115k ne 1) + (hits_130k ne 1) + (hits_pileup lt 1) + (hits_pileup gt 2)
let errors = errors + (arm_after_return gt 0.9) + (hits_after_return ne 1) + (hits_on_read ne 1)
let errors = errors + (hit_width_ns lt 10) + (hit_width_ns gt 45)
let errors = errors + (count_first ne expected_first) + (count_second ne expected_second)
echo "errors = $&errors"
echo "hits_total = $&hits_total"
echo "hits_early = $&hits_early"
echo "hits_pileup = $&hits_pileup"
echo "hit_width_ns = $&hit_width_ns"
echo "count_first = $&count_first"
echo "expected_first = $&expected_first"
echo "count_second = $&count_second"
echo "expected_second = $&expected_second"
.endc
.end
