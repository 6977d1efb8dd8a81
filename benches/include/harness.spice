* HERON bench harness: supplies, bias, pins and the sensor

* A latch can land in its other state when a long time step lets Newton jump basins, and with
* the default reltol of 1e-3 one mismatch sample fired HIT with no input at all.
.option reltol=1e-4

* supplies and bias current
* A deck may ramp them from 0 V, from t = 0 to supply_ramp, with supply_start=0.
.param supply_start=1 supply_ramp=1u
VDDA vdda 0 PWL(0 {supply_start*vdd} {supply_ramp} {vdd})
VDDD vddd 0 PWL(0 {supply_start*vddd} {supply_ramp} {vddd})
IBIAS 0 ibias 10u

* clock, 100 MHz through 50 ohm
VCLK clk_src 0 PULSE(0 {vddd} 5n 0.5n 0.5n 4.5n 10n)
RCLK clk_src clk 50

* threshold code pins, through 50 ohm
.func code_bit(code, weight) {vddd*(floor(code/weight) - 2*floor(code/(2*weight)))}

.subckt code_pins THR0 THR1 THR2 THR3 THR4 code=0
V0 s0 0 {code_bit(code, 1)}
V1 s1 0 {code_bit(code, 2)}
V2 s2 0 {code_bit(code, 4)}
V3 s3 0 {code_bit(code, 8)}
V4 s4 0 {code_bit(code, 16)}
R0 s0 THR0 50
R1 s1 THR1 50
R2 s2 THR2 50
R3 s3 THR3 50
R4 s4 THR4 50
.ends code_pins

* four codes in turn, changed at t_b, t_c and t_d
.subckt code_steps THR0 THR1 THR2 THR3 THR4 code_a=0 code_b=0 code_c=0 code_d=0 t_b=1 t_c=2 t_d=3
V0 s0 0 PWL(0 {code_bit(code_a, 1)} {t_b} {code_bit(code_a, 1)} {t_b + 1n} {code_bit(code_b, 1)} {t_c} {code_bit(code_b, 1)} {t_c + 1n} {code_bit(code_c, 1)}
+ {t_d} {code_bit(code_c, 1)} {t_d + 1n} {code_bit(code_d, 1)})
V1 s1 0 PWL(0 {code_bit(code_a, 2)} {t_b} {code_bit(code_a, 2)} {t_b + 1n} {code_bit(code_b, 2)} {t_c} {code_bit(code_b, 2)} {t_c + 1n} {code_bit(code_c, 2)}
+ {t_d} {code_bit(code_c, 2)} {t_d + 1n} {code_bit(code_d, 2)})
V2 s2 0 PWL(0 {code_bit(code_a, 4)} {t_b} {code_bit(code_a, 4)} {t_b + 1n} {code_bit(code_b, 4)} {t_c} {code_bit(code_b, 4)} {t_c + 1n} {code_bit(code_c, 4)}
+ {t_d} {code_bit(code_c, 4)} {t_d + 1n} {code_bit(code_d, 4)})
V3 s3 0 PWL(0 {code_bit(code_a, 8)} {t_b} {code_bit(code_a, 8)} {t_b + 1n} {code_bit(code_b, 8)} {t_c} {code_bit(code_b, 8)} {t_c + 1n} {code_bit(code_c, 8)}
+ {t_d} {code_bit(code_c, 8)} {t_d + 1n} {code_bit(code_d, 8)})
V4 s4 0 PWL(0 {code_bit(code_a, 16)} {t_b} {code_bit(code_a, 16)} {t_b + 1n} {code_bit(code_b, 16)} {t_c} {code_bit(code_b, 16)} {t_c + 1n} {code_bit(code_c, 16)}
+ {t_d} {code_bit(code_c, 16)} {t_d + 1n} {code_bit(code_d, 16)})
R0 s0 THR0 50
R1 s1 THR1 50
R2 s2 THR2 50
R3 s3 THR3 50
R4 s4 THR4 50
.ends code_steps

* reset released at t_release, TEST static, READ and SDI low, each through 50 ohm
.subckt control_pins RST_N TEST READ SDI t_release=1u test=0
VRST s_rst 0 PWL(0 0 {t_release} 0 {t_release + 0.5n} {vddd})
VTEST s_test 0 {test*vddd}
VREAD s_read 0 0
VSDI s_sdi 0 0
RRST s_rst RST_N 50
RTEST s_test TEST 50
RREAD s_read READ 50
RSDI s_sdi SDI 50
.ends control_pins

* ZREF loop pins of the channel alone, through 50 ohm, in the running state: precharge and fast
* trim and hold off, so the operating point settles the slow loop
.subckt loop_pins ZPRE ZFAST ZHOLD
VPRE s_pre 0 0
VFAST s_fast 0 0
VHOLD s_hold 0 0
RPRE s_pre ZPRE 50
RFAST s_fast ZFAST 50
RHOLD s_hold ZHOLD 50
.ends loop_pins

