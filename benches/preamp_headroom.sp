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

* device under test and latch load
xdut inp inn outp outn ibias avdd 0 poiram_preamp
Vclk_b clk_b 0 0
xlatch outp outn clk_b out out_b avdd 0 poiram_latch

* Read the operating point from probe devices of the same sizes as XM1, XM2, XMT and XMB,
* held by voltage copies at the terminals of the preamplifier's devices. The drawn
* preamplifier is simulated from its extracted netlist, whose devices carry the extractor's
* names and are split by finger, so they can't be probed by name.
Eprobe_s1 probe_s1 0 xdut.s1 0 1
Eprobe_d1 probe_d1 0 xdut.d1 0 1
Eprobe_s2 probe_s2 0 xdut.s2 0 1
Eprobe_d2 probe_d2 0 xdut.d2 0 1
Eprobe_tail probe_tail 0 xdut.tail 0 1
Eprobe_inp probe_inp 0 inp 0 1
Eprobe_inn probe_inn 0 inn 0 1
Eprobe_bias probe_bias 0 ibias 0 1
XPM1 probe_d1 probe_inp probe_s1 avdd sg13_hv_pmos w=28u l=0.6u ng=8
XPM2 probe_d2 probe_inn probe_s2 avdd sg13_hv_pmos w=28u l=0.6u ng=8
XPMT probe_tail probe_bias avdd avdd sg13_hv_pmos w=48u l=2u ng=12
XPMB probe_bias probe_bias avdd avdd sg13_hv_pmos w=8u l=2u ng=2

.control
set num_threads=1

* check one end of the span
let margin = 1e3
foreach vin 0.25 1.75
  alter vcm dc = $vin
  op
  let m1 = @n.xpm1.nsg13_hv_pmos[vds] - @n.xpm1.nsg13_hv_pmos[vdss]
  let m2 = @n.xpm2.nsg13_hv_pmos[vds] - @n.xpm2.nsg13_hv_pmos[vdss]
  let mt = @n.xpmt.nsg13_hv_pmos[vds] - @n.xpmt.nsg13_hv_pmos[vdss]
  let tailua = @n.xpmt.nsg13_hv_pmos[ids] * 1e6
  echo "input $vin V: pair $&m1 $&m2 V, tail $&mt V, tail current $&tailua uA, outputs $&v(outp) $&v(outn) V"
  let reference_ua = @n.xpmb.nsg13_hv_pmos[ids] * 1e6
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

* Refuse a run in which no margin was read
if margin gt 1e2
  echo "ERROR: no saturation margin was read"
  quit 1
end
let margin_mv = margin * 1e3
echo "margin_mv = $&margin_mv"
.endc
.end
