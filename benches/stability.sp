Binquad stability bench
* ------------------------------------------------------------------
* stability.sp   Tian's probe in each stage's differential and common-mode loop
* ------------------------------------------------------------------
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

* the chain as in the top cell, with a probe between each OTA output and its feedback network
xbias    vocm vicm ndrv vbn vbp fdrv vfeed sdrv vsink idrv vsink_tia ibp1 ibn1 ibp2 ibn2 vgp vgn settle vdd 0  bias
xgm      inp inn vgp vgn vbn vbp settle vdd 0  gm_cell
xtia     vgp vgn top ton tfp tfn vocm vicm vsink_tia ibp1 ibn1 settle wide vdd 0  tia
xbiquad  tfn tfp bop bon outp outn vocm vicm vsink ibp2 ibn2 settle wide vdd 0  biquad
cw_tp     top     0  40f    $ wire estimate, TIA to biquad
cw_tn     ton     0  40f    $ wire estimate
cw_ibp1   ibp1    0  60f    $ wire estimate, bias block to the TIA's OTA
cw_ibn1   ibn1    0  60f    $ wire estimate
cw_ibp2   ibp2    0  90f    $ wire estimate, bias block to the biquad's OTA
cw_ibn2   ibn2    0  90f    $ wire estimate
cw_vocm   vocm    0  90f    $ wire estimate, both OTAs
cw_vicm   vicm    0  120f   $ wire estimate, both OTAs and the bias loops
cw_settle settle  0  150f   $ wire estimate, Gm cell and both OTAs
cadcp    outp 0 2p
cadcn    outn 0 2p

* The operating point starts from a charged settle timer. Without this hint
* Newton's method fell into ngspice's transient fallback with settle high.
.nodeset v(xbias.timer)=1.0

* probes, each switched on by alter in its turn
vtia_p    top  tfp        dc 0 ac 0
vtia_n    ton  tfn        dc 0 ac 0
itia_p    0    top        dc 0 ac 0
itia_n    0    ton        dc 0 ac 0
vbq_p     bop  outp       dc 0 ac 0
vbq_n     bon  outn       dc 0 ac 0
ibq_p     0    bop        dc 0 ac 0
ibq_n     0    bon        dc 0 ac 0
vrep      sdrv vsink      dc 0 ac 0
irep      0    sdrv       dc 0 ac 0
vgmb      ndrv vbn        dc 0 ac 0
igmb      0    ndrv       dc 0 ac 0
vicm_loop idrv vsink_tia  dc 0 ac 0
iicm_loop 0    idrv       dc 0 ac 0
vgmc      fdrv vfeed      dc 0 ac 0
igmc      0    fdrv       dc 0 ac 0

.control
set num_threads=1
let supply = @vdd[dc]

* Figures are made before any analysis, so that every later plot sees them.
let settle_bad = 0
let replica_pm_deg = -1
let gm_bias_pm_deg = -1
let icm_pm_deg = -1
let constant_gm_pm_deg = -1
let tia_dm_pm_deg = 1000
let tia_cm_pm_deg = 1000
let biquad_dm_pm_deg = 1000
let biquad_cm_pm_deg = 1000

* A gain margin of 1000 dB stands for a phase that stays above -180 deg up to
* 3 GHz. The gain margins are printed for review and no row holds them.
let replica_gain_margin_db = 1000
let gm_bias_gain_margin_db = 1000
let icm_gain_margin_db = 1000
let constant_gm_gain_margin_db = 1000
let tia_dm_gain_margin_db = 1000
let tia_cm_gain_margin_db = 1000
let biquad_dm_gain_margin_db = 1000
let biquad_cm_gain_margin_db = 1000

* probes and mode by alter

* ----------------------------------------------------------------
* bias loops, narrow mode
* ----------------------------------------------------------------

* An operating point with settle still high has the Gm and quasi-floating
* gates shorted to their bias, and no margin then counts.
op
let settle_v = v(settle)
echo "narrow: settle $&settle_v V"
if settle_v > 0.1 * supply
  let settle_bad = 1
end

* later analyses start from this operating point
wrnodev keep_op.ic
shell sh $ROOT/benches/keep_op.sh
source keep_op.cir

* 3 is the sink replica with the biquad sink gates on it, 4 the Gm replica
* with every Gm gate, 5 the input common-mode loop with the TIA sink gates,
* 6 the constant-gm loop
foreach stage 3 4 5 6
  if $stage = 3
    set vprobe = vrep
    set iprobe = irep
    set node = sdrv
  end
  if $stage = 4
    set vprobe = vgmb
    set iprobe = igmb
    set node = ndrv
  end
  if $stage = 5
    set vprobe = vicm_loop
    set iprobe = iicm_loop
    set node = idrv
  end
  if $stage = 6
    set vprobe = vgmc
    set iprobe = igmc
    set node = fdrv
  end

  * voltage injection
  alter $vprobe acmag = 1
  ac dec 20 100 3g
  set first = $curplot
  let vx = v($node)
  let ix = i($vprobe)
  alter $vprobe acmag = 0

  * current injection
  alter $iprobe acmag = 1
  ac dec 20 100 3g
  let vy = v($node)
  let iy = i($vprobe)
  alter $iprobe acmag = 0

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
  echo "loop $stage: margin $&margin deg at $&crossing Hz"

  * gain margin where the phase first reaches -180 deg
  let phase_crossing = -1
  let gain_margin = 1000
  meas ac phase_crossing when gain_phase=-180 fall=1
  if phase_crossing > 0
    meas ac gain_at find gain_db at=phase_crossing
    let gain_margin = -gain_at
    echo "loop $stage: gain margin $&gain_margin dB at $&phase_crossing Hz"
  else
    echo "loop $stage: gain margin none, phase above -180 deg up to 3 GHz"
  end
  if $stage = 3
    let replica_pm_deg = margin
    let replica_gain_margin_db = gain_margin
  end
  if $stage = 4
    let gm_bias_pm_deg = margin
    let gm_bias_gain_margin_db = gain_margin
  end
  if $stage = 5
    let icm_pm_deg = margin
    let icm_gain_margin_db = gain_margin
  end
  if $stage = 6
    let constant_gm_pm_deg = margin
    let constant_gm_gain_margin_db = gain_margin
  end
