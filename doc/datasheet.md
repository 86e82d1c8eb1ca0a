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
| `vin` | AVDD | in | input, 0.25 to 1.75 V, loaded by C_H (5 pF) while it is tracked from R0 to R50 (500 ns); every conversion figure is with a 1 kOhm source |
| `vrb` | AVDD | in | bottom reference, 0.25 V, the ramp's start level |
| `vrt` | AVDD | in | top reference, 1.75 V, the servo's target for the ramp end |
| `clk` | DVDD | in | 100 MHz counter and comparator clock |
| `rst_n` | DVDD | in | reset, asserted low, asynchronous assertion and synchronised release |
| `servo_init` | DVDD | in | restarts the slope servo, synchronised inside: pulse after power-up, after a clock stop, after an `rst_n` that falls during the settling frames and after an `rst_n` over 1 ms |
| `code[9:0]` | DVDD | out | conversion result, held until the next strobe |
| `valid` | DVDD | out | one-cycle strobe that marks a new `code` |
| `avdd`, `avss` | | supply | analog supply, 3.3 V |
| `dvdd`, `dvss` | | supply | logic supply, 1.2 V |

`dvss` is the logic ground. The level shifters return their DVDD devices to it, and the macro keeps it apart from `avss` inside, so you can bring the two grounds to the macro separately. A run with `dvss` 50 mV above and below `avss` at slow kept every shifter and comparator figure within its limit (`doc/notes/logic_ground.md`).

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

The macro is simulated at three corners, which combine the ranges as follows:

| corner | process | AVDD | DVDD | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 3.0 V | 1.08 V | -40 C | worst case |
| fast | ff | 3.6 V | 1.32 V | 85 C | best case |

## Frame timing

A frame is 1088 clock periods. Counts 0 to 1023 hold the ramp, and the 64 counts that follow are named R0 to R63 (counts 1024 to 1087). Every control output of `poiram_ctrl` is registered, and each frame starts on the clock edge on which `rst` falls. The diagram is not to scale, and it shows a comparator crossing at count k.

