HERON loop stability: preamplifier, low-pass and bandpass stages
.param cdet=12p armed=0 iarm=2u

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
Xbias ibias vbp vbpc vbnc vrst vref_csa vbl ib_lp ib_bq ib_arm ib_zc ib_dac vdda 0 bias

* threshold DAC at code 0 for its constant current into VBL
XDAC 0 0 0 0 0 vth vbl ib_dac vdda 0 threshold_dac

* core control
* ARM low is the idle state, with CLR high and VTH 24 mV over VBL at code 0. For
* ARM high CLR is released and a bench sink takes iarm from VTH back into VBL,
* which puts VTH 56 mV under the baseline and sets ARM at DC.
VCLR clr_src 0 {vddd*(1 - armed)}
RCLR clr_src clr 50
ITHR vth vbl {armed*iarm}
RZPRE zpre 0 50
RZFAST zfast 0 50
RZHOLD zhold 0 50

* sensor and injection capacitor
CDET in 0 {cdet}
XCINJ inj in sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
VINJ inj 0 0

* preamplifier, start-up switch open, loaded by the shaper as in the channel
* The low-pass stage's input looks resistive above a few MHz (about 1/(Cp1 wt)),
* so the loop gain flattens near its crossover. With 1 pF this gives less phase
* margin than an ideal virtual ground on PZ would.
VRSTA rsta 0 0
Xcsa in csa_out pz vbp vbpc vbnc vrst rsta vdda 0 csa
XLP pz lp_out vref_csa ib_lp vdda 0 shaper_lp
XBQ lp_out shout vbl ib_bq vdda 0 shaper_bq

* SHOUT is loaded by the core itself. Its wide input pairs present 0.3 to 0.5 pF,
* which moves with the state of ARM and sets the bandpass loop's margin.
Xcore shout vbl vth clr zpre zfast zhold arm hit zref ib_arm ib_zc vdda vddd 0 core
CHIT hit 0 50f

* ZREF is tied to SHOUT through 1 MH, a short at DC and open above 100 Hz. With
* ARM high the integrators are blanked, and the operating point would leave ZREF
* where their output currents balance, hundreds of mV off, with the zero-crossing
* pair fully steered. In use ZREF holds its settled value while armed.
LZREF shout zref 1e6

* estimated wire loads
CW_IN in 0 30f
CW_CSA_OUT csa_out 0 20f
CW_PZ pz 0 20f
CW_LP_OUT lp_out 0 20f
CW_SHOUT shout 0 40f

.include $ROOT/cells/shaper_lp.spice
.include $ROOT/cells/shaper_bq.spice

* The loop closes inside the cell (Cf, Mf and the input gates share IN), so it
* cannot be opened from outside. We take Bode's return ratio of the input
* device instead: a shunt current into its drain node gives H = v(in)/i, and
* T = gm*H/(1 - gm*H). Nothing is broken, so the DC point and loading are exact.
ITEST 0 xcsa.n1 dc 0 ac 1

* low-pass and bandpass loops, each in a copy of its stage with the bias of its own
.param rcsa=50

* bias cell with the bench's 10 uA reference
ISBIAS 0 s_ibias 10u
XSbias s_ibias s_vbp s_vbpc s_vbnc s_vrst s_vref s_vbl s_ib_lp s_ib_bq s_ib_arm s_ib_zc s_ib_dac vdda 0 bias

* threshold DAC at code 0 for its constant current into VBL
XSDAC 0 0 0 0 0 s_vth s_vbl s_ib_dac vdda 0 threshold_dac
ISTHR s_vth s_vbl {armed*iarm}

* CSA_OUT stand-in behind Cpz
* A stiff source is the low-pass loop's worst case. Driven by the real
* preamplifier the loop keeps 20 to 25 degrees more phase margin.
VSCSA s_src 0 0.62
RSCSA s_src s_csa_out {rcsa}
XSCPZ s_csa_out s_lp_in sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2

