# Poiram

Poiram is a 10-bit single-slope ADC hard macro for the analog domain of a microcontroller on IHP SG13G2. A transmission-gate sample-and-hold holds the input on a 5 pF MIM capacitor. A cascoded PMOS current source charges an 8 pF ramp capacitor from the bottom reference while a 100 MHz counter runs, and a clocked comparator stops the count when the ramp passes the held input. A MOS varactor on the ramp node holds the ramp's slope as the ramp rises. On the drawn core it makes up mainly for the voltage dependence of the ramp node's other capacitance, because the cascoded source loses only about 4 ppm of its current over the span. A switched-capacitor servo trims the ramp current once per conversion so that the ramp reaches the top reference at count 1023.

The input span is 0.25 V (VRB) to 1.75 V (VRT), so one LSB is 1.5 V / 1023 = 1.466 mV. A frame is 1088 clock cycles (10.88 us, 91.9 kS/s). The analog blocks use sg13_hv MOS on AVDD (3.0 to 3.6 V), and the conversion control runs on DVDD (1.08 to 1.32 V), from -40 to 85 C.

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

## Results

The figures below were read from the whole `.ci/run` in a clean clone of commit 148ec1f (`make test`, which runs `signoff run` on `signoff/poiram.toml` and on the five block configurations), simulated in ngspice with the kit's models at the corner named. The ramp core `poiram_ramp`, the preamplifier `poiram_preamp`, the latch `poiram_latch`, its clock shifter `poiram_ls_clk` and the sample-and-hold `poiram_sh` are drawn (`layout/`), and every bench that holds one of them simulates the netlist extracted from its layout (capacitance only) with no estimated wire load on its nets. In the source column, "extracted blocks" means that every drawn block the bench holds is extracted and the others (bias, op-amp, servo, control level shifters, down-shifter) are schematics, and "schematic" means that the bench holds no drawn block. Note that signoff's own table labels each figure of a kind-models configuration "met on the schematic", while its notes list the blocks simulated from schematics. You can rerun one bench with `signoff sim signoff/poiram.toml BENCH --corner CORNER`. The limits of the rows marked "own" are the project's, from the design review, and the others are the specification's.

Every conversion in the table follows a full frame: the ramp starts at VRT with the previous input held, and the converter's own reset and 32-cycle recovery come before count 0 (`doc/notes/convert_frame_after_frame.md`).

