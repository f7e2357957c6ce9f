Binquad im3 bench
* ------------------------------------------------------------------
* im3.sp   in-band two-tone at full output swing, both modes
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5 narrow_only=0 tone_vp=0.3
.csparam narrow_only={narrow_only}
.csparam tone_vp={tone_vp}

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential, two tones
vcm   cm   0  {incm*vdd}
vp1   sp   mp dc 0 ac 0.5     sin(0 0 1.0meg)
vp2   mp   cm dc 0            sin(0 0 1.2meg)
vn1   sn   mn dc 0 ac 0.5 180 sin(0 0 1.0meg)
vn2   mn   cm dc 0            sin(0 0 1.2meg)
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

let supply = @vdd[dc]

* later analyses start from this operating point
op
wrnodev keep_op.ic
shell sh $ROOT/benches/keep_op.sh
source keep_op.cir

* mode and tones by alter

* size each tone for tone_vp differential at the output (0.3 V peak at
* full scale), then run 5 us to settle and a 5 us window, which holds whole
* periods of both tones and both products. At typ, 4 ns steps give the 2 ns
* steps' figure within 0.01 dB, and reltol 1e-5 moves it by under 0.01 dB.
* narrow_only=1 leaves the wide mode out, and tone_vp sweeps the level, both
* for runs outside sign-off
foreach level 0 1
  if $level = 0 or narrow_only = 0
    let wide_level = $level * supply
    alter vwide dc = $&wide_level
    alter @vp1[sin] = [ 0 0 1.0meg ]
    alter @vp2[sin] = [ 0 0 1.2meg ]
    alter @vn1[sin] = [ 0 0 1.0meg ]
    alter @vn2[sin] = [ 0 0 1.2meg ]
    ac lin 3 1.0meg 1.2meg
    let h = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
    let half1 = tone_vp / 2 / h[0]
    let half2 = tone_vp / 2 / h[2]
    let minus1 = -half1
    let minus2 = -half2
    alter @vp1[sin] = [ 0 $&half1 1.0meg ]
    alter @vp2[sin] = [ 0 $&half2 1.2meg ]
    alter @vn1[sin] = [ 0 $&minus1 1.0meg ]
    alter @vn2[sin] = [ 0 $&minus2 1.2meg ]
    tran 4n 10u 0 4n
    if $level = 0
      write im3_narrow.raw v(outp) v(outn)
    else
      write im3_wide.raw v(outp) v(outn)
    end
  end
end
.endc
.end
