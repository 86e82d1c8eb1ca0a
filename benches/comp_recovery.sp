* comp_recovery comparator decision after a ramp at VRT and 32 cycles of recovery
.include ip/poiram_sh.spice
.include ip/poiram_bias.spice
.include ip/poiram_ls_up.spice
.include ip/poiram_ls_clk.spice
.include ip/poiram_latch.spice
.include ip/poiram_ls_down.spice
.include ip/poiram_preamp.spice

* held input and ramp slope in LSB a period
.param held=0.30
.param slope=1
.param lsb={(vrt-vrb)/1023}
.param run_start={max(vrb, held-0.05)}
.param periods={ceil((held-run_start)/(slope*lsb))+12}
.param t_reset=20n
.param t_hold={t_reset+180n}
.param t_count0={t_reset+320n}
.csparam t_count0={t_count0}
.csparam case_slope={slope}
.csparam case_held={held}
.csparam t_stop={t_count0+periods*10n}

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* 1.2 V clock with real edges, rising 1 ns before count 0
Vclk clk_src 0 pulse(0 {dvdd} 9n 150p 150p 4.85n 10n)
Rclk clk_src clk 500
Cclk clk 0 10f

* input tracked from DC and held at R50
Vtrk trk_d_src 0 pwl(0 {dvdd} {t_hold} {dvdd} {t_hold+150p} 0)
Rtrk trk_d_src trk_d 200

* Two comparators side by side on the same clock and input. The ramp of the
* first rests at VRB, the ramp of the second stands at VRT at DC, the state after a
* long ramp, and drops to VRB at R0. Both then stay at VRB for 32 cycles and run.
* A held input near VRT is approached from 50 mV below, so that the run stays short.
Vramp_rest ramp_rest_src 0 pwl(0 {vrb} {t_count0} {vrb}
+ {t_count0+10n} {run_start} {t_count0+10n+periods*10n} {run_start+periods*slope*lsb})
Vramp_top ramp_top_src 0 pwl(0 {vrt} {t_reset} {vrt} {t_reset+5n} {vrb} {t_count0} {vrb}
+ {t_count0+10n} {run_start} {t_count0+10n+periods*10n} {run_start+periods*slope*lsb})

* comparator from rest, with its own bias
Rramp_rest ramp_rest_src ramp_rest 1k
Cramp_rest ramp_rest 0 8.7p
xls_trk_rest trk_d trk_rest trk_b_rest dvdd 0 avdd 0 poiram_ls_up
Vvin_rest vin_rest_src 0 {held}
Rvin_rest vin_rest_src vin_rest 1k
xsh_rest vin_rest vhold_rest trk_rest trk_b_rest avdd 0 poiram_sh
xbias_rest ibias_opamp_rest ibias_rest ibias_vcas_rest avdd 0 poiram_bias
XMOPAMP_rest ibias_opamp_rest ibias_opamp_rest 0 0 sg13_hv_nmos w=2u l=4u
Cibias_rest ibias_rest 0 10f
Cvcas_rest ibias_vcas_rest 0 20f
xpre_rest ramp_rest vhold_rest pre_p_rest pre_n_rest ibias_rest avdd 0 poiram_preamp
xls_clk_rest clk latch_clk_b_rest dvdd 0 avdd 0 poiram_ls_clk
xlat_rest pre_p_rest pre_n_rest latch_clk_b_rest out_rest out_b_rest avdd 0 poiram_latch
xlsd_rest out_b_rest comp_rest dvdd 0 0 poiram_ls_down
Cw_comp_rest comp_rest 0 10f

* comparator after a ramp at VRT, the same circuit
Rramp_top ramp_top_src ramp_top 1k
Cramp_top ramp_top 0 8.7p
xls_trk_top trk_d trk_top trk_b_top dvdd 0 avdd 0 poiram_ls_up
Vvin_top vin_top_src 0 {held}
Rvin_top vin_top_src vin_top 1k
xsh_top vin_top vhold_top trk_top trk_b_top avdd 0 poiram_sh
xbias_top ibias_opamp_top ibias_top ibias_vcas_top avdd 0 poiram_bias
XMOPAMP_top ibias_opamp_top ibias_opamp_top 0 0 sg13_hv_nmos w=2u l=4u
Cibias_top ibias_top 0 10f
Cvcas_top ibias_vcas_top 0 20f
xpre_top ramp_top vhold_top pre_p_top pre_n_top ibias_top avdd 0 poiram_preamp
xls_clk_top clk latch_clk_b_top dvdd 0 avdd 0 poiram_ls_clk
xlat_top pre_p_top pre_n_top latch_clk_b_top out_top out_b_top avdd 0 poiram_latch
xlsd_top out_b_top comp_top dvdd 0 0 poiram_ls_down
Cw_comp_top comp_top 0 10f

* With the held input at VRB the latch starts every cycle near balance. At the default
* 1 pA current tolerance the time step collapsed in 4 of 54 runs there, at 0.1 pA in none.
.option abstol=1e-13

.control
set num_threads=1
set wr_singlescale
save v(pre_p_rest) v(pre_n_rest) v(comp_rest) v(pre_p_top) v(pre_n_top) v(comp_top) v(clk) v(ramp_rest) v(vhold_rest)
echo "$&t_count0 $&case_slope $&case_held" > recovery_case.txt

* run to 12 periods past the crossing
tran 0.2n $&t_stop 0 0.5n
let diff_rest = v(pre_p_rest) - v(pre_n_rest)
let diff_top = v(pre_p_top) - v(pre_n_top)
let input_rest = v(ramp_rest) - v(vhold_rest)
wrdata recovery.dat v(clk) diff_rest v(comp_rest) diff_top v(comp_top) input_rest
.endc
.end
