Binquad startup bench
* ------------------------------------------------------------------
* startup.sp   supply ramp from zero, each node against its reference
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param ramp_us=1 incm=0.5
.param core_stuck=5.9m
.param tend={ramp_us*1u + 110u}

* supply ramp and mode pin
vdd   vdd  0  dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
vwide wide 0  0

* mixer, 100 ohm differential, quiet, at its common mode
vcm   cm   0  {incm*vdd}
rsp   cm   inp 50
rsn   cm   inn 50

* run parameters as readable levels
vpar_ramp  par_ramp  0  {ramp_us}
vpar_stuck par_stuck 0  {core_stuck}
vpar_end   par_end   0  {tend}

* filter and ADC sampling capacitors
xdut  inp inn outp outn wide vdd 0  binquad
cadcp outp 0 2p
cadcn outn 0 2p

* The operating point starts from a charged settle timer. Without this hint
* Newton's method fell into ngspice's transient fallback with settle high.
.nodeset v(xdut.xbias.timer)=1.0

* The step collapsed at the settle edge at typ and fast_hot with a 1 pA
* current tolerance. With the constant-gm Gm bias it collapsed at slow_cold in
* 100 ns steps, at the fall of settle and in the ramp's common-mode ringing
* below 0.8 V, and at ss, bcs, 1.08 V, -40 C in 50 ns steps in that ringing.
* The steps are held to 50 ns, and a truncation tolerance of 1 in place of 7
* shortens them where the ringing needs it. 110 us after the ramp judge a
* settling of up to 100 us and leave 10 us for the idle current.
.options abstol=1e-11 trtol=1
.tran 50n {tend} 0 50n uic

.control
set num_threads=1

* supply ramp from zero. Under uic, Newton's method alone returns at once; the
* configuration's start-up operating point would run a whole start-up first,
* which this run does not use (same figures at typ without it).
optran 1 0 0 0 100u 10u
run
set ramp = $curplot
write startup.raw v(vdd) v(xdut.settle) v(xdut.tp) v(xdut.tn) v(outp) v(outn)

* each group but the QFG gates against its reference in the same run
let vcc = v(vdd)
let gm_bad = (abs(v(xdut.xgm.gate_np) - v(xdut.vbn)) gt 3m) or (abs(v(xdut.xgm.gate_nn) - v(xdut.vbn)) gt 3m)
let gm_bad = gm_bad or (abs(v(xdut.xgm.gate_pp) - v(xdut.vbp)) gt 3m) or (abs(v(xdut.xgm.gate_pn) - v(xdut.vbp)) gt 3m)
let gmc_bad = abs(v(xdut.xbias.gm_shift) - v(xdut.xbias.gm_rep)) gt 5m
let icm_bad = (abs((v(xdut.vgp) + v(xdut.vgn)) / 2 - v(xdut.vicm)) gt 30m) or (abs((v(xdut.xbiquad.vgp) + v(xdut.xbiquad.vgn)) / 2 - v(xdut.vicm)) gt 30m)
let ocm_bad = (abs((v(xdut.tp) + v(xdut.tn)) / 2 - vcc / 2) gt 10m) or (abs((v(outp) + v(outn)) / 2 - vcc / 2) gt 10m)
let core_bad = v(xdut.xbias.core_rb) lt vecmax(v(par_stuck))
let release_bad = v(xdut.settle) gt vcc / 2
let others_bad = gm_bad or gmc_bad or icm_bad or ocm_bad or core_bad or release_bad

* last moment each group was off, counted from the end of the ramp
let ramp_end = vecmax(v(par_ramp)) * 1e-6
let final = length(time) - 1
let gm_us = (vecmax(time * gm_bad) - ramp_end) * 1e6
let gmc_us = (vecmax(time * gmc_bad) - ramp_end) * 1e6
let icm_us = (vecmax(time * icm_bad) - ramp_end) * 1e6
let ocm_us = (vecmax(time * ocm_bad) - ramp_end) * 1e6
let core_us = (vecmax(time * core_bad) - ramp_end) * 1e6
let release_us = (vecmax(time * release_bad) - ramp_end) * 1e6
print gm_us gmc_us icm_us ocm_us core_us release_us

* A chain that has not settled has no figure, and its operating point is not
* looked for: from a core that never started, Newton's method fails.
let others_end_bad = others_bad[final]
if others_end_bad > 0
  echo "not settled at the end of the run"
else
  * Each QFG gate is judged against its bias node plus its own offset in the
  * operating point, which holds the pseudo-resistor's leakage. The offset
  * rather than the level is taken, so a transient fallback of the operating
  * point gives the bias node itself. Newton's method finds it from the run's
  * last point.
  wrnodev keep_op.ic
  shell sh $ROOT/benches/keep_op.sh
  source keep_op.cir
  op
  set reference = $curplot
  let qfg_tia_p = v(xdut.xtia.xota.qfg_p) - v(xdut.xtia.xota.qfg_bias)
  let qfg_tia_n = v(xdut.xtia.xota.qfg_n) - v(xdut.xtia.xota.qfg_bias)
  let qfg_biquad_p = v(xdut.xbiquad.xota.qfg_p) - v(xdut.xbiquad.xota.qfg_bias)
  let qfg_biquad_n = v(xdut.xbiquad.xota.qfg_n) - v(xdut.xbiquad.xota.qfg_bias)
  setplot $ramp
  let qfg_bad = (abs(v(xdut.xtia.xota.qfg_p) - v(xdut.xtia.xota.qfg_bias) - {$reference}.qfg_tia_p) gt 10m)
  let qfg_bad = qfg_bad or (abs(v(xdut.xtia.xota.qfg_n) - v(xdut.xtia.xota.qfg_bias) - {$reference}.qfg_tia_n) gt 10m)
  let qfg_bad = qfg_bad or (abs(v(xdut.xbiquad.xota.qfg_p) - v(xdut.xbiquad.xota.qfg_bias) - {$reference}.qfg_biquad_p) gt 10m)
  let qfg_bad = qfg_bad or (abs(v(xdut.xbiquad.xota.qfg_n) - v(xdut.xbiquad.xota.qfg_bias) - {$reference}.qfg_biquad_n) gt 10m)
  let qfg_us = (vecmax(time * qfg_bad) - ramp_end) * 1e6
  print qfg_us
  let bad = others_bad or qfg_bad
  let settle_us = (vecmax(time * bad) - ramp_end) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  let ends_bad = bad[final]
  if ends_bad > 0
    echo "not settled at the end of the run"
  else
    print settle_us
  end
end

* idle current over the last 10 us
let run_end = vecmax(v(par_end))
let window_start = run_end - 10u
meas tran idle_current avg i(vdd) from=window_start to=run_end
let idd_ma = -idle_current * 1e3
print idd_ma
.endc
.end
