Preamplifier loop stability, return ratio of the input device
.param cdet=12p

* supplies and bias
VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
Xbias ibias vbp vbpc vbnc vrst vref_csa vbl ib_lp ib_bq ib_arm ib_zc ib_dac vdda 0 bias

* stand-in diode loads on the bias outputs
XDLP ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDBQ ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDZC ib_zc ib_zc 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDARM ib_arm ib_arm 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDDAC ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sensor and injection capacitor
CDET in 0 {cdet}
XCINJ inj in sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
VINJ inj 0 0

* preamplifier, start-up switch open, PZ on a virtual-ground stand-in at VREF_CSA
VRSTA rsta 0 0
EPZ pz 0 vref_csa 0 1
Xcsa in csa_out pz vbp vbpc vbnc vrst rsta vdda 0 csa

* The loop closes inside the cell (Cf, Mf and the input gates share IN), so it
* cannot be opened from outside. We take Bode's return ratio of the input
* device instead: a shunt current into its drain node gives H = v(in)/i, and
* T = gm*H/(1 - gm*H). Nothing is broken, so the DC point and loading are exact.
ITEST 0 xcsa.n1 dc 0 ac 1

.control
set num_threads=1
op
let gm1 = @m.xcsa.xm1a.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1b.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1c.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1d.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1e.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1f.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1g.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1h.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1i.msky130_fd_pr__nfet_01v8[gm] + @m.xcsa.xm1j.msky130_fd_pr__nfet_01v8[gm]
let gm1_ms = gm1*1000
echo "csa_gm1_ms = $&gm1_ms"

* The low end of T is ill-conditioned because gm*H lies within 1/T of one, so
* the sweep starts at 100 kHz and the phase is read wrapped.
ac dec 100 100k 10g
let gh = op1.gm1*v(in)
let loop = gh/(1 - gh)
let loop_db = db(loop)
let loop_ph = 180/pi*ph(loop)
meas ac csa_ugf when loop_db=0 fall=1
meas ac csa_ph_ugf find loop_ph at=csa_ugf
let csa_pm_deg = 180 - abs(csa_ph_ugf)
let csa_ugf_mhz = csa_ugf/1e6
echo "csa_ugf_mhz = $&csa_ugf_mhz"
echo "csa_pm_deg = $&csa_pm_deg"
.endc
.end
