* bias_startup poiram_bias start-up from an AVDD ramp

* AVDD rises from 0 V in 1 us
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply avdd 10
Cavdd avdd 0 10p

* bias
Xbias ibias_op ibias_pre vcas avdd 0 poiram_bias
Cwire_op ibias_op 0 20f
Cwire_pre ibias_pre 0 20f
Cwire_vcas vcas 0 20f

* preamplifier input diode
Vsense_pre avdd pre_src 0
XMPRE ibias_pre ibias_pre pre_src pre_src sg13_hv_pmos w=8u l=2u ng=2

* op-amp input diode
Vsense_op op_src 0 0
XMOP ibias_op ibias_op op_src 0 sg13_hv_nmos w=2u l=4u

* ramp core cascodes on vcas with their mirror units at the locked 5.12 uA
Iref ref_c 0 pwl(0 0 1u 5.12u)
XMA1 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA2 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA3 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA4 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA5 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA6 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA7 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMA8 ref_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMCA ref_c vcas ref_m avdd sg13_hv_pmos w=16u l=1u
XMB1 src_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMB2 src_m ref_c avdd avdd sg13_hv_pmos w=2u l=4u
XMCB src_c vcas src_m avdd sg13_hv_pmos w=4u l=1u
Vramp src_c 0 {vrt}

.control
set num_threads=1
save avdd vcas ref_m src_m vsense_pre#branch vsense_op#branch vsupply#branch @n.xmb1.nsg13_hv_pmos[vdss]
echo "bias_startup: 50 us from a 1 us AVDD ramp"
tran 5n 50u 0 20n uic
echo "bias_startup: transient done"

foreach name ipre_end ipre_late iop_end vcas_end mirror_end supply_end avdd_end vdsat_end
  let $name = -1e30
end
meas tran ipre_end find i(vsense_pre) at=49.9u
meas tran ipre_late find i(vsense_pre) at=45u
meas tran iop_end find i(vsense_op) at=49.9u
meas tran vcas_end find v(vcas) at=49.9u
meas tran mirror_end find v(src_m) at=49.9u
meas tran supply_end find i(vsupply) at=49.9u
meas tran avdd_end find v(avdd) at=49.9u
meas tran vdsat_end find @n.xmb1.nsg13_hv_pmos[vdss] at=49.9u
foreach name ipre_end ipre_late iop_end vcas_end mirror_end supply_end avdd_end vdsat_end
  if $name < -1e29
    echo "ERROR: measurement $name did not run"
    quit 1
  end
end
if ipre_end < 1e-9
  echo "ERROR: the bias did not start, $&ipre_end A at the end"
  quit 1
end

* The last sample outside 5% of the final current sets the settling time.
let deviation = abs(i(vsense_pre)/ipre_end - 1)
let outside = deviation gt 0.05
let settle = vecmax(time*outside)
let drift = abs(ipre_late/ipre_end - 1)*100
if drift > 1
  echo "ERROR: the bias current still drifts by $&drift % over the last 5 us"
  quit 1
end

let settle_us = settle*1e6
let bias_ua = ipre_end*1e6
let opamp_ua = iop_end*1e6
let vcas_drop = avdd_end - vcas_end
let mirror_margin = avdd_end - mirror_end - abs(vdsat_end)
let supply_ua = -supply_end*1e6
echo "settle_us = $&settle_us"
echo "bias_ua = $&bias_ua"
echo "opamp_bias_ua = $&opamp_ua"
echo "vcas_v = $&vcas_end"
echo "avdd_minus_vcas_v = $&vcas_drop"
echo "mirror_margin_v = $&mirror_margin"
echo "avdd_ua = $&supply_ua"
.endc
.end
