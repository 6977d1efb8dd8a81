HERON model parameters: the drawn core's zero-crossing offset with its loop, and its delay alone
* The loop is on and trims ZREF at the operating point, with SHOUT on VBL. The bias block feeds the
* core as in the channel. The threshold sits 40 mV under VBL, so ARM sets as soon as CLR falls,
* with SHOUT above the crossing. The delays of the core alone are printed beside those the model
* takes from the channel, and are not used.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
Xbias ibias vbp vbpc vbnc vrst vref_csa vbl ib_lp ib_bq ib_arm ib_zc ib_dac vdda 0 bias
XDLP ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDBQ ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDDAC ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SHOUT and VTH ride on buffered copies of VBL, through the shaper's and the DAC's source impedance
* 400 ns: from 80 mV down at 1.2 mV/ns (a 60 k event's slope)
* 700 ns: from 80 mV down at 2.6 mV/ns (a 130 k event's slope)
* 1000 ns: from 12 mV down at 0.02 mV/ns, for the static offset
EVBL vblcopy 0 vbl 0 1
VRAMP shout_src vblcopy PWL(0 0 200n 0 250n 80m 400n 80m 500n -40m 560n -40m 600n 80m
+ 700n 80m 746.154n -40m 800n -40m 850n 12m 1000n 12m 2200n -12m)
RSHOUT shout_src shout 500
VTHOFF vth_src vblcopy -40m
RVTH vth_src vth 40k

VCLR clr_src 0 PWL(0 {vddd} 300n {vddd} 300.5n 0 550n 0 550.5n {vddd} 650n {vddd} 650.5n 0
+ 800n 0 800.5n {vddd} 900n {vddd} 900.5n 0)
RCLR clr_src clr 50
VPRE pre_src 0 0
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
save shout vbl hit
tran 0.1n 2200n 0 0.2n
let vdiff = v(shout) - v(vbl)
let n = length(time)
let t = time[1,n-1]
let hit_high = v(hit) gt 0.9
let hit_rise = hit_high[1,n-1] gt hit_high[0,n-2]
let edges_slow = floor(mean(hit_rise and (t gt 300n) and (t lt 550n))*(n-1) + 0.5)
let edges_fast = floor(mean(hit_rise and (t gt 650n) and (t lt 800n))*(n-1) + 0.5)
let edges_static = floor(mean(hit_rise and (t gt 900n))*(n-1) + 0.5)
echo "edges_slow = $&edges_slow"
echo "edges_fast = $&edges_fast"
echo "edges_static = $&edges_static"

* the ramps cross VBL at 466.67 ns and 730.77 ns
if edges_slow eq 1
  meas tran hit_slow when v(hit)=0.9 rise=1 td=400n
  meas tran cross_slow when vdiff=0 fall=1 td=400n
  let alone_delay_slow_ns = (hit_slow - cross_slow)*1e9
  echo "alone_delay_slow_ns = $&alone_delay_slow_ns"
end
if edges_fast eq 1
  meas tran hit_fast when v(hit)=0.9 rise=1 td=700n
  meas tran cross_fast when vdiff=0 fall=1 td=700n
  let alone_delay_fast_ns = (hit_fast - cross_fast)*1e9
  echo "alone_delay_fast_ns = $&alone_delay_fast_ns"
end
if edges_static eq 1
  meas tran hit_static when v(hit)=0.9 rise=1 td=1000n
  meas tran off_static find vdiff at=$&hit_static
  let offset_mv = off_static*1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
