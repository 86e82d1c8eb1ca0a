* poiram_sh sample-and-hold
.subckt poiram_sh vin vhold trk trk_b avdd avss

* transmission gate
XMN vin trk vhold avss sg13_hv_nmos w=2u l=0.45u     ; few kOhm below mid-span, small charge for a 1 mV pedestal
XMP vin trk_b vhold avdd sg13_hv_pmos w=4u l=0.45u   ; twice the NMOS width to balance on-resistance and charge

* hold capacitor C_H, five 1 pF units
XCH1 vhold avss cap_cmim w=25.8u l=25.8u   ; 5 pF keeps the preamplifier's coupling under 0.3 LSB at 1.75 V, fast
XCH2 vhold avss cap_cmim w=25.8u l=25.8u
XCH3 vhold avss cap_cmim w=25.8u l=25.8u
XCH4 vhold avss cap_cmim w=25.8u l=25.8u
XCH5 vhold avss cap_cmim w=25.8u l=25.8u
.ends
