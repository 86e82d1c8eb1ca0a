* servo_step sign and size of the servo correction per transfer

* supplies and references
Vavdd avdd 0 {vdd}
Vrtsrc vrt_src 0 {vrt}
Rvrt vrt_src vrt 500
Cvrt vrt 0 2p

* bias with its other loads
Xbias ibias ibias_pre vcas avdd 0 poiram_bias
XMPRE ibias_pre ibias_pre avdd avdd sg13_hv_pmos w=8u l=2u ng=2
Cvcas vcas 0 60f

* ramp clipped 0.5 V high for two frames, then held at VRT+20 mV, VRT-20 mV and VRT
Vramp ramp_src 0 pwl(0 {vrt+0.5} 1.8u {vrt+0.5} 1.801u {vrt+0.02} 2.8u {vrt+0.02} 2.801u {vrt-0.02} 3.8u {vrt-0.02} 3.801u {vrt} 6u {vrt})
Rramp ramp_src ramp 1k
Cramp ramp 0 8p

* control pairs from the level shifters in 1 us frames
* count 1023 falls at 0.7 us, xfer runs from R2 to R29 and samp and sbot return at R32
Vsamp samp_s 0 pulse({vdd} 0 0.7u 0.5n 0.5n 0.3195u 1u)
Vsampb sampb_s 0 pulse(0 {vdd} 0.7u 0.5n 0.5n 0.3195u 1u)
Vsbot sbot_s 0 pulse({vdd} 0 0.7u 0.5n 0.5n 0.3195u 1u)
Vsbotb sbotb_s 0 pulse(0 {vdd} 0.7u 0.5n 0.5n 0.3195u 1u)
Vxfer xfer_s 0 pulse(0 {vdd} 0.72u 0.5n 0.5n 0.2695u 1u)
Vxferb xferb_s 0 pulse({vdd} 0 0.72u 0.5n 0.5n 0.2695u 1u)
Rsamp samp_s samp 2k
Rsampb sampb_s samp_b 2k
Rsbot sbot_s sbot 2k
Rsbotb sbotb_s sbot_b 2k
Rxfer xfer_s xfer 2k
Rxferb xferb_s xfer_b 2k
Vsrst srst_s 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
Vsrstb srstb_s 0 pwl(0 0 0.2u 0 0.2005u {vdd})
Rsrst srst_s srst 2k
Rsrstb srstb_s srst_b 2k

* servo
.include ip/poiram_servo.spice
Xservo ramp vrt vctrl samp samp_b sbot sbot_b xfer xfer_b srst srst_b ibias avdd 0 poiram_servo

* V-to-I gate of the ramp core and wiring
XMVI vi_d vctrl vi_s 0 sg13_hv_nmos w=8u l=2u
XRVI1 vi_s vi_1 0 rppd w=1u l=100u
XRVI2 vi_1 vi_2 0 rppd w=1u l=100u
XRVI3 vi_2 vi_3 0 rppd w=1u l=100u
XRVI4 vi_3 0 0 rppd w=1u l=100u
Vvid avdd vi_d 0
Cvctrl vctrl 0 20f
Csamp samp 0 5f
Csampb samp_b 0 5f
Csbot sbot 0 5f
Csbotb sbot_b 0 5f
Cxfer xfer 0 5f
Cxferb xfer_b 0 5f
Csrst srst 0 5f
Csrstb srst_b 0 5f

.control
set num_threads=1
save vctrl ramp xservo.sum xservo.plate xservo.bottom samp sbot xservo.samp_d
echo "servo_step: five frames, two clipped and three held"
tran 0.5n 5.7u
echo "servo_step: transient done"

* read vctrl just before each count 1023
foreach name b1 a1 b2 a2 b3 a3 tbot tsamp
  let $name = -1e30
end
meas tran b1 find v(vctrl) at=2.69u
meas tran a1 find v(vctrl) at=3.69u
meas tran b2 find v(vctrl) at=3.69u
meas tran a2 find v(vctrl) at=4.69u
meas tran b3 find v(vctrl) at=4.69u
meas tran a3 find v(vctrl) at=5.69u
meas tran tbot when v(sbot)=1.5 fall=3
meas tran tsamp when v(xservo.samp_d)=1.5 fall=3

* stop on a measurement that did not run
foreach name b1 a1 b2 a2 b3 a3 tbot tsamp
  if $name < -1e29
    echo "ERROR: measurement $name did not run"
    quit 1
  end
end

let rest_mv = (a3 - b3)*1e3
let high_mv = (a1 - b1)*1e3
let low_mv = (a2 - b2)*1e3
let gain_high = -(high_mv - rest_mv)/20
let gain_low = (low_mv - rest_mv)/20
let top_error_mv = 3*rest_mv
let lead_ns = (tsamp - tbot)*1e9
echo "vctrl_start_v = $&b1"
echo "step_high_mv = $&high_mv"
echo "step_low_mv = $&low_mv"
echo "step_rest_mv = $&rest_mv"
echo "ratio_high = $&gain_high"
echo "ratio_low = $&gain_low"
echo "top_offset_mv = $&top_error_mv"
echo "bottom_lead_ns = $&lead_ns"
.endc
.end
