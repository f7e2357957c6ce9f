Binquad function bench
* ------------------------------------------------------------------
* function.sp   in-band tone beside a 20 MHz blocker, narrow
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5 tone=0.01 blocker=0.1

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential, -40 dBVp at 1 MHz and -20 dBVp at 20 MHz
vcm   cm   0  {incm*vdd}
vp1   sp   mp sin(0 {tone/2} 1meg)
vp2   mp   cm sin(0 {blocker/2} 20meg)
vn1   sn   mn sin(0 {-tone/2} 1meg)
vn2   mn   cm sin(0 {-blocker/2} 20meg)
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

* The start-up operating point, polished by Newton's method from its nodes
op
wrnodev keep_op.ic
shell sh $ROOT/benches/keep_op.sh
source keep_op.cir

* 1.5 us to settle and a 1 us window. At typ a window from 1 to 2 us gives the
* figure of one from 2 to 6 us within 0.001 dB; 1 ns steps moved it 0.1 dB.
tran 0.5n 2.5u 0 0.5n
write function.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
