threshold DAC transfer over all 32 codes

VDD VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* bias cell with the bench's 10 uA reference: VBL divider and the IB_DAC sink
IBIAS 0 IBIAS 10u
Xbias IBIAS VBP VBPC VBNC VRST VREF_CSA VBL IB_LP IB_BQ IB_ARM IB_ZC IB_DAC VDDA 0 bias
XDLP IB_LP IB_LP 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDBQ IB_BQ IB_BQ 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDARM IB_ARM IB_ARM 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDZC IB_ZC IB_ZC 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* code inputs
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
RT0 T0 THR0 50
RT1 T1 THR1 50
RT2 T2 THR2 50
RT3 T3 THR3 50
RT4 T4 THR4 50

XDAC THR0 THR1 THR2 THR3 THR4 VTH VBL IB_DAC VDDA 0 threshold_dac

* arm comparator input pair, estimated
CVTH VTH 0 20f

.control
set num_threads=1
let step = vector(32)
let high = @vddd[dc]
let code = 0
while code < 32
  let rest = code
  let b0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b3 = rest - 2*floor(rest/2)
  let b4 = floor(rest/2)
  alter vt0 dc = b0*high
  alter vt1 dc = b1*high
  alter vt2 dc = b2*high
  alter vt3 dc = b3*high
  alter vt4 dc = b4*high
  op
  let step[code] = v(vth) - v(vbl)
  let code = code + 1
end

let lsb = (step[31] - step[0])/31
let worst = 0
let rising = 1
let k = 1
while k < 32
  let dnl = (step[k] - step[k-1])/lsb - 1
  if abs(dnl) > worst
    let worst = abs(dnl)
  end
  if step[k] <= step[k-1]
    let rising = 0
  end
  let k = k + 1
end
let lsb_mv = lsb*1000
let code0_mv = step[0]*1000
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&worst"
echo "monotonic = $&rising"
echo "code0_mv = $&code0_mv"

* the 32 levels, for the datasheet plot
echo "# code vth_minus_vbl_mv" > threshold_levels.txt
let code = 0
while code < 32
  let level_mv = step[code]*1000
  echo "$&code $&level_mv" >> threshold_levels.txt
  let code = code + 1
end
.endc
.end
