* poiram_ls_clk latch clock level shifter
.subckt poiram_ls_clk in out_b dvdd dvss avdd avss

* input inverter on DVDD and DVSS
XIN in_b in dvss avss sg13_hv_nmos w=1u l=0.45u
XIP in_b in dvdd dvdd sg13_hv_pmos w=3u l=0.45u

* pull-down pair
XN1 x in_b avss avss sg13_hv_nmos w=2u l=0.45u
XN2 x_b in avss avss sg13_hv_nmos w=2u l=0.45u

* cross-coupled loads
XP1 x x_b avdd avdd sg13_hv_pmos w=0.3u l=0.9u
XP2 x_b x avdd avdd sg13_hv_pmos w=0.3u l=0.9u

* output inverter
XON out_b x avss avss sg13_hv_nmos w=0.3u l=0.45u
XOP out_b x avdd avdd sg13_hv_pmos w=0.6u l=0.45u
.ends
