Binquad stability bench
* ------------------------------------------------------------------
* stability.sp   Tian's probe in each stage's differential and common-mode loop
* ------------------------------------------------------------------
.include ../cells/tia.spice
.include ../cells/biquad.spice

.param incm=0.5 mode=0
.param loop=1 inject=0 sign=1
.param tia_v={loop==1 && inject==0 ? 1 : 0} tia_i={loop==1 && inject==1 ? 1 : 0}
.param bq_v={loop==2 && inject==0 ? 1 : 0} bq_i={loop==2 && inject==1 ? 1 : 0}
.param rep_v={loop==3 && inject==0 ? 1 : 0} rep_i={loop==3 && inject==1 ? 1 : 0}
.param gmb_v={loop==4 && inject==0 ? 1 : 0} gmb_i={loop==4 && inject==1 ? 1 : 0}
.param icm_v={loop==5 && inject==0 ? 1 : 0} icm_i={loop==5 && inject==1 ? 1 : 0}

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  {mode*vdd}

* mixer, 100 ohm differential, quiet
vcm   cm   0  {incm*vdd}
rsp   cm   inp 50
rsn   cm   inn 50

* the chain as in the top cell, with a probe between each OTA output and its feedback network
xbias    vocm vicm ndrv vbn vbp sdrv vsink idrv vsink_tia ibp1 ibn1 ibp2 ibn2 vgp vgn settle vdd 0  bias
xgm      inp inn vgp vgn vbn vbp settle vdd 0  gm_cell
xtia     vgp vgn top ton tfp tfn vocm vicm vsink_tia ibp1 ibn1 settle wide vdd 0  tia
xbiquad  tfn tfp bop bon outp outn vocm vicm vsink ibp2 ibn2 settle wide vdd 0  biquad
cw_tp    top  0  40f   $ wire estimate, TIA to biquad
cw_tn    ton  0  40f   $ wire estimate
cadcp    outp 0 2p
cadcn    outn 0 2p

* The operating point starts from a charged settle timer. Without this hint
* Newton's method fell into ngspice's transient fallback with settle high.
.nodeset v(xbias.timer)=1.0

* probes
vtia_p  top tfp dc 0 ac {tia_v}
vtia_n  ton tfn dc 0 ac {tia_v*sign}
itia_p  0   top dc 0 ac {tia_i}
itia_n  0   ton dc 0 ac {tia_i*sign}
vbq_p   bop outp dc 0 ac {bq_v}
vbq_n   bon outn dc 0 ac {bq_v*sign}
ibq_p   0   bop dc 0 ac {bq_i}
ibq_n   0   bon dc 0 ac {bq_i*sign}
vrep    sdrv vsink dc 0 ac {rep_v}
irep    0   sdrv dc 0 ac {rep_i}
vgmb    ndrv vbn dc 0 ac {gmb_v}
igmb    0   ndrv dc 0 ac {gmb_i}
vicm_loop idrv vsink_tia dc 0 ac {icm_v}
iicm_loop 0   idrv dc 0 ac {icm_i}

.control
set num_threads=1
let tia_dm_pm_deg = 1000
let tia_cm_pm_deg = 1000
let biquad_dm_pm_deg = 1000
let biquad_cm_pm_deg = 1000

* loop 1 is the TIA, 2 the biquad; sign -1 is differential, 1 common mode
foreach level 0 1
  foreach stage 1 2
    foreach polarity -1 1
      alterparam mode=$level
      alterparam loop=$stage
      alterparam sign=$polarity

      * voltage injection
      alterparam inject=0
      reset
      ac dec 20 10k 3g
      set first = $curplot
      if $stage = 1
        let vx = (v(top) + $polarity * v(ton)) / 2
        let ix = (i(vtia_p) + $polarity * i(vtia_n)) / 2
      else
        let vx = (v(bop) + $polarity * v(bon)) / 2
        let ix = (i(vbq_p) + $polarity * i(vbq_n)) / 2
      end

      * current injection
      alterparam inject=1
      reset
      ac dec 20 10k 3g
      if $stage = 1
        let vy = (v(top) + $polarity * v(ton)) / 2
        let iy = (i(vtia_p) + $polarity * i(vtia_n)) / 2
      else
        let vy = (v(bop) + $polarity * v(bon)) / 2
        let iy = (i(vbq_p) + $polarity * i(vbq_n)) / 2
      end

      * Tian's loop gain and its margin at the unity crossing
      let v1 = {$first}.vx
      let i1 = {$first}.ix
      let gain = -1 / (1 - 1 / (2 * (i1 * vy - v1 * iy) + v1 + iy))
      let gain_db = db(gain)
      let gain_phase = 180 / pi * cph(gain)
      meas ac crossing when gain_db=0 fall=1
      meas ac phase_at find gain_phase at=crossing
      let margin = 180 + phase_at
      echo "loop $stage polarity $polarity mode $level: margin $&margin deg at $&crossing Hz"

      if $stage = 1
        if $polarity < 0
          if margin < tia_dm_pm_deg
            let tia_dm_pm_deg = margin
          end
        else
          if margin < tia_cm_pm_deg
            let tia_cm_pm_deg = margin
          end
        end
      else
        if $polarity < 0
          if margin < biquad_dm_pm_deg
            let biquad_dm_pm_deg = margin
          end
        else
          if margin < biquad_cm_pm_deg
            let biquad_cm_pm_deg = margin
          end
        end
      end
    end
  end
end
print tia_dm_pm_deg tia_cm_pm_deg biquad_dm_pm_deg biquad_cm_pm_deg

* bias loops: 3 is the sink replica with the biquad sink gates on it, 4 the Gm replica with every Gm gate,
* 5 the input common-mode loop with the TIA sink gates
foreach stage 3 4 5
  alterparam mode=0
  alterparam loop=$stage
  alterparam sign=1
  alterparam inject=0
  reset
  ac dec 20 100 3g
  set first = $curplot
  if $stage = 3
    let vx = v(sdrv)
    let ix = i(vrep)
  end
  if $stage = 4
    let vx = v(ndrv)
    let ix = i(vgmb)
  end
  if $stage = 5
    let vx = v(idrv)
    let ix = i(vicm_loop)
  end
  alterparam inject=1
  reset
  ac dec 20 100 3g
  if $stage = 3
    let vy = v(sdrv)
    let iy = i(vrep)
  end
  if $stage = 4
    let vy = v(ndrv)
    let iy = i(vgmb)
  end
  if $stage = 5
    let vy = v(idrv)
    let iy = i(vicm_loop)
  end
  let v1 = {$first}.vx
  let i1 = {$first}.ix
  let gain = -1 / (1 - 1 / (2 * (i1 * vy - v1 * iy) + v1 + iy))
  let gain_db = db(gain)
  let gain_phase = 180 / pi * cph(gain)
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find gain_phase at=crossing
  let margin = 180 + phase_at
  echo "loop $stage: margin $&margin deg at $&crossing Hz"
  if $stage = 3
    let replica_pm_deg = margin
    print replica_pm_deg
  end
  if $stage = 4
    let gm_bias_pm_deg = margin
    print gm_bias_pm_deg
  end
  if $stage = 5
    let icm_pm_deg = margin
    print icm_pm_deg
  end
end
.endc
.end
