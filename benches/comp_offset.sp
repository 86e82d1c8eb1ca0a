* comp_offset comparator input offset by bisection at a held voltage

* held input level, 0.30 V unless the run sets another
.param held=0.30
.csparam held={held}

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1

* shared bias with the op-amp input and cascode gate as its other loads
Vbias avdd_bias 0 {vdd}
xbias ibias_opamp ibias ibias_vcas avdd_bias 0 poiram_bias
XMOPAMP ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u
Cibias ibias 0 10f
Cvcas ibias_vcas 0 20f

* held voltage on C_H, five 1 pF MIM units as in poiram_sh
Vhold hold_src 0 {held}
Rhold hold_src inn 1k
XCH1 inn 0 cap_cmim w=25.8u l=25.8u
XCH2 inn 0 cap_cmim w=25.8u l=25.8u
XCH3 inn 0 cap_cmim w=25.8u l=25.8u
XCH4 inn 0 cap_cmim w=25.8u l=25.8u
XCH5 inn 0 cap_cmim w=25.8u l=25.8u

* ramp side, set by the search
Vramp ramp_src 0 {held}
Rramp ramp_src inp 1k
Cramp inp 0 8.7p

* 1.2 V clock with real edges
Vclk clk_src 0 PULSE(0 {dvdd} 1n 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Cclk clk 0 10f

* comparator chain
xpre inp inn outp outn ibias avdd 0 poiram_preamp
xls_clk clk latch_clk_b dvdd dvss avdd 0 poiram_ls_clk
xlat outp outn latch_clk_b out out_b avdd 0 poiram_latch
xlsd out_b comp dvdd dvss 0 poiram_ls_down

* flip-flop input and its wire, as in the converter bench
Cw_comp comp 0 10f

.control
set num_threads=1
save v(comp) v(dvdd)

let low = -30e-3
let high = 30e-3
let dvdd_half = 0

* confirm the ends of the search range, then bisect to 0.1 mV
foreach level -30e-3 30e-3 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1
  if $level gt -1
    let trial = $level
  else
    let trial = (low + high) / 2
  end
  let ramp_v = held + trial
  alter vramp dc = $&ramp_v
  tran 20p 40n 0 40p
  let dvdd_half = v(dvdd)[0] / 2
  let decision = -999
  meas tran decision find v(comp) at=39.5n
  if decision lt -900
    echo "ERROR: no decision at $&ramp_v V"
    quit 1
  end
  let ramp_above = decision gt dvdd_half
  echo "ramp at $&ramp_v V: comp $&decision V"
  if $level gt -1
    if ramp_above ne (trial gt 0)
      echo "ERROR: the offset lies outside +-30 mV or the chain is inverted"
      quit 1
    end
  else
    if ramp_above
      let high = trial
    else
      let low = trial
    end
  end
end

let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
