* partner couplings with a known worst imbalance
.subckt ota inp inn outp outn senp senn vdd vss
C1 drive_p vss 5f
C2 drive_n vss 5f
C3 fold_p tail 20f
C4 fold_n tail 16f
C5 qfg_p vdd 1.0f
C6 qfg_n vdd 1.3f
C7 miller_p vss 2f
C8 miller_n vss 2f
C9 outp ibp 0.2f
C10 outn ibp 0.2f
