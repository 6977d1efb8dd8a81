HERON edge against a 10 mV supply step, on VDDA and on VDDD
* The channel runs alone from its operating point. A 10 mV step in 10 ns at 1 us comes 1 us before
* a 60 k event and 3 us before a 130 k event. Three transients: no step (the control), the step on
* VDDA, the step on VDDD. CLR and ZHOLD replay heron_ctrl after each event.
.include $ROOT/benches/include/harness.spice
.param step_a=0 step_d=0
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

VCLR clr_src 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0 2.19u 0 2.1905u {vddd} 2.21u {vddd} 2.2105u 0
+ 4.19u 0 4.1905u {vddd} 4.21u {vddd} 4.2105u 0)
RCLR clr_src clr 50
VHOLD hold_src 0 PWL(0 0 2.19u 0 2.1905u {vddd} 2.71u {vddd} 2.7105u 0 4.19u 0 4.1905u {vddd} 4.71u {vddd}
+ 4.7105u 0)
RHOLD hold_src zhold 50

* the steps, in series with the harness supplies
VSTEP_A step_a_src 0 PWL(0 0 1u 0 1.01u {10m*step_a})
VSTEP_D step_d_src 0 PWL(0 0 1u 0 1.01u {10m*step_d})
EDDA vdda_pin vdda step_a_src 0 1
EDDD vddd_pin vddd step_d_src 0 1

XP60 in detector_pulse t0=2u ne=60000
XP130 in detector_pulse t0=4u ne=130000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda_pin vddd_pin 0 channel

* time steps around the 130 k event, at the harness clock's corners (see the control section)
VSTEPS130 steps130 0 PULSE(0 1 3.985u 0.5n 0.5n 4.5n 10n 22)
RSTEPS130 steps130 0 1meg

.control
set num_threads=1
save hit
compose steps_a values 0 1 0
compose steps_d values 0 0 1
let delays_60k = vector(3)
let delays_130k = vector(3)
let errors = 0
let k = 0
while k < 3
  let a = steps_a[k]
  let d = steps_d[k]
  alterparam step_a = $&a
  alterparam step_d = $&d
  reset

  * The harness clock drives nothing here, but the edge times depend on the time steps by a few
  * hundredths of a ns, so the clock's corners still set the steps through the supply step and the
  * 60 k event. It runs for 220 periods (to 2.2 us) at no swing, and VSTEPS130 does the same from
  * 20 ns before to 200 ns after the 130 k event. A reset brings back the whole clock.
  alter @vclk[pulse] = [ 0 0 5n 0.5n 0.5n 4.5n 10n 220 ]
  tran 0.1n 4.4u 0 1n
  let n = length(time)
  let t = time[1,n-1]
  let hit_high = v(hit) gt 0.9
  let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
  let hits_early = floor(mean(hit_rise and (t lt 2u))*(n-1) + 0.5)
  let hits_60k = floor(mean(hit_rise and (t gt 2u) and (t lt 2.4u))*(n-1) + 0.5)
  let hits_130k = floor(mean(hit_rise and (t gt 4u) and (t lt 4.4u))*(n-1) + 0.5)
  let errors = errors + (hits_early ne 0) + (hits_60k ne 1) + (hits_130k ne 1)
  if hits_60k eq 1
    meas tran edge_60k when v(hit)=0.9 rise=1 td=2u
    let delays_60k[k] = (edge_60k - 2u)*1e9
  end
  if hits_130k eq 1
    meas tran edge_130k when v(hit)=0.9 rise=1 td=4u
    let delays_130k[k] = (edge_130k - 4u)*1e9
  end
  destroy all
  let k = k + 1
end

let vdda_60k_ns = delays_60k[1] - delays_60k[0]
let vdda_130k_ns = delays_130k[1] - delays_130k[0]
let vddd_60k_ns = delays_60k[2] - delays_60k[0]
let vddd_130k_ns = delays_130k[2] - delays_130k[0]
let shifts = vector(4)
let shifts[0] = abs(vdda_60k_ns)
let shifts[1] = abs(vdda_130k_ns)
let shifts[2] = abs(vddd_60k_ns)
let shifts[3] = abs(vddd_130k_ns)
let control_60k_ns = delays_60k[0]
let control_130k_ns = delays_130k[0]
echo "control_60k_ns = $&control_60k_ns"
echo "control_130k_ns = $&control_130k_ns"
echo "vdda_60k_ns = $&vdda_60k_ns"
echo "vdda_130k_ns = $&vdda_130k_ns"
echo "vddd_60k_ns = $&vddd_60k_ns"
echo "vddd_130k_ns = $&vddd_130k_ns"
echo "errors = $&errors"
if errors eq 0
  let supply_step_ns = vecmax(shifts)
  echo "supply_step_ns = $&supply_step_ns"
end
.endc
.end
