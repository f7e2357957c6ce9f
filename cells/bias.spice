* ----------------------------------------------------------------
* bias.spice   constant-gm reference, settle timer and replica biases
* ----------------------------------------------------------------

.subckt bias vocm vicm vbn_drv vbn vbp vfeed_drv vfeed vsink_drv vsink vsink_tia_drv vsink_tia ibp1 ibn1 ibp2 ibn2 sense_p sense_n settle vdd vss

* ================================================================
* Constant-gm core
* ================================================================

* beta multiplier
xmc1     core_ng    core_ng    vss        vss        sg13_lv_nmos  w=2.5u  l=1.2u  ng=1  $ Gm NMOS density at 10 uA
xmc2     core_pg    core_ng    core_rb    vss        sg13_lv_nmos  w=10u   l=1.2u  ng=4  $ K = 4
xrb      core_rb    vss        vss                   rppd          w=1u    l=38.4u       $ R_b 9.9 kohm, I_core = V(core_rb) / R_b
xmc3     core_pg    core_pg    vdd        vdd        sg13_lv_pmos  w=10u   l=2u    ng=2  $ long L for mirror accuracy
xmc4     core_ng    core_pg    vdd        vdd        sg13_lv_pmos  w=10u   l=2u    ng=2

* zero-current state
* At typ and slow_cold the bleeder and the two capacitors hold the core off through the supply ramp, so only xmstart starts it.
* At fast_hot the core has no zero-current state. Its devices conduct below threshold, where K = 4 gives the loop a gain above one,
* and it starts without xmstart, at about 0.3 V of a 100 us ramp and about 1.3 us after the end of a 1 us ramp.
xrbleed  core_ng    vss        vss                   rhigh         w=0.5u  l=1690u       $ 5 Mohm, 1 % of the core current
xcng     core_ng    vss        cap_cmim   w=36u   l=36u                                  $ 2 pF
xcpg     vdd        core_pg    cap_cmim   w=36u   l=36u                                  $ 2 pF

* start-up
xmkick_p start_kick vss        vdd        vdd        sg13_lv_pmos  w=0.3u  l=20u   ng=1  $ weak pull-up, under 1 uA
xmkick_n start_kick core_ng    vss        vss        sg13_lv_nmos  w=4u    l=0.5u  ng=1  $ overpowers the pull-up once the core runs
xmstart  core_pg    start_kick core_ng    vss        sg13_lv_nmos  w=1u    l=0.5u  ng=1

* ================================================================
* Mirror outputs
* ================================================================

* OTA bias pins
xmibn1   ibn1       core_pg    vdd        vdd        sg13_lv_pmos  w=10u   l=2u    ng=2  $ sources 10 uA
xmibn2   ibn2       core_pg    vdd        vdd        sg13_lv_pmos  w=10u   l=2u    ng=2  $ sources 10 uA
xmibp1   ibp1       core_ng    vss        vss        sg13_lv_nmos  w=2.5u  l=1.2u  ng=1  $ sinks 10 uA
xmibp2   ibp2       core_ng    vss        vss        sg13_lv_nmos  w=2.5u  l=1.2u  ng=1  $ sinks 10 uA

* ================================================================
* Gm gate biases
* ================================================================

* PMOS gate bias
* The constant-gm loop below trims the feed current, and with it every Gm
* current, from 0.4 to 2.8 times its typical value. The fixed part and the
* limit keep that loop from running the Gm off while the replica loop is still
* out of range.
xmfeed_f vbp        core_ng    vss        vss        sg13_lv_nmos  w=2.5u  l=1.2u  ng=1  $ fixed 10 uA
xmfeed_p vbp        vfeed      feed_lim   vss        sg13_lv_nmos  w=8u    l=1.2u  ng=1  $ trim, about 13 uA at typ
xmflim   feed_lim   core_ng    vss        vss        sg13_lv_nmos  w=15u   l=1.2u  ng=1  $ six core units, 58 uA
xmdio_p  vbp        vbp        vdd        vdd        sg13_lv_pmos  w=12.5u l=1u    ng=1  $ one finger of xmpp

