poiram servo transfer cut short by rst_n, against a whole transfer
.include ip/poiram_servo.spice
.include benches/ctrl_cosim.inc

* ramp end less VRT in every frame
.param ramp_error=0.004

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vvrb vrb_src 0 {vrb}
Rvrb vrb_src vrb 50

* Release reset at 55 ns, so count 0 of the first frame falls on the edge at 392 ns. Assert
* it again 3 ns after the edge of R10 in the second frame (21.612 us), for 50 ns.
Vrst_n rst_n_src 0 pwl(0 0 55n 0 55.15n {dvdd} 21615n {dvdd} 21615.15n 0 21665n 0 21665.15n {dvdd})
Rrst_n rst_n_src rst_n 50
Vservo_init servo_init 0 0
Vcomp comp 0 0

* Run the 100 MHz clock as digital events, rising every 10 ns from 12 ns, as servo_settle does
.param tstart=2n
Vclk_start clk_start_src 0 pwl(0 0 {tstart} 0 {tstart+1p} {dvdd})
aclk_start [%vd(clk_start_src 0)] [clk_start] clk_start_input
.model clk_start_input adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
aclk [clk_start dclk] dclk clk_gate
.model clk_gate d_nand rise_delay=5n fall_delay=5n

* Put an analog breakpoint 0.1 ns ahead of every rising clock edge, as servo_settle does
Vmark mark 0 pwl(0 0 {tstart-0.1n} 0 {tstart+9.9n} 1 {tstart+19.9n} 0) r={tstart-0.1n}

* control logic
xctrl dclk rst_n servo_init comp rst_d src_en_d trk_d samp_d sbot_d xfer_d srst_d valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dvdd dvss poiram_ctrl_cosim_core

* level shifters of the servo
xls_samp samp_d samp samp_b dvdd dvss avdd 0 poiram_ls_up
xls_sbot sbot_d sbot sbot_b dvdd dvss avdd 0 poiram_ls_up
xls_xfer xfer_d xfer xfer_b dvdd dvss avdd 0 poiram_ls_up
xls_srst srst_d srst srst_b dvdd dvss avdd 0 poiram_ls_up

* Run an ideal ramp, held at VRB while rst is high and ending ramp_error above VRT at
* count 1023 whatever vctrl does, so every frame's transfer moves vctrl by the same step.
* It is integrated on its own 100 pF and buffered onto the ramp node, so that C2 and its
* switches, which track the ramp, do not slow it.
.param i_ramp={100p*(vrt+ramp_error-vrb)/(1023*10n)}
Cintegrate integrate 0 100p
Iramp 0 integrate {i_ramp}
Sreset integrate vrb rst_d 0 ramp_reset
.model ramp_reset sw vt={dvdd/2} vh=0.05 ron=20 roff=1e12
Eramp ramp_src 0 integrate 0 1
Rramp ramp_src ramp 100
Cramp ramp 0 8.2p

* bias with the preamplifier's branch as its other load
xbias ibias_opamp ibias_preamp vcas avdd 0 poiram_bias
XMPRE ibias_preamp ibias_preamp avdd avdd sg13_hv_pmos w=8u l=2u ng=2
Cvcas vcas 0 60f

* servo, with the V-to-I gate of the ramp core on vctrl
xservo ramp vrt vctrl samp samp_b sbot sbot_b xfer xfer_b srst srst_b ibias_opamp avdd 0 poiram_servo
XMVI avdd vctrl vi_s 0 sg13_hv_nmos w=8u l=2u
XRVI1 vi_s vi_1 0 rppd w=1u l=100u
XRVI2 vi_1 vi_2 0 rppd w=1u l=100u
XRVI3 vi_2 vi_3 0 rppd w=1u l=100u
XRVI4 vi_3 0 0 rppd w=1u l=100u

* control wires
Csamp samp 0 5f
Csampb samp_b 0 5f
Csbot sbot 0 5f
Csbotb sbot_b 0 5f
Cxfer xfer 0 5f
Cxferb xfer_b 0 5f
Csrst srst 0 5f
Csrstb srst_b 0 5f

* Preset the integrator near mid-range, as a testbench may, since srst stays low
.ic v(vctrl)=1.4 v(xservo.sum)={vrt}
.option reltol=1e-4 chgtol=1e-16 rshunt=1e12

.control
set num_threads=1
save v(vctrl) v(ramp) v(rst_d) v(xfer) v(samp) v(sbot) v(xservo.sum) v(vrt_src)
tran 2n 23.1u

* Read vctrl at count 1000 before each transfer and at count 100 of the ramp after it.
* The first transfer runs whole; the second is cut at R10, and its next ramp starts on the
* 34th edge after the release at 21.665 us.
foreach name before_whole after_whole before_cut after_cut
  let $name = -1
end
meas tran before_whole find v(vctrl) at=10392n
meas tran after_whole find v(vctrl) at=12272n
meas tran before_cut find v(vctrl) at=21272n
meas tran after_cut find v(vctrl) at=23002n
foreach name before_whole after_whole before_cut after_cut
  if $name le 0
    echo "servo_reset: error: $name was not read"
    quit 1
  end
end

* Check that each read falls inside a ramp
let rst_level = -1
meas tran rst_level max v(rst_d) from=22990n to=23010n
if rst_level lt 0 or rst_level gt 0.1
  echo "servo_reset: error: the ramp after the reset is not running at 23.0 us"
  quit 1
end

* Read the ramp's end in the whole frame, at the edge of count 1023
let end_whole = -1
let top = -1
meas tran end_whole find v(ramp) at=10622n
meas tran top find v(vrt_src) at=10622n
if end_whole le 0 or top le 0
  echo "servo_reset: error: the ramp end was not read"
  quit 1
end
let ramp_end_mv = (end_whole - top) * 1e3
echo "ramp_end_error_mv = $&ramp_end_mv"

let whole_mv = (after_whole - before_whole) * 1e3
let cut_mv = (after_cut - before_cut) * 1e3
let transfer_shift_mv = cut_mv - whole_mv
echo "whole_step_mv = $&whole_mv"
echo "cut_step_mv = $&cut_mv"
echo "transfer_shift_mv = $&transfer_shift_mv"
.endc
.end
