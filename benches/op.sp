Binquad op bench
* ------------------------------------------------------------------
* op.sp   headroom and bias errors from a settled transient
* ------------------------------------------------------------------
.include ../cells/binquad.spice

.param incm=0.5

* supplies and mode pin
vdd   vdd  0  {vdd}
vwide wide 0  0

* mixer, 100 ohm differential, quiet
vcm   cm   0  {incm*vdd}
rsp   cm   inp 50
rsn   cm   inn 50

* filter and ADC sampling capacitors
xdut  inp inn outp outn wide vdd 0  binquad
cadcp outp 0 2p
cadcn outn 0 2p

* The operating point starts from a charged settle timer. Without this hint
* Newton's method fell into ngspice's transient fallback with settle high.
.nodeset v(xdut.xbias.timer)=1.0

* saturation probes
* The drawn OTA's netlist numbers its fingers as extraction finds them, so
* the margins are read from one finger of each device placed here, with
* every terminal at its node's voltage in the amplifier. The copies only
* sense, and load nothing in the chain.
.subckt finger_probe drain gate source well w=1u l=1u
xfinger drain gate source well sg13_lv_pmos w={w} l={l} ng=1
.ends finger_probe

.subckt nmos_finger_probe drain gate source well w=1u l=1u
xfinger drain gate source well sg13_lv_nmos w={w} l={l} ng=1
.ends nmos_finger_probe

btail_tia_s   ptt_s  0  v=v(vdd)
btail_tia_g   ptt_g  0  v=v(xdut.ibp1)
btail_tia_d   ptt_d  0  v=v(xdut.xtia.xota.tail)
xtail_tia     ptt_d  ptt_g  ptt_s  ptt_s  finger_probe  w=12u l=0.5u   $ one finger of xmtail

btail_bq_s    pbt_s  0  v=v(vdd)
btail_bq_g    pbt_g  0  v=v(xdut.ibp2)
btail_bq_d    pbt_d  0  v=v(xdut.xbiquad.xota.tail)
xtail_bq      pbt_d  pbt_g  pbt_s  pbt_s  finger_probe  w=12u l=0.5u

bpair_tia_s   ptp_s  0  v=v(xdut.xtia.xota.tail)
bpair_tia_g   ptp_g  0  v=v(xdut.vgn)
bpair_tia_d   ptp_d  0  v=v(xdut.xtia.xota.fold_p)
xpair_tia     ptp_d  ptp_g  ptp_s  ptp_s  finger_probe  w=12u l=1u     $ one finger of xpair_p

bpair_bq_s    pbp_s  0  v=v(xdut.xbiquad.xota.tail)
bpair_bq_g    pbp_g  0  v=v(xdut.xbiquad.vgn)
bpair_bq_d    pbp_d  0  v=v(xdut.xbiquad.xota.fold_p)
xpair_bq      pbp_d  pbp_g  pbp_s  pbp_s  finger_probe  w=12u l=1u

* folding sinks, one finger of xsink_p and xsink_n in each amplifier
bfold_tia_g   pft_g  0  v=v(xdut.ibn1)
bfold_tia_p   pft_p  0  v=v(xdut.xtia.xota.fold_p)
bfold_tia_n   pft_n  0  v=v(xdut.xtia.xota.fold_n)
xfold_tia_p   pft_p  pft_g  0  0  nmos_finger_probe  w=4u l=1u
xfold_tia_n   pft_n  pft_g  0  0  nmos_finger_probe  w=4u l=1u

bfold_bq_g    pfb_g  0  v=v(xdut.ibn2)
bfold_bq_p    pfb_p  0  v=v(xdut.xbiquad.xota.fold_p)
bfold_bq_n    pfb_n  0  v=v(xdut.xbiquad.xota.fold_n)
xfold_bq_p    pfb_p  pfb_g  0  0  nmos_finger_probe  w=4u l=1u
xfold_bq_n    pfb_n  pfb_g  0  0  nmos_finger_probe  w=4u l=1u

* output devices, one finger of xout_np and xout_pp on each side
bout_s        pout_s    0  v=v(vdd)
bout_tia_p    pot_p     0  v=v(xdut.tp)
bout_tia_n    pot_n     0  v=v(xdut.tn)
bout_tia_qp   pot_qp    0  v=v(xdut.xtia.xota.qfg_p)
bout_tia_qn   pot_qn    0  v=v(xdut.xtia.xota.qfg_n)
bout_tia_dp   pot_dp    0  v=v(xdut.xtia.xota.drive_p)
bout_tia_dn   pot_dn    0  v=v(xdut.xtia.xota.drive_n)
xout_tia_np   pot_p  pot_qp  0       0       nmos_finger_probe  w=13u l=0.13u
xout_tia_nn   pot_n  pot_qn  0       0       nmos_finger_probe  w=13u l=0.13u
xout_tia_pp   pot_p  pot_dp  pout_s  pout_s  finger_probe       w=10u l=0.13u
xout_tia_pn   pot_n  pot_dn  pout_s  pout_s  finger_probe       w=10u l=0.13u

