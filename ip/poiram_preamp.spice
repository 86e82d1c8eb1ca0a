* poiram_preamp PMOS-input preamplifier
.subckt poiram_preamp inp inn outp outn ibias avdd avss

* tail mirror, 4 um by 2 um units
XMB ibias ibias avdd avdd sg13_hv_pmos w=8u l=2u ng=2    ; two units, 2 uA from poiram_bias, 1 uA a unit
XMT tail ibias avdd avdd sg13_hv_pmos w=52u l=2u ng=13   ; 13 units, 12 uA to the pair and 1 uA to XML0, low Vdsat for 1.75 V inputs
XMR nref ibias avdd avdd sg13_hv_pmos w=4u l=2u ng=1     ; one unit, 1 uA for the limiter bias

* limiter bias
XMN1 nref nref avss avss sg13_hv_nmos w=2u l=4u ng=1     ; long L, same unit as the bias sink
XMN2 glim nref avss avss sg13_hv_nmos w=2u l=4u ng=1     ; pulls 1 uA out of the tail through XML0
XML0 glim glim tail avdd sg13_hv_pmos w=40u l=1u ng=4    ; four 10 um by 1 um units in weak inversion at 1 uA

* branch limiters
* Each branch takes at most about 9.9 of the 12.8 uA, so the held-side device keeps
* about 3 uA while the ramp is below the held voltage. The tail then sits one Vsg
* above the held voltage instead of following the ramp, and the held-side gate
* charge stays put until the crossing.
XMLA s1 glim tail avdd sg13_hv_pmos w=370u l=1u ng=37    ; 37 units against XML0's four limit the branch near 9.9 uA
XMLB s2 glim tail avdd sg13_hv_pmos w=370u l=1u ng=37    ; matches XMLA

* input pair
XM1 d1 inp s1 avdd sg13_hv_pmos w=28u l=0.6u ng=7        ; 16.8 um2 for offset, more gate area moves vhold by over 0.3 LSB
XM2 d2 inn s2 avdd sg13_hv_pmos w=28u l=0.6u ng=7        ; matches XM1

* drain cascodes
* The gates sit on AVSS: the cascode Vsg, about 1.25 V with its well on AVDD, holds
* the pair drains just under the pair's saturation limit at a 0.25 V input, and the
* output swing no longer reaches XM2's gate-drain overlap.
XMC1 outn avss d1 avdd sg13_hv_pmos w=60u l=0.5u ng=10   ; W/L 120, over twice the pair's, for a lower Vsg than the pair
XMC2 outp avss d2 avdd sg13_hv_pmos w=60u l=0.5u ng=10   ; matches XMC1

* diode loads, 1.33 um by 7.5 um units
XM3 outn outn avss avss sg13_hv_nmos w=3.99u l=7.5u ng=3  ; three units, W/L 0.53 keeps gm low against the limited pair's
XM4 outp outp avss avss sg13_hv_nmos w=3.99u l=7.5u ng=3  ; matches XM3

* cross-coupled loads, same units
XM5 outn outp avss avss sg13_hv_nmos w=2.66u l=7.5u ng=2  ; two units, two thirds of XM3, more slows the decision
XM6 outp outn avss avss sg13_hv_nmos w=2.66u l=7.5u ng=2  ; matches XM5
.ends
