poiram servo relock after a 1 us clock stop, ramp core and servo with the control logic
.include ip/poiram_servo.spice
.include benches/ctrl_cosim.inc

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vvrb vrb_src 0 {vrb}
Rvrb vrb_src vrb 50

* Count c of frame f comes at 365 ns + (1088 f + c) 10 ns. Frame 0 is the integrator reset
* after the first servo_init, and frame 17 is the first that strobes valid. The clock stops
* after count 500 of frame 17 for 1 us, and servo_init is pulsed 100 ns after it restarts.
.param tstart=5n tcount={365n+(1088*17+500)*10n} tgap=1u

* logic inputs: reset released, servo_init at start-up and after the gap, comparator held low
Vrst_n rst_n_src 0 pwl(0 0 32n 0 32.15n {dvdd})
Rrst_n rst_n_src rst_n 50
Vservo_init servo_init_src 0 pwl(0 0 100n 0 100.15n {dvdd} 200n {dvdd} 200.15n 0
+ {tcount+tgap+110n} 0 {tcount+tgap+110.15n} {dvdd} {tcount+tgap+210n} {dvdd} {tcount+tgap+210.15n} 0)
Rservo_init servo_init_src servo_init 50
Vcomp comp 0 0

* Run the 100 MHz clock as digital events from a NAND gate with 5 ns delays fed back on
* itself, as servo_settle does, and gate it low for the gap. The gate opens and closes
* 7 ns after a rising edge, while the free clock is low, so no edge is cut short.
Vclk_start clk_start_src 0 pwl(0 0 {tstart} 0 {tstart+1p} {dvdd})
aclk_start [%vd(clk_start_src 0)] [clk_start] clk_start_input
.model clk_start_input adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
aclk [clk_start clk_free] clk_free clk_ring
.model clk_ring d_nand rise_delay=5n fall_delay=5n
Vclk_enable clk_enable_src 0 pwl(0 {dvdd} {tcount+7n} {dvdd} {tcount+7.001n} 0
+ {tcount+tgap+7n} 0 {tcount+tgap+7.001n} {dvdd})
aclk_enable [%vd(clk_enable_src 0)] [clk_enable] clk_start_input
aclk_gate [clk_free clk_enable] dclk clk_and
.model clk_and d_and rise_delay=1p fall_delay=1p

* analog breakpoint 0.1 ns ahead of every rising clock edge, as in servo_settle
Vmark mark 0 pwl(0 0 {tstart-0.1n} 0 {tstart+9.9n} 1 {tstart+19.9n} 0) r={tstart-0.1n}

* control logic
xctrl dclk rst_n servo_init comp rst_d src_en_d trk_d samp_d sbot_d xfer_d srst_d valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dvdd dvss poiram_ctrl_cosim_core

* level shifters
xls_rst rst_d rst rst_b dvdd dvss avdd 0 poiram_ls_up
xls_src src_en_d src_en src_en_b dvdd dvss avdd 0 poiram_ls_up
xls_samp samp_d samp samp_b dvdd dvss avdd 0 poiram_ls_up
xls_sbot sbot_d sbot sbot_b dvdd dvss avdd 0 poiram_ls_up
xls_xfer xfer_d xfer xfer_b dvdd dvss avdd 0 poiram_ls_up
xls_srst srst_d srst srst_b dvdd dvss avdd 0 poiram_ls_up

* bias, ramp core and servo
xbias ibias_opamp ibias_preamp vcas avdd 0 poiram_bias
xramp ramp vctrl vcas src_en src_en_b rst vrt vrb avdd 0 poiram_ramp
xservo ramp vrt vctrl samp samp_b sbot sbot_b xfer xfer_b srst srst_b ibias_opamp avdd 0 poiram_servo

* preamplifier as the ramp's load, other input at mid-span
Vmid mid_src 0 1.0
Rmid mid_src mid 1k
Cmid mid 0 4p
xpre ramp mid outp outn ibias_preamp avdd 0 poiram_preamp
Coutp outp 0 15f
Coutn outn 0 15f

.option reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(ramp) v(sbot) v(srst) v(valid) v(vrt_src) v(dvdd)

* run to just past count 1023 of frame 35, the 17th conversion after the second reset
tran 2n 392.6u

* check the two integrator resets
let half = vecmax(v(sbot)) / 2
let logic_half = vecmax(v(dvdd)) / 2
foreach name t_release t_second_reset
  let $name = -1
end
meas tran t_release when v(srst)=$&half fall=1
meas tran t_second_reset when v(srst)=$&half rise=2
if t_release lt 0 or t_second_reset lt 0
  echo "servo_clock_gap: an integrator reset is missing"
  quit 1
end

* ramp end and valid strobe of each frame from the gap on; frame 17 has the 18th sample
* The logic's reset drops sbot as the run starts, so its falls count from 20 ns.
let frame = 17
let last_off = 17
let strobes_off = 0
while frame le 35
  let t_sample = -1
  let sample = frame + 1
  meas tran t_sample when v(sbot)=$&half fall=$&sample td=20n
  if t_sample lt 0
    echo "servo_clock_gap: frame $&frame not sampled"
    quit 1
  end
  meas tran v_end find v(ramp) at=$&t_sample
  meas tran v_top find v(vrt_src) at=$&t_sample
* A frame strobes valid once, after its sample and before the next frame's count 0 (R0 to
* R63), in R5 with the logic's latency of 5 when the comparator never trips. The strobe is
* found by its rising edge, so the deck does not depend on the latency.
  let t_strobe = -1
  meas tran t_strobe when v(valid)=$&logic_half rise=1 td=$&t_sample
  let end_error_mv = (v_end - v_top) * 1000
  let after_gap = frame - 17
  let strobed = 0
  if t_strobe gt t_sample and t_strobe lt t_sample + 650n
    let strobed = 1
  end
  echo "frame $&after_gap after the gap: ramp end error $&end_error_mv mV, valid $&strobed"
  if abs(end_error_mv) ge 4
    let last_off = frame
    let strobes_off = strobes_off + strobed
  end
  if frame eq 17
    let gap_error_mv = end_error_mv
  end
  let frame = frame + 1
end
if last_off eq 35
  echo "servo_clock_gap: the ramp end is still more than 4 mV off in the last frame"
  quit 1
end

* first frame from which the ramp end stays within 4 mV, counted from the gap frame and as a
* conversion after the second reset
let relock_frames = last_off + 1 - 17
let relock_conversions = last_off + 1 - 18
echo "gap_error_mv = $&gap_error_mv"
echo "relock_frames = $&relock_frames"
echo "relock_conversions = $&relock_conversions"
echo "strobes_off = $&strobes_off"
echo "final_error_mv = $&end_error_mv"
.endc
.end
