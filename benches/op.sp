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

.control
set num_threads=1
save all
save @n.xdut.xtia.xota.xmtail.nsg13_lv_pmos[vds] @n.xdut.xtia.xota.xmtail.nsg13_lv_pmos[vdss]
save @n.xdut.xbiquad.xota.xmtail.nsg13_lv_pmos[vds] @n.xdut.xbiquad.xota.xmtail.nsg13_lv_pmos[vdss]
save @n.xdut.xtia.xota.xpair_p.nsg13_lv_pmos[vds] @n.xdut.xtia.xota.xpair_p.nsg13_lv_pmos[vdss]
save @n.xdut.xbiquad.xota.xpair_p.nsg13_lv_pmos[vds] @n.xdut.xbiquad.xota.xpair_p.nsg13_lv_pmos[vdss]
save @n.xdut.xgm.xmnp.nsg13_lv_nmos[ids] @n.xdut.xgm.xmpp.nsg13_lv_pmos[ids]
save @n.xdut.xgm.xmnn.nsg13_lv_nmos[ids] @n.xdut.xgm.xmpn.nsg13_lv_pmos[ids]
tran 10n 5u

* last point of the run
let last = length(time) - 1

* tail and pair margins over saturation, worse of the two amplifiers
let tail_tia = @n.xdut.xtia.xota.xmtail.nsg13_lv_pmos[vds][last] - @n.xdut.xtia.xota.xmtail.nsg13_lv_pmos[vdss][last]
let tail_bq = @n.xdut.xbiquad.xota.xmtail.nsg13_lv_pmos[vds][last] - @n.xdut.xbiquad.xota.xmtail.nsg13_lv_pmos[vdss][last]
let tail_margin_mv = 1e3 * tail_tia
if tail_bq < tail_tia
  let tail_margin_mv = 1e3 * tail_bq
end
let pair_tia = @n.xdut.xtia.xota.xpair_p.nsg13_lv_pmos[vds][last] - @n.xdut.xtia.xota.xpair_p.nsg13_lv_pmos[vdss][last]
let pair_bq = @n.xdut.xbiquad.xota.xpair_p.nsg13_lv_pmos[vds][last] - @n.xdut.xbiquad.xota.xpair_p.nsg13_lv_pmos[vdss][last]
let pair_margin_mv = 1e3 * pair_tia
if pair_bq < pair_tia
  let pair_margin_mv = 1e3 * pair_bq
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
.endc
.end
