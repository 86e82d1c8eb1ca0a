* ls_up_crossing latch clock level shifter at 100 MHz

* supplies
Vavdd avdd 0 {vdd}
Vlat avdd_lat 0 {vdd}
* logic ground, apart from avss through the grid, shifted by dvss_shift
.param dvss_shift=0
Vdvss dvss_src 0 {dvss_shift}
Rdvss dvss_src dvss 1
Vdvdd dvdd dvss {dvdd}

* 1.2 V clock on the logic ground with real edges
Vclk clk_src dvss PULSE(0 {dvdd} 1n 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Cclk clk 0 10f

* level shifter under test
xdut clk latch_clk latch_clk_b dvdd dvss avdd 0 poiram_ls_up
Clclk latch_clk 0 15f
Clclkb latch_clk_b 0 5f

* latch as the clock load, inputs at the preamplifier output level
Vinp inp_src 0 0.901
Vinn inn_src 0 0.900
Rinp inp_src inp 30k
Rinn inn_src inn 30k
xlat inp inn latch_clk out out_b avdd_lat 0 poiram_latch
Cout out 0 5f
Coutb out_b 0 10f

.control
set num_threads=1
save v(clk) v(latch_clk) v(avdd) v(dvdd) v(dvss) i(vavdd)
tran 10p 100n 0 20p
let avdd_half = v(avdd)[0] / 2
let dvdd_half = (v(dvdd)[0] + v(dvss)[0]) / 2

* time the edges of the last five cycles
let in_rise = -999
let in_fall = -999
let out_rise = -999
let out_fall = -999
let out_next = -999
meas tran in_rise when v(clk)=$&dvdd_half rise=1 td=50n
meas tran out_rise when v(latch_clk)=$&avdd_half rise=1 td=50n
meas tran in_fall when v(clk)=$&dvdd_half fall=1 td=50n
meas tran out_fall when v(latch_clk)=$&avdd_half fall=1 td=50n
meas tran out_next when v(latch_clk)=$&avdd_half rise=2 td=50n
if in_rise lt -900 | out_rise lt -900 | in_fall lt -900 | out_fall lt -900 | out_next lt -900
  echo "ERROR: an edge of the clock or of latch_clk was not found"
  quit 1
end
let delay_rise = (out_rise - in_rise) * 1e9
let delay_fall = (out_fall - in_fall) * 1e9
echo "latch_clk rises $&delay_rise ns and falls $&delay_fall ns after the input"
let delay_ns = delay_rise
if delay_fall gt delay_rise
  let delay_ns = delay_fall
end
let duty_pct = (out_fall - out_rise) / (out_next - out_rise) * 100

* average the supply current over the last five cycles
meas tran iavg avg i(vavdd) from=50n to=100n
let ls_up_avdd_ua = -iavg * 1e6
echo "AVDD current $&ls_up_avdd_ua uA"

echo "delay_ns = $&delay_ns"
echo "duty_pct = $&duty_pct"
.endc
.end
