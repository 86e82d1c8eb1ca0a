* hand-written stand-in for an extracted poiram_ramp, for tests/test_ramp_no_varactor.py
.subckt poiram_other ramp tap2 avdd avss
X1 tap2 ramp tap2 tap2 sg13_hv_pmos w=2.5u l=2u
.ends poiram_other
.subckt poiram_ramp ramp vctrl vcas src_en src_en_b rst vrt vrb avdd avss
X14 ramp src_en_b src_c avdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X27 avdd avdd avdd avdd sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=4u pre_layout=0
X38 tap2 ramp tap2 tap2 sg13_hv_pmos ad=0.85p pd=5.68u as=3.852p ps=24.6u w=2.5u l=2u pre_layout=0
X39 tap3 ramp tap2 tap2 sg13_hv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=2u pre_layout=0
X40 tap2 ramp tap2 tap2 sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=2u pre_layout=0
X6 ramp avss cap_cmim l=25.8u w=25.8u
X9 tap1 vrt avss rppd l=95.99999u w=1u b=0
Cw173 ramp tap2 1.1944e-15
Cw174 ramp vrb 2.52381e-15
.ends poiram_ramp
.subckt poiram_bias ibias_opamp ibias_preamp vcas avdd avss
XM1 vcas ramp vcas vcas sg13_hv_pmos w=1u l=1u
.ends
