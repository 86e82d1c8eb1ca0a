poiram input noise estimate from .noise plus kT/C

.options sparse itl1=1000 rshunt=1e12

* supplies and references
Vavdd avdd 0 {vdd}
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vvrb vrb_src 0 {vrb}
Rvrb vrb_src vrb 50

* bias and its other loads
xbias ibias_opamp ibias_preamp vcas avdd 0 poiram_bias
XMload ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u

* ramp source running into a held ramp node
Vvctrl vctrl 0 1.2
Vsrc_en src_en 0 {vdd}
Vsrc_en_b src_en_b 0 0
Vrst rst 0 0
xramp ramp vctrl vcas src_en src_en_b rst vrt vrb avdd 0 poiram_ramp
Vsense ramp 0 dc 1.0 ac 1
Hsense sense 0 Vsense 1meg
Rsense sense 0 1meg noisy=0

* preamplifier with both inputs on one held level, latch inputs as load
Vlevel level 0 dc 1.0
Vpin pin level dc 0 ac 1
Vnin nin level dc 0
xpre pin nin outp outn ibias_preamp avdd 0 poiram_preamp
Coutp outp 0 15f
Coutn outn 0 15f

* hold capacitor, switch open
Vtrk trk 0 0
Vtrk_b trk_b 0 {vdd}
Vvin vin 0 1.0
xsh vin vhold trk trk_b avdd 0 poiram_sh
Vhold vhold 0 dc 1.0 ac 1

* Latch clock level that evaluates: the latch's clk_b from poiram_ls_clk is low in evaluation
.param latch_evaluate=0
.param latch_reset={vdd-latch_evaluate}

* latch in evaluation for .noise, pair drains held and their current difference sensed
Vlatch_inp latch_inp 0 dc 0.6 ac 1
Vlatch_inn latch_inn 0 dc 0.6
Vlatch_clock latch_clock 0 {latch_evaluate}
xlat latch_inp latch_inn latch_clock latch_out latch_out_b avdd 0 poiram_latch
Clatch_out latch_out 0 10f
Clatch_out_b latch_out_b 0 10f
Vlatch_da xlat.da 0 0
Vlatch_db xlat.db 0 0
Hlatch_da latch_half 0 Vlatch_da 1meg
Hlatch_db latch_diff latch_half Vlatch_db -1meg
Rlatch_diff latch_diff 0 1meg noisy=0

* Tie xa and xb to ground through 1 TOhm without noise. With the drains held in evaluation they
* see nothing but leakage, and at slow the operating point then failed unless rshunt was set.
Rlatch_xa xlat.xa 0 1t noisy=0
Rlatch_xb xlat.xb 0 1t noisy=0

* the same latch clocked from reset into evaluation, inputs through about the
* preamplifier's output resistance
Rwindow_inp latch_inp window_inp 50k noisy=0
Rwindow_inn latch_inn window_inn 50k noisy=0
Vwindow_clock window_clock_src 0 pulse({latch_reset} {latch_evaluate} 1n 150p 150p 3n 6n)
Rwindow_clock window_clock_src window_clock 200
xlat_window window_inp window_inn window_clock window_out window_out_b avdd 0 poiram_latch
Cwindow_out window_out 0 10f
Cwindow_out_b window_out_b 0 10f

.control
set num_threads=1

* measure ramp and hold capacitance
ac lin 1 1meg 1meg
let c_ramp = abs(imag(i(vsense))) / (2 * pi * 1meg)
let c_hold = abs(imag(i(vhold))) / (2 * pi * 1meg)
let c_ramp_pf = c_ramp * 1e12
let c_hold_pf = c_hold * 1e12
echo "c_ramp_pf = $&c_ramp_pf"
echo "c_hold_pf = $&c_hold_pf"
let target = c_ramp * 1.5 / 10.23u
set target_current = $&target

* find vctrl that runs 1.5 V in 1023 periods
dc vvctrl 0.7 2.2 2m
let vlock = -1
meas dc vlock when i(vsense)=$target_current
if vlock lt 0
  echo "noise: no vctrl gives the ramp current"
  quit 1
end
set vlock_value = $&vlock
let i_ramp_ua = $target_current * 1e6
echo "i_ramp_ua = $&i_ramp_ua"
echo "vctrl_v = $vlock_value"

* an op command here leaves the noise analysis unable to converge, so go straight to it
alter vvctrl = $vlock_value

* set the latch inputs to the preamplifier's output level at 1.0 V
let latch_cm = (v(outp)[0] + v(outn)[0]) / 2
if latch_cm le 0
  echo "noise: no preamplifier output level"
  quit 1
end
set latch_cm_value = $&latch_cm
alter vlatch_inp = $latch_cm_value
alter vlatch_inn = $latch_cm_value
echo "latch_input_v = $latch_cm_value"

* measure how far that level moves over the span
dc vlevel 0.25 1.75 0.05
let output_level = (v(outp) + v(outn)) / 2
let latch_input_spread = (vecmax(output_level) - vecmin(output_level)) * 1000
echo "latch_input_spread_mv = $&latch_input_spread"

* ramp source current noise
noise v(sense) vpin dec 40 10 1g
setplot previous
set wr_singlescale
wrdata ramp_noise.dat onoise_spectrum

* Run the preamplifier's noise at levels across the span, because its gain moves with the level.
* Write each level with two decimals, since noise_estimate.py expects exactly those file names.
foreach held 0.25 0.30 0.55 1.00 1.45 1.75
  alter vlevel = $held
  noise v(outp,outn) vpin dec 40 10 20g
  setplot previous
  wrdata preamp_noise_{$held}.dat onoise_spectrum inoise_spectrum
end
alter vlevel = 1.0

* integration window of the latch, clock edge to regeneration
tran 5p 3n
let clock_half = (v(latch_clock)[0] + v(window_clock_src)[0]) / 2

* Take the end of integration as the moment a regenerative node leaves ground by 0.1 V,
* because the pair's drains then drive current through XM3 and XM4 into the cross-coupled stage
let regenerate_level = 0.1
let t_edge = -1
let t_regenerate = -1
let drain_level = -1
meas tran t_edge when v(window_clock)=$&clock_half cross=1
meas tran t_regenerate when v(xlat_window.xa)=$&regenerate_level rise=1 td=$&t_edge
if t_edge lt 0 or t_regenerate lt 0
  echo "noise: no latch clock edge or no regeneration"
  quit 1
end
meas tran drain_level find v(xlat_window.da) at=$&t_regenerate
if drain_level le 0
  echo "noise: no latch drain level"
  quit 1
end
let latch_window_ns = (t_regenerate - t_edge) * 1e9
echo "latch_window_ns = $&latch_window_ns"
echo "latch_drain_v = $&drain_level"

* latch input noise with its drains held at mid-integration
let drain_mid = drain_level / 2
set drain_mid_value = $&drain_mid
alter vlatch_da = $drain_mid_value
alter vlatch_db = $drain_mid_value
noise v(latch_diff) vlatch_inp dec 20 10 200g
setplot previous
wrdata latch_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
