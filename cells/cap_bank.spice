* ------------------------------------------------------------------
* cap_bank.spice   switched cap_cmim bandwidth bank
* ------------------------------------------------------------------

.subckt cap_bank hi lo wide vdd vss nwide=1 nswitched=1

* Bottom plates face hi, the driven side, so that their substrate
* capacitance neither loads a virtual ground nor adds to the off state.

* wide-mode part, always connected
xwide      lo     hi           cap_cmim      w=11.45u   l=11.45u  m={nwide}       $ unit 198 fF, sized to centre the narrow corner with the OTA in place

* switched part, added in the narrow mode
xswitched  inner  hi           cap_cmim      w=11.45u   l=11.45u  m={nswitched}
xswitch    inner  switch_gate  lo      vss   sg13_lv_nmos  w={nswitched*1.65u}  l=0.13u  ng={2*ceil(nswitched*1.65/20)}  $ 1.65 um a unit, R_on C 0.27 ns at slow_cold

* The drain sits on the shared middle diffusion of each finger pair, which
* halves the junction that loads the wide mode. Fingers stay near 10 um
* because narrower ones have a higher threshold and R_on.

* wide-mode tie
xtie       inner  switch_gate  hi      vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ DC path only, the switched part has no AC current in the wide mode
xtie_n     inner  wide         hi      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ holds the low-swing banks, where the PMOS is off

* Without the tie the inner node floats near 0.2 V and follows hi, so a
* full-scale swing takes it below ground and the off switch conducts on
* every negative peak. Tied to hi it stays where the switch cannot open.
* C1 sits at node X, near vicm, where the PMOS alone is off at ss and -40 C.
* Its inner node was then held by leakage near 0.1 nS, and Newton's method
* could not settle it in the wide mode's operating point at 1.32 V.

* gate inverter
xgate_n    switch_gate  wide  vss  vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ static pin, holds the gate low in the wide mode
xgate_p    switch_gate  wide  vdd  vdd   sg13_lv_pmos  w=2u  l=0.13u  ng=1   $ gate settles in 1 ns on the largest bank

* wire loads
cw_inner   inner  vss  {5f + nswitched*0.05f}   $ wire estimate, bottom of the switched array to its switch
.ends cap_bank
