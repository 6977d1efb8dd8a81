HERON event train, preparation: edge delay and zero crossing of a photopeak event
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10

* channel alone; CLR clears the latches for the operating point and is released at 0.5 us
VCLR clr_src 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0)
RCLR clr_src clr 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50
VINJ inj_src 0 0
RINJ inj_src inj 50

XPEAK in detector_pulse t0=1u ne=115000

* ZREF precharged and then held, as in the running channel. The comparator's kickback stays on the
* held reference, and with the precharge switch left on the edge came 1.3 ns later than in the main deck.
VZPRE s_zpre 0 PWL(0 {vddd} 0.4u {vddd} 0.4005u 0)
RZPRE s_zpre zpre 50
VZFAST s_zfast 0 0
RZFAST s_zfast zfast 50
VZHOLD s_zhold 0 0
RZHOLD s_zhold zhold 50

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
save hit xdut.shout xdut.vbl
tran 0.1n 1.5u 0 0.5n
let shaped = v(xdut.shout) - v(xdut.vbl)
meas tran crossing when shaped=0 fall=1 td=1.06u
meas tran edge when v(hit)=0.9 rise=1 td=1u
let hit_delay_ns = (edge - 1u)*1e9
let crossing_ns = (crossing - 1u)*1e9
echo "hit_delay_ns = $&hit_delay_ns"
echo "crossing_ns = $&crossing_ns"
.endc
.end
