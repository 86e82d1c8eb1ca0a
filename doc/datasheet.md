# Poiram datasheet

Poiram is a 10-bit single-slope ADC hard macro on IHP SG13G2 for the analog domain of a microcontroller. It converts one input between VRB (0.25 V) and VRT (1.75 V) every 1088 clock cycles, which is 91.9 kS/s from a 100 MHz clock. One LSB is 1.5 V / 1023 = 1.466 mV.

A transmission-gate sample-and-hold holds the input on a 5 pF MIM capacitor (C_H). A cascoded PMOS current source then charges an 8 pF ramp capacitor from VRB while the counter runs, and a clocked comparator stops the count when the ramp passes the held input. A MOS varactor on the ramp node holds the ramp's slope as the ramp rises, mainly by making up for the voltage dependence of the ramp node's other capacitance, since the cascoded source loses only about 4 ppm of its current over the span. A switched-capacitor servo samples the ramp at count 1023 and trims the ramp current once per frame, so that the ramp ends at VRT. You therefore supply the two references and the clock, and the servo takes care of the ramp's slope over process, supply and temperature.

The analog blocks use sg13_hv MOS on AVDD, and the conversion control runs on DVDD.

## Block diagram

```
 vin ──[poiram_sh: TG + C_H 5 pF]── vhold ─────────────────────┐ (-)
                                                               ▼
 vrb ──[reset switch]──┐                          ┌─[poiram_preamp]─[poiram_latch]─[poiram_ls_down]── comp ─┐
 vrt ──[rppd divider]──┼── varactor bias          │ (+)                                                     │
                       ▼                          │                                                         ▼
              C0 8 pF + varactor ── ramp ─────────┴──[poiram_servo: C2 sample, C1 integrator,      poiram_ctrl (SystemVerilog)
                       ▲                               poiram_opamp] ── vctrl ──┐                   frame counter, phases,
 avdd ─[V-to-I]─[4:1 mirror]─[cascode]─[steering]                               │                   2-FF sync, code, valid
           ▲                                                                    │                         │
           └────────────────────────────────────────────────────────────────────┘                         │
 clk (DVDD) ──[poiram_ls_clk, beside the latch]── latch clock                                             │
 control bits (DVDD) ──[poiram_ls_up x7]── rst, src_en, trk, samp, sbot, xfer, srst ◄─────────────────────┘
 poiram_bias: constant-gm bias for the op-amp, the preamplifier and the ramp cascode
```

## Ports

| port | domain | direction | description |
|---|---|---|---|
| `vin` | AVDD | in | input, 0.25 to 1.75 V, loaded by C_H (5 pF) while it is tracked |
| `vrb` | AVDD | in | bottom reference, 0.25 V, the ramp's start level |
| `vrt` | AVDD | in | top reference, 1.75 V, the servo's target for the ramp end |
| `clk` | DVDD | in | 100 MHz counter and comparator clock |
| `rst_n` | DVDD | in | reset, asserted low, asynchronous assertion and synchronised release |
| `servo_init` | DVDD | in | restarts the slope servo, synchronised inside |
| `code[9:0]` | DVDD | out | conversion result, held until the next strobe |
| `valid` | DVDD | out | one-cycle strobe that marks a new `code` |
| `avdd`, `avss` | | supply | analog supply, 3.3 V |
| `dvdd`, `dvss` | | supply | logic supply, 1.2 V |

The references carry the varactor bias divider between them (rppd, about 300 kOhm by design, so about 5 uA). In every frame the reset switch also returns the ramp's charge of about 12 pC (8 pF over 1.5 V) to `vrb`, so you should drive both references from low-impedance sources.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency | | 100 | | MHz |
| VRB | | 0.25 | | V |
| VRT | | 1.75 | | V |

The macro is verified at three corners, which combine the ranges as follows:

| corner | process | AVDD | DVDD | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 3.0 V | 1.08 V | -40 C | worst case |
| fast | ff | 3.6 V | 1.32 V | 85 C | best case |

