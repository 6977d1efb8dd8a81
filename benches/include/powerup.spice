* HERON powered up from 0 V with heron_ctrl in the loop, and one event after the start-up sequence

* VDDA and VDDD ramp together over 20 us with no initial condition on any node. RST_N is released
* 10 us after the supplies pass 1.71 V, and the sequence drops CLR 3.32 us later. The event comes
* 1.48 us after that, 1 us after ZHOLD falls.
.param supply_start=0 supply_ramp=20u
.param t_release={supply_ramp*1.71/vdd + 10u}
.param t_event={t_release + 4.8u}

* threshold code 4 through kit buffers on VDDD
XCODE thr_src0 thr_src1 thr_src2 thr_src3 thr_src4 code_pins code=4
XBTHR0 thr_src0 0 0 vddd vddd thr0 sky130_fd_sc_hd__buf_2
XBTHR1 thr_src1 0 0 vddd vddd thr1 sky130_fd_sc_hd__buf_2
XBTHR2 thr_src2 0 0 vddd vddd thr2 sky130_fd_sc_hd__buf_2
XBTHR3 thr_src3 0 0 vddd vddd thr3 sky130_fd_sc_hd__buf_2
XBTHR4 thr_src4 0 0 vddd vddd thr4 sky130_fd_sc_hd__buf_2

XPINS rst_n test read sdi control_pins t_release={t_release}
VINJ inj_src 0 0
RINJ inj_src inj 50

* HIT into one kit buffer input beside the harness's 50 fF
XBHIT hit 0 0 vddd vddd hit_in sky130_fd_sc_hd__buf_2

* clock from 0.2 us before the release to the end
* A raised cosine from a B source, as in the start-up bench, so that the long quiet ramp takes
* long steps. The harness clock is stopped in the control section. A deck that runs long after
* the sequence sets clock_periods instead: a pulse source then gives that many periods, and its
* corners let the time step grow once it stops.
.param clock_periods=0
BCLK_BURST s_clk clk_pulse V={clock_periods == 0 && time > t_release - 0.2u ?
+ 0.5*vddd*(1 - cos(2*pi*1e8*(time - t_release + 0.2u))) : 0}
VCLK_PULSE clk_pulse 0 PULSE(0 {vddd} {clock_periods > 0 ? t_release - 0.2u : 1} 0.5n 0.5n 4.5n 10n {max(clock_periods, 1)})
RCLK_BURST s_clk clk_burst 50

XEVENT in detector_pulse t0={t_event} ne={ne}

* breakpoints at the event's onset and peak, which the B source of the detector does not give
VONSET onset 0 PWL(0 0 {t_event} 0 {t_event + 1n} 1)
RONSET onset 0 1meg

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 test clk_burst rst_n read sdi sdo hit vdda vddd 0 heron
