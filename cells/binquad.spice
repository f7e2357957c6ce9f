* ------------------------------------------------------------------
* binquad.spice   third-order baseband channel filter, top level
* ------------------------------------------------------------------
.include gm_cell.spice
.include bias.spice
.include ota.spice
.include cap_bank.spice
.include tia.spice
.include biquad.spice

.subckt binquad inp inn outp outn wide vdd vss

* reference, common modes and currents
xbias  vocm vicm vbn vbn vbp vfeed vfeed vsink vsink vsink_tia vsink_tia ibp1 ibn1 ibp2 ibn2 vgp vgn settle vdd vss  bias

* transconductor into the virtual grounds
xgm  inp inn vgp vgn vbn vbp settle vdd vss  gm_cell

* real pole; the OTA output and the feedback network are joined here
xtia  vgp vgn tp tn tp tn vocm vicm vsink_tia ibp1 ibn1 settle wide vdd vss  tia

* complex pair, crossed so that outp follows inp
xbiquad  tn tp outp outn outp outn vocm vicm vsink ibp2 ibn2 settle wide vdd vss  biquad

* wire loads
cw_tp      tp      vss  40f    $ wire estimate, TIA to biquad
cw_tn      tn      vss  40f    $ wire estimate
cw_ibp1    ibp1    vss  60f    $ wire estimate, bias block to the TIA's OTA
cw_ibn1    ibn1    vss  60f    $ wire estimate
cw_ibp2    ibp2    vss  90f    $ wire estimate, bias block to the biquad's OTA
cw_ibn2    ibn2    vss  90f    $ wire estimate
cw_vocm    vocm    vss  90f    $ wire estimate, both OTAs
cw_vicm    vicm    vss  120f   $ wire estimate, both OTAs and the bias loops
cw_settle  settle  vss  150f   $ wire estimate, Gm cell and both OTAs
.ends binquad
