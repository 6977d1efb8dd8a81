HERON zero-crossing reference after a reset, against its operating point
* The channel runs alone from its operating point with the reference loop settled. RST_N is low
* from 1.0 to 1.1 us, and the bench replays heron_ctrl's start-up sequence on RSTA, CLR, ZPRE,
* ZFAST and ZHOLD from its release (precharge, trim, a two-clock handover, settle, then the hold
* after CLR). ZREF must come back within 0.1 mV of its operating point from 10 to 40 us after the
* release. The second transient adds a 130 k event inside the trim: it arms, and the sequence
* replays heron_ctrl's rerun of the trim (64 clocks with the trim off and CLR high, then a full
* trim). The deck checks that ARM did rise there, since the replay assumes it.
.include $ROOT/benches/include/harness.spice
.param event=0
XCODE thr0 thr1 thr2 thr3 thr4 code_pins code=10
VINJ inj_src 0 0
RINJ inj_src inj 50

XSEQ rsta clr zpre zfast zhold start_sequence event={event}

XTRIM in detector_pulse t0=2.6u ne={130000*event}

XDUT in inj ibias thr0 thr1 thr2 thr3 thr4 clr rsta zpre zfast zhold arm hit vdda vddd 0 channel

.control
set num_threads=1
save xdut.zref xdut.vbl arm
let deviations = vector(2)
let arms = vector(2)
let k = 0
while k < 2
  alterparam event = $&k
  reset

  * The harness clock drives nothing here, but ZREF moves by up to 2 uV with the time steps through
  * the sequence, so the clock's corners still set the steps there. It runs for 620 periods (to
  * 6.2 us) at no swing, and then the loop only settles. A reset brings back the whole clock.
  alter @vclk[pulse] = [ 0 0 5n 0.5n 0.5n 4.5n 10n 620 ]
  tran 1n 41.1u 0 20n
  let zref_offset = v(xdut.zref) - v(xdut.vbl)
  meas tran settled find zref_offset at=0.9u
  meas tran highest max zref_offset from=11.1u to=41.1u
  meas tran lowest min zref_offset from=11.1u to=41.1u
  meas tran at_10us find zref_offset at=11.1u
  meas tran at_40us find zref_offset at=41u
  let deviations[k] = 1e3*max(abs(highest - settled), abs(lowest - settled))
  let arm_in_trim = vecmax((v(arm) gt 0.9)*(time gt 2.6u)*(time lt 2.7u))
  let arms[k] = arm_in_trim
  let offset_10us_uv = 1e6*(at_10us - settled)
  let offset_40us_uv = 1e6*(at_40us - settled)
  let settled_mv = 1e3*settled
  echo "run $&k: operating point $&settled_mv mV, at 10 us $&offset_10us_uv uV, at 40 us $&offset_40us_uv uV"
  destroy all
  let k = k + 1
end
let startup_zref_mv = deviations[0]
let trim_event_zref_mv = deviations[1]
let errors = (arms[0] ne 0) + (arms[1] ne 1)
echo "startup_zref_mv_quiet = $&startup_zref_mv"
echo "startup_zref_mv_trim_event = $&trim_event_zref_mv"
echo "errors = $&errors"
if errors eq 0
  let startup_zref_mv = vecmax(deviations)
  echo "startup_zref_mv = $&startup_zref_mv"
end
.endc
.end