* replica inverter
xmrep_n  gm_rep     vbn        vss        vss        sg13_lv_nmos  w=5u    l=1.2u  ng=1  $ one finger of xmnp
xmrep_p  gm_rep     vbp        vdd        vdd        sg13_lv_pmos  w=12.5u l=1u    ng=1  $ one finger of xmpp

* replica amplifier
* It holds gm_rep at vicm by driving vbn, so the NMOS matches the PMOS at the drain voltage the TIA imposes.
* The dominant pole is on vbn, and the coupling capacitors that settle adds there only improve the margin.
* The output vbn_drv and the loop's load vbn are joined one level up, where the stability bench probes the loop.
xmgtail  gm_tail    core_pg    vdd        vdd        sg13_lv_pmos  w=12u   l=2u    ng=1  $ 12 uA, slews vbn back after a common-mode alarm
xmga     gm_mir     gm_rep     gm_tail    gm_tail    sg13_lv_pmos  w=8u    l=2u    ng=1  $ well tied to source for headroom at slow_cold
xmgb     vbn_drv    vicm       gm_tail    gm_tail    sg13_lv_pmos  w=8u    l=2u    ng=1
xmgla    gm_mir     gm_mir     vss        vss        sg13_lv_nmos  w=4u    l=4u    ng=1  $ long L against systematic offset
xmglb    vbn_drv    gm_mir     vss        vss        sg13_lv_nmos  w=4u    l=4u    ng=1
xcvbn    vbn_zero   vss        cap_cmim   w=115u  l=115u                                 $ 20 pF, dominant pole
xrzvbn   vbn_drv    vbn_zero   vss                   rppd          w=2u    l=4u          $ about 0.6 kohm, zero near 15 MHz in the Gm bias loop

* ================================================================
* Gm constant-gm loop
* ================================================================

* A second replica inverter sees both gates raised by dv = I_d R_gm, and
* I_d from a matched source flows into its output. The loop sets the feed
* current until that output also rests at vicm, so gm_n + gm_p of one finger
* is 1 / R_gm, and the gain of the ten-finger inverters, 10 R_f / R_gm, is a
* ratio of rppd resistors.

* shifted replica
xmgmr_n  gm_shift   gm_gate_n  vss        vss        sg13_lv_nmos  w=5u    l=1.2u  ng=1  $ one finger of xmnp
xmgmr_p  gm_shift   gm_gate_p  vdd        vdd        sg13_lv_pmos  w=12.5u l=1u    ng=1  $ one finger of xmpp

* gate shifts and test current
* The three sources are matched. The NMOS shift returns its current through
* a copy of its own source, because what it leaves on vbn must be taken by
* the replica amplifier, and 0.3 uA there offset the replica by 4 mV.
* The shift is 42 mV. Against the 10 mV of a 5 uA I_d, the two replicas'
* threshold mismatch spread the gain by 1.3 dB (sigma, at typ). The square
* terms of the NMOS and PMOS currents cancel in the balanced inverter, so the
* larger shift lowers the gain by only 0.1 dB.
xmshn_s  gm_gate_n  core_pg    vdd        vdd        sg13_lv_pmos  w=20u   l=2u    ng=4  $ I_d, about 20 uA
xrshn    gm_gate_n  vbn        vss                   rppd          w=2u    l=16.4u       $ R_gm, 2.14 kohm
xmshn_c  shn_diode  core_pg    vdd        vdd        sg13_lv_pmos  w=20u   l=2u    ng=4  $ copy of I_d
xmshn_d  shn_diode  shn_diode  vss        vss        sg13_lv_nmos  w=8u    l=4u    ng=4  $ long L, drain near vbn
xmshn_k  vbn        shn_diode  vss        vss        sg13_lv_nmos  w=8u    l=4u    ng=4
xmshp_s  gm_gate_p  core_pg    vdd        vdd        sg13_lv_pmos  w=20u   l=2u    ng=4  $ I_d
xrshp    gm_gate_p  vbp        vss                   rppd          w=2u    l=16.4u       $ R_gm
xmshp_k  vbp        core_ng    vss        vss        sg13_lv_nmos  w=5u    l=1.2u  ng=4
xmtest   gm_shift   core_pg    vdd        vdd        sg13_lv_pmos  w=20u   l=2u    ng=4  $ I_d into the shifted output

