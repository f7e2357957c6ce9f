* partner couplings with a known worst imbalance
.subckt ota inp inn outp outn senp senn vdd vss
C1 drive_p vss 5f
C2 drive_n vss 5f
C3 fold_p tail 16f
C4 fold_n tail 20f
C5 qfg_p vdd 1.0f
C6 qfg_n vdd 1.3f
C7 miller_p vss 2f
C8 miller_n vss 2f
C9 outp ibp 0.2f
C10 outn ibp 0.2f
C11 senp trim 1e-15
C12 senn trim 1e-15
C13 inp vicm 0.3f
C14 inn vicm 0.3f
C15 drive_p top_p 3f
C16 drive_n top_n 3f
.ends ota