end

* ----------------------------------------------------------------
* stage loops, both modes
* ----------------------------------------------------------------

* loop 1 is the TIA, 2 the biquad; polarity -1 is differential, 1 common mode
foreach level 0 1
  let wide_level = $level * supply
  alter vwide dc = $&wide_level
  op
  let settle_v = v(settle)
  echo "mode $level: settle $&settle_v V"
  if settle_v > 0.1 * supply
    let settle_bad = 1
  end
  foreach stage 1 2
    if $stage = 1
      set stem = tia
      set node = to
    else
      set stem = bq
      set node = bo
    end
    foreach polarity -1 1

      * voltage injection
      alter v{$stem}_p acmag = 1
      alter v{$stem}_n acmag = $polarity
      ac dec 20 10k 3g
      set first = $curplot
      let vx = (v({$node}p) + $polarity * v({$node}n)) / 2
      let ix = (i(v{$stem}_p) + $polarity * i(v{$stem}_n)) / 2
      alter v{$stem}_p acmag = 0
      alter v{$stem}_n acmag = 0

      * current injection
      alter i{$stem}_p acmag = 1
      alter i{$stem}_n acmag = $polarity
      ac dec 20 10k 3g
      let vy = (v({$node}p) + $polarity * v({$node}n)) / 2
      let iy = (i(v{$stem}_p) + $polarity * i(v{$stem}_n)) / 2
      alter i{$stem}_p acmag = 0
      alter i{$stem}_n acmag = 0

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
      echo "loop $stage polarity $polarity mode $level: margin $&margin deg at $&crossing Hz"

      * gain margin where the phase first reaches -180 deg
      let phase_crossing = -1
      let gain_margin = 1000
      meas ac phase_crossing when gain_phase=-180 fall=1
      if phase_crossing > 0
        meas ac gain_at find gain_db at=phase_crossing
        let gain_margin = -gain_at
        echo "loop $stage polarity $polarity mode $level: gain margin $&gain_margin dB at $&phase_crossing Hz"
      else
        echo "loop $stage polarity $polarity mode $level: gain margin none, phase above -180 deg up to 3 GHz"
      end

      if $stage = 1
        if $polarity < 0
          if margin < tia_dm_pm_deg
            let tia_dm_pm_deg = margin
          end
          if gain_margin < tia_dm_gain_margin_db
            let tia_dm_gain_margin_db = gain_margin
          end
        else
          if margin < tia_cm_pm_deg
            let tia_cm_pm_deg = margin
          end
          if gain_margin < tia_cm_gain_margin_db
            let tia_cm_gain_margin_db = gain_margin
          end
        end
      else
        if $polarity < 0
          if margin < biquad_dm_pm_deg
            let biquad_dm_pm_deg = margin
          end
          if gain_margin < biquad_dm_gain_margin_db
            let biquad_dm_gain_margin_db = gain_margin
          end
        else
          if margin < biquad_cm_pm_deg
            let biquad_cm_pm_deg = margin
          end
          if gain_margin < biquad_cm_gain_margin_db
            let biquad_cm_gain_margin_db = gain_margin
          end
        end
      end
    end
  end
end
if settle_bad
  let replica_pm_deg = -1
  let gm_bias_pm_deg = -1
  let icm_pm_deg = -1
  let constant_gm_pm_deg = -1
  let tia_dm_pm_deg = -1
  let tia_cm_pm_deg = -1
  let biquad_dm_pm_deg = -1
  let biquad_cm_pm_deg = -1
  let replica_gain_margin_db = -1
  let gm_bias_gain_margin_db = -1
  let icm_gain_margin_db = -1
  let constant_gm_gain_margin_db = -1
  let tia_dm_gain_margin_db = -1
  let tia_cm_gain_margin_db = -1
  let biquad_dm_gain_margin_db = -1
  let biquad_cm_gain_margin_db = -1
end
print replica_pm_deg replica_gain_margin_db gm_bias_pm_deg gm_bias_gain_margin_db icm_pm_deg icm_gain_margin_db
print constant_gm_pm_deg constant_gm_gain_margin_db
print tia_dm_pm_deg tia_dm_gain_margin_db tia_cm_pm_deg tia_cm_gain_margin_db
print biquad_dm_pm_deg biquad_dm_gain_margin_db biquad_cm_pm_deg biquad_cm_gain_margin_db
.endc
.end
