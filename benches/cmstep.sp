Binquad cmstep bench
* ------------------------------------------------------------------
* cmstep.sp   source common-mode step after settle, stage recovery
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.45 target=0 tend=100u

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential, common mode stepped to its target level 1 us into the run
vcm   cm   0  pwl(0 {incm*vdd} 1u {incm*vdd} 1.01u {target*vdd})
rsp   cm   inp 50
rsn   cm   inn 50

* filter and ADC sampling capacitors
xdut  inp inn outp outn wide vdd 0  binquad
cadcp outp 0 2p
cadcn outn 0 2p

* The operating point starts from a charged settle timer. Without this hint
* Newton's method fell into ngspice's transient fallback with settle high.
.nodeset v(xdut.xbias.timer)=1.0

* As in the startup bench, the step collapsed at a settle edge with a 1 pA
* current tolerance. With the constant-gm Gm bias it also collapsed there at
* slow_cold in 100 ns steps (the first fall of settle after the step to 0 and
* to 0.4 VDD), so the steps are held to 50 ns with a truncation tolerance of
* 1, as in the startup bench. 100 us judge a recovery of up to 20 us and hold
* it for 80 us more.
.options abstol=1e-11 trtol=1
.tran 20n {tend} 0 50n

.control
set num_threads=1

* The start-up operating point, polished by Newton's method from its nodes
op
wrnodev keep_op.ic
shell sh $ROOT/benches/keep_op.sh
source keep_op.cir

run

* stage common modes back near their references, and still there at the end
let vcc = v(vdd)
let icm_bad = (abs((v(xdut.vgp) + v(xdut.vgn)) / 2 - v(xdut.vicm)) gt 30m) or (abs((v(xdut.xbiquad.vgp) + v(xdut.xbiquad.vgn)) / 2 - v(xdut.vicm)) gt 30m)
let ocm_bad = (abs((v(xdut.tp) + v(xdut.tn)) / 2 - vcc / 2) gt 10m) or (abs((v(outp) + v(outn)) / 2 - vcc / 2) gt 10m)
let bad = icm_bad or ocm_bad
let final = length(time) - 1
let tia_out_max = vecmax((v(xdut.tp) + v(xdut.tn)) / 2)
print tia_out_max
if bad[final] > 0
  echo "not recovered at the end of the run"
else
  let recover_us = (vecmax(time * bad) - 1.01e-6) * 1e6
  if recover_us < 0
    let recover_us = 0
  end
  print recover_us
end
.endc
.end
