* poiram_latch StrongARM and SR latch
.subckt poiram_latch inp inn clk_b out out_b avdd avss

* tail
XMT tail clk_b avdd avdd sg13_hv_pmos w=0.6u l=0.45u

* input pair
XM1 da inp tail avdd sg13_hv_pmos w=1.5u l=1u
XM2 db inn tail avdd sg13_hv_pmos w=1.5u l=1u

* regenerative pairs
XM3 xa xb da avdd sg13_hv_pmos w=0.6u l=0.45u
XM4 xb xa db avdd sg13_hv_pmos w=0.6u l=0.45u
XM5 xa xb avss avss sg13_hv_nmos w=0.3u l=0.45u
XM6 xb xa avss avss sg13_hv_nmos w=0.3u l=0.45u

* output resets
XR1 xa clk_b avss avss sg13_hv_nmos w=0.3u l=0.45u
XR2 xb clk_b avss avss sg13_hv_nmos w=0.3u l=0.45u

* SR latch
XS1 s1 xa avdd avdd sg13_hv_pmos w=0.6u l=0.45u
XS2 out out_b s1 avdd sg13_hv_pmos w=0.6u l=0.45u
XS3 out xa avss avss sg13_hv_nmos w=0.3u l=0.45u
XS4 out out_b avss avss sg13_hv_nmos w=0.3u l=0.45u
XS5 s2 xb avdd avdd sg13_hv_pmos w=0.6u l=0.45u
XS6 out_b out s2 avdd sg13_hv_pmos w=0.6u l=0.45u
XS7 out_b xb avss avss sg13_hv_nmos w=0.3u l=0.45u
XS8 out_b out avss avss sg13_hv_nmos w=0.3u l=0.45u
.ends
