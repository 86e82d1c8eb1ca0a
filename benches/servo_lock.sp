poiram servo lock error, ramp core and servo preset near lock
.include ip/poiram_servo.spice

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vvrb vrb_src 0 {vrb}
Rvrb vrb_src vrb 50

* Frame timing as the control logic makes it: count 0 of the first frame at 0.4 us,
* 10 ns counts, 1088 counts a frame. Edges are centred on the count edges.
.param tclk=10n tedge=150p tframe={1088*tclk} tzero=0.4u

* control bits on DVDD: rst high from R0 to count 0, src_en low from R0 to R55,
* samp and sbot low from count 1023 to R31, xfer high from R2 to R29, srst low
Vrst rst_src 0 pulse({dvdd} 0 {tzero-tedge/2} {tedge} {tedge} {1024*tclk-tedge} {tframe})
Vsrc src_en_src 0 pulse(0 {dvdd} {tzero-8*tclk-tedge/2} {tedge} {tedge} {1032*tclk-tedge} {tframe})
Vsamp samp_src 0 pulse({dvdd} 0 {tzero+1023*tclk-tedge/2} {tedge} {tedge} {33*tclk-tedge} {tframe})
Vsbot sbot_src 0 pulse({dvdd} 0 {tzero+1023*tclk-tedge/2} {tedge} {tedge} {33*tclk-tedge} {tframe})
Vxfer xfer_src 0 pulse(0 {dvdd} {tzero+1026*tclk-tedge/2} {tedge} {tedge} {28*tclk-tedge} {tframe})
Vsrst srst_src 0 0
Rrst rst_src rst_d 200
Rsrc src_en_src src_en_d 200
Rsamp samp_src samp_d 200
Rsbot sbot_src sbot_d 200
Rxfer xfer_src xfer_d 200
Rsrst srst_src srst_d 200

* Put an analog breakpoint 2 ns ahead of every control edge. A 10 ns step that runs into an
* edge left some mismatch samples with "timestep too small" in the level shifters.
Vmark mark 0 pwl(0 0 {tzero-82n} 0 {tzero-2n} 1 {tzero+1023*tclk-2n} 0 {tzero+1024*tclk-2n} 1
+ {tzero+1026*tclk-2n} 0 {tzero+1054*tclk-2n} 1 {tzero+1056*tclk-2n} 0 {tzero+1080*tclk-2n} 1
+ {tzero+tframe-2n} 1) r={tzero-2n}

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

* integrator preset, trimmed below
.param vpreset=1.45
.ic v(vctrl)={vpreset} v(xservo.sum)={vrt}

* Tighten the charge tolerance as servo_settle does, and shunt every node with 1 TOhm so that
* the operating point converges with the summing node held only by .ic.
.option reltol=1e-4 chgtol=1e-16 rshunt=1e12

.control
set num_threads=1
save v(ramp) v(sbot) v(vctrl) v(vrt_src)

* Trim the preset by secant steps so that the first ramp ends on VRT. Only the ramp end
* counts here, so a 20 ns step limit is enough.
set preset = 1.45
set previous = 0
set previous_error = 0
set done = 0
repeat 8
  alterparam vpreset = $preset
  reset
  tran 20n 10.7u
  let half = vecmax(v(sbot)) / 2
  let t_sample = -1
  meas tran t_sample when v(sbot)=$&half fall=1
  if t_sample lt 0
    echo "servo_lock: trim ramp not sampled"
    quit 1
  end
  meas tran v_end find v(ramp) at=$&t_sample
  meas tran v_top find v(vrt_src) at=$&t_sample
  let trim_error = v_end - v_top
  echo "trim: preset $preset V, ramp end $&v_end V"
  if abs(trim_error) lt 1m
    set done = 1
    break
  end
  if $previous = 0
    let next = $preset - trim_error / 2.1
  else
    let next = $preset - trim_error * ($preset - $previous) / (trim_error - $previous_error)
  end
  set previous = $preset
  set previous_error = $&trim_error
  set preset = $&next
end
if $done = 0
  echo "servo_lock: trim did not converge"
  quit 1
end

* Run six frames from the trimmed preset with the servo closed. The ramp is straight between
* the control edges, so a 10 ns step limit gives the same ramp end as 2 ns at half the time.
alterparam vpreset = $preset
reset
tran 10n 65.2u
let half = vecmax(v(sbot)) / 2
let frame = 1
while frame le 6
  let t_sample = -1
  meas tran t_sample when v(sbot)=$&half fall=$&frame
  if t_sample lt 0
    echo "servo_lock: frame $&frame not sampled"
    quit 1
  end
  meas tran v_end find v(ramp) at=$&t_sample
  meas tran v_top find v(vrt_src) at=$&t_sample
  let end_error_mv = (v_end - v_top) * 1000
  echo "frame $&frame: ramp end error $&end_error_mv mV"
  if frame eq 5
    let before_mv = end_error_mv
  end
  let frame = frame + 1
end
let lock_error_mv = end_error_mv
let lock_change_mv = end_error_mv - before_mv
echo "preset_vctrl_v = $preset"
echo "lock_error_mv = $&lock_error_mv"
echo "lock_change_mv = $&lock_change_mv"
.endc
.end
