poiram ramp node current and capacitance for the model

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vvrb vrb_src 0 {vrb}
Rvrb vrb_src vrb 50
Vvctrl vctrl 0 1.45

* current sweeps on, unless the run only reads capacitance
.param current_sweep=1
.csparam current_sweep={current_sweep}

* source steered to the ramp, reset switch open, as during the ramp
Vsrc_en src_en_d 0 {dvdd}
Vrst rst_d 0 0
xls_src src_en_d src_en src_en_b dvdd dvss avdd 0 poiram_ls_up
xls_rst rst_d rst rst_b_open dvdd dvss avdd 0 poiram_ls_up

* bias and its other loads
xbias ibias_opamp ibias_preamp vcas avdd 0 poiram_bias
XMload ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u

* ramp node held by the sweep source
Vhold ramp 0 dc 1.0 ac 1
xramp ramp vctrl vcas src_en src_en_b rst vrt vrb avdd 0 poiram_ramp

* C2 tracking the ramp, and the preamplifier with its other input at mid-span
XC2 ramp c2_bottom cap_cmim w=18.3u l=18.3u
Rc2 c2_bottom vrt 2k
Vmid mid_src 0 1.0
Rmid mid_src mid 1k
Cmid mid 0 4p
xpre ramp mid outp outn ibias_preamp avdd 0 poiram_preamp
Coutp outp 0 15f
Coutn outn 0 15f

* C0 alone, eight 1 pF units as in the core
Vmim mim 0 dc 1.0 ac 1
XM01 mim 0 cap_cmim w=25.8u l=25.8u
XM02 mim 0 cap_cmim w=25.8u l=25.8u
XM03 mim 0 cap_cmim w=25.8u l=25.8u
XM04 mim 0 cap_cmim w=25.8u l=25.8u
XM05 mim 0 cap_cmim w=25.8u l=25.8u
XM06 mim 0 cap_cmim w=25.8u l=25.8u
XM07 mim 0 cap_cmim w=25.8u l=25.8u
XM08 mim 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
set wr_singlescale

* sweep the source current over the span at each vctrl
if current_sweep > 0
  foreach vc 1.00 1.10 1.20 1.30 1.40 1.50 1.60 1.70 1.80 1.90 2.00
    alter vvctrl dc = $vc
    dc vhold 0.20 1.80 0.01
    let source_a = i(vhold)
    wrdata current_$vc source_a
    echo "current sweep: vctrl $vc"
    destroy all
  end

  * report the current lost over the span at a vctrl near lock
  alter vvctrl dc = 1.45
  dc vhold 0.25 1.75 0.75
  let loss_ppm = (i(vhold)[0] - i(vhold)[2]) / i(vhold)[0] * 1e6
  echo "current_loss_ppm = $&loss_ppm"
  destroy all
end

* read the ramp node and C0 capacitance at 10 kHz
alter vvctrl dc = 1.45
let level = 0.20
let count = 0
while level lt 1.8001
  alter vhold dc = $&level
  alter vmim dc = $&level
  ac lin 1 10k 10k
  let node_f = -imag(i(vhold)) / (2 * pi * 1e4)
  let c0_f = -imag(i(vmim)) / (2 * pi * 1e4)
  echo "capacitance: $&level $&node_f $&c0_f"
  destroy all
  let level = level + 0.05
  let count = count + 1
end
echo "capacitance_points = $&count"
.endc
.end
