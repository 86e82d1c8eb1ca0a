* poiram_bias constant-gm bias
.subckt poiram_bias ibias_opamp ibias_preamp vcas avdd avss

* nmos pair, 1:4
XMN1 nbias nbias avss avss sg13_hv_nmos w=2u l=4u   ; long L for rout and matching, 2 uA at about 0.25 V overdrive
XMN2 pbias nbias nsrc avss sg13_hv_nmos w=2u l=4u   ; four units of XMN1 make K = 4
XMN3 pbias nbias nsrc avss sg13_hv_nmos w=2u l=4u   ; unit of the K = 4 side
XMN4 pbias nbias nsrc avss sg13_hv_nmos w=2u l=4u   ; unit of the K = 4 side
XMN5 pbias nbias nsrc avss sg13_hv_nmos w=2u l=4u   ; unit of the K = 4 side

* gm-setting resistor
XR1 nsrc r1 avss rppd w=1u l=50u   ; five 50 sq segments, about 65 kOhm sets 2 uA at tt
XR2 r1 r2 avss rppd w=1u l=50u     ; segment of the 65 kOhm
XR3 r2 r3 avss rppd w=1u l=50u     ; segment of the 65 kOhm
XR4 r3 r4 avss rppd w=1u l=50u     ; segment of the 65 kOhm
XR5 r4 avss avss rppd w=1u l=50u   ; segment of the 65 kOhm

* pmos mirror
XMP1 pbias pbias avdd avdd sg13_hv_pmos w=4u l=4u   ; long L keeps the 1:1 mirror accurate over AVDD
XMP2 nbias pbias avdd avdd sg13_hv_pmos w=4u l=4u   ; matches XMP1

* start-up
XMS1 sense avss pull avdd sg13_hv_pmos w=0.5u l=100u   ; weak pull-up, two in series draw about 0.2 uA
XMS2 pull avss avdd avdd sg13_hv_pmos w=0.5u l=100u    ; second half of the weak pull-up
XMS3 sense nbias avss avss sg13_hv_nmos w=2u l=4u      ; can sink about nine times the pull-up once the core runs
XMS4 pbias sense nbias avss sg13_hv_nmos w=0.5u l=2u   ; injects current from pbias into nbias while sense is high

* preamplifier sink, 2 uA
XMO1 ibias_preamp nbias avss avss sg13_hv_nmos w=2u l=4u   ; same unit as XMN1, drain near 2.3 V

* op-amp source, 1 uA
XMO2 ibias_opamp pbias avdd avdd sg13_hv_pmos w=2u l=4u   ; half of XMP1

* cascode replica stack
XMV1 replica replica avdd avdd sg13_hv_pmos w=2u l=4u   ; ramp mirror unit, three in parallel at about 0.7 uA each
XMV2 replica replica avdd avdd sg13_hv_pmos w=2u l=4u   ; ramp mirror unit
XMV3 replica replica avdd avdd sg13_hv_pmos w=2u l=4u   ; ramp mirror unit
XRV1 replica v1 avss rppd w=1u l=157u   ; seven 157 sq segments, about 280 kOhm for a 0.6 V offset at 2 uA
XRV2 v1 v2 avss rppd w=1u l=157u        ; segment of the offset resistor
XRV3 v2 v3 avss rppd w=1u l=157u        ; segment of the offset resistor
XRV4 v3 v4 avss rppd w=1u l=157u        ; segment of the offset resistor
XRV5 v4 v5 avss rppd w=1u l=157u        ; segment of the offset resistor
XRV6 v5 v6 avss rppd w=1u l=157u        ; segment of the offset resistor
XRV7 v6 vcas avss rppd w=1u l=157u      ; segment of the offset resistor
XMV4 vcas nbias avss avss sg13_hv_nmos w=2u l=4u   ; same unit as XMN1, 2 uA through the stack
.ends
