* ----------------------------------------------------------------
* ota.spice   folded class-AB fully differential OTA with CMFB
* ----------------------------------------------------------------

.subckt ota inp inn outp outn senp senn vocm vicm ibp ibn settle vdd vss

* ----------------------------------------------------------------
* bias
* ----------------------------------------------------------------

* bias mirrors
xbias_p     ibp       ibp       vdd       vdd      sg13_lv_pmos w=12u   l=0.5u  ng=1   $ 10 uA reference, 12u finger for every PMOS mirror
xbias_n     ibn       ibn       vss       vss      sg13_lv_nmos w=4u    l=1u    ng=1   $ 10 uA reference, 4u finger for every NMOS mirror
xnc_src     bias_nc   ibp       vdd       vdd      sg13_lv_pmos w=12u   l=0.5u  ng=1   $ 10 uA
xnc_diode   bias_nc   bias_nc   vss       vss      sg13_lv_nmos w=0.3u  l=0.3u  ng=1   $ strong inversion, folding nodes near 0.25 V
xpc_sink    bias_pc   ibn       vss       vss      sg13_lv_nmos w=4u    l=1u    ng=1   $ 10 uA
xpc_diode   bias_pc   bias_pc   vdd       vdd      sg13_lv_pmos w=0.45u l=0.3u  ng=1   $ splits headroom between loads and cascodes at fast_hot

* The tail follows the input common mode, which the stage's feedback network
* carries over from the output, and the tail's gate-drain capacitance pulls ibp
* along. Without this capacitor the tail current works against the CMFB near
* the common-mode crossover, which cost those loops up to 16 deg.
xibp_hold   ibp       vdd       cap_cmim w=72u l=36u                                   $ 3.9 pF, about twice the gate load on ibp, as high as the trim capacitor

* ----------------------------------------------------------------
* first stage
* ----------------------------------------------------------------

* tail and input pair
xmtail      tail      ibp       vdd       vdd      sg13_lv_pmos w=576u  l=0.5u  ng=48  $ 480 uA, wide for low saturation voltage at slow_cold
xpair_p     fold_p    inp       tail      tail     sg13_lv_pmos w=192u  l=1u    ng=16  $ own well, L 1u for flicker and match, gm/Id 11
xpair_n     fold_n    inn       tail      tail     sg13_lv_pmos w=192u  l=1u    ng=16  $ own well, L 1u for flicker and match, gm/Id 11

* These keep tail current flowing into the folding nodes when both inputs rise
* above the pair's range, so the CMFB can pull the outputs back down.
xrescue_p   fold_p    vicm      tail      tail     sg13_lv_pmos w=32u   l=1u    ng=2   $ about 10 % of the tail in normal operation
xrescue_n   fold_n    vicm      tail      tail     sg13_lv_pmos w=32u   l=1u    ng=2   $ about 10 % of the tail in normal operation

* folding sinks and cascodes
xsink_p     fold_p    ibn       vss       vss      sg13_lv_nmos w=192u  l=1u    ng=48  $ 460 uA, L 1u for output resistance
xsink_n     fold_n    ibn       vss       vss      sg13_lv_nmos w=192u  l=1u    ng=48  $ 460 uA, L 1u for output resistance
xcasn_p     drive_p   bias_nc   fold_p    vss      sg13_lv_nmos w=64u   l=0.3u  ng=4   $ short L keeps the folding pole above 1 GHz
xcasn_n     drive_n   bias_nc   fold_n    vss      sg13_lv_nmos w=64u   l=0.3u  ng=4   $ short L keeps the folding pole above 1 GHz

* cascoded loads
xload_p     top_p     cmfb_out  vdd       vdd      sg13_lv_pmos w=36u   l=0.3u  ng=3   $ fast CMFB share, about 30 uA
xload_n     top_n     cmfb_out  vdd       vdd      sg13_lv_pmos w=36u   l=0.3u  ng=3   $ fast CMFB share, about 30 uA
xfix_p      top_p     rep_need  vdd       vdd      sg13_lv_pmos w=60u   l=0.3u  ng=5   $ replica share, 5 x rep_need
xfix_n      top_n     rep_need  vdd       vdd      sg13_lv_pmos w=60u   l=0.3u  ng=5   $ replica share, 5 x rep_need
xtrim_p     top_p     trim      vdd       vdd      sg13_lv_pmos w=48u   l=0.3u  ng=4   $ trim share, about 100 uA, wide range for recovery
xtrim_n     top_n     trim      vdd       vdd      sg13_lv_pmos w=48u   l=0.3u  ng=4   $ trim share, about 100 uA, wide range for recovery
xcasp_p     drive_p   bias_pc   top_p     vdd      sg13_lv_pmos w=96u   l=0.5u  ng=8   $ low saturation voltage, drive sits high at fast_hot
xcasp_n     drive_n   bias_pc   top_n     vdd      sg13_lv_pmos w=96u   l=0.5u  ng=8   $ low saturation voltage, drive sits high at fast_hot

