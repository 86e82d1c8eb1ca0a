* poiram_sh sample-and-hold
.subckt poiram_sh vin vhold trk trk_b avdd avss

* transmission gate
XMN vin trk vhold avss sg13_hv_nmos w=2u l=0.45u ng=2     ; two 1 um fingers, few kOhm below mid-span
XMP vin trk_b vhold avdd sg13_hv_pmos w=4u l=0.45u ng=2   ; two 2 um fingers, twice the NMOS to balance on-resistance

* charge dummies
* Each dummy is one finger of its switch, with source and drain on vhold and the
* opposite phase on its gate, so it takes back the half of the channel charge that
* the switch leaves on C_H. The shifter's two edges are a fraction of a ns apart,
* while C_H follows the switch over more than 10 ns, so the dummies need no
* delayed phase of their own.
XDN vhold trk_b vhold avss sg13_hv_nmos w=1u l=0.45u ng=1 ; one XMN finger
XDP vhold trk vhold avdd sg13_hv_pmos w=2u l=0.45u ng=1   ; one XMP finger

* hold capacitor C_H, five 1 pF units
XCH1 vhold avss cap_cmim w=25.8u l=25.8u   ; 5 pF keeps the preamplifier's coupling under 0.3 LSB at 1.75 V, fast
XCH2 vhold avss cap_cmim w=25.8u l=25.8u
XCH3 vhold avss cap_cmim w=25.8u l=25.8u
XCH4 vhold avss cap_cmim w=25.8u l=25.8u
XCH5 vhold avss cap_cmim w=25.8u l=25.8u
.ends