* heron_ctrl's start-up sequence replayed for the channel alone: RST_N low from 1.0 to 1.1 us,
* then precharge, trim, a two-clock handover, settle, and the hold after CLR. With event=1 a 130 k
* event at 2.6 us arms in the trim, and the replay reruns the trim as heron_ctrl does.
.subckt start_sequence RSTA CLR ZPRE ZFAST ZHOLD event=0
* sequence without an event, release at 1.1 us: CLR low for the trim, ZHOLD high one clock after
* ZFAST falls, RSTA low one clock later, CLR held 128 clocks, ZHOLD 50 clocks more
VRSTA_A rsta_a 0 PWL(0 0 1u 0 1.0005u {vddd} 3.14u {vddd} 3.1405u 0)
VCLR_A clr_a 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0 1u 0 1.0005u {vddd} 2.12u {vddd} 2.1205u 0 3.12u 0
+ 3.1205u {vddd} 4.42u {vddd} 4.4205u 0)
VPRE_A pre_a 0 PWL(0 0 1u 0 1.0005u {vddd} 2.12u {vddd} 2.1205u 0)
VFAST_A fast_a 0 PWL(0 0 2.12u 0 2.1205u {vddd} 3.12u {vddd} 3.1205u 0)
VHOLD_A hold_a 0 PWL(0 0 1u 0 1.0005u {vddd} 2.12u {vddd} 2.1205u 0 3.13u 0 3.1305u {vddd} 4.92u {vddd}
+ 4.9205u 0)

* the same with the event at 2.6 us, which arms at about 2.64 us: the trim stops at 2.665 us and
* runs again from 3.305 to 4.305 us
VRSTA_B rsta_b 0 PWL(0 0 1u 0 1.0005u {vddd} 4.325u {vddd} 4.3255u 0)
VCLR_B clr_b 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0 1u 0 1.0005u {vddd} 2.12u {vddd} 2.1205u 0 2.665u 0
+ 2.6655u {vddd} 3.305u {vddd} 3.3055u 0 4.305u 0 4.3055u {vddd} 5.605u {vddd} 5.6055u 0)
VPRE_B pre_b 0 PWL(0 0 1u 0 1.0005u {vddd} 2.12u {vddd} 2.1205u 0)
VFAST_B fast_b 0 PWL(0 0 2.12u 0 2.1205u {vddd} 2.665u {vddd} 2.6655u 0 3.305u 0 3.3055u {vddd} 4.305u {vddd}
+ 4.3055u 0)
VHOLD_B hold_b 0 PWL(0 0 1u 0 1.0005u {vddd} 2.12u {vddd} 2.1205u 0 2.665u 0 2.6655u {vddd} 3.305u {vddd}
+ 3.3055u 0 4.315u 0 4.3155u {vddd} 6.105u {vddd} 6.1055u 0)

* the transient's sequence, through 50 ohm
ERSTA_A s_rsta_a 0 rsta_a 0 {1 - event}
ERSTA_B s_rsta s_rsta_a rsta_b 0 {event}
ECLR_A s_clr_a 0 clr_a 0 {1 - event}
ECLR_B s_clr s_clr_a clr_b 0 {event}
EPRE_A s_pre_a 0 pre_a 0 {1 - event}
EPRE_B s_pre s_pre_a pre_b 0 {event}
EFAST_A s_fast_a 0 fast_a 0 {1 - event}
EFAST_B s_fast s_fast_a fast_b 0 {event}
EHOLD_A s_hold_a 0 hold_a 0 {1 - event}
EHOLD_B s_hold s_hold_a hold_b 0 {event}
RRSTA s_rsta RSTA 50
RCLR s_clr CLR 50
RPRE s_pre ZPRE 50
RFAST s_fast ZFAST 50
RHOLD s_hold ZHOLD 50
.ends start_sequence

* sensor, 12 pF
CDET in 0 12p

* HIT load beside the logic input
CHIT hit 0 50f

* detector current pulse: 1 ns linear rise, 40 ns exponential decay, charge of ne electrons
.subckt detector_pulse OUT t0=1u ne=115000
.param ipeak={ne*1.602177e-19/40.5e-9}
BDET 0 OUT I={time < t0 ? 0 : (time < t0 + 1n ? ipeak*(time - t0)/1n : ipeak*exp(-(time - t0 - 1n)/40n))}
.ends detector_pulse

* levels above the leaf cells (the drawn core is a leaf, from its extraction)
.include $ROOT/cells/shaper_lp.spice
.include $ROOT/cells/shaper_bq.spice
.include $ROOT/cells/channel.spice
.include $ROOT/cells/heron.spice
