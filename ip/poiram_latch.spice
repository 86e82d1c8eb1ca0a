* poiram_latch StrongARM and SR latch
.subckt poiram_latch inp inn clk_b out out_b avdd avss

* tail
XMT tail clk_b avdd avdd sg13_hv_pmos w=0.45u l=0.45u    ; small gate, the clock shifter charges it every cycle

* input pair
XM1 da inp tail avdd sg13_hv_pmos w=1.2u l=1.25u         ; 1.5 um2, 3.7 mV sigma a device, under 1 mV at the input after the preamplifier
XM2 db inn tail avdd sg13_hv_pmos w=1.2u l=1.25u         ; matches XM1

* regenerative pairs
XM3 xa xb da avdd sg13_hv_pmos w=0.6u l=0.45u            ; narrow, their drains charge every cycle
XM4 xb xa db avdd sg13_hv_pmos w=0.6u l=0.45u            ; matches XM3
XM5 xa xb avss avss sg13_hv_nmos w=0.3u l=0.45u          ; narrowest device, comp still follows the clock within 2.2 ns at slow
XM6 xb xa avss avss sg13_hv_nmos w=0.3u l=0.45u          ; matches XM5

* reset switches
XR1 da clk_b avss avss sg13_hv_nmos w=0.3u l=0.45u       ; narrowest device, clears a few fF within the reset phase
XR2 db clk_b avss avss sg13_hv_nmos w=0.3u l=0.45u       ; matches XR1
XR3 xa clk_b avss avss sg13_hv_nmos w=0.3u l=0.45u       ; matches XR1
XR4 xb clk_b avss avss sg13_hv_nmos w=0.3u l=0.45u       ; matches XR1

* SR latch
XS1 s1 xa avdd avdd sg13_hv_pmos w=0.6u l=0.45u          ; series pair, twice the NMOS width
XS2 out out_b s1 avdd sg13_hv_pmos w=0.6u l=0.45u        ; series pair, twice the NMOS width
XS3 out xa avss avss sg13_hv_nmos w=0.3u l=0.45u         ; narrowest device, small load on xa
XS4 out out_b avss avss sg13_hv_nmos w=0.3u l=0.45u      ; narrowest device
XS5 s2 xb avdd avdd sg13_hv_pmos w=0.6u l=0.45u          ; series pair, twice the NMOS width
XS6 out_b out s2 avdd sg13_hv_pmos w=0.6u l=0.45u        ; series pair, twice the NMOS width
XS7 out_b xb avss avss sg13_hv_nmos w=0.3u l=0.45u       ; narrowest device, small load on xb
XS8 out_b out avss avss sg13_hv_nmos w=0.3u l=0.45u      ; narrowest device
.ends
