* poiram_ls_up DVDD to AVDD level shifter
.subckt poiram_ls_up in out out_b dvdd dvss avdd avss

* input inverter on DVDD and DVSS
XIN in_b in dvss avss sg13_hv_nmos w=1u l=0.45u          ; drives one shifter gate
XIP in_b in dvdd dvdd sg13_hv_pmos w=3u l=0.45u          ; wide, only 1.08 V of Vsg at slow

* pull-down pair
XN1 x in_b avss avss sg13_hv_nmos w=3u l=0.45u           ; 0.25 V overdrive at slow, 2.3 times the 1.3 um that still toggles at 3.6 V
XN2 x_b in avss avss sg13_hv_nmos w=3u l=0.45u           ; matches XN1

* cross-coupled loads
XP1 x x_b avdd avdd sg13_hv_pmos w=0.3u l=0.45u          ; narrowest device, loses to XN1 at AVDD 3.6 V
XP2 x_b x avdd avdd sg13_hv_pmos w=0.3u l=0.45u          ; matches XP1

* output inverters
XON out x_b avss avss sg13_hv_nmos w=0.5u l=0.45u        ; small, 25 fF of latch clock and wire
XOP out x_b avdd avdd sg13_hv_pmos w=1u l=0.45u          ; twice XON for a symmetric edge
XBN out_b x avss avss sg13_hv_nmos w=0.5u l=0.45u        ; equal load on x and x_b
XBP out_b x avdd avdd sg13_hv_pmos w=1u l=0.45u          ; matches XOP
.ends