```
count   0       k    k+6            1023   R0   R2       R30   R32      R50   R56    0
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

The comparator output crosses two synchroniser flip-flops, and `code` is the count at which the synchronised comparator first reads 1, less a latency of 5. The latency counts the latch's decision, the two flip-flops and two periods of the comparator's delay on the ramp (2.7 to 3.1 periods from the ramp passing the held input to the preamplifier's decision), so the codes centre on the ideal transfer. For a crossing at count k, `code` and `valid` change on the same clock edge, and `valid` is high for the one cycle at count k + 6. You should therefore capture `code` on the rising clock edge that samples `valid` high. The input that a frame converts was held at R50 of the frame before, so `valid` rises k + 20 clock periods after the input is held.

An input at or below VRB gives code 0. A frame in which the comparator never trips gives 1023, with its strobe in R5. `code` holds its value until the next strobe.

The converter converts in every frame, so each frame starts from the state that the last one left: the ramp at VRT, the comparator driven hard with its ramp side high, and the held input at the previous frame's input. The preamplifier's branch limiters take their bias from a replica of the held side, which the ramp never moves, so the comparator is back at rest within 32 cycles of recovery, the recovery of the first frame after `rst_n`. Its decision then moves by at most 0.2 LSB against a conversion from rest (see the electrical characteristics). The servo locks the ramp's charge with the last frame's input held, because the preamplifier's ramp-side input capacitance steps at the held input, so the first frame after a full-span input step converts with the old lock.

## Starting the converter

1. Hold `rst_n` low while the supplies come up, and start the clock.
2. Release `rst_n`. The release is synchronised inside, and the sequence starts at R32, so no charge transfer follows a partial ramp.
3. Pulse `servo_init` high for at least two clock periods after `rst_n` is released. A pulse while `rst_n` is low is lost.
4. Wait for the first `valid`. At the next frame start the servo's integrator is reset for one frame, which puts vctrl at VRT above the lock point at every corner. `valid` then stays low for 16 more frames while the servo settles, so the first code comes about 18 frames (0.2 ms) after the pulse.

`rst_n` opens every switch of the servo's C2 at once (`samp`, `sbot` and `xfer` low), holds the ramp in reset and the input in tracking, and parks the sequence at R32. `samp` and `sbot` close again on the third clock edge after release. The integrator is left alone, so a short reset of a running converter costs only the frame it cuts, and the next frame converts.

You must pulse `servo_init` again, after `rst_n` is released, in each of these cases:

- after a clock stop, because the servo's state is then lost,
- after an `rst_n` that falls during the 16 settling frames, because `rst_n` clears the start-up and the next frame would strobe a code from a servo that has settled only partly,
- after an `rst_n` that lasts over 1 ms, because the integrator drifts while C2 is isolated (about -0.56 mV/ms at fast and 85 C, `make reset-drift`).

The clock must run whenever `rst_n` is high. A frame in which the clock stops still strobes `valid` with a wrong code, so you should discard that code.

## Electrical characteristics

The figures below come from one whole CI run (`.ci/run` in a clean clone of commit 148ec1f, which runs `signoff run` on `signoff/poiram.toml` and on the five block configurations), simulated in ngspice with the kit's models at the tt, slow and fast corners. In every bench that holds a drawn block (the ramp core, the preamplifier, the latch, its clock shifter and the sample-and-hold), that block is the netlist extracted from its layout (capacitance only), and every other block is its schematic ("extracted blocks" in the source column). Typical is the tt figure, and min and max are taken over the three corners. A row with a typical figure alone runs at tt only. In the two mismatch rows the typical figure is the mean (or the sigma) of the samples, and min and max are the extreme samples. The limits marked "own" are the project's, and the others are the specification's. Note that signoff's own table labels each of these figures "met on the schematic", while the source column gives what was simulated.

| parameter | min | typical | max | limit | unit | bench | source |
|---|---|---|---|---|---|---|---|
| resolution | | 10 | | | bit | | design |
| conversion rate | | 91.9 | | | kS/s | | design |
| ramp INL, endpoint fit, with the varactor | 0.096 | 0.149 | 0.187 | ≤ 2.5 | mV | `ramp_inl` | extracted blocks |
| ramp INL, endpoint fit, core rebuilt without its varactor | 0.341 | 0.408 | 0.497 | ≤ 2.5 (own) | mV | `ramp_inl_novar` | extracted blocks |
| ramp end against VRT, 16th conversion after `servo_init` | -0.291 | -0.025 | +0.766 | ±4 | mV | `servo_settle` | extracted blocks, schematic servo |
| ramp end against VRT at lock, 40 mismatch samples | -1.67 | +0.02 mean, 0.83 sigma | +1.76 | ±4 (own) | mV | `servo_lock` | extracted blocks, schematic servo |
| conversion error, 0.30 V input | -1.1 | -0.1 | -0.1 | ±4 | LSB | `convert` | extracted blocks |
| conversion error, 0.55 V input | -0.6 | +0.4 | +0.4 | ±4 | LSB | `convert` | extracted blocks |
| conversion error, 1.60 V input, frame after one at 0.25 V | -0.7 | -0.7 | +0.3 | ±4; ±4 at slow and fast (own) | LSB | `convert_full` | extracted blocks |
| conversion error, 0.30 V input, frame after one at 1.75 V | -0.1 | -0.1 | +0.9 | ±4 (own) | LSB | `convert` | extracted blocks |
| conversion error, 0.30 V input, frame after the 1.60 V frame, nothing preset | -0.1 | -0.1 | -0.1 | ±4 (own) | LSB | `convert_full` | extracted blocks |
| comparator delay, ramp passing the held input to the preamplifier's decision, one LSB a period | 3.07 | 3.26 | 3.49 | | periods | `comp_recovery` | extracted blocks |
| code shift from the servo's lock to the previous input, 1.60 V after 0.25 V | -0.24 | -0.18 | -0.16 | | LSB | `convert_full` | extracted blocks |
| code for a 0.20 V input | 0 | 0 | 0 | 0 (own) | code | `convert` | extracted blocks |
| held-input change from hold to crossing, 0.55 V | 0.072 | 0.092 | 0.124 | ±0.3 (own) | LSB | `convert` | extracted blocks |
| held-input change from hold to crossing, 1.60 V after 0.25 V | 0.139 | 0.166 | 0.206 | ±0.3 (own) | LSB | `convert_full` | extracted blocks |
| held-input change from hold to crossing, 0.30 V after 1.75 V | 0.031 | 0.036 | 0.044 | ±0.3 (own) | LSB | `convert` | extracted blocks |
| held-input change from hold to crossing, 0.30 V after the 1.60 V frame | 0.031 | 0.036 | 0.044 | ±0.3 (own) | LSB | `convert_full` | extracted blocks |
| held-input change from hold to crossing, 1.75 V | 0.179 | 0.210 | 0.252 | ±0.3 (own) | LSB | `hold_coupling` | extracted blocks |
| comparator decision shift after a ramp at VRT and 32 cycles of recovery, held input 0.25 to 1.75 V, 1 and 4 LSB a period | -0.053 | -0.001 | +0.001 | ±0.2 (own) | LSB | `comp_recovery` | extracted blocks |
| the same at ss, -40 C, AVDD 3.6 V | | -0.083 | | ±0.2 (own) | LSB | `comp_recovery` | extracted blocks |
| sample-and-hold pedestal (held less input), bow against its end points | 0.013 | 0.013 | 0.031 | ≤ 0.25 (own) | LSB | `sh_pedestal` | extracted blocks |
| sample-and-hold pedestal, largest magnitude | 0.127 | 0.172 | 0.238 | ≤ 1 (own) | LSB | `sh_pedestal` | extracted blocks |
| tracking error at hold after a full-span step | 0 | 0 | 0 | ≤ 0.1 (own) | LSB | `sh_pedestal` | extracted blocks |
| code-density INL, largest | 0.101 | 0.126 | 0.128 | | LSB | `model` | model |
| code-density DNL, largest | 0.040 | 0.044 | 0.045 | | LSB | `model` | model |
| missing codes | 0 | 0 | 0 | | | `model` | model |
| SNR, sine 0.1 dB below full span | 60.50 | 60.82 | 61.08 | | dB | `model` | model |
| SINAD | 60.46 | 60.71 | 60.97 | | dB | `model` | model |
| model ramp INL against the transistors | 0.001 | 0.001 | 0.008 | ≤ 0.5 | mV | `model` | model and extracted blocks |
| input-referred noise, estimate from .noise plus kT/C, with the latch, comparator part at its worst held level | 207 | 240 | 267 | ≤ 500; ≤ 300 (own) | uV rms | `noise` | extracted blocks |
| comparator offset sigma, 40 mismatch samples | | 2.50 | | ≤ 4; ≤ 3.6 (own) | mV | `comp_offset` | extracted blocks |
| latch clock edge to `comp`, 10 mV step | 2.00 | 2.00 | 2.57 | ≤ 4.5 (own) | ns | `comp_polarity` | extracted blocks |
| latch clock shifter delay at 100 MHz | 0.59 | 0.63 | 1.17 | ≤ 2.5 (own) | ns | `ls_up_crossing` | extracted blocks |
| latch clock duty cycle, evaluation | 48.7 | 50.0 | 54.3 | 40 to 60 (own) | % | `ls_up_crossing` | extracted blocks |
| control shifter delay, 20 fF on each output | 0.70 | 0.88 | 1.41 | ≤ 2.5 (own) | ns | `ls_up_crossing` | schematic shifter |
| AVDD power, averaged over one frame | | 179.9 | | ≤ 330; ≤ 200 (own) | uW | `convert_full` | extracted blocks |
| of which the preamplifier | | 56.9 | | ≤ 60 (own) | uW | `convert_full` | extracted blocks |
| of which the latch, SR latch and clock shifter | | 47.2 | | ≤ 50 (own) | uW | `convert_full` | extracted blocks |
| of which the bias | | 25.0 | | ≤ 30 (own) | uW | `convert_full` | extracted blocks |
| of which the ramp, the servo and the control shifters | | 20.9, 29.6, 0.3 | | | uW | `convert_full` | extracted blocks |
| preamplifier headroom, least Vds minus Vdsat | 110 | 124 | 138 | ≥ 0 | mV | `preamp_headroom` | extracted blocks |
| servo op-amp phase margin | 75.5 | 79.0 | 82.9 | ≥ 60 | deg | `opamp_loop` | schematic |
| bias start-up time, within 5% | 1.81 | 1.81 | 1.84 | ≤ 20 | us | `bias_startup` | schematic |
| bias current after start-up | 1.62 | 2.14 | 2.86 | ≥ 1 | uA | `bias_startup` | schematic |
| logic setup slack at slow, 5% derate, `comp` 5.0 ns after the clock | | 4.29 | | ≥ 0 | ns | `logic_flow` | routed logic |
| logic hold slack at fast, 5% derate | | 0.066 | | ≥ 0 | ns | `logic_flow` | routed logic |
| servo vctrl step of a transfer cut by `rst_n` at R10, less a whole one, ramp end -3.1 and +4.9 mV from VRT | -0.112 | -0.051, +0.113 | +0.113 | ±0.5 (own) | mV | `servo_reset` | schematic |

The ramp-end rows are signed (ramp end minus VRT), and their limit applies to the magnitude. The conversion errors are the code less the ideal code, with the servo preset near lock, each in a frame that follows a full frame and the converter's own 32-cycle recovery. The logic's latency of 5 takes back two whole periods of the comparator's delay, so the errors lie on both sides of zero. The specification's stretch aims of 1.2 mV for the ramp INL and 300 uV rms for the noise are met at every corner. The power figures use the AVDD supply of each block in the converter's own frame, split by a measurement copy of the top; the reference divider's current from the references is not in them.

## Curves

![Ramp error against its endpoint line at tt, slow and fast](plots/ramp_error.png)

The ramp's error from its endpoint line over counts 1 to 1023 is shown with the varactor (solid) and without it (dashed) at each corner, from the `ramp_inl` and `ramp_inl_novar` runs of the CI run above (extracted ramp core loaded by the extracted preamplifier). The error is the ramp at each clock edge minus the line through its values at counts 1 and 1023. Without the varactor the error is one bow above the line, and the varactor takes the INL down by a factor of 1.8 to 5.2 (0.41, 0.34 and 0.50 mV to 0.15, 0.19 and 0.10 mV at tt, slow and fast).

![Ramp end against VRT over the 16 conversions after servo_init](plots/servo_settling.png)

The ramp end minus VRT over the 16 conversions that follow the integrator reset is shown at each corner, with the 4 mV limit, from the `servo_settle` runs of the CI run above (extracted blocks, schematic servo). The axis is linear within ±4 mV and logarithmic beyond.

![Comparator offset histogram, 40 samples at tt](plots/comparator_offset.png)

The comparator offset of the 40 fixed-seed mismatch samples at tt, with the held input at 0.30 V, is shown from the `comp_offset` runs of the CI run above (extracted preamplifier and latch). The sigma is the sample standard deviation. A 200-sample run outside CI (`make comp-offset-200` on commit 120e289, every drawn block extracted) gave 2.57 mV at 0.30 V, and 40 samples at 1.60 V gave 2.61 mV.

![Input-referred noise by source at each corner](plots/noise_breakdown.png)

The input-referred noise estimate is broken down at each corner into the ramp source, the preamplifier, the latch (its input pair's noise over its integration window, divided by the preamplifier's gain), the kT/C of the hold capacitor and of the ramp capacitor, and their total, from the `noise` runs of the CI run above (extracted blocks). The ramp source's part includes the servo's suppression of slow noise, and the parts add in power.

![Code-density DNL and INL from the model at tt](plots/code_density.png)

The DNL and INL of every code are shown from the model's code-density test at tt (`model` bench of the CI run above, model fitted to block runs on the extracted blocks). The model converts 2^21 samples of a sine that overranges the span by 10 mV at each end. The DNL's spread comes from the comparator, ramp and kT/C noise, and the INL follows the ramp's bow.

## Layout

The ramp core, the preamplifier, the latch, its clock shifter and the sample-and-hold are drawn, each by a klayout.db script under `layout/` from the kit's PCells, and each passes the kit's DRC (antenna rules aside) and matches its schematic in LVS in its own configuration (`signoff/ramp_core.toml`, `signoff/preamp.toml`, `signoff/latch.toml`, `signoff/ls_clk.toml` and `signoff/sh.toml`). Every bench of `signoff/poiram.toml` that holds one of them simulates the netlist extracted from its layout (capacitance only). The bias, the op-amp, the servo, the level shifters to AVDD and the down-shifter are schematics, and the macro has no top-level layout, so the wires between the blocks are not in any figure.

![Ramp core layout](plots/ramp_core_layout.png)

The ramp core (109 um by 118 um): C0 fills the lower half, the reset row with the guard-ringed reset switch and the common-centroid mirror row sit above it, and the rppd bank with a dummy at each end is at the top.

![Preamplifier layout](plots/preamp_layout.png)

The preamplifier (69 um by 87 um): the tail mirror at the bottom, then the limiters about XML0 on the axis, the input pair as a two-dimensional common-centroid array, the cascodes and the loads. The outputs leave on the top edge, which faces the latch.

![Latch layout](plots/latch_layout.png)

The latch, mirror-symmetric about its clock on the vertical axis, inside its own substrate ring.

![Latch clock shifter layout](plots/ls_clk_layout.png)

The latch's clock shifter, drawn to sit beside the latch with its output at the middle of its bottom edge.

![Sample-and-hold layout](plots/sh_layout.png)

The sample-and-hold (81 um by 54 um): C_H as five 1 pF MIM units, and the switch and its dummies, inside their own substrate guard ring, at the top-plate contact.

## Model

The converter's behavioural model (`model/poiram_model.py`, NumPy and SciPy) makes the code-density INL and DNL and the SNR. The `model` bench fits it at each corner to block runs on the extracted ramp core, and compares its ramp with the transistor ramp at the same vctrl. Its ramp INL agrees with the transistors within 0.05 mV at every corner, with and without the varactor. It carries the sampler's pedestal from `sh_pedestal`, and its comparator noise includes the latch's part. The model is described in `doc/notes/model.md`.

## Transfer over the span

`make transfer` converts eleven inputs spread over the span, off a regular grid, in the whole converter at tt, slow and fast (every drawn block extracted, the other blocks from their schematics, the logic's latency of 5, no mismatch), each in the frame after a full frame at the same input, and sets each code's endpoint INL beside the model's codes for the same inputs without noise. Errors are code minus ideal code, INL the error less the line through the 0.27 V and 1.71 V errors, both in LSB. The figures are from the run on commit 2dd0b54 with the drawn blocks' layout keys in the long configuration (`doc/notes/transfer.md`).

| input | tt error, INL | slow error, INL | fast error, INL | model INL, tt, slow, fast |
|---|---|---|---|---|
| 0.27 V | +0.36, 0 | +0.36, 0 | -0.64, 0 | 0, 0, 0 |
| 0.41 V | -0.12, -0.47 | +0.88, +0.53 | -0.12, +0.53 | +0.43, +0.43, -0.57 |
| 0.58 V | -0.06, -0.40 | +0.94, +0.60 | -0.06, +0.60 | +0.38, +0.38, +0.38 |
| 0.73 V | -0.36, -0.69 | +0.64, +0.31 | -0.36, +0.31 | -0.01, -0.01, -0.01 |
| 0.92 V | +0.06, -0.26 | +0.06, -0.26 | -0.94, -0.26 | +0.28, +0.28, +0.28 |
| 1.07 V | -0.24, -0.56 | +0.76, +0.44 | -0.24, +0.44 | -0.11, -0.11, -0.11 |
| 1.234 V | -0.09, -0.39 | -0.09, -0.39 | -1.09, -0.39 | -0.06, -0.06, -0.06 |
| 1.26 V | +0.18, -0.12 | +0.18, -0.12 | -0.82, -0.12 | -0.81, -0.81, -0.81 |
| 1.44 V | -0.58, -0.88 | +0.42, +0.12 | -0.58, +0.12 | -0.69, -0.69, -0.69 |
| 1.62 V | -0.34, -0.62 | +0.66, +0.38 | -0.34, +0.38 | -0.56, -0.56, -0.56 |
| 1.71 V | +0.28, 0 | +0.28, 0 | -0.72, 0 | 0, 0, 0 |

Every code is within 1.09 LSB of ideal, and the errors centre near zero at tt (-0.58 to +0.36 LSB). Over the three corners, 16 of the 33 levels lie 0.55 to 1.10 LSB from the model's INL. A single conversion is a whole code, and the comparator's delay beyond the model's two periods and the `vhold` coupling, which the model does not carry, move some levels into the next code; at each corner the eleven errors lie within a window of about one LSB, so the transfer shows no bend that one conversion can resolve. These sixteen levels are listed as not met (below and in `doc/notes/transfer.md`). The transfer of the first release was taken in first frames from rest.

## What is not met or not run

| item | state |
|---|---|
| sign-off | `signoff run` ends `SIGNOFF PASS` on `signoff/poiram.toml` and on the five block configurations. |
| transfer against the model | In `make transfer` on the drawn blocks, 16 of the 33 levels have an endpoint INL 0.55 to 1.10 LSB from the model's, against the project's 0.5 LSB. The model has a comparator delay of two whole periods against the drawn comparator's 2.9 to 3.7, and no held-voltage coupling. This item stands in `signoff/pending`. |
| model and the held input | The model takes the ramp node's capacitance with the preamplifier's other input at 1.0 V, so it has no lock to the previous frame's input. The transistor benches measure that lock. This item stands in `signoff/pending`. |
| model's servo | The model locks the ramp end 0.37 to 0.48 mV below VRT, while `servo_settle` ends 0.03 to 0.77 mV from it. The difference is not explained yet (design review R20). |
| two-step mode | The two-step fine conversion is not built yet. This item stands in `signoff/pending`. |
| code density | The INL, DNL and SNR come from the model only. No transistor run converts a full sine; the transistor transfer has eleven levels a corner. |
| layout | The ramp core, the preamplifier, the latch, its clock shifter and the sample-and-hold are drawn (DRC clean in the kit's deck without antenna rules, LVS match). The bias, the op-amp, the servo, the other level shifters and the macro's top level have no layout yet, and the wires between blocks are in no figure. |
| extraction | The drawn blocks are extracted with capacitance only, without wire resistance. |
| power | No DVDD power figure is reported. The latch clock runs in every cycle, R0 to R63 included. |
| corners | The AVDD power, the comparator offset and the servo lock with mismatch run at tt only. Each block's shortest bench, the comparator's recovery included, ran outside CI at four crossings of the supply, temperature and process ranges with every drawn block extracted (`make crossings`), and every row was met there; `vhold` moved by up to 0.246 LSB at 1.75 V (hot_low), against the 0.3 LSB row. The 1 us clock stop (`make clock-gap`) ran at tt only. |

You can rerun one bench with `signoff sim signoff/poiram.toml BENCH --corner CORNER`, and redraw the curves from a whole run with `python3 scripts/plot_datasheet.py`.