* Middlebrook's double injection: a series voltage and a shunt current go in, in
* turn, at the op-amp output, which is not a one-way point (it drives the network
* and the next stage). Both sources are zero at DC, so the operating point and
* every load stay as in the channel.

* low-pass stage, opened at the op-amp output
XSLP s_lp_in s_lp_out s_lpa s_vref s_ib_lp vdda 0 shaper_lp_open
VSLPB s_lp_out s_lpa dc 0 ac 0
ISLPB 0 s_lp_out dc 0 ac 0

* bandpass stage, opened at the op-amp output
XSBQ s_lp_out s_shout s_bqa s_vbl s_ib_bq vdda 0 shaper_bq_open
VSBQB s_shout s_bqa dc 0 ac 0
ISBQB 0 s_shout dc 0 ac 0

* the core and the SHOUT wire, in the same state as the chain's
XScore s_shout s_vbl s_vth clr zpre zfast zhold s_arm s_hit s_zref s_ib_arm s_ib_zc vdda vddd 0 core
CSHIT s_hit 0 50f
LSZREF s_shout s_zref 1e6
CSW_SHOUT s_shout 0 40f

.control
set num_threads=1
save v(in) v(vddd) v(arm) v(s_arm) v(s_lp_out) v(s_lpa) i(vslpb) v(s_shout) v(s_bqa) i(vsbqb)

* every margin in both core states, ARM low (armed=0) and ARM high (armed=1)
let state = 0
while state < 2
  if state = 0
    set tag = low
  else
    set tag = high
  end
  alterparam armed=$&state
  reset

  * state check
  op
  set opplot = $curplot
  let arm_error = abs(v(arm) - state*v(vddd)) + abs(v(s_arm) - state*v(vddd))
  let arm_level = v(s_arm)
  echo "arm_{$tag}_v = $&arm_level"
  if arm_error > 0.2
    set arm_wrong = 1
  end
  let gm1 = @m.xcsa.xm1a.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1b.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1c.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1d.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1e.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1f.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1g.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1h.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1i.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1j.msky130_fd_pr__nfet_01v8[gm]
  let gm1_ms = gm1*1000
  set gm1_ms{$&state} = "$&gm1_ms"

  * preamplifier
  * The low end of T is ill-conditioned because gm*H lies within 1/T of one, so
  * the sweep starts at 100 kHz and the phase is read wrapped.
  ac dec 100 100k 10g
  let gh = {$opplot}.gm1*v(in)
  let loop = gh/(1 - gh)
  let loop_db = db(loop)
  let loop_ph = 180/pi*ph(loop)
  let csa_pm_deg = 0
  meas ac csa_ugf when loop_db=0 fall=last
  meas ac csa_ph_ugf find loop_ph at=csa_ugf
  let csa_pm_deg = 180 - abs(csa_ph_ugf)
  let csa_ugf_mhz = csa_ugf/1e6
  set csa_pm{$&state} = "$&csa_pm_deg"
  set csa_ugf{$&state} = "$&csa_ugf_mhz"
  echo "csa_pm_arm_{$tag}_deg = $&csa_pm_deg"

  * low-pass loop, voltage then current injection
  * The injections are switched with alter, since only their AC magnitudes change and a
  * reset would load the whole circuit again for the same operating point.
  alter @vslpb[acmag] = 1
  ac dec 40 10k 2g
  let lp_tv = -v(s_lpa)/v(s_lp_out)
  set lp_tv_plot = $curplot
  alter @vslpb[acmag] = 0
  alter @islpb[acmag] = 1
  ac dec 40 10k 2g
  let lp_ti = i(vslpb)/(1 - i(vslpb))
  alter @islpb[acmag] = 0

  * T = (Tv Ti - 1)/(Tv + Ti + 2); Tv = -v(op-amp side)/v(network side), and
  * Ti = -i1/i2 with i1 the current from the op-amp into the network and i2 the
  * network's whole current.
  let lp_t = ({$lp_tv_plot}.lp_tv*lp_ti - 1)/({$lp_tv_plot}.lp_tv + lp_ti + 2)
  let lp_mag = db(lp_t)
  let lp_ph = 180/pi*cph(lp_t)

  * phase margin at the last 0 dB crossing, phase referred to its low-frequency branch
  * Each margin starts at 0, so that a failed measure fails its row instead of
  * passing on the other state's figure.
  let lp_pm = 0
  meas ac lp_fc_hz when lp_mag=0 fall=last
  meas ac lp_ph_fc find lp_ph at=lp_fc_hz
  meas ac lp_ph_low find lp_ph at=10k
  let lp_pm = 180 + lp_ph_fc - 360*floor((lp_ph_low + 180)/360)
  let lp_fc_mhz = lp_fc_hz/1e6
  set lp_pm{$&state} = "$&lp_pm"
  set lp_fc{$&state} = "$&lp_fc_mhz"
  echo "lp_pm_arm_{$tag}_deg = $&lp_pm"

  * bandpass loop
  alter @vsbqb[acmag] = 1
  ac dec 40 10k 2g
  let bq_tv = -v(s_bqa)/v(s_shout)
  set bq_tv_plot = $curplot
  alter @vsbqb[acmag] = 0
  alter @isbqb[acmag] = 1
  ac dec 40 10k 2g
  let bq_ti = i(vsbqb)/(1 - i(vsbqb))
  alter @isbqb[acmag] = 0
  let bq_t = ({$bq_tv_plot}.bq_tv*bq_ti - 1)/({$bq_tv_plot}.bq_tv + bq_ti + 2)
  let bq_mag = db(bq_t)
  let bq_ph = 180/pi*cph(bq_t)
  let bq_pm = 0
  meas ac bq_fc_hz when bq_mag=0 fall=last
  meas ac bq_ph_fc find bq_ph at=bq_fc_hz
  meas ac bq_ph_low find bq_ph at=10k
  let bq_pm = 180 + bq_ph_fc - 360*floor((bq_ph_low + 180)/360)
  let bq_fc_mhz = bq_fc_hz/1e6
  set bq_pm{$&state} = "$&bq_pm"
  set bq_fc{$&state} = "$&bq_fc_mhz"
  echo "bq_pm_arm_{$tag}_deg = $&bq_pm"

  let state = state + 1
