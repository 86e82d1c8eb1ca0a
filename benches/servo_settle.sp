poiram servo settling from servo_init, ramp core and servo with the control logic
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

* logic inputs: reset released, one servo_init pulse, comparator held low
Vrst_n rst_n_src 0 pwl(0 0 32n 0 32.15n {dvdd})
Rrst_n rst_n_src rst_n 50
Vservo_init servo_init_src 0 pwl(0 0 100n 0 100.15n {dvdd} 200n {dvdd} 200.15n 0)
Rservo_init servo_init_src servo_init 50
Vcomp comp 0 0

* Run the 100 MHz clock as digital events from a NAND gate with 5 ns delays fed back on
* itself, started at tstart, so its rising edges come every 10 ns from tstart + 10 ns. The
* clock loads nothing but the logic's input bridge, and analog clock edges need five times
* the time points and scatter the ramp end by about 0.3 mV.
.param tstart=5n
Vclk_start clk_start_src 0 pwl(0 0 {tstart} 0 {tstart+1p} {dvdd})
aclk_start [%vd(clk_start_src 0)] [clk_start] clk_start_input
.model clk_start_input adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
aclk [clk_start dclk] dclk clk_gate
.model clk_gate d_nand rise_delay=5n fall_delay=5n

* Put an analog breakpoint 0.1 ns ahead of every rising clock edge. A long analog step
* across an edge that changes a control bit is cut back by the output bridge after Icarus
* has moved on, which ngspice reports as a time reversal and which voids the run.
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

* Keep the block benches' reltol and tighten the charge tolerance. The ramp end at lock rests
* on a few fC of switch charge, and reltol=1e-3 with the default chgtol moved it by 0.13 mV.
* With the preamplifier biased from its held-side replica, the operating point at fast failed
* within the default 100 iterations and through every fallback; 500 let it converge.
.option reltol=1e-4 chgtol=1e-16 rshunt=1e12 itl1=500

.control
set num_threads=1
save v(ramp) v(sbot) v(srst) v(vctrl) v(vrt_src)

* stop 0.5 us after the 16th sample
tran 2n 185.2u

* find the end of the integrator reset
let half = vecmax(v(sbot)) / 2
let t_release = -1
meas tran t_release when v(srst)=$&half fall=1
if t_release lt 0
  echo "servo_settle: integrator reset never ended"
  quit 1
end

* ramp at count 1023 of each conversion after the reset
let conversion = 1
while conversion le 16
  let t_sample = -1
  meas tran t_sample when v(sbot)=$&half fall=$&conversion td=$&t_release
  if t_sample lt 0
    echo "servo_settle: conversion $&conversion not sampled"
    quit 1
  end
  meas tran v_end find v(ramp) at=$&t_sample
  meas tran v_top find v(vrt_src) at=$&t_sample
  let end_error_mv = (v_end - v_top) * 1000
  echo "conversion $&conversion: ramp end error $&end_error_mv mV"
  let conversion = conversion + 1
end
let top_error_mv = abs(end_error_mv)
echo "top_error_mv = $&top_error_mv"
.endc
.end
