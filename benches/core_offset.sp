HERON core: zero-crossing offset read at the core's ports
* ZPRE is held high, so ZREF sits on VBL and the offset is the comparator's own, untrimmed.
* The threshold sits 40 mV under VBL, so ARM sets as soon as CLR falls at 200 ns, with SHOUT
* 12 mV above VBL. SHOUT then falls at 0.01 mV/ns, and HIT rises where ZCO flips.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBZC vdda ib_zc 10u
IBARM vdda ib_arm 5u

* VBL: res_high_po divider with MIM decoupling, as in the bias block
XRTOP vdda vbl 0 sky130_fd_pr__res_high_po w=1.41 l=66
XRBOT vbl 0 0 sky130_fd_pr__res_high_po w=1.41 l=66
XCBL vbl 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* SHOUT and VTH ride on buffered copies of VBL, through the shaper's and the DAC's source impedance
EVBL vblcopy 0 vbl 0 1
VRAMP shout_src vblcopy PWL(0 12m 300n 12m 2700n -12m)
RSHOUT shout_src shout 500
VTHOFF vth_src vblcopy -40m
RVTH vth_src vth 40k

VCLR clr_src 0 PWL(0 {vddd} 200n {vddd} 200.5n 0)
RCLR clr_src clr 50
VPRE pre_src 0 {vddd}
RPRE pre_src zpre 50
VFAST fast_src 0 0
RFAST fast_src zfast 50
RHOLD zhold 0 50

XDUT shout vbl vth clr zpre zfast zhold arm hit zref ib_arm ib_zc vdda vddd 0 core

* loads: the logic's inputs and their routes
CARM arm 0 20f
CHIT hit 0 50f

.control
set num_threads=1
save shout vbl hit arm
tran 0.2n 2700n 0 0.5n
let vdiff = v(shout) - v(vbl)
meas tran armed find v(arm) at=290n
meas tran t_hit when v(hit)=0.9 rise=1 td=300n
meas tran off_at_hit find vdiff at=$&t_hit
let offset_mv = 1000*off_at_hit
let armed_v = armed
echo "offset_mv = $&offset_mv"
echo "armed_v = $&armed_v"
.endc
.end
