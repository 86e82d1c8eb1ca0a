* hold_coupling held-voltage change from hold to the ramp crossing
.include ip/poiram_bias.spice
.include ip/poiram_ls_up.spice
.include ip/poiram_preamp.spice
.include ip/poiram_ls_clk.spice
.include ip/poiram_latch.spice
.include ip/poiram_ls_down.spice

* input level, and the ramp's run at the real slope before the crossing
.param level=1.75
.param approach=0.3
.csparam level={level}
.csparam approach={approach}
.csparam top={vrt}
.csparam bottom={vrb}

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1

* shared bias with the op-amp input and cascode gate as its other loads
xbias ibias_opamp ibias ibias_vcas avdd 0 poiram_bias
XMOPAMP ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u
Cvcas ibias_vcas 0 20f

* input through its source resistance
Vvin vin_src 0 {level}
Rvin vin_src vin 1k

* track until 100 ns, then hold
Vtrk trk_d_src 0 pwl(0 {dvdd} 100n {dvdd} 100.15n 0)
Rtrk trk_d_src trk_d 200
xls_trk trk_d trk trk_b dvdd dvss avdd 0 poiram_ls_up
xsh vin vhold trk trk_b avdd 0 poiram_sh

* Bring the ramp node from VRB to the start of the approach in 200 ns, then run it
* at one LSB a clock period. The last stretch sets the coupling, because the pair's
* branch currents settle to their limits well before it.
Vramp ramp_src 0 pwl(0 {vrb} 240n {vrb} 440n {level-approach}
+ {440n + (approach+0.05)*1023/(vrt-vrb)*10n} {level+0.05})
Rramp ramp_src ramp 1k
Cramp ramp 0 8.7p

* 1.2 V clock with real edges
Vclk clk_src 0 pulse(0 {dvdd} 5n 150p 150p 4.85n 10n)
Rclk clk_src clk 50
Cclk clk 0 10f

* comparator chain
xpre ramp vhold pre_p pre_n ibias avdd 0 poiram_preamp
xls_clk clk latch_clk_b dvdd dvss avdd 0 poiram_ls_clk
xlat pre_p pre_n latch_clk_b out out_b avdd 0 poiram_latch
xlsd out_b comp dvdd dvss 0 poiram_ls_down

* flip-flop input and its wire
Cw_comp comp 0 10f

.option reltol=1e-4

.control
set num_threads=1
save v(vhold) v(ramp) v(trk_d) v(dvdd)
let t_stop = 440n + (approach + 0.04) * 1023 / (top - bottom) * 10n
tran 1n $&t_stop

* held voltage after hold and at the crossing
let half = v(dvdd)[0] / 2
let t_hold = -1
let t_cross = -1
meas tran t_hold when v(trk_d)=$&half fall=1
meas tran t_cross when v(ramp)=v(vhold) rise=1 td=440n
if t_hold lt 0
  echo "hold_coupling: no hold edge"
  quit 1
end
if t_cross lt 0
  echo "hold_coupling: ramp never crossed the held input"
  quit 1
end
let t_settled = t_hold + 30n
let vhold_at_hold = -1
let vhold_at_cross = -1
meas tran vhold_at_hold find v(vhold) at=$&t_settled
meas tran vhold_at_cross find v(vhold) at=$&t_cross
if vhold_at_hold lt 0 | vhold_at_cross lt 0
  echo "hold_coupling: vhold not measured"
  quit 1
end
let lsb = (top - bottom) / 1023
let change_lsb = (vhold_at_cross - vhold_at_hold) / lsb
let change_mv = (vhold_at_cross - vhold_at_hold) * 1000
echo "vhold_change_mv = $&change_mv"
echo "vhold_change_lsb = $&change_lsb"
.endc
.end
