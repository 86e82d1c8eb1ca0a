* poiram_top analog macro
.subckt poiram_top vin vrt vrb clk rst_d src_en_d trk_d samp_d sbot_d xfer_d srst_d comp avdd avss dvdd dvss

* level shifters
xls_rst rst_d rst rst_b dvdd dvss avdd avss poiram_ls_up
xls_src src_en_d src_en src_en_b dvdd dvss avdd avss poiram_ls_up
xls_trk trk_d trk trk_b dvdd dvss avdd avss poiram_ls_up
xls_samp samp_d samp samp_b dvdd dvss avdd avss poiram_ls_up
xls_sbot sbot_d sbot sbot_b dvdd dvss avdd avss poiram_ls_up
xls_xfer xfer_d xfer xfer_b dvdd dvss avdd avss poiram_ls_up
xls_srst srst_d srst srst_b dvdd dvss avdd avss poiram_ls_up
xls_comp latch_b comp dvdd dvss avss poiram_ls_down

* bias
xbias ibias_opamp ibias_preamp vcas avdd avss poiram_bias

* sample-and-hold
xsh vin vhold trk trk_b avdd avss poiram_sh

* ramp core and servo
xramp ramp vctrl vcas src_en src_en_b rst vrt vrb avdd avss poiram_ramp
xservo ramp vrt vctrl samp samp_b sbot sbot_b xfer xfer_b srst srst_b ibias_opamp avdd avss poiram_servo

* comparator, its clock shifter placed beside the latch
xpre ramp vhold pre_p pre_n ibias_preamp avdd avss poiram_preamp
xls_clk clk clk_a_b dvdd dvss avdd avss poiram_ls_clk
xlatch pre_p pre_n clk_a_b latch latch_b avdd avss poiram_latch
.ends
