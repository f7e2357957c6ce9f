Binquad oob bench
* ------------------------------------------------------------------
* oob.sp   out-of-band intercept, tones at 20 and 38 MHz, narrow
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5 tone=0.0316

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential, two tones of -30 dBVp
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

* gain at the product's frequency
ac lin 1 2meg 2meg
write oob_ac.raw v(outp) v(outn) v(inp) v(inn)

* two tones
tran 0.5n 8u 0 0.5n
write oob_tran.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
