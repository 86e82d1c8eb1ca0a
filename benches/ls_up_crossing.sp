* ls_up_crossing latch clock level shifter at 100 MHz
.include ip/poiram_ls_clk.spice
.include ip/poiram_latch.spice
.include ip/poiram_ls_up.spice

* supplies, one for the clock shifter and its latch load, one for the control shifter
Vavdd avdd 0 {vdd}
Vlat avdd_lat 0 {vdd}
Vctl avdd_ctl 0 {vdd}
* logic ground, apart from avss through the grid, shifted by dvss_shift
.param dvss_shift=0
Vdvss dvss_src 0 {dvss_shift}
Rdvss dvss_src dvss 1
Vdvdd dvdd dvss {dvdd}

* 1.2 V clock on the logic ground with real edges
Vclk clk_src dvss PULSE(0 {dvdd} 1n 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Cclk clk 0 10f

* clock shifter under test, beside the latch
xdut clk latch_clk_b dvdd dvss avdd 0 poiram_ls_clk

* latch as the clock load, inputs at the preamplifier output level
Vinp inp_src 0 0.91
Vinn inn_src 0 0.89
Rinp inp_src inp 30k
Rinn inn_src inn 30k
xlat inp inn latch_clk_b out out_b avdd_lat 0 poiram_latch

* control shifter on the same clock, loaded by a switch gate and its wire
xctl clk ctl ctl_b dvdd dvss avdd_ctl 0 poiram_ls_up
Cw_ctl ctl 0 20f
Cw_ctl_b ctl_b 0 20f

.control
set num_threads=1
save v(clk) v(latch_clk_b) v(ctl) v(avdd) v(dvdd) v(dvss) i(vavdd)
tran 10p 100n 0 20p
let avdd_half = v(avdd)[0] / 2
let dvdd_half = (v(dvdd)[0] + v(dvss)[0]) / 2

* time the edges of the last five cycles
let in_rise = -999
let in_fall = -999
let out_fall = -999
let out_rise = -999
let out_next = -999
meas tran in_rise when v(clk)=$&dvdd_half rise=1 td=50n
meas tran out_fall when v(latch_clk_b)=$&avdd_half fall=1 td=50n
meas tran in_fall when v(clk)=$&dvdd_half fall=1 td=50n
meas tran out_rise when v(latch_clk_b)=$&avdd_half rise=1 td=50n
meas tran out_next when v(latch_clk_b)=$&avdd_half fall=2 td=50n
if in_rise lt -900 | out_fall lt -900 | in_fall lt -900 | out_rise lt -900 | out_next lt -900
  echo "ERROR: an edge of the clock or of latch_clk_b was not found"
  quit 1
end
let delay_fall = (out_fall - in_rise) * 1e9
let delay_rise = (out_rise - in_fall) * 1e9
echo "latch_clk_b falls $&delay_fall ns after the clock rises and rises $&delay_rise ns after it falls"
let delay_ns = delay_fall
if delay_rise gt delay_fall
  let delay_ns = delay_rise
end

* The latch evaluates while latch_clk_b is low.
let duty_pct = (out_rise - out_fall) / (out_next - out_fall) * 100

* time the control shifter's edges
let ctl_rise = -999
let ctl_fall = -999
meas tran ctl_rise when v(ctl)=$&avdd_half rise=1 td=50n
meas tran ctl_fall when v(ctl)=$&avdd_half fall=1 td=50n
if ctl_rise lt -900 | ctl_fall lt -900
  echo "ERROR: an edge of the control shifter was not found"
  quit 1
end
let control_delay_ns = (ctl_rise - in_rise) * 1e9
if (ctl_fall - in_fall) * 1e9 gt control_delay_ns
  let control_delay_ns = (ctl_fall - in_fall) * 1e9
end

* average the clock shifter's supply current over the last five cycles
let iavg = -999
meas tran iavg avg i(vavdd) from=50n to=100n
if iavg lt -900
  echo "ERROR: the supply current was not measured"
  quit 1
end
let clock_shifter_uw = -iavg * v(avdd)[0] * 1e6
echo "clock shifter AVDD power $&clock_shifter_uw uW"

echo "delay_ns = $&delay_ns"
echo "duty_pct = $&duty_pct"
echo "control_delay_ns = $&control_delay_ns"
.endc
.end
