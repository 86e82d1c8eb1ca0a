* ctrl_cosim: conversion control in d_cosim behind DVDD bridges

.include benches/ctrl_cosim.inc

* Supplies
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1

* Clock at 100 MHz, edges at 2.075 ns plus 10 ns steps
Vclk clk_source 0 pulse(0 {dvdd} 2n 150p 150p 4.85n 10n)
Rclk clk_source clk 200
Cclk clk 0 10f

* Reset released at 55 ns, so count 0 of the first frame falls on edge 39 (392 ns)
* Reset again at count 512 of the second frame (16.395 us) for 52 ns
Vrst_n rst_n_source 0 pwl(0 0 55n 0 55.2n {dvdd} 16395n {dvdd} 16395.2n 0 16447n 0 16447.2n {dvdd})
Rrst_n rst_n_source rst_n 500
Crst_n rst_n 0 10f

* Hold servo_init low, because a start-up would keep valid low for the whole run
Vservo_init servo_init_source 0 0
Rservo_init servo_init_source servo_init 500
Cservo_init servo_init 0 10f

* Comparator rises 4 ns after the latch edge of count 303 in the first frame (code 300)
* and of count 703 in the frame after the second reset (code 700), two periods later
* than a comparator without delay, as LATENCY 5 expects
* It falls again in R20 of both frames, so the frame after each has no strobe inside the run.
Vcomp comp_source 0 pwl(0 0 3426n 0 3426.2n {dvdd} 10836n {dvdd} 10836.2n 0
+ 23816n 0 23816.2n {dvdd} 27226n {dvdd} 27226.2n 0)
Rcomp comp_source comp 500
Ccomp comp 0 10f

Xcontrol clk rst_n servo_init comp rst src_en trk samp sbot xfer srst valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dvdd dvss poiram_ctrl_cosim

* Level shifters to AVDD, the logic's load in the macro
Vavdd avdd 0 {vdd}
xls_rst rst rst_hv rst_hv_b dvdd dvss avdd 0 poiram_ls_up
xls_src src_en src_en_hv src_en_hv_b dvdd dvss avdd 0 poiram_ls_up
xls_trk trk trk_hv trk_hv_b dvdd dvss avdd 0 poiram_ls_up
xls_samp samp samp_hv samp_hv_b dvdd dvss avdd 0 poiram_ls_up
xls_sbot sbot sbot_hv sbot_hv_b dvdd dvss avdd 0 poiram_ls_up
xls_xfer xfer xfer_hv xfer_hv_b dvdd dvss avdd 0 poiram_ls_up
xls_srst srst srst_hv srst_hv_b dvdd dvss avdd 0 poiram_ls_up

* Wire loads
Crst rst 0 10f
Csrc_en src_en 0 10f
Ctrk trk 0 10f
Csamp samp 0 10f
Csbot sbot 0 10f
Cxfer xfer 0 10f
Csrst srst 0 10f
Cvalid valid 0 10f
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f
Ccode6 code6 0 5f
Ccode7 code7 0 5f
Ccode8 code8 0 5f
Ccode9 code9 0 5f

.control
set num_threads=1
save v(dvdd) v(rst) v(src_en) v(trk) v(samp) v(sbot) v(xfer) v(srst) v(valid)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 1n 32.64u
let failures = 0

* Take the logic threshold from the supply
let supply_level = -1
meas tran supply_level find v(dvdd) at=1u
let half = supply_level / 2
if half le 0
  echo "ctrl_cosim: error: no supply reading"
  quit 1
end

* Time the first ramp and the first ramp after reset
let ramp_first = -1
let ramp_after_reset = -1
* samp also falls when the logic starts in reset and at the mid-ramp reset
meas tran ramp_first trig v(rst) val=$&half fall=1 targ v(samp) val=$&half fall=2
meas tran ramp_after_reset trig v(rst) val=$&half fall=3 targ v(samp) val=$&half fall=4
if ramp_first lt 0 or ramp_after_reset lt 0
  echo "ctrl_cosim: error: a ramp measurement did not run"
  quit 1
end
let ramp_periods = ramp_first / 10n
let ramp_periods_after_reset = ramp_after_reset / 10n
echo "ramp_periods = $&ramp_periods"
echo "ramp_periods_after_reset = $&ramp_periods_after_reset"
if abs(ramp_periods - 1023) gt 0.01 or abs(ramp_periods_after_reset - 1023) gt 0.01
  echo "ctrl_cosim: FAIL: ramp is not 1023 periods"
  let failures = failures + 1
end

* Find the middle of each strobe, count code + LATENCY + 1 of its frame with LATENCY 5
let frame_first = -1
let frame_after_reset = -1
meas tran frame_first when v(rst)=$&half fall=1
meas tran frame_after_reset when v(rst)=$&half fall=3
if frame_first lt 0 or frame_after_reset lt 0
  echo "ctrl_cosim: error: a frame start was not found"
  quit 1
