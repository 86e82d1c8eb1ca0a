* comp_polarity comparator chain decisions 5 mV either side of the held voltage
.include ip/poiram_bias.spice
.include ip/poiram_preamp.spice
.include ip/poiram_ls_clk.spice
.include ip/poiram_latch.spice
.include ip/poiram_ls_down.spice

* supplies, one per cell for its current
Vpre avdd_pre 0 {vdd}
Vlat avdd_lat 0 {vdd}
Vlsu avdd_lsu 0 {vdd}
* logic ground, apart from avss through the grid, shifted by dvss_shift
.param dvss_shift=0
Vdvss dvss_src 0 {dvss_shift}
Rdvss dvss_src dvss 1
Vdvdd dvdd dvss {dvdd}

* shared bias with the op-amp input and cascode gate as its other loads
Vbias avdd_bias 0 {vdd}
xbias ibias_opamp ibias ibias_vcas avdd_bias 0 poiram_bias
XMOPAMP ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u
Cibias ibias 0 10f
Cvcas ibias_vcas 0 20f

* held voltage on C_H, five 1 pF MIM units as in poiram_sh
Vhold hold_src 0 1.0
Rhold hold_src inn 1k
XCH1 inn 0 cap_cmim w=25.8u l=25.8u
XCH2 inn 0 cap_cmim w=25.8u l=25.8u
XCH3 inn 0 cap_cmim w=25.8u l=25.8u
XCH4 inn 0 cap_cmim w=25.8u l=25.8u
XCH5 inn 0 cap_cmim w=25.8u l=25.8u

* ramp side, stepped at the falling clock edges before edges 10 and 20
* The ramp source is 100 Ohm so that the 10 mV step settles within half a cycle on 8.7 pF.
Vramp ramp_src 0 PWL(0 1.005 96.1n 1.005 96.4n 0.995 196.1n 0.995 196.4n 1.005)
Rramp ramp_src inp 100
Cramp inp 0 8.7p

* 1.2 V clock on the logic ground with real edges
Vclk clk_src dvss PULSE(0 {dvdd} 1n 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Cclk clk 0 10f

* comparator chain
xpre inp inn outp outn ibias avdd_pre 0 poiram_preamp
xls_clk clk latch_clk_b dvdd dvss avdd_lsu 0 poiram_ls_clk
xlat outp outn latch_clk_b out out_b avdd_lat 0 poiram_latch
xlsd out_b comp dvdd dvss 0 poiram_ls_down

* flip-flop input and its wire, as in the converter bench
Cw_comp comp 0 10f

.control
set num_threads=1
save v(comp) v(latch_clk_b) v(avdd_pre) v(dvdd) v(dvss) i(vpre) i(vlat) i(vlsu) i(vbias)
tran 10p 300n 0 20p
let avdd_half = v(avdd_pre)[0] / 2
let dvdd_half = (v(dvdd)[0] + v(dvss)[0]) / 2

* count wrong decisions over three phases
let errors = 0
let checked = 0
foreach k 5 6 7 8 9 15 16 17 18 19 25 26 27 28 29
  let tcheck = $k * 10e-9 + 0.9e-9
  let comp_at = -999
  meas tran comp_at find v(comp) at=$&tcheck
  if comp_at lt -900
    echo "ERROR: comp not measured at $&tcheck s"
    quit 1
  end
  let expect = 1
  if $k gt 10 & $k lt 20
    let expect = 0
  end
  let high = comp_at gt dvdd_half
  if high ne expect
    let errors = errors + 1
    echo "cycle $k: comp $&comp_at V, expected level $&expect"
  end
  let checked = checked + 1
end
echo "$&checked decisions checked, $&errors wrong"

* time the edges that follow each step
let clk_first = -999
let comp_first = -999
let clk_second = -999
let comp_second = -999
meas tran clk_first when v(latch_clk_b)=$&avdd_half fall=1 td=100n
meas tran comp_first when v(comp)=$&dvdd_half fall=1 td=100n
meas tran clk_second when v(latch_clk_b)=$&avdd_half fall=1 td=200n
meas tran comp_second when v(comp)=$&dvdd_half rise=1 td=200n
if clk_first lt -900 | comp_first lt -900 | clk_second lt -900 | comp_second lt -900
  echo "ERROR: an edge of latch_clk_b or comp was not found"
  quit 1
end

* The preamplifier can take more than one cycle to follow the step, so time
* each comp edge from the latch clock edge just before it.
let period = 10e-9
let edge_first = clk_first + floor((comp_first - clk_first) / period) * period
let edge_second = clk_second + floor((comp_second - clk_second) / period) * period
let delay_fall = (comp_first - edge_first) * 1e9
let delay_rise = (comp_second - edge_second) * 1e9
let cycles_fall = floor((comp_first - clk_first) / period)
let cycles_rise = floor((comp_second - clk_second) / period)
echo "comp falls $&delay_fall ns after the clock edge $&cycles_fall cycles after the step edge"
echo "comp rises $&delay_rise ns after the clock edge $&cycles_rise cycles after the step edge"
let delay_ns = delay_fall
if delay_rise gt delay_fall
  let delay_ns = delay_rise
end

* average each cell's supply power over the last 20 cycles
let vdd_now = v(avdd_pre)[0]
let ipre_avg = -999
let ilat_avg = -999
let ilsu_avg = -999
let ibias_avg = -999
meas tran ipre_avg avg i(vpre) from=100n to=300n
meas tran ilat_avg avg i(vlat) from=100n to=300n
meas tran ilsu_avg avg i(vlsu) from=100n to=300n
meas tran ibias_avg avg i(vbias) from=100n to=300n
if ipre_avg lt -900 | ilat_avg lt -900 | ilsu_avg lt -900 | ibias_avg lt -900
  echo "ERROR: a supply current was not measured"
  quit 1
end
let preamp_uw = -ipre_avg * vdd_now * 1e6
let latch_uw = -ilat_avg * vdd_now * 1e6
let clock_shifter_uw = -ilsu_avg * vdd_now * 1e6
let latch_clock_uw = latch_uw + clock_shifter_uw
let bias_uw = -ibias_avg * vdd_now * 1e6
echo "AVDD power: preamp $&preamp_uw uW, latch $&latch_uw uW, clock shifter $&clock_shifter_uw uW, bias $&bias_uw uW"
echo "preamp_uw = $&preamp_uw"
echo "latch_clock_uw = $&latch_clock_uw"
echo "bias_uw = $&bias_uw"

echo "polarity_errors = $&errors"
echo "delay_ns = $&delay_ns"
.endc
.end
