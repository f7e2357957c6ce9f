Binquad noise bench
* ------------------------------------------------------------------
* noise.sp   input-referred density at 1 MHz, narrow, source excluded
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5 spectrum=0
.csparam spectrum={spectrum}

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential; its resistance is kept out of the figure
vcm   cm   0  {incm*vdd}
vsrc  drive 0 dc 0 ac 1
esp   sp   cm drive 0  0.5
esn   sn   cm drive 0 -0.5
rsp   sp   inp 50 noisy=0
rsn   sn   inn 50 noisy=0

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

noise v(outp,outn) vsrc lin 1 1meg 1meg
setplot noise1
let vn_density = mean(inoise_spectrum)
let vn_1mhz_nv = vn_density * 1e9
print vn_1mhz_nv

* spectrum=1 adds a sweep for the datasheet's plot, outside sign-off
if spectrum = 1
  noise v(outp,outn) vsrc dec 10 10k 10meg
  setplot previous
  write noise.raw inoise_spectrum onoise_spectrum
end
.endc
.end
