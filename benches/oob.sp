Binquad oob bench
* ------------------------------------------------------------------
* oob.sp   out-of-band intercept, tones at 20 and 38 MHz, narrow
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5 tone=0.0316

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential, two tones of -30 dBVp each, later -24 dBVp
vcm   cm   0  {incm*vdd}
vp1   sp   mp dc 0 ac 0.5     sin(0 {tone/2} 20meg)
vp2   mp   cm dc 0            sin(0 {tone/2} 38meg)
vn1   sn   mn dc 0 ac 0.5 180 sin(0 {-tone/2} 20meg)
vn2   mn   cm dc 0            sin(0 {-tone/2} 38meg)
rsp   sp   inp 50
rsn   sn   inn 50

* filter and ADC sampling capacitors
xdut  inp inn outp outn wide vdd 0  binquad
cadcp outp 0 2p
cadcn outn 0 2p

* The operating point starts from a charged settle timer. Without this hint
* Newton's method fell into ngspice's transient fallback with settle high.
.nodeset v(xdut.xbias.timer)=1.0

.control
set num_threads=1

* later analyses start from this operating point
op
wrnodev keep_op.ic
shell sh $ROOT/benches/keep_op.sh
source keep_op.cir

* gain at the product's frequency
ac lin 1 2meg 2meg
write oob_ac.raw v(outp) v(outn) v(inp) v(inn)

* two tones at -30 and then -24 dBVp, 1 us to settle and a 1 us window
* The step is held at 0.25 ns, where neither this tolerance nor a tenfold
* tighter one shortens it more than a few times. A step that the tolerance
* varies leaves a numerical product beside the real one, which moved the
* intercept at -24 dBVp by 2.4 dB.
tran 0.25n 2u 0 0.25n
write oob_low.raw v(outp) v(outn) v(inp) v(inn)

* 6 dB up, by alter so that the nodesets stay
let half = 0.0632 / 2
let minus = -half
alter @vp1[sin] = [ 0 $&half 20meg ]
alter @vp2[sin] = [ 0 $&half 38meg ]
alter @vn1[sin] = [ 0 $&minus 20meg ]
alter @vn2[sin] = [ 0 $&minus 38meg ]
tran 0.25n 2u 0 0.25n
write oob_high.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