| row | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| ramp INL, endpoint fit | 2.5 mV | 0.15 mV | 0.19 mV | 0.10 mV | `ramp_inl` (ramp loaded by the preamplifier) | extracted blocks |
| ramp INL on the ramp core alone (`signoff/ramp_core.toml`, schematic preamplifier) | 2.5 mV | | 0.22 mV (worst) | | `ramp_inl` | extracted core |
| ramp INL, endpoint fit, core rebuilt without its varactor (own) | 2.5 mV | 0.41 mV | 0.34 mV | 0.50 mV | `ramp_inl_novar` | extracted blocks |
| ramp source current lost from 0.25 V to 1.75 V (own) | ±100 ppm | 3.4 ppm | 3.7 ppm | 3.6 ppm | `ramp_node` | extracted blocks |
| model ramp INL against the transistors | 0.5 mV | 0.001 mV | 0.008 mV | 0.004 mV | `model` | model and extracted blocks |
| model ramp at count 1023 against the transistors (own) | ±1 mV | -0.36 mV | -0.38 mV | -0.31 mV | `model` | model and extracted blocks |
| model ramp error curve against the transistors, with and without the varactor (own) | 0.1 mV | 0.013, 0.013 mV | 0.012, 0.012 mV | 0.015, 0.015 mV | `model` | model and extracted blocks |
| ramp end against VRT, 16th conversion after `servo_init` | 4 mV | -0.03 mV | 0.77 mV | -0.29 mV | `servo_settle` | extracted blocks, schematic servo |
| conversion of 0.30 V (code less ideal) | 4 LSB | -0.1 LSB | -0.1 LSB | -1.1 LSB | `convert` | extracted blocks |
| conversion of 0.55 V | 4 LSB | +0.4 LSB | +0.4 LSB | -0.6 LSB | `convert` | extracted blocks |
| conversion of 1.60 V, in the frame after one at 0.25 V | 4 LSB | -0.7 LSB | +0.3 LSB (own) | -0.7 LSB (own) | `convert_full` | extracted blocks |
| conversion of 0.30 V in the frame after one at 1.75 V (own) | 4 LSB | -0.1 LSB | +0.9 LSB | -0.1 LSB | `convert` | extracted blocks |
| conversion of 0.30 V in the frame after the 1.60 V frame, nothing preset (own) | 4 LSB | -0.1 LSB | -0.1 LSB | -0.1 LSB | `convert_full` | extracted blocks |
| comparator delay on a ramp of one LSB a period, held 0.30 and 1.75 V (recorded, sets `LATENCY`) | | 3.26, 3.27 periods | 3.47, 3.49 periods | 3.07, 3.07 periods | `comp_recovery` | extracted blocks |
| vctrl step of a transfer cut by `rst_n` at R10, less a whole one, ramp end 3.1 mV below and 4.9 mV above VRT (own) | ±0.5 mV | -0.05, +0.11 mV | -0.11, +0.10 mV | -0.01, +0.11 mV | `servo_reset` | schematic |
| conversion of 0.20 V (own) | code 0 | 0 | 0 | 0 | `convert` | extracted blocks |
| servo's lock to the previous input, 1.60 V after 0.25 V and 0.30 V after 1.75 V (recorded) | | -0.18, +0.01 LSB | -0.16, +0.01 LSB | -0.24, +0.01 LSB | `convert_full`, `convert` | extracted blocks |
| `vhold` change from hold to crossing, 0.55 V (own) | 0.3 LSB | 0.09 LSB | 0.07 LSB | 0.12 LSB | `convert` | extracted blocks |
| `vhold` change from hold to crossing, 1.60 V after 0.25 V (own) | 0.3 LSB | 0.17 LSB | 0.14 LSB | 0.21 LSB | `convert_full` | extracted blocks |
| `vhold` change from hold to crossing, 0.30 V after 1.75 V and after the 1.60 V frame (own) | 0.3 LSB | 0.04, 0.04 LSB | 0.03, 0.03 LSB | 0.04, 0.04 LSB | `convert`, `convert_full` | extracted blocks |
| `vhold` change from hold to crossing, 1.75 V (own) | 0.3 LSB | 0.21 LSB | 0.18 LSB | 0.25 LSB | `hold_coupling` | extracted blocks |
| comparator decision after a ramp at VRT and 32 cycles of recovery, against rest, held input 0.25, 0.30 and 1.75 V, one and four LSB a period, worst (own) | ±0.2 LSB | -0.001 LSB | -0.053 LSB | +0.001 LSB | `comp_recovery` | extracted blocks |
| the same at ss, -40 C, AVDD 3.6 V (own) | ±0.2 LSB | | -0.083 LSB | | `comp_recovery` | extracted blocks |
| comparator's first high cycle after a ramp at VRT, against rest (own) | ±1 | 0 | 0 | 0 | `comp_recovery` | extracted blocks |
| sample-and-hold pedestal, bow against its end points (own) | 0.25 LSB | 0.013 LSB | 0.025 LSB | 0.031 LSB | `sh_pedestal` | extracted blocks |
| sample-and-hold pedestal, largest (own) | 1 LSB | 0.17 LSB | 0.13 LSB | 0.24 LSB | `sh_pedestal` | extracted blocks |
| tracking error at hold after a full-span step (own) | 0.1 LSB | 0 LSB | 0 LSB | 0 LSB | `sh_pedestal` | extracted blocks |
| code-density DNL, largest (reported) | | 0.044 LSB | 0.045 LSB | 0.040 LSB | `model` | model |
| code-density INL, largest (reported) | | 0.126 LSB | 0.128 LSB | 0.101 LSB | `model` | model |
| SNR, sine 0.1 dB below full span (reported) | | 60.8 dB | 61.1 dB | 60.5 dB | `model` | model |
| AVDD power over one frame | 330 uW | 180 uW | | | `convert_full` | extracted blocks |
| AVDD power over one frame, the plan's budget (own) | 200 uW | 180 uW | | | `convert_full` | extracted blocks |
| AVDD power of the preamplifier (own) | 60 uW | 56.9 uW | | | `convert_full` | extracted blocks |
| AVDD power of the latch, SR latch and clock shifter (own) | 50 uW | 47.2 uW | | | `convert_full` | extracted blocks |
| AVDD power of the bias (own) | 30 uW | 25.0 uW | | | `convert_full` | extracted blocks |
| input-referred noise (estimate from .noise plus kT/C, with the latch, comparator part at its worst held level, 1.75 V) | 500 uV rms | 240 uV rms | 207 uV rms | 267 uV rms | `noise` | extracted blocks |
| input-referred noise, the specification's stretch figure held at every corner (own) | 300 uV rms | 240 uV rms | 207 uV rms | 267 uV rms | `noise` | extracted blocks |
| comparator offset sigma, 40 samples | 4 mV | 2.50 mV | | | `comp_offset` | extracted blocks |
| comparator offset sigma, 40 samples, margin (own) | 3.6 mV | 2.50 mV | | | `comp_offset` | extracted blocks |
| comparator wrong decisions 5 mV either side (own) | 0 | 0 | 0 | 0 | `comp_polarity` | extracted blocks |
| latch clock edge to `comp` after a 10 mV step (own) | 4.5 ns | 2.00 ns | 2.57 ns | 2.03 ns | `comp_polarity` | extracted blocks |
| latch clock shifter delay, duty (own) | 2.5 ns, 40 to 60% | 0.63 ns, 50.0% | 1.17 ns, 54.3% | 0.59 ns, 48.7% | `ls_up_crossing` | extracted blocks |
| control shifter delay (own) | 2.5 ns | 0.88 ns | 1.41 ns | 0.70 ns | `ls_up_crossing` | schematic shifter |
| servo lock error, 40 samples, worst (own) | 4 mV | 1.76 mV (sigma 0.83 mV) | | | `servo_lock` | extracted blocks, schematic servo |
| preamplifier headroom, least margin | 0 mV | 124 mV | 138 mV | 110 mV | `preamp_headroom` | extracted blocks |
| servo op-amp phase margin | 60 deg | 79.0 deg | 82.9 deg | 75.5 deg | `opamp_loop` | schematic |
| bias start-up time | 20 us | 1.81 us | 1.84 us | 1.84 us | `bias_startup` | schematic |
| bias current after start-up | 1 uA | 2.14 uA | 1.62 uA | 2.86 uA | `bias_startup` | schematic |
| logic testbench failures | 0 | 0 | | | `logic_bench` (Icarus) | RTL |
| logic outputs unknown after reset | 0 | 0 | | | `logic_reset` (Icarus) | RTL |
| logic setup slack at slow, hold slack at fast, 5% derate, `comp` arriving 5.0 ns after the clock | 0 ns | 4.29 ns, 0.066 ns | | | `logic_flow` (OpenROAD, routed) | routed logic |
| logic route violations | 0 | 0 | | | `logic_flow` | routed logic |
| DRC errors in the kit's deck and LVS, each drawn block in its own configuration | 0, match | 0, match | | | `signoff/ramp_core.toml`, `preamp.toml`, `latch.toml`, `ls_clk.toml`, `sh.toml` | layout |
| recovery on the extracted preamplifier alone, held 0.30 and 1.75 V (own) | ±0.2 LSB | | +0.001 LSB (worst) | | `signoff/preamp.toml` | extracted preamplifier |
| latch delay on the extracted latch alone (own) | 4.5 ns | | 2.53 ns (worst) | | `signoff/latch.toml` | extracted latch |
| clock shifter delay on the extracted shifter alone (own) | 2.5 ns | | 1.09 ns (worst) | | `signoff/ls_clk.toml` | extracted shifter |
| `vhold` change at 1.75 V on the extracted sampler alone (own) | 0.3 LSB | | 0.12 LSB (worst) | | `signoff/sh.toml` | extracted sampler |
| LU.b and wide-metal spacing violations over every drawn block (own) | 0 | 0, 0 | | | `layout_rules` | layout |