end
let read_first = frame_first + 306 * 10n + 5n
let read_after_reset = frame_after_reset + 706 * 10n + 5n

* Check that valid is high there
let valid_first = -1
let valid_after = -1
meas tran valid_first find v(valid) at=$&read_first
meas tran valid_after find v(valid) at=$&read_after_reset
if valid_first lt -0.5 or valid_after lt -0.5
  echo "ctrl_cosim: error: valid was not read at a strobe"
  quit 1
end
let strobes_on_time = (valid_first gt half) + (valid_after gt half)
echo "strobes_on_time = $&strobes_on_time"
if strobes_on_time ne 2
  echo "ctrl_cosim: FAIL: valid is not high in counts 306 and 706"
  let failures = failures + 1
end

* Read the codes at each strobe
let code_first = 0
let code_after_reset = 0
let weight = 1
let bit = 0
while bit lt 10
  let level_first = -1
  let level_after = -1
  meas tran level_first find v(code$&bit) at=$&read_first
  meas tran level_after find v(code$&bit) at=$&read_after_reset
  if level_first lt -0.5 or level_after lt -0.5
    echo "ctrl_cosim: error: code bit $&bit was not read"
    quit 1
  end
  let code_first = code_first + weight * (level_first gt half)
  let code_after_reset = code_after_reset + weight * (level_after gt half)
  let weight = weight * 2
  let bit = bit + 1
end
echo "code_first = $&code_first"
echo "code_after_reset = $&code_after_reset"
if code_first ne 300 or code_after_reset ne 700
  echo "ctrl_cosim: FAIL: codes are not 300 and 700"
  let failures = failures + 1
end

* Count the strobes by their area, so a strobe of two cycles counts twice
let strobe_area = -1
meas tran strobe_area integ v(valid) from=0 to=32.64u
if strobe_area lt -0.5
  echo "ctrl_cosim: error: valid was not read"
  quit 1
end
let valid_strobes = floor(strobe_area / (2 * half * 10n) + 0.5)
echo "valid_strobes = $&valid_strobes"
if valid_strobes ne 2
  echo "ctrl_cosim: FAIL: expected one strobe in each of the two whole frames"
  let failures = failures + 1
end

* Check the reset state inside the mid-ramp reset, with every switch of C2 open
let rst_level = -1
let src_en_level = -1
let trk_level = -1
let samp_level = -1
let sbot_level = -1
let xfer_level = -1
meas tran rst_level find v(rst) at=16.43u
meas tran src_en_level find v(src_en) at=16.43u
meas tran trk_level find v(trk) at=16.43u
meas tran samp_level find v(samp) at=16.43u
meas tran sbot_level find v(sbot) at=16.43u
meas tran xfer_level find v(xfer) at=16.43u
if rst_level lt -0.5 or src_en_level lt -0.5 or trk_level lt -0.5 or samp_level lt -0.5 or sbot_level lt -0.5 or xfer_level lt -0.5
  echo "ctrl_cosim: error: a reset level was not read"
  quit 1
end
let state = (rst_level gt half) + (src_en_level lt half) + (trk_level gt half) + (samp_level lt half) + (sbot_level lt half) + (xfer_level lt half)
let reset_state_ok = state eq 6
echo "reset_state_ok = $&reset_state_ok"
if state ne 6
  echo "ctrl_cosim: FAIL: outputs are not in the reset state during reset"
  let failures = failures + 1
end

* Look for a transfer between the reset and the end of the next full ramp
let xfer_peak = -1
meas tran xfer_peak max v(xfer) from=16.395u to=27.0u
if xfer_peak lt -0.5
  echo "ctrl_cosim: error: xfer was not read"
  quit 1
end
let xfer_after_reset = xfer_peak gt half
echo "xfer_after_reset = $&xfer_after_reset"
if xfer_after_reset
  echo "ctrl_cosim: FAIL: xfer pulsed before a full ramp ended"
  let failures = failures + 1
end

* Check that the transfer follows that ramp
let xfer_late_peak = -1
meas tran xfer_late_peak max v(xfer) from=27.0u to=27.4u
if xfer_late_peak lt -0.5
  echo "ctrl_cosim: error: xfer was not read after the ramp"
  quit 1
end
let xfer_after_ramp = xfer_late_peak gt half
echo "xfer_after_ramp = $&xfer_after_ramp"
if xfer_after_ramp eq 0
  echo "ctrl_cosim: FAIL: no transfer after the first full ramp"
  let failures = failures + 1
end

echo "ctrl_cosim: $&failures failures"
if failures gt 0
  quit 1
end
.endc

.end