## Frame timing

A frame is 1088 clock periods. Counts 0 to 1023 hold the ramp, and the 64 counts that follow are named R0 to R63 (counts 1024 to 1087). Every control output of `poiram_ctrl` is registered, and each frame starts on the clock edge on which `rst` falls. The diagram is not to scale, and it shows a comparator crossing at count k.

```
count   0       k    k+4            1023   R0   R2       R30   R32      R50   R56    0
ramp    ▁▁▁▁▁▂▂▂▂▃▃▃▃▃▄▄▄▄▅▅▅▅▆▆▆▆▆▇▇▇▇████▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁▁
rst     ___________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___
src_en  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________________|‾‾‾‾‾‾‾‾‾‾
trk     ___________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________________
samp    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
sbot    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
xfer    ________________________________________|‾‾‾‾‾‾‾‾|_______________________________
valid   _____________|‾‾‾‾|______________________________________________________________
```

| count | event |
|---|---|
| 0 | `rst` falls and the ramp starts from VRB |
| 1 to 1023 | the comparator decides on every clock edge |
| 1023 | `samp` and `sbot` fall, so C2 holds the ramp end, exactly 1023 periods after count 0 |
| R0 | `rst` rises and resets the ramp, `src_en` falls, and `trk` rises to track the next input |
| R2 to R29 | `xfer` moves the servo by -(C2/C1)(Vend - VRT) |
| R32 | `samp` and `sbot` rise |
| R50 | `trk` falls and the input is held for the next frame's conversion |
| R56 | `src_en` turns the current source on into the closed reset switch, so its charge clears before the ramp starts |

The comparator output crosses two synchroniser flip-flops, and `code` is the count at which the synchronised comparator first reads 1, less a latency of 3. For a crossing at count k, `code` and `valid` change on the same clock edge, and `valid` is high for the one cycle at count k + 4. You should therefore capture `code` on the rising clock edge that samples `valid` high. The input that a frame converts was held at R50 of the frame before, so `valid` rises k + 18 clock periods after the input is held.

An input at or below VRB gives code 0. A frame in which the comparator never trips gives 1023, with its strobe in R3. `code` holds its value until the next strobe.

## Starting the converter

1. Hold `rst_n` low while the supplies come up, and start the clock.
2. Release `rst_n`. The release is synchronised inside, and the sequence starts from the R32 state, so no charge transfer follows a partial ramp.
3. Pulse `servo_init` high for at least two clock periods after `rst_n` is released. Note that `rst_n` clears a start-up in progress.
4. Wait for the first `valid`. At the next frame start the servo's integrator is reset for one frame, which puts vctrl at VRT above the lock point at every corner. `valid` then stays low for 16 more frames while the servo settles, so the first code comes about 18 frames (0.2 ms) after the pulse.

You must pulse `servo_init` again after a clock stop and after a reset long enough for C1 to droop, because the servo's state is then lost. The clock must run whenever `rst_n` is high. A frame in which the clock stops still strobes `valid` with a wrong code, so you should discard that code. `rst_n` parks the sequence in the R32 state (`rst`, `trk`, `samp` and `sbot` high) and leaves the integrator alone.

## Electrical characteristics

The figures below come from one whole CI run (`.ci/run` in a clean clone, which runs `signoff run` on `signoff/poiram.toml` and `signoff/ramp_core.toml`), simulated in ngspice with the kit's models at the tt, slow and fast corners. In every bench that holds the ramp core `poiram_ramp`, the core is the netlist extracted from its layout (capacitance only), and every other block is its schematic. Typical is the tt figure, and min and max are taken over the three corners. A row with a typical figure alone runs at tt only. In the two mismatch rows the typical figure is the mean (or the sigma) of the samples, and min and max are the extreme samples. The limits marked "own" are the project's, and the others are the specification's. Note that signoff's own table labels each of these figures "met on the schematic", while the source column gives what was simulated.

