* sh_pedestal sample-and-hold pedestal over the span

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1

* shared bias with the op-amp input and cascode gate as its other loads
xbias ibias_opamp ibias ibias_vcas avdd 0 poiram_bias
XMOPAMP ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u
Cvcas ibias_vcas 0 20f

* input through its source resistance, held at the previous level until the step at 20 ns
.param level=1.0
.param previous=1.0
.csparam bottom={vrb}
.csparam top={vrt}
Vvin vin_src 0 pwl(0 {previous} 20n {previous} 20.5n {level})
Rvin vin_src vin 1k

* hold at 10 ns, track from 30 ns for the 500 ns of R0 to R50, then hold
Vtrk trk_d_src 0 pwl(0 {dvdd} 10n {dvdd} 10.15n 0 30n 0 30.15n {dvdd} 530n {dvdd} 530.15n 0)
Rtrk trk_d_src trk_d 200
xls_trk trk_d trk trk_b dvdd dvss avdd 0 poiram_ls_up
xsh vin vhold trk trk_b avdd 0 poiram_sh

* Park the ramp input at 0.20 V, below every held level, so the preamplifier sits in
* the state it has while the reset ramp waits at VRB under an input in the span.
Vramp ramp_src 0 0.2
Rramp ramp_src ramp 1k
Cramp ramp 0 8.7p

* preamplifier with the latch as its load, evaluating
xpre ramp vhold pre_p pre_n ibias avdd 0 poiram_preamp
Vclk_b clk_b 0 0
xlatch pre_p pre_n clk_b out out_b avdd 0 poiram_latch

* The held charge is read to tens of microvolts on 1.75 V, which the project's
* reltol of 1e-4 does not resolve.
.option reltol=1e-5

.control
set num_threads=1
save v(vhold) v(trk_d)
let lsb = (top - bottom) / 1023
let steps = 6
let tracked = vector(steps + 1)
let pedestal = vector(steps + 1)
let settle_lsb = 0

* track and hold each level from a hold at the same level
let index = 0
foreach tag 025 050 075 100 125 150 175
  let value = $tag / 100
  alterparam level = $&value
  alterparam previous = $&value
  reset
  tran 1n 580n
  let half = v(trk_d)[0] / 2
  let t_hold = -1
  meas tran t_hold when v(trk_d)=$&half fall=2
  if t_hold lt 0
    echo "sh_pedestal: no hold edge at $tag"
    quit 1
  end
  let t_track = t_hold - 1n
  let vhold_tracked = -1
  meas tran vhold_tracked find v(vhold) at=$&t_track
  let t_read = t_hold + 40n
  let vhold_held = -1
  meas tran vhold_held find v(vhold) at=$&t_read
  if vhold_tracked lt 0 or vhold_held lt 0
    echo "sh_pedestal: no tracked or held value at $tag"
    quit 1
  end
  let tracked[index] = vhold_tracked
  let pedestal[index] = (vhold_held - value) / lsb
  let pedestal_now = pedestal[index]
  echo "pedestal_{$tag}_lsb = $&pedestal_now"
  destroy all
  let index = index + 1
end
if index ne steps + 1
  echo "sh_pedestal: ran $&index levels"
  quit 1
end

* bow against the line through the end levels, peak and spread
let line = pedestal[0] + (pedestal[steps] - pedestal[0]) * vector(steps + 1) / steps
let pedestal_bow_lsb = vecmax(abs(pedestal - line))
let pedestal_peak_lsb = vecmax(abs(pedestal))
let pedestal_spread_lsb = vecmax(pedestal) - vecmin(pedestal)
echo "pedestal_bow_lsb = $&pedestal_bow_lsb"
echo "pedestal_peak_lsb = $&pedestal_peak_lsb"
echo "pedestal_spread_lsb = $&pedestal_spread_lsb"

* step the input over the span from each end, and compare the tracked
* value at the hold edge with that of the steady run at the same level
foreach tag 025 175
  let start = $tag / 100
  let finish = 2.00 - start
  let value = tracked[0]
  if finish gt 1
    let value = tracked[steps]
  end
  alterparam previous = $&start
  alterparam level = $&finish
  reset
  tran 1n 540n
  let half = v(trk_d)[0] / 2
  let t_hold = -1
  meas tran t_hold when v(trk_d)=$&half fall=2
  if t_hold lt 0
    echo "sh_pedestal: no hold edge after the step from $tag"
    quit 1
  end
  let t_track = t_hold - 1n
  let vhold_tracked = -1
  meas tran vhold_tracked find v(vhold) at=$&t_track
  if vhold_tracked lt 0
    echo "sh_pedestal: no tracked value after the step from $tag"
    quit 1
  end
  let settle_error = (vhold_tracked - value) / lsb
  echo "settle_from_{$tag}_lsb = $&settle_error"
  let settle_lsb = max(settle_lsb, abs(settle_error))
  destroy all
end
echo "settle_lsb = $&settle_lsb"
.endc
.end
