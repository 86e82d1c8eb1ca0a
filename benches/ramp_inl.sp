poiram ramp INL, endpoint fit, preamplifier load
.include ip/poiram_preamp.spice
.include ip/poiram_ls_up.spice
.include ip/poiram_bias.spice

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vvrb vrb_src 0 {vrb}
Rvrb vrb_src vrb 50

* servo output stand-in, trimmed below
Vvctrl vctrl_src 0 1.2
Rvctrl vctrl_src vctrl 1k

* control bits on DVDD, then up-shifted
Vsrc_en src_en_d_src 0 pulse(0 {dvdd} 0.2u 200p 200p 20u 40u)
Rsrc_en src_en_d_src src_en_d 200
Vrst rst_d_src 0 pulse({dvdd} 0 0.5u 200p 200p 20u 40u)
Rrst rst_d_src rst_d 200
xls_src src_en_d src_en src_en_b dvdd dvss avdd 0 poiram_ls_up
xls_rst rst_d rst rst_b_open dvdd dvss avdd 0 poiram_ls_up

* bias and its other loads
xbias ibias_opamp ibias_preamp vcas avdd 0 poiram_bias
XMload ibias_opamp ibias_opamp 0 0 sg13_hv_nmos w=2u l=4u

* ramp core
xramp ramp vctrl vcas src_en src_en_b rst vrt vrb avdd 0 poiram_ramp

* C2 tracking the ramp, and the preamplifier with its other input at mid-span unless a
* run holds another input
.param held=1.0
XC2 ramp c2_bottom cap_cmim w=18.3u l=18.3u
Rc2 c2_bottom vrt 2k
Vmid mid_src 0 {held}
Rmid mid_src mid 1k
Cmid mid 0 4p
xpre ramp mid outp outn ibias_preamp avdd 0 poiram_preamp
Coutp outp 0 15f
Coutn outn 0 15f

* a run that sets vctrl_fixed takes that vctrl once instead of trimming
.param vctrl_fixed=0
.csparam vctrl_fixed={vctrl_fixed}

.control
set num_threads=1
save v(ramp) v(rst)

* trim vctrl by secant steps so that the ramp ends on VRT at count 1023
set vc = 1.45
if vctrl_fixed gt 0
  set vc = $&vctrl_fixed
end
set vprev = 0
set eprev = 0
set done = 0
repeat 8
  alter vvctrl = $vc
  tran 2n 11u
  let t0 = -1
  let vend = -1
  let half = vecmax(v(rst)) / 2
  meas tran t0 when v(rst)=$&half fall=1
  if t0 lt 0
    echo "ramp_inl: no reset edge"
    quit 1
  end
  let tend = t0 + 10.23u
  meas tran vend find v(ramp) at=$&tend
  if vend lt 0
    echo "ramp_inl: no ramp end"
    quit 1
  end
  let err = vend - 1.75
  echo "trim: vctrl $vc ramp end $&vend"
  if abs(err) lt 0.3m | vctrl_fixed gt 0
    set done = 1
    break
  end
  if $vprev = 0
    let vnew = $vc - err / 3
  else
    let vnew = $vc - err * ($vc - $vprev) / (err - $eprev)
  end
  set vprev = $vc
  set eprev = $&err
  set vc = $&vnew
end
if $done = 0
  echo "ramp_inl: trim did not converge"
  quit 1
end

set wr_singlescale
wrdata ramp.dat v(ramp) v(rst)
let err_mv = err * 1000
echo "vctrl_v = $vc"
echo "trim_error_mv = $&err_mv"
.endc
.end