bout_bq_p     pob_p     0  v=v(outp)
bout_bq_n     pob_n     0  v=v(outn)
bout_bq_qp    pob_qp    0  v=v(xdut.xbiquad.xota.qfg_p)
bout_bq_qn    pob_qn    0  v=v(xdut.xbiquad.xota.qfg_n)
bout_bq_dp    pob_dp    0  v=v(xdut.xbiquad.xota.drive_p)
bout_bq_dn    pob_dn    0  v=v(xdut.xbiquad.xota.drive_n)
xout_bq_np    pob_p  pob_qp  0       0       nmos_finger_probe  w=13u l=0.13u
xout_bq_nn    pob_n  pob_qn  0       0       nmos_finger_probe  w=13u l=0.13u
xout_bq_pp    pob_p  pob_dp  pout_s  pout_s  finger_probe       w=10u l=0.13u
xout_bq_pn    pob_n  pob_dn  pout_s  pout_s  finger_probe       w=10u l=0.13u

.control
set num_threads=1

* The start-up operating point, polished by Newton's method from its nodes
op
wrnodev keep_op.ic
shell sh $ROOT/benches/keep_op.sh
source keep_op.cir

save all
save @n.xtail_tia.xfinger.nsg13_lv_pmos[vds] @n.xtail_tia.xfinger.nsg13_lv_pmos[vdss]
save @n.xtail_bq.xfinger.nsg13_lv_pmos[vds] @n.xtail_bq.xfinger.nsg13_lv_pmos[vdss]
save @n.xpair_tia.xfinger.nsg13_lv_pmos[vds] @n.xpair_tia.xfinger.nsg13_lv_pmos[vdss]
save @n.xpair_bq.xfinger.nsg13_lv_pmos[vds] @n.xpair_bq.xfinger.nsg13_lv_pmos[vdss]
foreach probe xfold_tia_p xfold_tia_n xfold_bq_p xfold_bq_n xout_tia_np xout_tia_nn xout_bq_np xout_bq_nn
  save @n.{$probe}.xfinger.nsg13_lv_nmos[vds] @n.{$probe}.xfinger.nsg13_lv_nmos[vdss]
end
foreach probe xout_tia_pp xout_tia_pn xout_bq_pp xout_bq_pn
  save @n.{$probe}.xfinger.nsg13_lv_pmos[vds] @n.{$probe}.xfinger.nsg13_lv_pmos[vdss]
end
foreach sink xtia.xsinkp xtia.xsinkn xbiquad.xsinkp xbiquad.xsinkn
  save @n.xdut.{$sink}.nsg13_lv_nmos[vds] @n.xdut.{$sink}.nsg13_lv_nmos[vdss]
end
save @n.xdut.xgm.xmnp.nsg13_lv_nmos[ids] @n.xdut.xgm.xmpp.nsg13_lv_pmos[ids]
save @n.xdut.xgm.xmnn.nsg13_lv_nmos[ids] @n.xdut.xgm.xmpn.nsg13_lv_pmos[ids]
tran 10n 5u

* last point of the run
let last = length(time) - 1

* tail and pair margins over saturation, worse of the two amplifiers
let tail_tia = @n.xtail_tia.xfinger.nsg13_lv_pmos[vds][last] - @n.xtail_tia.xfinger.nsg13_lv_pmos[vdss][last]
let tail_bq = @n.xtail_bq.xfinger.nsg13_lv_pmos[vds][last] - @n.xtail_bq.xfinger.nsg13_lv_pmos[vdss][last]
let tail_margin_mv = 1e3 * tail_tia
if tail_bq < tail_tia
  let tail_margin_mv = 1e3 * tail_bq
end
let pair_tia = @n.xpair_tia.xfinger.nsg13_lv_pmos[vds][last] - @n.xpair_tia.xfinger.nsg13_lv_pmos[vdss][last]
let pair_bq = @n.xpair_bq.xfinger.nsg13_lv_pmos[vds][last] - @n.xpair_bq.xfinger.nsg13_lv_pmos[vdss][last]
let pair_margin_mv = 1e3 * pair_tia
if pair_bq < pair_tia
  let pair_margin_mv = 1e3 * pair_bq
