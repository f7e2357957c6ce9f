* ------------------------------------------------------------------
* tia.spice   transimpedance stage with RC feedback
* ------------------------------------------------------------------

.subckt tia inp inn op on fbp fbn vocm vicm vsink ibp ibn settle wide vdd vss

* amplifier
xota  inn inp op on fbp fbn vocm vicm ibp ibn settle vdd vss  ota

* feedback resistors, 2.22 kohm
xrfp  fbp inp vss  rppd  w=2u  l=17u
xrfn  fbn inn vss  rppd  w=2u  l=17u

* feedback capacitors, 90 units narrow and 36 wide
xcfp  fbp inp wide vdd vss  cap_bank  nwide=36  nswitched=54
xcfn  fbn inn wide vdd vss  cap_bank  nwide=36  nswitched=54

* sinks of (vocm - vicm) / R_f at the virtual grounds
xsinkp  inp vsink vss vss  sg13_lv_nmos  w=60u  l=3u  ng=10   $ sink unit, W/L 20 for headroom at 1.08 V and 105 C
xsinkn  inn vsink vss vss  sg13_lv_nmos  w=60u  l=3u  ng=10

* wire loads
cw_inp  inp vss  30f   $ wire estimate, summing node across the stage
cw_inn  inn vss  30f   $ wire estimate
cw_fbp  fbp vss  40f   $ wire estimate, output to the next stage
cw_fbn  fbn vss  40f   $ wire estimate
.ends tia
