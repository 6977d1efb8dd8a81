HERON pile-up sweep: a second photopeak event stepped by 1 ns around the first one's crossing
.include $ROOT/benches/include/harness.spice
.param crossing_ns=160
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XPINS rst_n test read sdi control_pins t_release=1u
VINJ inj_src 0 0
RINJ inj_src inj 50

* pair k starts at 5 us + k 2.5 us, after the start-up sequence; its second event starts at the first crossing plus offset k - 10 ns
.subckt pileup_pair IN start=5u offset=0
XFIRST IN detector_pulse t0={start} ne=115000
XSECOND IN detector_pulse t0={start + crossing_ns*1n + offset} ne=115000
.ends pileup_pair
XPAIR0 in pileup_pair start=5u offset=-10n
XPAIR1 in pileup_pair start=7.5u offset=-9n
XPAIR2 in pileup_pair start=10u offset=-8n
XPAIR3 in pileup_pair start=12.5u offset=-7n
XPAIR4 in pileup_pair start=15u offset=-6n
XPAIR5 in pileup_pair start=17.5u offset=-5n
XPAIR6 in pileup_pair start=20u offset=-4n
XPAIR7 in pileup_pair start=22.5u offset=-3n
XPAIR8 in pileup_pair start=25u offset=-2n
XPAIR9 in pileup_pair start=27.5u offset=-1n
XPAIR10 in pileup_pair start=30u offset=0
XPAIR11 in pileup_pair start=32.5u offset=1n
XPAIR12 in pileup_pair start=35u offset=2n

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk rst_n read sdi sdo hit vdda vddd 0 heron

.control
set num_threads=1
save hit
tran 0.2n 37.5u 4.5u 1n
let n = length(time)
let t = time[1,n-1]
let dt = time[1,n-1] - time[0,n-2]
let hit_high = v(hit) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let hit_on = hit_high[1,n-1]*dt

* each pair must give one or two edges, each held until CLR (10 ns or more)
let errors = 0
let pair = 0
while pair < 13
  let start = 5u + pair*2.5u
  let window = (t gt start) and (t lt start + 2.4u)
  let edges = floor(mean(hit_rise and window)*(n-1) + 0.5)
  let width_ns = mean(hit_on*window)*(n-1)*1e9/(edges + (edges eq 0))
  let errors = errors + (edges lt 1) + (edges gt 2) + (width_ns lt 10)
  let offset_ns = pair - 10
  echo "offset $&offset_ns ns: $&edges edges, $&width_ns ns wide"
  let pair = pair + 1
end
echo "errors = $&errors"
.endc
.end