An empty cell is a corner that the row does not run, and a block configuration's row gives the worst of its corners. The 1.60 V conversion is the specification's row at tt and a row of the project's own at slow and fast. Every row of the specification and every row of the project's own is met. The seven planted faults were each caught in that run: the reset switch's guard ring left out of the ramp core (`latchup_tie_distance`), a reset that closes `samp` and `sbot` while `xfer` falls (`servo_reset_transfer`), the transfer switch moved to C2's bottom plate (`servo_sign_high` and `servo_sign_low`), the cascode bias's last resistor segment returned to avss, which moves the model's source current (`source_current_loss`), the preamplifier's limiter bias hung from the tail instead of the held-side replica in the schematic and the layout alike (`comparator_recovery_crossing`), and a ramp of 1024 periods in the logic (`logic_bench`). `signoff run` ended `SIGNOFF PASS` for all six configurations. The run took 48.7 minutes on 8 cores (a second whole run on commit 4a112a8, after document changes only, took 45.7 minutes and gave the same figures, and a third on commit f1f0e80, with the layout build fix, the shared layout code and the runs outside CI on the drawn blocks, took 52.2 minutes, ended `SIGNOFF PASS` for all six configurations and gave the same figures), over the 30 minutes aimed at, because the extracted blocks slow the conversion, servo and model benches by about 40% (`doc/notes/ci_time.md`). The logic's latency of 5 takes back two periods of the comparator's delay, and with the drawn comparator the codes sit 1.1 LSB below to 0.9 LSB above the ideal ones, 0.1 LSB below on average (`doc/notes/code_offset.md`).