* loop amplifier
* It compares the two replica outputs rather than the shifted one with vicm,
* so a replica loop that is still slewing moves both inputs alike.
* The output vfeed_drv and the feed gate vfeed are joined one level up, where the stability bench probes the loop.
xmftail  gmc_tail   core_pg    vdd        vdd        sg13_lv_pmos  w=2u    l=2u    ng=1  $ 2 uA
xmfa     gmc_mir    gm_shift   gmc_tail   gmc_tail   sg13_lv_pmos  w=4u    l=4u    ng=1  $ low gm, keeps the crossover under the replica loop
xmfb     vfeed_drv  gm_rep     gmc_tail   gmc_tail   sg13_lv_pmos  w=4u    l=4u    ng=1
xmfla    gmc_mir    gmc_mir    vss        vss        sg13_lv_nmos  w=1u    l=4u    ng=1  $ long L against systematic offset
xmflb    vfeed_drv  gmc_mir    vss        vss        sg13_lv_nmos  w=1u    l=4u    ng=1
xcfeed   vfeed_drv  vss        cap_cmim   w=82u   l=82u                                  $ 10 pF, dominant pole

* ================================================================
* Common-mode references
* ================================================================

* divider
xrdiv_t  vdd        vocm       vss                   rhigh         w=0.5u  l=67.5u       $ 200 kohm, 3 uA in all
xrdiv_m1 vocm       alarm_hi   vss                   rhigh         w=0.5u  l=21.6u       $ 64 kohm, alarm_hi at 0.34 VDD
xrdiv_m2 alarm_hi   vicm       vss                   rhigh         w=0.5u  l=9.45u       $ 28 kohm
xrdiv_b1 vicm       alarm_lo   vss                   rhigh         w=0.5u  l=9.45u       $ 28 kohm, alarm_lo at 0.20 VDD
xrdiv_b2 alarm_lo   vss        vss                   rhigh         w=0.5u  l=27u         $ 80 kohm
xcvocm   vocm       vss        cap_cmim   w=36u   l=36u                                  $ 2 pF
xcvicm   vicm       vss        cap_cmim   w=36u   l=36u                                  $ 2 pF

* ================================================================
* Sink replica
* ================================================================

* replica resistor chain
* The top resistor puts sink_top at VDD/2 by ratio once sink_drain is held at vicm, so the ten filter units carry (Vocm - Vicm) / 33.3 kohm.
xrtop1   vdd        sink_t1    vss                   rppd          w=2u    l=279.8u      $ with xrtop2, 50/23 of the ten units
xrtop2   sink_t1    sink_top   vss                   rppd          w=2u    l=279.8u
xru1     sink_top   sink_r1    vss                   rppd          w=2u    l=25.5u       $ filter unit, 3.33 kohm
xru2     sink_r1    sink_r2    vss                   rppd          w=2u    l=25.5u
xru3     sink_r2    sink_r3    vss                   rppd          w=2u    l=25.5u
xru4     sink_r3    sink_r4    vss                   rppd          w=2u    l=25.5u
xru5     sink_r4    sink_r5    vss                   rppd          w=2u    l=25.5u
xru6     sink_r5    sink_r6    vss                   rppd          w=2u    l=25.5u
xru7     sink_r6    sink_r7    vss                   rppd          w=2u    l=25.5u
xru8     sink_r7    sink_r8    vss                   rppd          w=2u    l=25.5u
xru9     sink_r8    sink_r9    vss                   rppd          w=2u    l=25.5u
xru10    sink_r9    sink_drain vss                   rppd          w=2u    l=25.5u

* replica sink
xmrsink  sink_drain vsink      vss        vss        sg13_lv_nmos  w=12u   l=6u    ng=1  $ one finger of the biquad sink w=240u l=6u ng=20

