* ------------------------------------------------------------------
* biquad.spice   single-amplifier Rauch low-pass biquad
* ------------------------------------------------------------------

.subckt biquad inp inn op on fbp fbn vocm vicm vsink ibp ibn settle wide vdd vss

* amplifier
xota  vgn vgp op on fbp fbn vocm vicm ibp ibn settle vdd vss  ota

* input resistors R1
xr1p  inp xp vss  rppd  w=2u  l=25.5u
xr1n  inn xn vss  rppd  w=2u  l=25.5u

* feedback resistors R3
xr3p  fbp xp vss  rppd  w=2u  l=25.5u
xr3n  fbn xn vss  rppd  w=2u  l=25.5u

* resistors R2 to the virtual grounds
xr2p  xp vgp vss  rppd  w=2u  l=25.5u
xr2n  xn vgn vss  rppd  w=2u  l=25.5u

* C1 from node X to ground, 180 units narrow and 72 wide
xc1p  xp vss wide vdd vss  cap_bank  nwide=72  nswitched=108
xc1n  xn vss wide vdd vss  cap_bank  nwide=72  nswitched=108

* C2 from the output to the virtual ground, 20 units narrow and 8 wide
xc2p  fbp vgp wide vdd vss  cap_bank  nwide=8  nswitched=12
xc2n  fbn vgn wide vdd vss  cap_bank  nwide=8  nswitched=12

* sinks at node X, where R2 carries no DC and R1 || R3 sets the current
* Node X sits at vicm and swings 35 mV at full scale, so the sinks need a
* saturation voltage well under vicm. At W/L 13 they saturated only just at
* ss, 1.08 V, 105 C and bent the swing into IM3. W/L 40 leaves 80 mV there.
xsinkp  xp vsink vss vss  sg13_lv_nmos  w=240u l=6u  ng=20   $ (vocm - vicm) / (R1 || R3), W/L 40 for headroom
xsinkn  xn vsink vss vss  sg13_lv_nmos  w=240u l=6u  ng=20   $ L 6u for gate area against flicker

* wire loads
cw_xp   xp  vss  30f   $ wire estimate
cw_xn   xn  vss  30f   $ wire estimate
cw_vgp  vgp vss  20f   $ wire estimate
cw_vgn  vgn vss  20f   $ wire estimate
cw_fbp  fbp vss  40f   $ wire estimate, output to the ADC
cw_fbn  fbn vss  40f   $ wire estimate
.ends biquad
