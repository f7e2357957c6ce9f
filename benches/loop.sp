Binquad OTA loop bench
* ------------------------------------------------------------------
* loop.sp   Tian's probe in the TIA's loops around the drawn OTA
* ------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/gm_cell.spice
.include ../cells/ota.spice
.include ../cells/cap_bank.spice
.include ../cells/tia.spice
.include ../cells/biquad.spice

.param incm=0.5

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential, quiet
vcm   cm   0  {incm*vdd}
rsp   cm   inp 50
rsn   cm   inn 50

* the chain as in the top cell, with the probe between the TIA's OTA and its feedback network
xbias    vocm vicm vbn vbn vbp vfeed vfeed vsink vsink vsink_tia vsink_tia ibp1 ibn1 ibp2 ibn2 vgp vgn settle vdd 0  bias
xgm      inp inn vgp vgn vbn vbp settle vdd 0  gm_cell
xtia     vgp vgn top ton tfp tfn vocm vicm vsink_tia ibp1 ibn1 settle wide vdd 0  tia
xbiquad  tfn tfp outp outn outp outn vocm vicm vsink ibp2 ibn2 settle wide vdd 0  biquad
cw_tp     tfp     0  40f
cw_tn     tfn     0  40f
cw_ibp1   ibp1    0  60f
cw_ibn1   ibn1    0  60f
cw_ibp2   ibp2    0  90f
cw_ibn2   ibn2    0  90f
cw_vocm   vocm    0  90f
cw_vicm   vicm    0  120f
cw_settle settle  0  150f
cadcp    outp 0 2p
cadcn    outn 0 2p

* charged settle timer as Newton's starting point
.nodeset v(xbias.timer)=1.0

* probe
vprobe_p  top tfp dc 0 ac 0
vprobe_n  ton tfn dc 0 ac 0
iprobe_p  0   top dc 0 ac 0
iprobe_n  0   ton dc 0 ac 0

.control
set num_threads=1

* The first operating point is the end of a 100 us start-up with a 10 us
* supply ramp, long enough for settle to fall, with no Newton iteration or
* stepping before it. gmin and source stepping ended in NaN or in a state
* with the settle timer held low, and ngspice's short default fallback
* leaves settle high.
optran 0 0 0 50n 100u 10u

let dm_pm_deg = 1000
let cm_pm_deg = 1000

* A gain margin of 1000 dB stands for a phase that stays above -180 deg up to
* 3 GHz. The gain margins are printed for review and no row holds them.
let dm_gain_margin_db = 1000
let cm_gain_margin_db = 1000
let supply = @vdd[dc]

* later analyses start from this operating point
op
wrnodev keep_op.ic
shell sh $ROOT/benches/keep_op.sh
source keep_op.cir

* probes and mode by alter

* polarity -1 is the differential loop, 1 the common-mode loop
foreach level 0 1
  let wide_level = $level * supply
  alter vwide dc = $&wide_level

  * A failed operating point falls back to a transient one, which can leave
  * settle high and the quasi-floating gates shorted; no margin then counts.
  op
  let settle_v = v(settle)
  let top_error = abs(v(top) - v(vocm))
  echo "mode $level: settle $&settle_v V, TIA output common mode off vocm by $&top_error V"
  if settle_v > 0.1 * supply
    let dm_pm_deg = -1
    let cm_pm_deg = -1
    let dm_gain_margin_db = -1
    let cm_gain_margin_db = -1
  end
  foreach polarity -1 1

    * voltage injection
    alter vprobe_p acmag = 1
    alter vprobe_n acmag = $polarity
    ac dec 20 10k 3g
    set first = $curplot
    let vx = (v(top) + $polarity * v(ton)) / 2
    let ix = (i(vprobe_p) + $polarity * i(vprobe_n)) / 2
    alter vprobe_p acmag = 0
    alter vprobe_n acmag = 0

    * current injection
    alter iprobe_p acmag = 1
    alter iprobe_n acmag = $polarity
    ac dec 20 10k 3g
    let vy = (v(top) + $polarity * v(ton)) / 2
    let iy = (i(vprobe_p) + $polarity * i(vprobe_n)) / 2
    alter iprobe_p acmag = 0
    alter iprobe_n acmag = 0

    * Tian's loop gain and its margin at the unity crossing
    let v1 = {$first}.vx
    let i1 = {$first}.ix
    let gain = -1 / (1 - 1 / (2 * (i1 * vy - v1 * iy) + v1 + iy))
    let gain_db = db(gain)
    let gain_phase = 180 / pi * cph(gain)
    let crossing = -1
    let phase_at = -1000
    meas ac crossing when gain_db=0 fall=1
    meas ac phase_at find gain_phase at=crossing
    let margin = 180 + phase_at
    echo "polarity $polarity mode $level: margin $&margin deg at $&crossing Hz"

    * gain margin where the phase first reaches -180 deg
    let phase_crossing = -1
    let gain_margin = 1000
    meas ac phase_crossing when gain_phase=-180 fall=1
    if phase_crossing > 0
      meas ac gain_at find gain_db at=phase_crossing
      let gain_margin = -gain_at
      echo "polarity $polarity mode $level: gain margin $&gain_margin dB at $&phase_crossing Hz"
    else
      echo "polarity $polarity mode $level: gain margin none, phase above -180 deg up to 3 GHz"
    end

    if $polarity < 0
      if margin < dm_pm_deg
        let dm_pm_deg = margin
      end
      if gain_margin < dm_gain_margin_db
        let dm_gain_margin_db = gain_margin
      end
    else
      if margin < cm_pm_deg
        let cm_pm_deg = margin
      end
      if gain_margin < cm_gain_margin_db
        let cm_gain_margin_db = gain_margin
      end
    end
  end
end
print dm_pm_deg dm_gain_margin_db cm_pm_deg cm_gain_margin_db
.endc
.end
