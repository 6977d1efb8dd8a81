HERON charge that one event leaves in the zero-crossing reference
* The channel's blocks are instantiated here as in the channel, so that ZREF can be held at its
* settled value by a source. Whatever one event pushes into ZREF then flows into that source, and
* its integral over 50 us is the charge that the loop would have to remove. The capacitive parts
* (the hold capacitor on VBL, the input pair's gate) integrate to zero once SHOUT and VBL return.
* A 60 k event at code 10 starts at 1 us and a 130 k event at code 0 at 51 us. CLR and ZHOLD
* replay heron_ctrl: CLR 20 ns long about 25 ns after the edge, ZHOLD from CLR until hold_ns after.
.include $ROOT/benches/include/harness.spice
.param hold_ns=500

* The charge sought is a few hundred aC beside tens of fC that the gate coupling moves and
* returns, so the time step is held to charges and currents far under the defaults.
.option chgtol=1e-18 abstol=1e-14
XCODE thr0 thr1 thr2 thr3 thr4 code_steps code_a=10 code_b=0 t_b=50u
XLOOP zpre zfast zhold_unused loop_pins
VINJ inj_src 0 0
RINJ inj_src inj 50
VRSTA rsta_src 0 0
RRSTA rsta_src rsta 50

VCLR clr_src 0 PWL(0 {vddd} 0.5u {vddd} 0.5005u 0 1.19u 0 1.1905u {vddd} 1.21u {vddd} 1.2105u 0
+ 51.19u 0 51.1905u {vddd} 51.21u {vddd} 51.2105u 0)
RCLR clr_src clr 50
VHOLD hold_src 0 PWL(0 0 1.19u 0 1.1905u {vddd} {1.21u + hold_ns*1n} {vddd} {1.2105u + hold_ns*1n} 0
+ 51.19u 0 51.1905u {vddd} {51.21u + hold_ns*1n} {vddd} {51.2105u + hold_ns*1n} 0)
RHOLD hold_src zhold 50

XP60 in detector_pulse t0=1u ne=60000
XP130 in detector_pulse t0=51u ne=130000

* the channel, as in its own subcircuit
XCINJ inj in sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
Xbias ibias vbp vbpc vbnc vrst vref_csa vbl ib_lp ib_bq ib_arm ib_zc ib_dac vdda 0 bias
Xcsa in csa_out pz vbp vbpc vbnc vrst rsta vdda 0 csa
Xlp pz lp_out vref_csa ib_lp vdda 0 shaper_lp
Xbq lp_out shout vbl ib_bq vdda 0 shaper_bq
Xdac thr0 thr1 thr2 thr3 thr4 vth vbl ib_dac vdda 0 threshold_dac
Xcore shout vbl vth clr zpre zfast zhold arm hit zref ib_arm ib_zc vdda vddd 0 core
CW_IN in 0 30f
CW_CSA_OUT csa_out 0 20f
CW_PZ pz 0 20f
CW_LP_OUT lp_out 0 20f
CW_SHOUT shout 0 40f
CW_VBL vbl 0 60f
CW_VTH vth 0 30f
CW_VREF vref_csa 0 30f

* ZREF's holding source, on VBL as its capacitor is, and open for the operating point
VZREF zref_held vbl 0
RZREF zref zref_held 1e15

.control
set num_threads=1
* no logic here, so the harness clock would only set the time step
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
op
let settled = v(zref) - v(vbl)
alter vzref dc = settled
alter rzref = 1
save i(vzref) hit arm shout vbl zref zhold
tran 1n 101u 0 20n
meas tran charge_60k integ i(vzref) from=0.9u to=50.9u
meas tran charge_130k integ i(vzref) from=50.9u to=100.9u
meas tran charge_rest integ i(vzref) from=0.1u to=0.9u
let rate_charge_60k_fc = 1e15*charge_60k
let rate_charge_130k_fc = 1e15*charge_130k
let rest_pa = 1e12*charge_rest/0.8u
let rate_charge_fc = max(abs(rate_charge_60k_fc), abs(rate_charge_130k_fc))
echo "rate_charge_60k_fc = $&rate_charge_60k_fc"
echo "rate_charge_130k_fc = $&rate_charge_130k_fc"
echo "rest_pa = $&rest_pa"
echo "rate_charge_fc = $&rate_charge_fc"
.endc
.end
