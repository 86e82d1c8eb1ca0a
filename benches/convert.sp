poiram whole-converter conversion frame

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd dvss {dvdd}
Rdvss dvss 0 1
Vvrt vrt_src 0 {vrt}
Rvrt vrt_src vrt 50
Vvrb vrb_src 0 {vrb}
Rvrb vrb_src vrb 50

* input through its source resistance, stepped in the recovery before a later frame
Vvin vin_src 0 @VIN@
Rvin vin_src vin 1k

* clock, reset and servo start
Vclk clk_src 0 pulse(0 {dvdd} 5n 150p 150p 4.85n 10n)
Rclk clk_src clk 50
Vrst_n rst_n_src 0 pwl(0 0 0.1n 0 0.25n {dvdd})
Rrst_n rst_n_src rst_n 50
Vservo_init servo_init_src 0 0
Rservo_init servo_init_src servo_init 50

* control logic
xctrl clk rst_n servo_init comp rst_d src_en_d trk_d samp_d sbot_d xfer_d srst_d valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dvdd dvss poiram_ctrl_cosim

* analog macro
xtop vin vrt vrb clk rst_d src_en_d trk_d samp_d sbot_d xfer_d srst_d comp avdd 0 dvdd dvss poiram_top

* flip-flop input and its wire
Cw_comp comp 0 10f

* Loosen the tolerance and integrate by the trapezoidal rule, which took 28% fewer
* time points than gear here with the same code, held-voltage change and power.
* A 1 TOhm shunt on every node lets the operating point converge at slow with
* inputs from 0.73 V up, where it failed without; it leaks about 2 pA.
* A conversion of 1.234 V at slow stopped a few cycles after its crossing with the
* time step collapsed, and so did 0.55 V at fast with a 0.1 pA current tolerance. With
* a minimum conductance of 0.1 pS both ran through, at the same code and CPU time.
.option reltol=1e-3 method=trap rshunt=1e12 gmin=1e-13

* The frame before: the servo near lock, its ramp ended at VRT and its input held on C_H.
* The logic holds the sequence at R32 until rst_n rises at t = 0, so the reset switch
* then pulls the ramp down and the converter's own recovery of 32 cycles follows.
.ic v(xtop.vctrl)=@VLOCK@ v(xtop.xservo.sum)=@VRT@ v(xtop.ramp)=@VRT@ v(xtop.vhold)=@VPREVIOUS@

.control
set num_threads=1
save v(xtop.ramp) v(xtop.vhold) v(trk_d) v(rst_d) v(valid) i(vavdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ @POWER_SAVE@
tran 1n @TSTOP@
let half = vecmax(v(valid)) / 2
if half lt 0.4
  echo "convert: valid never strobed"
  quit 1
end

* each frame's code on its valid strobe; the trailing 0 keeps in_span a vector
compose in_span values @INSPAN@ 0
let frame = 1
while frame le @FRAMES@
  let t_valid = -1
  meas tran t_valid when v(valid)=$&half rise=$&frame
  if t_valid lt 0
    echo "convert: no valid strobe for frame $&frame"
    quit 1
  end
  let t_read = t_valid + 2n
  let code = 0
  let bit = 0
  let weight = 1
* A low bit can read a fraction of a microvolt below ground through the 1 Ohm dvss
* return, so a bit counts as unread only below -0.5 V.
  while bit lt 10
    let level = -1
    meas tran level find v(code$&bit) at=$&t_read
    if level lt -0.5
      echo "convert: code bit $&bit not read"
      quit 1
    end
    if level gt half
      let code = code + weight
    end
    let weight = weight * 2
    let bit = bit + 1
  end
  echo "code_$&frame = $&code"

* held voltage at hold and at the ramp crossing, for an input inside the span
  if in_span[frame - 1] gt 0
    let t_hold = -1
    let t_cross = -1
    meas tran t_hold when v(trk_d)=$&half fall=$&frame
    if t_hold lt 0
      echo "convert: no hold edge for frame $&frame"
      quit 1
    end
    meas tran t_cross when v(xtop.ramp)=v(xtop.vhold) rise=1 td=$&t_hold
    if t_cross lt 0
      echo "convert: ramp never crossed the held input in frame $&frame"
      quit 1
    end
    let t_settled = t_hold + 30n
    meas tran vhold_at_hold find v(xtop.vhold) at=$&t_settled
    meas tran vhold_at_cross find v(xtop.vhold) at=$&t_cross
    let vhold_change_mv = (vhold_at_cross - vhold_at_hold) * 1000
    echo "vhold_change_mv_$&frame = $&vhold_change_mv"
  end
  let frame = frame + 1
end

* AVDD power over one frame from count 0, whole and for each instance of the top
let t_start = -1
meas tran t_start when v(rst_d)=$&half fall=1
if t_start lt 0
  echo "convert: no count 0"
  quit 1
end
let t_end = t_start + 10.88u
if t_end lt @TSTOP@
  let avdd_current = 1e9
  meas tran avdd_current avg i(vavdd) from=$&t_start to=$&t_end
  if avdd_current gt 1e8
    echo "convert: no AVDD current"
    quit 1
  end
  let avdd_uw = -avdd_current * @VDD@ * 1e6
  echo "avdd_uw = $&avdd_uw"
@POWER_MEASURES@
end
.endc
.end
