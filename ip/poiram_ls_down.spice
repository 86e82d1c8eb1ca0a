* poiram_ls_down AVDD to DVDD inverter
.subckt poiram_ls_down in out dvdd dvss avss
XMN out in dvss avss sg13_hv_nmos w=1u l=0.45u           ; full AVDD gate drive, small, body on the substrate
XMP out in dvdd dvdd sg13_hv_pmos w=4u l=0.45u           ; wide, about 0.5 V overdrive at DVDD 1.08 V
.ends
