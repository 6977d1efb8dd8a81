zc_comp offset with and without its reference loop, hysteresis and ramp delay
.include $ROOT/cells/zc_comp.spice
.include $ROOT/cells/arm_latch.spice
.param pre=1

* VBL-like reference: res_high_po divider with MIM decoupling, as in the bias block
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBZC vdda ib 10u
XRTOP vdda vbl 0 sky130_fd_pr__res_high_po w=1.41 l=66
XRBOT vbl 0 0 sky130_fd_pr__res_high_po w=1.41 l=66
XCBL vbl 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* SHOUT-like input about VBL through the shaper's output impedance. It rides on a buffered
* copy of VBL so that its charging current is not drawn from the VBL node.
* 0 to 100 ns: up from the baseline to 12 mV.
* 300 to 5100 ns: 0.01 mV/ns down and up through VBL, for the offset and the hysteresis.
* The ramp lags the trip by about 0.05 mV at each edge, which the hysteresis includes.
* 5500 and 6000 ns: falls at 1.0 and 2.6 mV/ns from 80 mV, each after a release from hold.
EVBL vblcopy 0 vbl 0 1
VRAMP inpsrc vblcopy PWL(0 0 100n 12m 300n 12m 2700n -12m 5100n 12m 5200n 12m 5300n 80m 5500n 80m
+ 5620n -40m 5700n -40m 5800n 80m 6000n 80m 6046.15n -40m 6100n -40m)
RSRC inpsrc inp 500

* EN (ARM) from the logic supply: released at 200 ns, held again between the ramp cases
VEN ensrc 0 PWL(0 0 200n 0 200.5n {vddd} 5200n {vddd} 5200.5n 0 5400n 0 5400.5n {vddd}
+ 5700n {vddd} 5700.5n 0 5900n 0 5900.5n {vddd})
REN ensrc en 50

* PRE high ties ZREF to VBL (untrimmed); FAST stays low
VPRE presrc 0 {pre*vddd}
RPRE presrc pre 50
RFAST fast 0 50
RHOLD hold 0 50

XDUT inp vbl en hold pre fast zref zco ib vdda 0 zc_comp

* With PRE low the operating point trims ZREF against the baseline at t = 0. This
* bench-only 200 pF then holds ZREF through the 2.4 us ramps, which the 30 us loop
* would otherwise follow (at most about 10 uV of drift).
CFREEZE zref 0 200p

* next stage: the HIT latch input of arm_latch, held clear
VCLR clr 0 {vddd}
XLOAD 0 clr zco arm hit vddd 0 arm_latch

.control
set num_threads=1
save v(inp) v(vbl) v(zco) v(vdda)

* untrimmed, downward trip only
tran 0.1n 2800n 0 0.2n
let vdiff = v(inp) - v(vbl)
let half = 0.5*v(vdda)
let vhalf = half[0]
meas tran t_untrimmed when v(zco)=$&vhalf rise=1 td=300n
meas tran off_untrimmed find vdiff at=$&t_untrimmed
let offset_mv = 1000*off_untrimmed
echo "offset_mv = $&offset_mv"

* loop on, trimmed at the operating point
alterparam pre=0
reset
tran 0.1n 6100n 0 0.2n
let vdiff = v(inp) - v(vbl)
let half = 0.5*v(vdda)
let vhalf = half[0]

meas tran release_max max v(zco) from=150n to=1000n
meas tran t_down when v(zco)=$&vhalf rise=1 td=300n
meas tran off_down find vdiff at=$&t_down
meas tran t_up when v(zco)=$&vhalf fall=1 td=2700n
meas tran off_up find vdiff at=$&t_up

meas tran t_cross1 when vdiff=0 fall=1 td=5500n
meas tran t_out1 when v(zco)=$&vhalf rise=1 td=5500n
meas tran t_cross2 when vdiff=0 fall=1 td=6000n
meas tran t_out2 when v(zco)=$&vhalf rise=1 td=6000n

let residual_mv = 1000*off_down
let hysteresis_mv = 1000*(off_up - off_down)
let delay_1p0_ns = 1e9*(t_out1 - t_cross1)
let delay_2p6_ns = 1e9*(t_out2 - t_cross2)
let delay_change_ns = abs(delay_1p0_ns - delay_2p6_ns)
let release_out_v = release_max
echo "residual_mv = $&residual_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_1p0_ns = $&delay_1p0_ns"
echo "delay_2p6_ns = $&delay_2p6_ns"
echo "delay_change_ns = $&delay_change_ns"
echo "release_out_v = $&release_out_v"
.endc
.end