What is not met yet, and every part of the specification that is not built yet, is listed in `signoff/pending`, which CI prints. Today it holds three items: from a run outside CI on the drawn blocks, 16 of the 33 transfer levels have an endpoint INL more than 0.5 LSB from the model's (see the runs outside CI below), the model takes the ramp node's capacitance at one held input, so it has no lock to the previous frame's input, and the two-step fine conversion is not built yet.

![Ramp error against its endpoint line at tt, slow and fast, extracted blocks](doc/plots/ramp_error.png)

The plot shows the extracted ramp core's error from its endpoint line, loaded by the extracted preamplifier, with the varactor (solid) and with the core rebuilt without it (dashed), from the `ramp_inl` and `ramp_inl_novar` runs of `signoff/poiram.toml` in the CI run of the table. `scripts/plot_datasheet.py` draws it, with the datasheet's other plots, from the bench folders of a whole `signoff run` (`--build`, default `build/signoff/poiram`).

![Ramp core layout](doc/plots/ramp_core_layout.png)

The ramp core is 109 um by 118 um. C0 fills the lower half, the reset row with the guard-ringed reset switch and the common-centroid mirror row sit above it, and the rppd bank with its end dummies is at the top. The datasheet shows the other four drawn blocks. `scripts/plot_layout.py` draws each plot from the block's GDS in `build/layout/` (`make layout-plot`).

### Runs outside CI

| run | command | result | source |
|---|---|---|---|
| 1 ms of `rst_n` with vctrl preset, at fast and tt | `make reset-drift` | vctrl drifts by -0.558 mV at fast and 85 C and by +0.010 mV at tt | schematic |
| comparator offset, 200 samples at 0.30 V and 40 at 1.60 V | `make comp-offset-200` | 2.57 mV and 2.61 mV sigma | extracted blocks |
| eleven conversions over the span at tt, slow and fast, each after a full frame at the same input, beside the model | `make transfer` | every code within 1.09 LSB of ideal, -0.58 to +0.36 LSB at tt; endpoint INL peak -0.88, +0.60 and +0.60 LSB at tt, slow and fast; 16 of the 33 levels more than 0.5 LSB from the model's INL, listed with their cause in `signoff/pending` | extracted blocks and model |
| 1.80 V conversion after a frame at 1.80 V | `make out-of-span` | code 1023, strobed | extracted blocks |
| 1 us clock stop at count 500, then `servo_init` | `make clock-gap` | back within 4 mV at the 6th conversion; the stop's own frame still strobes `valid`, its ramp 147 mV high | extracted blocks |
| each block's shortest bench at four crossings of the ranges, the comparator's recovery included | `make crossings` | every row met; `vhold` change at 1.75 V up to 0.246 LSB (hot_low), worst recovery shift -0.083 LSB (cold_high) | extracted blocks |