* ----------------------------------------------------------------
* class-AB output stage
* ----------------------------------------------------------------

* output devices
xout_pp     outp      drive_p   vdd       vdd      sg13_lv_pmos w=60u   l=0.13u ng=6   $ about 0.6 mA, VSG above 0.45 V at fast_hot
xout_np     outp      qfg_p     vss       vss      sg13_lv_nmos w=52u   l=0.13u ng=4   $ 26 x qfg_diode, about 0.45 mA
xout_pn     outn      drive_n   vdd       vdd      sg13_lv_pmos w=60u   l=0.13u ng=6   $ about 0.6 mA, VSG above 0.45 V at fast_hot
xout_nn     outn      qfg_n     vss       vss      sg13_lv_nmos w=52u   l=0.13u ng=4   $ 26 x qfg_diode, about 0.45 mA

* quasi-floating gates
xcb_p       qfg_p     drive_p   cap_cmim w=26u l=26u                                   $ 1 pF, top plate on the floating gate
xcb_n       qfg_n     drive_n   cap_cmim w=26u l=26u                                   $ 1 pF, top plate on the floating gate
xqfg_src    qfg_bias  ibp       vdd       vdd      sg13_lv_pmos w=12u   l=0.5u  ng=1   $ 10 uA
xqfg_diode  qfg_bias  qfg_bias  vss       vss      sg13_lv_nmos w=2u    l=0.13u ng=1   $ sets the NMOS quiescent current

* The pseudo-resistor gate rides one replica VGS above qfg_bias, so its
* resistance follows threshold and temperature instead of a fixed voltage.
xrep_src    pseudo_g  ibp       vdd       vdd      sg13_lv_pmos w=0.3u  l=2u    ng=1   $ about 0.1 uA
xrep_diode  pseudo_g  pseudo_g  qfg_bias  vss      sg13_lv_nmos w=5u    l=1u    ng=1   $ weak inversion replica
xpseudo_p   qfg_p     pseudo_g  qfg_bias  vss      sg13_lv_nmos w=0.15u l=20u   ng=1   $ 1/670 of the replica, corner below 10 kHz
xpseudo_n   qfg_n     pseudo_g  qfg_bias  vss      sg13_lv_nmos w=0.15u l=20u   ng=1   $ 1/670 of the replica, corner below 10 kHz
xreset_p    qfg_p     settle    qfg_bias  vss      sg13_lv_nmos w=0.5u  l=0.5u  ng=1   $ settle reset, L 0.5u for low off leakage
xreset_n    qfg_n     settle    qfg_bias  vss      sg13_lv_nmos w=0.5u  l=0.5u  ng=1   $ settle reset, L 0.5u for low off leakage

* Miller compensation
xrz_p       drive_p   miller_p  vss       rppd w=2u l=2u                               $ nulling zero near the output pole, 3u left 2.2 dB of gain margin in the TIA loop
xrz_n       drive_n   miller_n  vss       rppd w=2u l=2u                               $ nulling zero near the output pole, 3u left 2.2 dB of gain margin in the TIA loop
xcc_p       miller_p  outp      cap_cmim w=29.7u l=29.7u                               $ 1.3 pF, 1.0 pF left 52 deg in the TIA loop with its 18.6 pF feedback bank
xcc_n       miller_n  outn      cap_cmim w=29.7u l=29.7u                               $ 1.3 pF, 1.0 pF left 52 deg in the TIA loop with its 18.6 pF feedback bank

* ----------------------------------------------------------------
* common mode
* ----------------------------------------------------------------

* One twelfth of a folding half, with its gate at vicm, gives the current each
* cascoded load must carry. The fixed loads take 0.4 of it.
xrep_tail   rep_tail  ibp       vdd       vdd      sg13_lv_pmos w=24u   l=0.5u  ng=2   $ half tail / 12
xrep_pair   rep_fold  vicm      rep_tail  rep_tail sg13_lv_pmos w=20u   l=1u    ng=2   $ pair and rescue / 12
xrep_sink   rep_fold  ibn       vss       vss      sg13_lv_nmos w=16u   l=1u    ng=4   $ sink / 12
xrep_casn   rep_need  bias_nc   rep_fold  vss      sg13_lv_nmos w=6.4u  l=0.3u  ng=1   $ cascode / 10
xrep_need   rep_top   rep_need  vdd       vdd      sg13_lv_pmos w=12u   l=0.3u  ng=1   $ load finger, cascoded to match its VSD
xrep_casp   rep_need  bias_pc   rep_top   vdd      sg13_lv_pmos w=16u   l=0.5u  ng=2   $ sets rep_top like top_p