| parameter | min | typical | max | limit | unit | bench | source |
|---|---|---|---|---|---|---|---|
| resolution | | 10 | | | bit | | design |
| conversion rate | | 91.9 | | | kS/s | | design |
| ramp INL, endpoint fit, with the varactor | 0.127 | 0.127 | 0.185 | ≤ 2.5 | mV | `ramp_inl` | extracted core |
| ramp INL, endpoint fit, core rebuilt without its varactor | 0.288 | 0.323 | 0.356 | ≤ 2.5 (own) | mV | `ramp_inl_novar` | extracted core |
| ramp end against VRT, 16th conversion after `servo_init` | -0.179 | -0.015 | +0.795 | ±4 | mV | `servo_settle` | extracted core, schematic servo |
| ramp end against VRT at lock, 40 mismatch samples | -1.57 | +0.20 mean, 1.08 sigma | +2.14 | ±4 (own) | mV | `servo_lock` | extracted core, schematic servo |
| conversion error, 0.30 V input | 0.1 | 0.1 | 0.9 | ≤ 4 | LSB | `convert` | extracted core |
| conversion error, 0.55 V input | 0.4 | 0.4 | 1.4 | ≤ 4 | LSB | `convert` | extracted core |
| conversion error, 1.60 V input | | 1.3 | | ≤ 4 | LSB | `convert_full` | extracted core |
| code for a 0.20 V input | 0 | 0 | 0 | 0 (own) | code | `convert` | extracted core |
| held-input change from hold to crossing, 0.55 V | 0.097 | 0.140 | 0.208 | ±0.3 (own) | LSB | `convert` | extracted core |
| held-input change from hold to crossing, 1.60 V | | 0.175 | | ±0.3 (own) | LSB | `convert_full` | extracted core |
| held-input change from hold to crossing, 1.75 V | 0.127 | 0.177 | 0.253 | ±0.3 (own) | LSB | `hold_coupling` | schematic |
| code-density INL, largest | 0.104 | 0.104 | 0.158 | | LSB | `model` | model |
| code-density DNL, largest | 0.032 | 0.032 | 0.036 | | LSB | `model` | model |
| missing codes | 0 | 0 | 0 | | | `model` | model |
| SNR, sine 0.1 dB below full span | 60.97 | 61.05 | 61.19 | | dB | `model` | model |
| SINAD | 60.87 | 60.97 | 61.08 | | dB | `model` | model |
| model ramp INL against the transistors | 0.007 | 0.007 | 0.026 | ≤ 0.5 | mV | `model` | model and extracted core |
| input-referred noise, estimate from .noise plus kT/C | 183 | 206 | 223 | ≤ 500 | uV rms | `noise` | extracted core |
| comparator offset sigma, 40 mismatch samples | | 3.59 | | ≤ 4 | mV | `comp_offset` | schematic |
| AVDD power, averaged over one frame | | 284 | | ≤ 330 | uW | `convert_full` | extracted core |
| preamplifier headroom, least Vds minus Vdsat | 102 | 117 | 119 | ≥ 0 | mV | `preamp_headroom` | schematic |
| servo op-amp phase margin | 75.5 | 79.0 | 82.9 | ≥ 60 | deg | `opamp_loop` | schematic |
| bias start-up time, within 5% | 1.81 | 1.81 | 1.84 | ≤ 20 | us | `bias_startup` | schematic |
| bias current after start-up | 1.62 | 2.13 | 2.86 | ≥ 1 | uA | `bias_startup` | schematic |
| logic setup slack at slow, 5% derate | | 6.71 | | ≥ 0 | ns | `logic_flow` | routed logic |
| logic hold slack at fast, 5% derate | | 0.063 | | ≥ 0 | ns | `logic_flow` | routed logic |

The ramp-end rows are signed (ramp end minus VRT), and their limit applies to the magnitude. The conversion errors are against the ideal code, with the servo preset near lock. The specification's stretch aims of 1.2 mV for the ramp INL and 300 uV rms for the noise are met at every corner.

## Curves

![Ramp error against its endpoint line at tt, slow and fast](plots/ramp_error.png)