end

* sink margins, worse side of each stage
let tia_sink_margin_mv = 1e6
foreach sink xsinkp xsinkn
  let margin = @n.xdut.xtia.{$sink}.nsg13_lv_nmos[vds][last] - @n.xdut.xtia.{$sink}.nsg13_lv_nmos[vdss][last]
  if 1e3 * margin < tia_sink_margin_mv
    let tia_sink_margin_mv = 1e3 * margin
  end
end
let biquad_sink_margin_mv = 1e6
foreach sink xsinkp xsinkn
  let margin = @n.xdut.xbiquad.{$sink}.nsg13_lv_nmos[vds][last] - @n.xdut.xbiquad.{$sink}.nsg13_lv_nmos[vdss][last]
  if 1e3 * margin < biquad_sink_margin_mv
    let biquad_sink_margin_mv = 1e3 * margin
  end
end

* folding sink and output device margins, worst of the amplifiers and sides
let fold_margin_mv = 1e6
foreach probe xfold_tia_p xfold_tia_n xfold_bq_p xfold_bq_n
  let margin = @n.{$probe}.xfinger.nsg13_lv_nmos[vds][last] - @n.{$probe}.xfinger.nsg13_lv_nmos[vdss][last]
  if 1e3 * margin < fold_margin_mv
    let fold_margin_mv = 1e3 * margin
  end
end
let out_nmos_margin_mv = 1e6
foreach probe xout_tia_np xout_tia_nn xout_bq_np xout_bq_nn
  let margin = @n.{$probe}.xfinger.nsg13_lv_nmos[vds][last] - @n.{$probe}.xfinger.nsg13_lv_nmos[vdss][last]
  if 1e3 * margin < out_nmos_margin_mv
    let out_nmos_margin_mv = 1e3 * margin
  end
end
let out_pmos_margin_mv = 1e6
foreach probe xout_tia_pp xout_tia_pn xout_bq_pp xout_bq_pn
  let margin = @n.{$probe}.xfinger.nsg13_lv_pmos[vds][last] - @n.{$probe}.xfinger.nsg13_lv_pmos[vdss][last]
  if 1e3 * margin < out_pmos_margin_mv
    let out_pmos_margin_mv = 1e3 * margin
  end
end

* QFG gates against their bias, worst of four
let qfg = abs(v(xdut.xtia.xota.qfg_p) - v(xdut.xtia.xota.qfg_bias))
let qfg_offset_mv = 1e3 * qfg[last]
let qfg = abs(v(xdut.xtia.xota.qfg_n) - v(xdut.xtia.xota.qfg_bias))
if 1e3 * qfg[last] > qfg_offset_mv
  let qfg_offset_mv = 1e3 * qfg[last]
end
let qfg = abs(v(xdut.xbiquad.xota.qfg_p) - v(xdut.xbiquad.xota.qfg_bias))
if 1e3 * qfg[last] > qfg_offset_mv
  let qfg_offset_mv = 1e3 * qfg[last]
end
let qfg = abs(v(xdut.xbiquad.xota.qfg_n) - v(xdut.xbiquad.xota.qfg_bias))
if 1e3 * qfg[last] > qfg_offset_mv
  let qfg_offset_mv = 1e3 * qfg[last]
end

* input common mode of each stage against vicm
let icm = abs((v(xdut.vgp) + v(xdut.vgn)) / 2 - v(xdut.vicm))
let vicm_error_mv = 1e3 * icm[last]
let icm = abs((v(xdut.xbiquad.vgp) + v(xdut.xbiquad.vgn)) / 2 - v(xdut.vicm))
if 1e3 * icm[last] > vicm_error_mv
  let vicm_error_mv = 1e3 * icm[last]
end

* Gm leftover current, PMOS less NMOS, worse side
let left = abs(@n.xdut.xgm.xmpp.nsg13_lv_pmos[ids] - @n.xdut.xgm.xmnp.nsg13_lv_nmos[ids])
let gm_leftover_ua = 1e6 * left[last]
let left = abs(@n.xdut.xgm.xmpn.nsg13_lv_pmos[ids] - @n.xdut.xgm.xmnn.nsg13_lv_nmos[ids])
if 1e6 * left[last] > gm_leftover_ua
  let gm_leftover_ua = 1e6 * left[last]
end

print tail_margin_mv pair_margin_mv qfg_offset_mv vicm_error_mv gm_leftover_ua
print tia_sink_margin_mv biquad_sink_margin_mv fold_margin_mv out_nmos_margin_mv out_pmos_margin_mv
.endc
.end