* sink amplifier
xmstail  sink_tail  core_pg    vdd        vdd        sg13_lv_pmos  w=4u    l=2u    ng=1  $ 4 uA
xmsa     sink_mir   sink_drain sink_tail  sink_tail  sg13_lv_pmos  w=8u    l=2u    ng=1  $ well tied to source for headroom at slow_cold
xmsb     vsink_drv  vicm       sink_tail  sink_tail  sg13_lv_pmos  w=8u    l=2u    ng=1
xmsla    sink_mir   sink_mir   vss        vss        sg13_lv_nmos  w=2u    l=4u    ng=1  $ long L against systematic offset
xmslb    vsink_drv  sink_mir   vss        vss        sg13_lv_nmos  w=2u    l=4u    ng=1
xcsink   vsink_drv  vss        cap_cmim   w=45u   l=45u                                  $ 3 pF, 81 deg at worst with the biquad sink gates

* ================================================================
* Input common-mode loop
* ================================================================

* The TIA's sinks take their gate from this amplifier, which holds the sensed
* virtual-ground common mode at vicm. A small source common-mode step moves the
* Gm's common-mode current for a whole 54 us input time constant, and the
* sinks absorb it instead of the feedback resistors.
* The output vsink_tia_drv and the TIA sink gates vsink_tia are joined one level up, where the stability bench probes the loop.
xmitail  icm_tail   core_pg    vdd        vdd        sg13_lv_pmos  w=2u    l=2u    ng=1  $ 2 uA
xmia     icm_mir    sense_cm   icm_tail   icm_tail   sg13_lv_pmos  w=4u    l=4u    ng=1  $ low gm, keeps the crossover under the stage poles
xmib     vsink_tia_drv vicm    icm_tail   icm_tail   sg13_lv_pmos  w=4u    l=4u    ng=1
xmila    icm_mir    icm_mir    vss        vss        sg13_lv_nmos  w=1u    l=4u    ng=1  $ long L against systematic offset
xmilb    vsink_tia_drv icm_mir vss        vss        sg13_lv_nmos  w=1u    l=4u    ng=1
xcicm    vsink_tia_drv vss     cap_cmim   w=58u   l=58u                                  $ 5 pF, dominant pole beside the sink gates

* ================================================================
* Settle
* ================================================================

* supply slope detector
* While VDD still rises, the current through xcslope is mirrored onto the timer and holds it at zero, so settle outlasts a supply ramp of up to 100 us.
xcslope  vdd        ramp_sense cap_cmim   w=58u   l=58u                                  $ 5 pF, 54 nA at 11 mV/us
xmsdio   ramp_sense ramp_sense vss        vss        sg13_lv_nmos  w=0.5u  l=1u    ng=1
xmsclr   timer      ramp_sense vss        vss        sg13_lv_nmos  w=10u   l=1u    ng=2  $ 20 times the slope current

* timer
xmtim    timer      core_pg    vdd        vdd        sg13_lv_pmos  w=0.5u  l=2u    ng=1  $ 0.5 uA from the core
xctim    timer      vss        cap_cmim   w=48u   l=48u                                  $ 3.5 pF, about 19 us at typ

* inverter chain
xmi1n    timer_b    timer      vss        vss        sg13_lv_nmos  w=0.3u  l=2u    ng=1  $ weak, limits crowbar on the slow edge
xmi1p    timer_b    timer      vdd        vdd        sg13_lv_pmos  w=0.3u  l=2u    ng=1
xmi2n    settle_b   timer_b    vss        vss        sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xmi2p    settle_b   timer_b    vdd        vdd        sg13_lv_pmos  w=1u    l=0.13u ng=1
xmi3n    settle     settle_b   vss        vss        sg13_lv_nmos  w=1u    l=0.13u ng=1
xmi3p    settle     settle_b   vdd        vdd        sg13_lv_pmos  w=2u    l=0.13u ng=1

* ================================================================
* Common-mode alarm
* ================================================================

* A source common-mode step kicks every Gm gate through its coupling
* capacitor, and the gates would take several 54 us time constants to relax.
* When the TIA's input common mode moves more than 0.07 VDD from vicm, the
* alarm restarts the timer, so settle is high for a whole timer period and the
* pre-charge switches restore the gates. The input common-mode loop holds the
* virtual grounds within a few mV until the sinks run out of range, so the
* window is this narrow to catch every step past that range.

