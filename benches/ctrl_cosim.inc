* poiram_ctrl_cosim co-simulated control logic

* kit standard cells for the output drivers
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Logic in Icarus, digital clock in, bridged outputs
.subckt poiram_ctrl_cosim_core dclk rst_n servo_init comp rst src_en trk samp sbot xfer srst valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dvdd dvss

* input bridges at half DVDD
ainputs [%vd(comp dvss) %vd(servo_init dvss) %vd(rst_n dvss)]
+ [dcomp dservo_init drst_n] ctrl_input
.model ctrl_input adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p

* logic, built by scripts/build_rtl.sh; signoff puts the project root in place of $ROOT
alogic [dcomp dservo_init drst_n dclk]
+ [dvalid dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dsrst dxfer dsbot_inverted dsamp_inverted dtrk_inverted dsrc_en drst_inverted] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/poiram_ctrl_cosim.vvp"] delay=50p

* restore the bits that cross inverted
ainvert_sbot dsbot_inverted dsbot ctrl_invert
ainvert_samp dsamp_inverted dsamp ctrl_invert
ainvert_trk dtrk_inverted dtrk ctrl_invert
ainvert_rst drst_inverted drst ctrl_invert
.model ctrl_invert d_inverter rise_delay=1p fall_delay=1p

* output bridges with standard-cell edges
aoutputs [dvalid dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dsrst dxfer dsbot dsamp dtrk dsrc_en drst]
+ [%vd(valid dvss) %vd(code9 dvss) %vd(code8 dvss) %vd(code7 dvss) %vd(code6 dvss)
+ %vd(code5 dvss) %vd(code4 dvss) %vd(code3 dvss) %vd(code2 dvss) %vd(code1 dvss)
+ %vd(code0 dvss) %vd(srst_bridge dvss) %vd(xfer_bridge dvss) %vd(sbot_bridge dvss)
+ %vd(samp_bridge dvss) %vd(trk_bridge dvss) %vd(src_en_bridge dvss) %vd(rst_bridge dvss)] ctrl_output
.model ctrl_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f
+ t_rise=150p t_fall=150p

* Drive each bit that goes to a level shifter from a kit buffer on DVDD, so the shifter
* sees a real output impedance. The buffer does not invert, so every polarity holds.
xdrive_srst srst srst_bridge dvdd dvss sg13g2_buf_1
xdrive_xfer xfer xfer_bridge dvdd dvss sg13g2_buf_1
xdrive_sbot sbot sbot_bridge dvdd dvss sg13g2_buf_1
xdrive_samp samp samp_bridge dvdd dvss sg13g2_buf_1
xdrive_trk trk trk_bridge dvdd dvss sg13g2_buf_1
xdrive_src_en src_en src_en_bridge dvdd dvss sg13g2_buf_1
xdrive_rst rst rst_bridge dvdd dvss sg13g2_buf_1
.ends poiram_ctrl_cosim_core

* Clock from an analog pin
.subckt poiram_ctrl_cosim clk rst_n servo_init comp rst src_en trk samp sbot xfer srst valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dvdd dvss
aclock [%vd(clk dvss)] [dclk] clock_input
.model clock_input adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p
xcore dclk rst_n servo_init comp rst src_en trk samp sbot xfer srst valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dvdd dvss poiram_ctrl_cosim_core
.ends poiram_ctrl_cosim
