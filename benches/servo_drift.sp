poiram servo integrator drift through a long rst_n
.include ip/poiram_servo.spice

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vramp ramp 0 {vrb}

* control bits held in reset: every switch of C2 open, integrator not reset
Vsamp samp_d 0 0
Vsbot sbot_d 0 0
Vxfer xfer_d 0 0
Vsrst srst_d 0 0
xls_samp samp_d samp samp_b dvdd 0 avdd 0 poiram_ls_up
xls_sbot sbot_d sbot sbot_b dvdd 0 avdd 0 poiram_ls_up
xls_xfer xfer_d xfer xfer_b dvdd 0 avdd 0 poiram_ls_up
xls_srst srst_d srst srst_b dvdd 0 avdd 0 poiram_ls_up

* bias with the preamplifier's branch as its other load
xbias ibias_opamp ibias_preamp vcas avdd 0 poiram_bias
XMPRE ibias_preamp ibias_preamp avdd avdd sg13_hv_pmos w=8u l=2u ng=2

* servo, with the V-to-I gate of the ramp core on vctrl
xservo ramp vrt vctrl samp samp_b sbot sbot_b xfer xfer_b srst srst_b ibias_opamp avdd 0 poiram_servo
XMVI avdd vctrl vi_s 0 sg13_hv_nmos w=8u l=2u
XRVI1 vi_s vi_1 0 rppd w=1u l=100u
XRVI2 vi_1 vi_2 0 rppd w=1u l=100u
XRVI3 vi_2 vi_3 0 rppd w=1u l=100u
XRVI4 vi_3 0 0 rppd w=1u l=100u

* Start from the lock point at fast and from C2 as a transfer leaves it. No rshunt here,
* because 1 TOhm on the summing node alone would drift vctrl by about 1 mV/ms.
.param vstart=1.1
.ic v(vctrl)={vstart} v(xservo.sum)={vrt} v(xservo.plate)={vrt} v(xservo.bottom)={vrt}

.control
set num_threads=1
save v(vctrl) v(xservo.sum)
tran 1u 1.01m 0 5u

* Take the drift over 1 ms, after 10 us for the op-amp to settle
let start = -1
let finish = -1
meas tran start find v(vctrl) at=10u
meas tran finish find v(vctrl) at=1.01m
if start le 0 or finish le 0
  echo "servo_drift: error: vctrl was not read"
  quit 1
end
let drift_mv = (finish - start) * 1e3
echo "vctrl_start_v = $&start"
echo "drift_mv = $&drift_mv"
.endc
.end
