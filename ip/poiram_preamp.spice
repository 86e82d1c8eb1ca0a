* poiram_preamp PMOS-input preamplifier
.subckt poiram_preamp inp inn outp outn ibias avdd avss

* tail mirror, 4 um by 2 um units
XMB ibias ibias avdd avdd sg13_hv_pmos w=8u l=2u ng=2    ; two units, 2 uA from poiram_bias, 1 uA a unit
XMT tail ibias avdd avdd sg13_hv_pmos w=48u l=2u ng=12   ; 12 units, 12 uA to the pair, low Vdsat for 1.75 V inputs
XMR nref ibias avdd avdd sg13_hv_pmos w=4u l=2u ng=1     ; one unit, 1 uA for the limiter bias sink
XMS s2r ibias avdd avdd sg13_hv_pmos w=4u l=2u ng=1      ; one unit, 1 uA for the held-side replica

* limiter bias from a replica of the held side
* The limiter gate glim hangs from s2r, a copy of the held side's source that only the
* held input moves. The ramp never moves glim, so nothing is left to slew back after a
* ramp at VRT, and glim follows an input step within the tracking cycles.
XMN1 nref nref avss avss sg13_hv_nmos w=4u l=4u ng=2     ; two units of the bias sink, 0.5 uA each
XMN2 glim nref avss avss sg13_hv_nmos w=2u l=4u ng=1     ; one unit, 0.5 uA through XML0
XMRP avss inn s2r avdd sg13_hv_pmos w=4u l=0.6u ng=1     ; a seventh of XM2 at 0.5 uA, the held side's density while limited
XML0 glim glim s2r s2r sg13_hv_pmos w=4.8u l=0.9u ng=2   ; two 2.4 um by 0.9 um units at 0.5 uA, well on its source

* branch limiters
* The ramp-side branch takes at most about 9 of the 12 uA, so the held-side device keeps
* 3 to 5 uA while the ramp is below the held voltage. The tail then sits one Vsg above the
* held voltage instead of following the ramp, and the held-side gate charge stays put
* until the crossing. Above the crossing the held side takes the whole tail. The wells sit
* on the tail, so glim's gate charge moves with the tail and the 0.5 uA sink slews it
* across the span within the tracking cycles.
XMLA s1 glim tail tail sg13_hv_pmos w=38.4u l=0.9u ng=16  ; 16 units against XML0's two, 38 um2 for matching
XMLB s2 glim tail tail sg13_hv_pmos w=38.4u l=0.9u ng=16  ; matches XMLA

* input pair
XM1 d1 inp s1 avdd sg13_hv_pmos w=28u l=0.6u ng=8        ; 16.8 um2 for offset (more gate area moves vhold by over 0.3 LSB), eight fingers for four two-finger units in a common-centroid array
XM2 d2 inn s2 avdd sg13_hv_pmos w=28u l=0.6u ng=8        ; matches XM1

* drain bleeds
* Above the held input the ramp-side device carries nothing, and a bleed keeps its
* drain and output at a defined level instead of floating on leakage.
XMK1 d1 ibias avdd avdd sg13_hv_pmos w=0.4u l=4u ng=1    ; about 50 nA, a twentieth of a tail unit
XMK2 d2 ibias avdd avdd sg13_hv_pmos w=0.4u l=4u ng=1    ; matches XMK1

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