* The fast path senses the output common mode through capacitors, so it stays
* linear at full swing. Its DC operating point comes from ibn through the
* pseudo-resistor. A hard settle reset here would open the fast loop during
* start-up, and the trim loop alone oscillates.
xcm_cp      cm_cap    senp      cap_cmim w=11u l=11u                                   $ 0.18 pF, top plate on cm_cap
xcm_cn      cm_cap    senn      cap_cmim w=11u l=11u                                   $ 0.18 pF, top plate on cm_cap
xcm_amp     cmfb_out  cm_cap    vss       vss      sg13_lv_nmos w=12u   l=1u    ng=3   $ 30 uA, common-mode loop near 30 MHz
xcm_diode   cmfb_out  cmfb_out  vdd       vdd      sg13_lv_pmos w=36u   l=0.3u  ng=3   $ 1:1 to each fast load
xcm_psrc    cm_pg     ibp       vdd       vdd      sg13_lv_pmos w=0.3u  l=2u    ng=1   $ about 0.1 uA
xcm_prep    cm_pg     cm_pg     ibn       vss      sg13_lv_nmos w=5u    l=1u    ng=1   $ weak inversion replica
xcm_pseudo  cm_cap    cm_pg     ibn       vss      sg13_lv_nmos w=0.15u l=20u   ng=1   $ same pseudo-resistor as the output gates

* While settle is high, xcm_switch ties cm_cap to ibn through triode NMOS
* of a few Mohm, which empty the charge that the supply ramp or a
* common-mode alarm leaves there. A pseudo-resistor here pumped cm_cap up
* instead, since it conducts hard below ibn and only nanoamperes above. The
* resistance keeps the fast loop closed, where a plain switch let the chain's
* common mode oscillate at typ. The switch sits on the cm_cap side, because a
* floating node between it and ibn stopped the operating point from
* converging at slow_cold.
xcm_switch  cm_cap    settle    cm_return vss      sg13_lv_nmos w=0.5u  l=0.5u  ng=1   $ as the QFG reset

* The return also high-passes the fast path while settle is high. One 30u
* device put that corner so high at -40 C and 1.32 V that the trim alone held
* the biquad's common mode and relaxed every 2.7 us, so settle fell with
* cm_cap up to 80 mV high. Three in series keep the cell's width, and their
* lengths differ so that their leads do not share a rail in the layout.
xcm_restore_a cm_return vdd     restore_a vss      sg13_lv_nmos w=0.15u l=28u   ng=1   $ 90u in all, 1.6 to 4 Mohm over corners
xcm_restore_b restore_a vdd     restore_b vss      sg13_lv_nmos w=0.15u l=30u   ng=1   $ a few us on cm_cap
xcm_restore_c restore_b vdd     ibn       vss      sg13_lv_nmos w=0.15u l=32u   ng=1

* The slow trim integrates the remaining common-mode error on xtr_cap and
* removes the offset left by the fixed and fast shares.
xtr_tail_a  tr_tail_a ibn       vss       vss      sg13_lv_nmos w=0.4u  l=4u    ng=1   $ about 0.25 uA, keeps the trim doublet below 4 MHz
xtr_tail_b  tr_tail_b ibn       vss       vss      sg13_lv_nmos w=0.4u  l=4u    ng=1   $ about 0.25 uA, keeps the trim doublet below 4 MHz
xtr_sense_p trim      senp      tr_tail_a vss      sg13_lv_nmos w=2u    l=4u    ng=1   $ L 4u against drain-voltage offset
xtr_ref_p   tr_ref    vocm      tr_tail_a vss      sg13_lv_nmos w=2u    l=4u    ng=1   $ L 4u against drain-voltage offset
xtr_sense_n trim      senn      tr_tail_b vss      sg13_lv_nmos w=2u    l=4u    ng=1   $ L 4u against drain-voltage offset
xtr_ref_n   tr_ref    vocm      tr_tail_b vss      sg13_lv_nmos w=2u    l=4u    ng=1   $ L 4u against drain-voltage offset
xtr_refload tr_ref    tr_ref    vdd       vdd      sg13_lv_pmos w=1u    l=4u    ng=1   $ mirror load
xtr_mirror  trim      tr_ref    vdd       vdd      sg13_lv_pmos w=1u    l=4u    ng=1   $ mirror load
xtr_cap     trim      vdd       cap_cmim w=36u l=36u                                   $ 1.9 pF integrator

.ends ota
