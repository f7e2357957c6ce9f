* ----------------------------------------------------------------
* gm_cell.spice   AC-coupled inverter transconductor, one per side
* ----------------------------------------------------------------

.subckt gm_cell inp inn outp outn vbn vbp settle vdd vss

* inverters
xmnp    outp      gate_np   vss     vss   sg13_lv_nmos  w=50u   l=1.2u  ng=10  $ ten replica fingers, 4.6 mS a side with the PMOS for noise
xmpp    outp      gate_pp   vdd     vdd   sg13_lv_pmos  w=125u  l=1u    ng=10  $ ten replica fingers, area for flicker at 1 MHz
xmnn    outn      gate_nn   vss     vss   sg13_lv_nmos  w=50u   l=1.2u  ng=10  $ as xmnp
xmpn    outn      gate_pn   vdd     vdd   sg13_lv_pmos  w=125u  l=1u    ng=10  $ as xmpp

* coupling capacitors
* Each gate gets 27 pF rather than 10 pF, because the gate area that flicker needs would otherwise cost more than 0.3 dB.
xcnp    inp       gate_np   cap_cmim  w=134u  l=134u                           $ 27 pF
xcpp    inp       gate_pp   cap_cmim  w=134u  l=134u                           $ 27 pF
xcnn    inn       gate_nn   cap_cmim  w=134u  l=134u                           $ 27 pF
xcpn    inn       gate_pn   cap_cmim  w=134u  l=134u                           $ 27 pF

* gate bias resistors
xrnp    gate_np   vbn       vss           rhigh         w=0.5u  l=676u           $ 2 Mohm, noise well under 1 nV
xrpp    gate_pp   vbp       vss           rhigh         w=0.5u  l=676u           $ 2 Mohm, half the gate-leakage offset of 4 Mohm
xrnn    gate_nn   vbn       vss           rhigh         w=0.5u  l=676u           $ 2 Mohm
xrpn    gate_pn   vbp       vss           rhigh         w=0.5u  l=676u           $ 2 Mohm

* pre-charge switches
* Transmission gates, because at slow_cold both bias levels sit near mid-rail where a single device barely conducts.
* Each PMOS half has its own n-well on its bias node. With the wells on VDD,
* their junction leakage at fast_hot lifted the inverter gates through the
* bias resistors, an offset that the replica does not see.
xsnp_n  gate_np   settle    vbn     vss   sg13_lv_nmos  w=2u    l=0.13u ng=1   $ 27 pF in well under 1 us at slow_cold
xsnp_p  gate_np   settle_b  vbn     vbn   sg13_lv_pmos  w=4u    l=0.13u ng=1
xspp_n  gate_pp   settle    vbp     vss   sg13_lv_nmos  w=2u    l=0.13u ng=1
xspp_p  gate_pp   settle_b  vbp     vbp   sg13_lv_pmos  w=4u    l=0.13u ng=1
xsnn_n  gate_nn   settle    vbn     vss   sg13_lv_nmos  w=2u    l=0.13u ng=1
xsnn_p  gate_nn   settle_b  vbn     vbn   sg13_lv_pmos  w=4u    l=0.13u ng=1
xspn_n  gate_pn   settle    vbp     vss   sg13_lv_nmos  w=2u    l=0.13u ng=1
xspn_p  gate_pn   settle_b  vbp     vbp   sg13_lv_pmos  w=4u    l=0.13u ng=1

* settle inverter
xminv_n settle_b  settle    vss     vss   sg13_lv_nmos  w=1u    l=0.13u ng=1
xminv_p settle_b  settle    vdd     vdd   sg13_lv_pmos  w=2u    l=0.13u ng=1

* wire load
cw_inp  inp       vss       20f                                              $ wire estimate
cw_inn  inn       vss       20f                                              $ wire estimate

.ends gm_cell