Each is recorded in `doc/notes/` with the command and its figures. The rows marked "extracted blocks" ran with every drawn block extracted: `make comp-offset-200` on commit 120e289 from `signoff/poiram.toml`, and the others on commit 2dd0b54 with the drawn blocks' layout keys added to `signoff/long/poiram_long.toml`, which until then had the ramp core's alone. `servo_drift` holds no drawn block.

The transfer's endpoint INL from `make transfer` on commit 2dd0b54 (every drawn block extracted, in LSB), beside the model's for the same inputs without noise; the errors against ideal and the sixteen levels more than 0.5 LSB from the model's are in the datasheet and `doc/notes/transfer.md`.

| input | 0.27 V | 0.41 V | 0.58 V | 0.73 V | 0.92 V | 1.07 V | 1.234 V | 1.26 V | 1.44 V | 1.62 V | 1.71 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | -0.47 | -0.40 | -0.69 | -0.26 | -0.56 | -0.39 | -0.12 | -0.88 | -0.62 | 0 |
| slow | 0 | +0.53 | +0.60 | +0.31 | -0.26 | +0.44 | -0.39 | -0.12 | +0.12 | +0.38 | 0 |
| fast | 0 | +0.53 | +0.60 | +0.31 | -0.26 | +0.44 | -0.39 | -0.12 | +0.12 | +0.38 | 0 |
| model, tt and slow | 0 | +0.43 | +0.38 | -0.01 | +0.28 | -0.11 | -0.06 | -0.81 | -0.69 | -0.56 | 0 |
| model, fast | 0 | -0.57 | +0.38 | -0.01 | +0.28 | -0.11 | -0.06 | -0.81 | -0.69 | -0.56 | 0 |

## Blocks

| cell | file | contents |
|---|---|---|
| `poiram_sh` | `ip/poiram_sh.spice` | hv transmission gate of two-finger switches, a one-finger charge dummy on each side, C_H of five 1 pF MIM units |
| `poiram_ramp` | `ip/poiram_ramp.spice` | NMOS V-to-I with 105 kOhm rppd degeneration, 4:1 PMOS mirror of unit devices, cascode, steering pair, C0 of eight 1 pF MIM units, PMOS varactor on an rppd divider tap, reset switch with a charge dummy; drawn by `layout/poiram_ramp.py` |
| `poiram_opamp` | `ip/poiram_opamp.spice` | two-stage Miller op-amp, NMOS input pair of 144 um² a device |
| `poiram_servo` | `ip/poiram_servo.spice` | the op-amp, C1 of 1.5 pF, C2 of 0.5 pF, bottom-plate sampling switches, transfer switches that open after the bottom plate returns to VRT, integrator reset switches |
| `poiram_preamp` | `ip/poiram_preamp.spice` | PMOS-input preamplifier with its pair's wells on AVDD, its tail 12 units of a two-unit reference fed 2 uA, a current limiter in each branch biased from a replica of the held side that the ramp does not move, drain bleeds, drain cascodes, and diode plus cross-coupled NMOS loads; every ratio a count of one unit device |
| `poiram_latch` | `ip/poiram_latch.spice` | PMOS-input StrongARM latch that evaluates while `clk_b` is low, and a NOR SR latch |
| `poiram_ls_clk` | `ip/poiram_ls_clk.spice` | the latch's clock shifter beside it: the `poiram_ls_up` circuit with only the output that the latch uses |
| `poiram_ls_up` | `ip/poiram_ls_up.spice` | cross-coupled hv level shifter, DVDD to AVDD, both polarities, its input inverter on `dvdd` and `dvss` |
| `poiram_ls_down` | `ip/poiram_ls_down.spice` | hv inverter on `dvdd` and `dvss`, its NMOS body on the substrate (`avss`) |
| `poiram_bias` | `ip/poiram_bias.spice` | constant-gm bias with an rppd resistor, a start-up branch and the cascode bias |
| `poiram_top` | `ip/poiram_top.spice` | instantiates the blocks above; the control logic sits beside it |
| `poiram_ctrl` | `rtl/poiram_ctrl.sv` | frame counter, phases, reset synchroniser, comparator synchroniser, code capture and `valid` |

