* poiram_ls_clk latch clock level shifter
.subckt poiram_ls_clk in out_b dvdd dvss avdd avss

* input inverter on DVDD and DVSS
XIN in_b in dvss avss sg13_hv_nmos w=1u l=0.45u          ; drives one shifter gate
XIP in_b in dvdd dvdd sg13_hv_pmos w=3u l=0.45u          ; wide, only 1.08 V of Vsg at slow

* pull-down pair
XN1 x in_b avss avss sg13_hv_nmos w=2u l=0.45u           ; twice the 1 um that still toggles at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V
XN2 x_b in avss avss sg13_hv_nmos w=2u l=0.45u           ; matches XN1

* cross-coupled loads
XP1 x x_b avdd avdd sg13_hv_pmos w=0.3u l=0.9u           ; narrowest device at twice the least L, weak against XN1 at AVDD 3.6 V
XP2 x_b x avdd avdd sg13_hv_pmos w=0.3u l=0.9u           ; matches XP1

* output inverter, the latch's inverted clock
XON out_b x avss avss sg13_hv_nmos w=0.3u l=0.45u        ; narrowest device, latch clock gates and 5 fF of wire
XOP out_b x avdd avdd sg13_hv_pmos w=0.6u l=0.45u        ; twice XON for a symmetric edge
.ends
