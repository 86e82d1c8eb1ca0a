* preamp_headroom input pair and tail margin at both ends of the span

* supplies
Vavdd avdd 0 {vdd}

* shared bias with the op-amp input and cascode gate as its other loads
Vbias avdd_bias 0 {vdd}
xbias ibias_opamp ibias ibias_vcas avdd_bias 0 poiram_bias
XMOPAMP ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u
Cibias ibias 0 10f
Cvcas ibias_vcas 0 20f

* common-mode input through source resistance
Vcm cm 0 {vrb}
Rinp cm inp 1k
Rinn cm inn 1k
Cinp inp 0 20f
Cinn inn 0 20f

* device under test, wire loads and latch load
xdut inp inn outp outn ibias avdd 0 poiram_preamp
Cw_pre_p outp 0 5f
Cw_pre_n outn 0 5f
Vclk_b clk_b 0 0
xlatch outp outn clk_b out out_b avdd 0 poiram_latch

.control
set num_threads=1

* check one end of the span
let margin = 1e3
foreach vin 0.25 1.75
  alter vcm dc = $vin
  op
  let m1 = @n.xdut.xm1.nsg13_hv_pmos[vds] - @n.xdut.xm1.nsg13_hv_pmos[vdss]
  let m2 = @n.xdut.xm2.nsg13_hv_pmos[vds] - @n.xdut.xm2.nsg13_hv_pmos[vdss]
  let mt = @n.xdut.xmt.nsg13_hv_pmos[vds] - @n.xdut.xmt.nsg13_hv_pmos[vdss]
  let tailua = @n.xdut.xmt.nsg13_hv_pmos[ids] * 1e6
  echo "input $vin V: pair $&m1 $&m2 V, tail $&mt V, tail current $&tailua uA, outputs $&v(outp) $&v(outn) V"
  let reference_ua = @n.xdut.xmb.nsg13_hv_pmos[ids] * 1e6
  * The tail is 12 units of the two-unit reference, so a tail under 90% of six times
  * the reference has left the mirror's operating point.
  if tailua lt 5.4 * reference_ua
    echo "ERROR: tail current $&tailua uA against $&reference_ua uA in the reference, the operating point is not valid"
    quit 1
  end
  if m1 lt margin
    let margin = m1
  end
  if m2 lt margin
    let margin = m2
  end
  if mt lt margin
    let margin = mt
  end
end

let margin_mv = margin * 1e3
echo "margin_mv = $&margin_mv"
.endc
.end