## Macro ports

| port | domain | direction | use |
|---|---|---|---|
| `vin` | AVDD | in | input, 0.25 to 1.75 V; every conversion figure is with a 1 kOhm source |
| `vrb`, `vrt` | AVDD | in | bottom and top references, 0.25 V and 1.75 V |
| `clk` | DVDD | in | 100 MHz counter and latch clock |
| `rst_n` | DVDD | in | asynchronous reset, synchronised inside |
| `servo_init` | DVDD | in | restarts the slope servo: pulse after power-up, after a clock stop, after an `rst_n` that falls during the settling frames and after an `rst_n` over 1 ms |
| `code[9:0]`, `valid` | DVDD | out | result and its one-cycle strobe, once per frame |
| `avdd`, `avss`, `dvdd`, `dvss` | | supply | 3.3 V analog, 1.2 V logic |

## Operation

Each frame starts on the clock edge on which `rst` falls (count 0). The ramp runs for exactly 1023 clock periods, and C2 samples it at count 1023. The 64 cycles that follow (R0 to R63) reset the ramp, move the servo by -(C2/C1)(Vend - VRT), track the next input and hold it at R50. The current source turns on at R56 into the closed reset switch, so its charge clears before the ramp starts.

The comparator decides on every clock edge. Its output crosses two synchroniser flip-flops, and the code is the count at which the synchronised `comp` first reads 1, less a latency of 5, which counts the latch, both flip-flops and two periods of the comparator's delay on the ramp (`doc/notes/code_offset.md`). The code is published as soon as it is known, and `valid` is high for one cycle at count k + 6 for a crossing at count k. An input at or below VRB gives 0. A frame in which the comparator never trips gives 1023 with its strobe in R5. `code` holds its value until the next strobe.

Each frame starts from the state that the last one left: the ramp at VRT, the comparator driven hard with its ramp side high, and `vhold` at the previous input. The preamplifier's limiters take their gate bias from a replica of the held side, which the ramp never moves, so the comparator is back at rest within the 32 cycles of recovery that the first frame after `rst_n` has. Every conversion figure in the results table is taken in a frame that follows a full ramp and the converter's own reset and recovery.

After power-up, after a clock stop, after an `rst_n` that falls during the 16 settling frames and after an `rst_n` that lasts over 1 ms, you must pulse `servo_init` once `rst_n` is released. It resets the integrator for one frame, which puts vctrl at VRT above the lock point at every corner, and `valid` then stays low for 16 frames while the servo settles. `rst_n` clears the logic's start-up state, and during a long reset the integrator drifts by about -0.56 mV/ms at fast and 85 C (`doc/notes/reset_and_start_up.md`). `rst_n` opens every switch of C2 at once (`samp`, `sbot` and `xfer` low), parks the sequence at R32 and leaves the integrator alone, so no charge transfer follows a partial ramp and C2 never meets the ramp while it is on the summing node (`doc/notes/reset_during_transfer.md`). The clock must run whenever `rst_n` is high.

## Model

