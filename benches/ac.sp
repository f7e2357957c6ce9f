Binquad ac bench
* ------------------------------------------------------------------
* ac.sp   passband gain and -3 dB corners in both modes
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential
vcm   cm   0  {incm*vdd}
vsp   sp   cm dc 0 ac 0.5
vsn   sn   cm dc 0 ac 0.5 180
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

* narrow
ac dec 40 10k 100meg
write ac_narrow.raw v(outp) v(outn) v(inp) v(inn)
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hdb = db(h)
meas ac gain_narrow_db find hdb at=100k
let edge = gain_narrow_db - 3
meas ac f3db_narrow when hdb=edge fall=1
let f3db_narrow_mhz = f3db_narrow / 1e6
print f3db_narrow_mhz
set narrow_corner = $&f3db_narrow

* wide
let supply = @vdd[dc]
alter vwide dc = $&supply
ac dec 40 10k 100meg
write ac_wide.raw v(outp) v(outn) v(inp) v(inn)
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hdb = db(h)
meas ac gain_wide_db find hdb at=100k
let edge = gain_wide_db - 3
meas ac f3db_wide when hdb=edge fall=1
let f3db_wide_mhz = f3db_wide / 1e6
let ratio = f3db_wide / $narrow_corner
print f3db_wide_mhz ratio
.endc
.end