* averager
xravg_p  sense_p    sense_cm   vss                   rhigh         w=0.5u  l=370u        $ 1 Mohm, no load on the virtual grounds
xravg_n  sense_n    sense_cm   vss                   rhigh         w=0.5u  l=370u        $ 1 Mohm

* high comparator, out high above alarm_hi
xmah_t   ah_tail    core_pg    vdd        vdd        sg13_lv_pmos  w=2u    l=2u    ng=1  $ 2 uA
xmah_1   ah_mir     sense_cm   ah_tail    ah_tail    sg13_lv_pmos  w=2u    l=1u    ng=1
xmah_2   ah_out     alarm_hi   ah_tail    ah_tail    sg13_lv_pmos  w=2u    l=1u    ng=1
xmah_3   ah_mir     ah_mir     vss        vss        sg13_lv_nmos  w=1u    l=2u    ng=1
xmah_4   ah_out     ah_mir     vss        vss        sg13_lv_nmos  w=1u    l=2u    ng=1
xmah_5n  ah_b       ah_out     vss        vss        sg13_lv_nmos  w=0.5u  l=0.5u  ng=1
xmah_5p  ah_b       ah_out     vdd        vdd        sg13_lv_pmos  w=0.5u  l=0.5u  ng=1
xmah_6n  hi_alarm   ah_b       vss        vss        sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xmah_6p  hi_alarm   ah_b       vdd        vdd        sg13_lv_pmos  w=1u    l=0.13u ng=1

* low comparator, out high below alarm_lo
xmal_t   al_tail    core_pg    vdd        vdd        sg13_lv_pmos  w=2u    l=2u    ng=1  $ 2 uA
xmal_1   al_mir     alarm_lo   al_tail    al_tail    sg13_lv_pmos  w=2u    l=1u    ng=1
xmal_2   al_out     sense_cm   al_tail    al_tail    sg13_lv_pmos  w=2u    l=1u    ng=1
xmal_3   al_mir     al_mir     vss        vss        sg13_lv_nmos  w=1u    l=2u    ng=1
xmal_4   al_out     al_mir     vss        vss        sg13_lv_nmos  w=1u    l=2u    ng=1
xmal_5n  al_b       al_out     vss        vss        sg13_lv_nmos  w=0.5u  l=0.5u  ng=1
xmal_5p  al_b       al_out     vdd        vdd        sg13_lv_pmos  w=0.5u  l=0.5u  ng=1
xmal_6n  lo_alarm   al_b       vss        vss        sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xmal_6p  lo_alarm   al_b       vdd        vdd        sg13_lv_pmos  w=1u    l=0.13u ng=1

* timer restart
* Each alarm's rising edge empties the timer through a pulse of about 1 us.
* The edge is coupled by a capacitor, and the alarm reaches settle through the
* timer alone, because a DC path from the alarm to settle closes a loop that
* the operating point does not resolve.
xcrst_h  hi_alarm   rst_h      cap_cmim   w=26u   l=26u                                  $ 1 pF against the resistor's own 0.3 pF
xrrst_h  rst_h      vss        vss                   rhigh         w=0.5u  l=370u        $ 1 Mohm, pulse of about 1 us
xmrst_h  timer      rst_h      vss        vss        sg13_lv_nmos  w=1u    l=0.5u  ng=1  $ empties 3.5 pF in about 50 ns
xcrst_l  lo_alarm   rst_l      cap_cmim   w=26u   l=26u                                  $ 1 pF
xrrst_l  rst_l      vss        vss                   rhigh         w=0.5u  l=370u        $ 1 Mohm, pulse of about 1 us
xmrst_l  timer      rst_l      vss        vss        sg13_lv_nmos  w=1u    l=0.5u  ng=1

* wire load
cw_vsink vsink      vss        20f                                                       $ wire estimate
cw_vtia  vsink_tia  vss        20f                                                       $ wire estimate
cw_vbn   vbn        vss        20f                                                       $ wire estimate
cw_vbp   vbp        vss        20f                                                       $ wire estimate
cw_vfeed vfeed      vss        10f                                                       $ wire estimate

.ends bias