`model/poiram_model.py` is the converter's behavioural model in NumPy and SciPy. It integrates the ramp as dV/dt = I(V, vctrl)/C(V), with the source current I and the ramp-node capacitance C = C0 + Cvar + Cother taken from block runs, steps the servo once per conversion by its measured gain, and converts inputs with the sampler's pedestal, the comparator's offset and noise (preamplifier and latch), kT/C on C_H and on C0, the ramp source's noise and the logic's two-flip-flop latency. The bench `model` (`model/bench.py`) fits it at each corner on the same netlist as the transistor benches, so the ramp core is the extracted one. The block runs are the source current swept over the span with the ramp node held and the ramp node's capacitance with and without the varactor (`benches/model_ramp_node.sp`), `servo_step`, eight fixed-seed mismatch samples of `comp_offset`, and `noise`. No parameter comes from the ramp waveform that the model is compared with. The capacitance is taken with the preamplifier's other input at 1.0 V, so the model has no lock to the previous frame's input, which the transistor benches measure.

The code density uses a coherent sine that overranges the span by 10 mV at each end, 2^21 = 2,097,152 conversions with their phases on a uniform grid and the noise from a fixed seed. Every code gets at least 1252 hits in the CI run of the table, so one hit is less than 0.001 LSB of DNL. The SNR comes from 4096 conversions of 67 cycles. `doc/notes/model.md` gives the equations, the agreement with the transistors at each corner, and why the model's own rows are set where they are.

## Tools

The project needs ngspice 45 with XSPICE and `d_cosim` for Icarus, Icarus Verilog 13, Python 3 with NumPy, SciPy, pytest and the `klayout` module (and Matplotlib for the datasheet's plots), KLayout's Python with the kit's PCells as `$PYTHON_EXE`, the IHP SG13G2 PDK under `$PDK_ROOT`, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` for the logic flow, and `signoff`, the sign-off command that judges the project against the specification's limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make test` | builds the logic and every drawn block's GDS, runs the pytest tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws every block under `layout/` into `build/layout/` with the kit's PCells, each script in a temporary folder of its own; `layout/common.py` holds what the scripts share (the PCell library, rectangles, vias, pin labels, the port check, extraction and matching) and draws nothing itself |
| `make layout-plot` | draws the layout plots in `doc/plots/` from those GDS files |
| `make plots` | redraws the datasheet's curves in `doc/plots/` from the last whole `signoff run` of `signoff/poiram.toml` |
| `make convert` | converts 1.60 V from transistors at tt and prints the code (about 8 CPU minutes) |
| `make ramp-inl` | runs the ramp INL bench at tt |
| `make rtl` | builds the co-simulated logic into `build/rtl/` |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and process ranges |
| `make comp-offset-200` | runs the comparator offset with 200 samples, then with the held input at 1.60 V |
| `make out-of-span` | converts 1.80 V from transistors at tt |
| `make transfer` | converts ten inputs over the span from transistors at tt, slow and fast, and sets each code's error and endpoint INL beside the model's |
| `make clock-gap` | stops the clock for 1 us with the servo locked and counts the frames to relock |
| `make reset-drift` | holds the servo in reset for 1 ms at fast and tt and prints the drift of vctrl |

The last six run `signoff sim` on `signoff/long/poiram_long.toml` or `signoff/poiram.toml` outside CI. Set `JOBS` for the cores they may use, and for `make transfer` also `TRANSFER_JOBS`, the conversions that each corner runs at once.

A fresh machine needs two commands:

```
bash .ci/run
PATH=$PWD/build/venv/bin:$PATH make test
```

The first, run as root from the project's root, installs make, patch and python3-venv with apt, creates a virtual environment in `build/venv` with NumPy, SciPy, pytest, `klayout` and Matplotlib, checks the tools, the PDK and `$PYTHON_EXE`, and calls `make test` with `build/venv/bin` first on PATH. The packages go into the venv because a current Debian's python3 refuses pip installs into the system. The second is how you rerun the tests later with the venv's python3, and the other make targets take the same PATH. `make clean` removes the venv with the rest of `build/`, so run `.ci/run` again after it.

## Documents

- `doc/datasheet.md`: the user guide, with the electrical characteristics over the corners and the main curves.
- `doc/design_review.rst`: the review findings with their failing cases, fixes and the runs that cover them.
- `doc/notes/`: each design failure met so far, with its cause and fix.
