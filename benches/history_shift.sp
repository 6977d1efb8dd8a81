HERON edge of an event against its history: 1 and 3 us after an event of the other charge
* The channel runs alone from its operating point, with CLR and ZHOLD replaying heron_ctrl after
* each event (CLR 20 ns long about 25 ns after the edge, ZHOLD from CLR until 0.5 us after).
* Four transients, each from rest: 130 k then 60 k 1 us later, 130 k then 60 k 3 us later, and the
* same with 60 k first. The first event of each pair is the reference from rest.
.include $ROOT/benches/include/harness.spice
.param t_first=1u t_second=2u ne_first=130000 ne_second=60000
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

VCLR clr_src 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0
+ {t_first + 190n} 0 {t_first + 190.5n} {vddd} {t_first + 210n} {vddd} {t_first + 210.5n} 0
+ {t_second + 190n} 0 {t_second + 190.5n} {vddd} {t_second + 210n} {vddd} {t_second + 210.5n} 0)
RCLR clr_src clr 50
VHOLD hold_src 0 PWL(0 0 {t_first + 190n} 0 {t_first + 190.5n} {vddd} {t_first + 710n} {vddd} {t_first + 710.5n} 0
+ {t_second + 190n} 0 {t_second + 190.5n} {vddd} {t_second + 710n} {vddd} {t_second + 710.5n} 0)
RHOLD hold_src zhold 50

XFIRST in detector_pulse t0={t_first} ne={ne_first}
XSECOND in detector_pulse t0={t_second} ne={ne_second}

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

* time steps around the events
* The edge times depend on the time steps by a few hundredths of a ns, so from 20 ns before to
* 200 ns after each event these sources put breakpoints at the harness clock's corners, as the
* benches with the logic see them. Between the events only CLR and ZHOLD move.
VSTEPS_FIRST steps_first 0 PULSE(0 1 0.985u 0.5n 0.5n 4.5n 10n 22)
VSTEPS_SECOND steps_second 0 PULSE(0 1 {t_second - 15n} 0.5n 0.5n 4.5n 10n 22)
RSTEPS_FIRST steps_first 0 1meg
RSTEPS_SECOND steps_second 0 1meg

.control
set num_threads=1
save hit
compose firsts values 130000 130000 60000 60000
compose seconds values 60000 60000 130000 130000
compose gaps values 1u 3u 1u 3u
let delays_first = vector(4)
let delays_second = vector(4)
let errors = 0
let k = 0
while k < 4
  let ne_a = firsts[k]
  let ne_b = seconds[k]
  let gap = gaps[k]
  let t_b = 1u + gap
  let t_stop = t_b + 0.4u
  alterparam ne_first = $&ne_a
  alterparam ne_second = $&ne_b
  alterparam t_second = $&t_b
  reset

  * no logic here, so the harness clock is stopped; a reset brings it back
  alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
  tran 0.1n $&t_stop 0 1n
  let n = length(time)
  let t = time[1,n-1]
  let hit_high = v(hit) gt 0.9
  let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
  let hits_first = floor(mean(hit_rise and (t gt 1u) and (t lt 1.4u))*(n-1) + 0.5)
  let hits_second = floor(mean(hit_rise and (t gt t_b) and (t lt t_stop))*(n-1) + 0.5)
  let errors = errors + (hits_first ne 1) + (hits_second ne 1)
  if hits_first eq 1
    meas tran edge_a when v(hit)=0.9 rise=1 td=1u
    let delays_first[k] = (edge_a - 1u)*1e9
  end
  if hits_second eq 1
    meas tran edge_b when v(hit)=0.9 rise=1 td=$&t_b
    let delays_second[k] = (edge_b - t_b)*1e9
  end
  destroy all
  let k = k + 1
end

* rest: the first event of a pair of that charge
let rest_130k_ns = delays_first[0]
let rest_60k_ns = delays_first[2]
let shift_60k_1us_ns = delays_second[0] - rest_60k_ns
let shift_60k_3us_ns = delays_second[1] - rest_60k_ns
let shift_130k_1us_ns = delays_second[2] - rest_130k_ns
let shift_130k_3us_ns = delays_second[3] - rest_130k_ns
let shifts = vector(4)
let shifts[0] = abs(shift_60k_1us_ns)
let shifts[1] = abs(shift_60k_3us_ns)
let shifts[2] = abs(shift_130k_1us_ns)
let shifts[3] = abs(shift_130k_3us_ns)
echo "rest_60k_ns = $&rest_60k_ns"
echo "rest_130k_ns = $&rest_130k_ns"
echo "shift_60k_1us_ns = $&shift_60k_1us_ns"
echo "shift_60k_3us_ns = $&shift_60k_3us_ns"
echo "shift_130k_1us_ns = $&shift_130k_1us_ns"
echo "shift_130k_3us_ns = $&shift_130k_3us_ns"
echo "errors = $&errors"
if errors eq 0
  let history_shift_ns = vecmax(shifts)
  echo "history_shift_ns = $&history_shift_ns"
end
.endc
.end