end

* worse state of each loop
* The row figures are left out when either core is not in its intended state, so
* that a margin taken with the wrong load fails its row instead of passing it.
if $?arm_wrong
  echo "ARM did not follow armed in both cores: no margin is reported"
else
  let csa_pm_deg = $csa_pm0
  let csa_ugf_mhz = $csa_ugf0
  if $csa_pm1 < csa_pm_deg
    let csa_pm_deg = $csa_pm1
    let csa_ugf_mhz = $csa_ugf1
  end
  let lp_pm_deg = $lp_pm0
  let lp_fc_mhz = $lp_fc0
  if $lp_pm1 < lp_pm_deg
    let lp_pm_deg = $lp_pm1
    let lp_fc_mhz = $lp_fc1
  end
  let bq_pm_deg = $bq_pm0
  let bq_fc_mhz = $bq_fc0
  if $bq_pm1 < bq_pm_deg
    let bq_pm_deg = $bq_pm1
    let bq_fc_mhz = $bq_fc1
  end
  echo "csa_gm1_ms = $gm1_ms0"
  echo "csa_ugf_mhz = $&csa_ugf_mhz"
  echo "csa_pm_deg = $&csa_pm_deg"
  echo "lp_pm_deg = $&lp_pm_deg"
  echo "bq_pm_deg = $&bq_pm_deg"
  echo "lp_crossover_mhz = $&lp_fc_mhz"
  echo "bq_crossover_mhz = $&bq_fc_mhz"
end
.endc
.end
