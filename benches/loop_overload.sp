HERON ZREF loop after a 2 M-electron overload
* A photopeak event before the overload sets the reference edge delay. Photopeak events follow at
* 10, 20 and 40 us after the overload, which rails LP_OUT.
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

* CLR: high for the operating point; during the overload's lobes; and 190 ns after each photopeak,
* about 25 ns after its edge, as the logic gives it
VCLR clr_src 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0
+ 2.19u 0 2.1905u {vddd} 2.21u {vddd} 2.2105u 0
+ 5u 0 5.0005u {vddd} 8u {vddd} 8.0005u 0
+ 15.19u 0 15.1905u {vddd} 15.21u {vddd} 15.2105u 0
+ 25.19u 0 25.1905u {vddd} 25.21u {vddd} 25.2105u 0
+ 45.19u 0 45.1905u {vddd} 45.21u {vddd} 45.2105u 0)
RCLR clr_src clr 50

* ZHOLD from each CLR until 0.5 us after it, as heron_ctrl gives it
VHOLD hold_src 0 PWL(0 0 2.19u 0 2.1905u {vddd} 2.71u {vddd} 2.7105u 0
+ 5u 0 5.0005u {vddd} 8.5u {vddd} 8.5005u 0
+ 15.19u 0 15.1905u {vddd} 15.71u {vddd} 15.7105u 0
+ 25.19u 0 25.1905u {vddd} 25.71u {vddd} 25.7105u 0
+ 45.19u 0 45.1905u {vddd} 45.71u {vddd} 45.7105u 0)
RHOLD hold_src zhold 50

XREF in detector_pulse t0=2u ne=115000
XOVER in detector_pulse t0=5u ne=2000000
XAFTER10 in detector_pulse t0=15u ne=115000
XAFTER20 in detector_pulse t0=25u ne=115000
XAFTER40 in detector_pulse t0=45u ne=115000

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
save hit xdut.shout xdut.vbl xdut.zref xdut.lp_out
tran 0.2n 45.5u 0 2n
let reference = v(xdut.zref) - v(xdut.shout)
meas tran lp_out_max max v(xdut.lp_out) from=5u to=6u
compose starts values 2u 15u 25u 45u
let event = 0
while event < 4
  let start = starts[event]
  let before = start - 10n
  meas tran level find reference at=$&before
  meas tran edge when v(hit)=0.9 rise=1 td=$&start
  let level_mv = level*1e3
  let delay_ns = (edge - start)*1e9
  if event eq 0
    let first_level_mv = level_mv
    let first_delay_ns = delay_ns
  end
  let shift_mv = level_mv - first_level_mv
  let edge_shift_ns = delay_ns - first_delay_ns
  echo "event at $&start s: reference shift $&shift_mv mV, edge $&delay_ns ns, edge shift $&edge_shift_ns ns"
  let event = event + 1
end
echo "lp_out_max_v = $&lp_out_max"
.endc
.end
