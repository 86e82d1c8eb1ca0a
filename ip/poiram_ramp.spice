* poiram_ramp varactor-compensated ramp core
.subckt poiram_ramp ramp vctrl vcas src_en src_en_b rst vrt vrb avdd avss

* V-to-I
XMN_vi  ref_c vctrl vi_s avss sg13_hv_nmos w=8u l=2u   ; 5.1 uA near vctrl 1.45 V, 1/gm small against Rdeg
XRD1 vi_s vi_1 avss rppd w=1u l=100u   ; Rdeg about 105 kOhm in four segments: servo gain near 2.4 V/V, lock below VRT at slow
XRD2 vi_1 vi_2 avss rppd w=1u l=100u
XRD3 vi_2 vi_3 avss rppd w=1u l=100u
XRD4 vi_3 avss avss rppd w=1u l=100u

* mirror reference units A, eight of 2u/4u
XMA1 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u   ; unit at 0.64 uA, long L for matching and rout
XMA2 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA3 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA4 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA5 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA6 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA7 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA8 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMCA ref_c vcas ref_m avdd sg13_hv_pmos w=16u l=1u   ; reference cascode matches the source's drain voltage

* mirror source units B, two of 2u/4u
XMB1 src_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u   ; 4:1 against the reference, 1.28 uA
XMB2 src_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMCB src_c vcas src_m avdd sg13_hv_pmos w=4u l=1u   ; cascode, same density as the reference cascode

* steering pair
XMS_on  ramp src_en_b src_c avdd sg13_hv_pmos w=2u l=0.45u   ; small, to keep the ramp-node junction small
XMS_off dump src_en   src_c avdd sg13_hv_pmos w=2u l=0.45u
XMD dump dump avss avss sg13_hv_nmos w=1u l=2u   ; holds the dump node near mid-span so src_c barely moves

* ramp capacitor C0, eight 1 pF units
XC01 ramp avss cap_cmim w=25.8u l=25.8u   ; 8 pF total keeps the preamplifier's capacitance step small
XC02 ramp avss cap_cmim w=25.8u l=25.8u
XC03 ramp avss cap_cmim w=25.8u l=25.8u
XC04 ramp avss cap_cmim w=25.8u l=25.8u
XC05 ramp avss cap_cmim w=25.8u l=25.8u
XC06 ramp avss cap_cmim w=25.8u l=25.8u
XC07 ramp avss cap_cmim w=25.8u l=25.8u
XC08 ramp avss cap_cmim w=25.8u l=25.8u

* varactor and its bias tap
XMV tap2 ramp tap2 tap2 sg13_hv_pmos w=2.5u l=2u   ; thick-oxide PMOS capacitor, sized and tapped for the least peak INL on the extracted core, whose junctions, wiring and preamplifier input set the bow
XRV1 vrt tap1 avss rppd w=1u l=96u   ; divider about 300 kOhm, 5 uA from the references
XRV2 tap1 tap2 avss rppd w=1u l=96u
XRV3 tap2 tap3 avss rppd w=1u l=96u
XRV4 tap3 tap4 avss rppd w=1u l=96u
XRV5 tap4 tap5 avss rppd w=1u l=96u
XRV6 tap5 tap6 avss rppd w=1u l=96u
XRV7 tap6 tap7 avss rppd w=1u l=96u
XRV8 tap7 tap8 avss rppd w=1u l=96u
XRV9 tap8 tap9 avss rppd w=1u l=96u
XRV10 tap9 tap10 avss rppd w=1u l=96u
XRV11 tap10 tap11 avss rppd w=1u l=96u
XRV12 tap11 vrb avss rppd w=1u l=96u

* reset switch and its charge dummy
XMR ramp rst vrb avss sg13_hv_nmos w=8u l=0.45u   ; about 200 Ohm at 3.0 V gate drive, under 500 Ohm at slow
XMRD ramp rst_b ramp avss sg13_hv_nmos w=4u l=0.45u   ; half of XMR, takes back the channel charge that XMR leaves on C0
XMIN rst_b rst avss avss sg13_hv_nmos w=1u l=0.45u   ; local inverter, fast so the dummy edge meets the switch edge
XMIP rst_b rst avdd avdd sg13_hv_pmos w=2u l=0.45u
.ends
