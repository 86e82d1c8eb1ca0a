* opamp_loop servo op-amp loop gain in its integrator, transfer phase

* supplies and references
Vavdd avdd 0 {vdd}
Vrtsrc vrt_src 0 {vrt}
Rvrt vrt_src vrt 500
Cvrt vrt 0 2p

* bias with its other loads
Xbias ibias ibias_pre vcas avdd 0 poiram_bias
XMPRE ibias_pre ibias_pre avdd avdd sg13_hv_pmos w=8u l=2u ng=2
Cvcas vcas 0 60f

* op-amp, loop broken at its output
Xamp vrt sum amp_out ibias avdd 0 poiram_opamp
Vprobe vctrl amp_out dc 0 ac 1
Iprobe 0 vctrl dc 0 ac 0

* integrator in transfer with the servo's own capacitors and switches
XC1A sum vctrl cap_cmim w=18.2u l=18.2u
XC1B sum vctrl cap_cmim w=18.2u l=18.2u
XC1C sum vctrl cap_cmim w=18.2u l=18.2u
XC2 plate bottom cap_cmim w=18.2u l=18.2u
XSXN plate avdd sum 0 sg13_hv_nmos w=0.9u l=0.45u
XSXP plate 0 sum avdd sg13_hv_pmos w=0.9u l=0.45u
XSRN bottom avdd vrt 0 sg13_hv_nmos w=0.6u l=0.45u
XSRP bottom 0 vrt avdd sg13_hv_pmos w=0.6u l=0.45u
XSIN sum 0 vctrl 0 sg13_hv_nmos w=1u l=0.45u
XSIP sum avdd vctrl avdd sg13_hv_pmos w=1u l=0.45u
XSSN ramp 0 plate 0 sg13_hv_nmos w=0.7u l=0.45u
XSSP ramp avdd plate avdd sg13_hv_pmos w=0.5u l=0.45u
XSBN bottom 0 vrt 0 sg13_hv_nmos w=0.7u l=0.45u
XSBP bottom avdd vrt avdd sg13_hv_pmos w=0.5u l=0.45u
Vramp ramp 0 {vrb}
Csum sum 0 10f

* V-to-I gate of the ramp core and wiring
XMVI vi_d vctrl vi_s 0 sg13_hv_nmos w=8u l=2u
XRVI1 vi_s vi_1 0 rppd w=1u l=100u
XRVI2 vi_1 vi_2 0 rppd w=1u l=100u
XRVI3 vi_2 vi_3 0 rppd w=1u l=100u
XRVI4 vi_3 0 0 rppd w=1u l=100u
Vvid avdd vi_d 0
Cvctrl vctrl 0 20f

* Hold vctrl at 1.4 V for the operating point only. The 10 GOhm path puts its pole near 10 Hz,
* far below the crossover, and the open integrator has no other DC path.
Vshift dc_feedback vctrl 0.35
Rdc dc_feedback sum 1e10

.control
set num_threads=1
save amp_out vctrl sum vrt vprobe#branch
op
let offset_mv = (v(sum) - v(vrt))*1e3
let vout = v(vctrl)
echo "opamp_loop: operating point vctrl $&vout V"
echo "offset_mv = $&offset_mv"

* voltage and current injection
echo "opamp_loop: voltage injection"
ac dec 20 0.01 1e9
let tv = -v(amp_out)/v(vctrl)
let amp_gain = -v(amp_out)/v(sum)
echo "opamp_loop: current injection"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.01 1e9
let ti = i(vprobe)/(1 - i(vprobe))
let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let gain_db = db(ac1.amp_gain)

foreach name crossing phase_at dc_gain
  let $name = -1e30
end
meas ac crossing when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossing
meas ac dc_gain find gain_db at=0.1
foreach name crossing phase_at dc_gain
  if $name < -1e29
    echo "ERROR: measurement $name did not run"
    quit 1
  end
end

let phase_margin = 180 + phase_at
let unity_mhz = crossing/1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_gain_mhz = $&unity_mhz"
echo "dc_gain_db = $&dc_gain"
.endc
.end
