HERON zero-crossing reference over 200 us after a reset, against its operating point
* As startup_zref without the event, run to 200 us after RST_N is released.
.include $ROOT/benches/include/harness.spice
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
VINJ inj_src 0 0
RINJ inj_src inj 50
XSEQ rsta clr zpre zfast zhold start_sequence event=0
XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
* no logic here, so the harness clock would only set the time step
alter @vclk[pulse] = [ 0 0 1 0.5n 0.5n 4.5n 10n ]
save xdut.zref xdut.vbl
tran 1n 201.2u 0 50n
let zref_offset = v(xdut.zref) - v(xdut.vbl)
meas tran settled find zref_offset at=0.9u
compose afters values 5 10 20 40 60 80 100 120 160 200
let k = 0
while k < 10
  let after = afters[k]
  let at = 1.1u + after*1u
  meas tran level find zref_offset at=$&at
  let off_uv = 1e6*(level - settled)
  echo "settle $&after us after release: ZREF $&off_uv uV from its operating point"
  let k = k + 1
end
meas tran highest max zref_offset from=11.1u to=201.1u
meas tran lowest min zref_offset from=11.1u to=201.1u
let settle_worst_mv = 1e3*max(abs(highest - settled), abs(lowest - settled))
echo "settle_worst_mv = $&settle_worst_mv"
.endc
.end
