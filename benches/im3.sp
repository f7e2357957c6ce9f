Binquad im3 bench
* ------------------------------------------------------------------
* im3.sp   in-band two-tone at full output swing, both modes
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5 mode=0 tone1=0 tone2=0 narrow_only=0
.csparam narrow_only={narrow_only}

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  {mode*vdd}

* mixer, 100 ohm differential, two tones
vcm   cm   0  {incm*vdd}
vp1   sp   mp dc 0 ac 0.5     sin(0 {tone1/2} 1.0meg)
vp2   mp   cm dc 0            sin(0 {tone2/2} 1.2meg)
vn1   sn   mn dc 0 ac 0.5 180 sin(0 {-tone1/2} 1.0meg)
vn2   mn   cm dc 0            sin(0 {-tone2/2} 1.2meg)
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

* size each tone for 0.3 V peak differential at the output, then run
* narrow_only=1 leaves the wide mode out, for sweeps outside sign-off
foreach level 0 1
  if $level = 0 or narrow_only = 0
    alterparam mode=$level
    alterparam tone1=0
    alterparam tone2=0
    reset
    ac lin 3 1.0meg 1.2meg
    let h = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
    let a1 = 0.3 / h[0]
    let a2 = 0.3 / h[2]
    alterparam tone1=$&a1
    alterparam tone2=$&a2
    reset
    tran 2n 15u 0 2n
    if $level = 0
      write im3_narrow.raw v(outp) v(outn)
    else
      write im3_wide.raw v(outp) v(outn)
    end
  end
end
.endc
.end