The ramp's error from its endpoint line over counts 1 to 1023 is shown with the varactor (solid) and without it (dashed) at each corner, from the `ramp_inl` and `ramp_inl_novar` runs of the CI run above (extracted core, loaded by the schematic preamplifier). The error is the ramp at each clock edge minus the line through its values at counts 1 and 1023. Without the varactor the error is one bow above the line, and the varactor takes its peak down by a factor of 1.8 to 2.5.

![Ramp end against VRT over the 16 conversions after servo_init](plots/servo_settling.png)

The ramp end minus VRT over the 16 conversions that follow the integrator reset is shown at each corner, with the 4 mV limit, from the `servo_settle` runs of the CI run above (extracted core, schematic servo). The axis is linear within ±4 mV and logarithmic beyond. Every corner is within the limit from the 6th conversion on.

![Comparator offset histogram, 40 samples at tt](plots/comparator_offset.png)

The comparator offset of the 40 fixed-seed mismatch samples at tt, with the held input at 0.30 V, is shown from the `comp_offset` runs of the CI run above (schematic). The sigma is the sample standard deviation. A 200-sample run outside CI gave 3.13 mV at 0.30 V, and 40 samples at 1.60 V gave 3.10 mV (schematic).

![Input-referred noise by source at each corner](plots/noise_breakdown.png)

The input-referred noise estimate is broken down at each corner into the ramp source, the preamplifier, the kT/C of the hold capacitor and of the ramp capacitor, and their total, from the `noise` runs of the CI run above (extracted core, schematic preamplifier). The ramp source's part includes the servo's suppression of slow noise, and the parts add in power.

![Code-density DNL and INL from the model at tt](plots/code_density.png)

The DNL and INL of every code are shown from the model's code-density test at tt (`model` bench of the CI run above, model fitted to block runs on the extracted core). The model converts 2^21 samples of a sine that overranges the span by 10 mV at each end, so every code gets at least 1253 hits. The DNL's spread comes from the comparator, ramp and kT/C noise, and the INL follows the ramp's bow.

## Model

The converter's behavioural model (`model/poiram_model.py`, NumPy and SciPy) makes the code-density INL and DNL and the SNR. The `model` bench fits it at each corner to block runs on the extracted ramp core, and compares its ramp with the transistor ramp at the same vctrl. Its ramp INL agrees with the transistors within 0.03 mV at every corner, with and without the varactor. The model is described in `doc/notes/model.md`.

## What is not met or not run

| item | state |
|---|---|
| sign-off | `signoff run` ends `SIGNOFF PASS` on `signoff/poiram.toml` and on `signoff/ramp_core.toml`. The plan's per-block power budget lines are outside both and are listed below. |
| block power | The block budgets are not met. At tt (schematic, `comp_polarity`), `poiram_preamp` takes 85 uW, `poiram_latch` 72 uW and the clock's `poiram_ls_up` 62 uW, against budget lines of 70, 65 and 40 uW. The total AVDD power of 284 uW is within its 330 uW limit. No DVDD power figure is reported. |
| model's servo | The model locks the ramp end 0.35 to 0.48 mV below VRT, while `servo_settle` ends 0.02 to 0.79 mV from it. The difference is not explained yet (design review R20). |
| code density | The INL, DNL and SNR come from the model only. No transistor run converts a full sine. |
| layout | Only the ramp core is drawn (109 um by 116 um, DRC clean in the kit's deck without antenna rules, LVS match). Every other block, and so the macro as a whole, is simulated from its schematic and has no layout yet. |
| extraction | The ramp core is extracted with capacitance only, without wire resistance. |
| corners | The 1.60 V conversion, the AVDD power, the comparator offset and the servo lock with mismatch run at tt only. Each block's shortest bench ran outside CI at four crossings of the supply, temperature and process ranges, and every row was met there. |

You can rerun one bench with `signoff sim signoff/poiram.toml BENCH --corner CORNER`, and redraw the curves from a whole run with `python3 scripts/plot_datasheet.py`.
