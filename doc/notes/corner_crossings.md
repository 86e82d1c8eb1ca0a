# Corner crossings

The locked corners pair slow transistors with a low, cold supply and fast transistors with a high, hot one. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them with `make crossings`, which runs `signoff sim signoff/long/poiram_long.toml` on the benches named in the table. The ramp core is the netlist extracted from its layout and every other block is its schematic. Slow and cold (ss, -40 C, AVDD 3.0 V, DVDD 1.08 V, passives wcs) is the locked slow corner, which CI runs on every bench.

| crossing | transistors | AVDD | DVDD | temperature | passives |
|---|---|---|---|---|---|
| `hot_low` | ff | 3.0 V | 1.08 V | 85 C | bcs |
| `cold_high` | ss | 3.6 V | 1.08 V | -40 C | wcs |
| `ss_bcs` | ss | 3.0 V | 1.08 V | -40 C | bcs |
| `ff_wcs` | ff | 3.6 V | 1.32 V | 85 C | wcs |

`cold_high` is the up-shifter's worst case, where its cross-coupled PMOS is strongest against its NMOS.

## Results

| block | bench | figure | limit | hot_low | cold_high | ss_bcs | ff_wcs | met |
|---|---|---|---|---|---|---|---|---|
| `poiram_bias` | `bias_startup` | start-up time | 20 us | 2.04 us | 1.61 us | 1.82 us | 1.85 us | yes |
| `poiram_bias` | `bias_startup` | bias current | at least 1 uA | 2.80 uA | 1.66 uA | 2.22 uA | 2.08 uA | yes |
| `poiram_opamp` | `opamp_loop` | phase margin | at least 60 deg | 75.8 deg | 82.5 deg | 78.5 deg | 80.0 deg | yes |
| `poiram_servo` | `servo_step` | step over error, high and low | 0.25 to 0.40 | 0.334, 0.335 | 0.332, 0.333 | 0.335, 0.334 | 0.333, 0.332 | yes |
| `poiram_preamp` | `preamp_headroom` | least margin | at least 0 mV | 90.9 mV | 138.6 mV | 84.8 mV | 109.1 mV | yes |
| `poiram_latch`, `poiram_ls_down` | `comp_polarity` | wrong decisions | 0 | 0 | 0 | 0 | 0 | yes |
| comparator chain | `comp_offset` | offset, nominal devices | none | -0.67 mV | -0.62 mV | -0.32 mV | 1.14 mV | |
| `poiram_ls_up` | `ls_up_crossing` | delay at 100 MHz | 2.5 ns | 0.97 ns | 1.45 ns | 1.41 ns | 0.70 ns | yes |
| `poiram_ls_up` | `ls_up_crossing` | duty cycle | | 55.5% | 58.7% | 59.0% | 53.8% | |
| `poiram_sh` with the comparator | `hold_coupling` | `vhold` change at 1.75 V | 0.3 LSB | 0.245 LSB | 0.130 LSB | 0.180 LSB | 0.178 LSB | yes |
| `poiram_ramp` | `ramp_inl` | INL, endpoint fit, extracted | 2.5 mV | 0.277 mV | 0.199 mV | 0.189 mV | 0.114 mV | yes |

The op-amp and servo rows come from a rerun of those two benches after the servo's switches were changed (design review R17). No block stopped working or missed a row at a crossing, so no crossing became a row of its own. The lock point of vctrl, found by the trim in `ramp_inl`, moved from 1.19 V at `hot_low` to 1.62 V at `cold_high`, inside the servo's range.

## Rerun on today's comparator

After the comparator's power was brought down (see the note "Comparator power") and the preamplifier's reference became two units fed 2 uA, `make crossings JOBS=2` was run again on the same four crossings (extracted ramp core, schematics of the other blocks). `ls_up_crossing` now times the clock shifter `poiram_ls_clk` and, beside it, a control shifter `poiram_ls_up` with 20 fF on each output.

| block | bench | figure | limit | hot_low | cold_high | ss_bcs | ff_wcs | met |
|---|---|---|---|---|---|---|---|---|
| `poiram_bias` | `bias_startup` | start-up time | 20 us | 2.04 us | 1.61 us | 1.83 us | 1.85 us | yes |
| `poiram_bias` | `bias_startup` | bias current | at least 1 uA | 2.80 uA | 1.66 uA | 2.22 uA | 2.08 uA | yes |
| `poiram_preamp` | `preamp_headroom` | least margin | at least 0 mV | 103.8 mV | 144.1 mV | 134.0 mV | 115.4 mV | yes |
| `poiram_latch`, `poiram_ls_clk`, `poiram_ls_down` | `comp_polarity` | wrong decisions | 0 | 0 | 0 | 0 | 0 | yes |
| same | `comp_polarity` | latch clock edge to `comp` | 4.5 ns | 1.81 ns | 1.71 ns | 2.06 ns | 1.40 ns | yes |
| comparator chain | `comp_offset` | offset, nominal devices | none | -0.56 mV | -0.38 mV | +0.15 mV | -0.91 mV | |
| `poiram_ls_clk` | `ls_up_crossing` | delay at 100 MHz | 2.5 ns | 0.72 ns | 1.16 ns | 1.04 ns | 0.57 ns | yes |
| `poiram_ls_clk` | `ls_up_crossing` | duty cycle | 40 to 60% | 49.1% | 54.5% | 53.3% | 48.5% | yes |
| `poiram_ls_up` | `ls_up_crossing` | control shifter delay | 2.5 ns | 0.96 ns | 1.44 ns | 1.41 ns | 0.70 ns | yes |
| `poiram_sh` with the comparator | `hold_coupling` | `vhold` change at 1.75 V | 0.3 LSB | 0.229 LSB | 0.125 LSB | 0.171 LSB | 0.168 LSB | yes |
| `poiram_ramp` | `ramp_inl` | INL, endpoint fit, extracted | 2.5 mV | 0.054 mV | 0.191 mV | 0.195 mV | 0.089 mV | yes |

`opamp_loop` and `servo_step` ran again in the same command, and their figures are within 0.1 deg and 0.001 of the table above. The whole command took about 8 CPU minutes on a machine running seven other simulations.

## Failure met

The first run of `hold_coupling` at `hot_low` stopped with "Timestep too small" on the bias's internal node at 2.53 us, near the crossing, with the bench's tolerance at `reltol=1e-3`. With `reltol=1e-4` it ran through and gave the figure above, and the fast corner moved by under 0.001 LSB. The bench now uses `reltol=1e-4`, at about 70 CPU seconds a run.

## Rerun on the replica-biased preamplifier

After the preamplifier's limiters took their bias from a replica of the held side (note "Comparator recovery frame after frame"), `make crossings JOBS=4` was run again on commit 9b39bf4 (extracted ramp core, schematics of the other blocks). The target now also runs `comp_recovery` at each crossing with the held input at 0.25, 0.30 and 1.75 V and one and four LSB a period.

| block | bench | figure | limit | hot_low | cold_high | ss_bcs | ff_wcs | met |
|---|---|---|---|---|---|---|---|---|
| `poiram_bias` | `bias_startup` | start-up time | 20 us | 2.04 us | 1.61 us | 1.83 us | 1.85 us | yes |
| `poiram_bias` | `bias_startup` | bias current | at least 1 uA | 2.80 uA | 1.66 uA | 2.22 uA | 2.08 uA | yes |
| `poiram_opamp` | `opamp_loop` | phase margin | at least 60 deg | 75.8 deg | 82.5 deg | 78.5 deg | 80.0 deg | yes |
| `poiram_servo` | `servo_step` | step over error, high and low | 0.25 to 0.40 | 0.334, 0.335 | 0.332, 0.333 | 0.335, 0.334 | 0.333, 0.332 | yes |
| `poiram_preamp` | `preamp_headroom` | least margin | at least 0 mV | 103.3 mV | 143.7 mV | 133.4 mV | 115.0 mV | yes |
| `poiram_latch`, `poiram_ls_clk`, `poiram_ls_down` | `comp_polarity` | wrong decisions | 0 | 0 | 0 | 0 | 0 | yes |
| same | `comp_polarity` | latch clock edge to `comp` | 4.5 ns | 1.82 ns | 1.72 ns | 2.07 ns | 1.41 ns | yes |
| comparator chain | `comp_offset` | offset, nominal devices | none | -0.50 mV | -0.21 mV | +0.09 mV | -0.85 mV | |
| `poiram_ls_clk` | `ls_up_crossing` | delay at 100 MHz | 2.5 ns | 0.72 ns | 1.16 ns | 1.04 ns | 0.57 ns | yes |
| `poiram_ls_clk` | `ls_up_crossing` | duty cycle | 40 to 60% | 49.1% | 54.5% | 53.3% | 48.5% | yes |
| `poiram_ls_up` | `ls_up_crossing` | control shifter delay | 2.5 ns | 0.96 ns | 1.44 ns | 1.41 ns | 0.70 ns | yes |
| `poiram_sh` with the comparator | `hold_coupling` | `vhold` change at 1.75 V | 0.3 LSB | 0.112 LSB | 0.068 LSB | 0.087 LSB | 0.085 LSB | yes |
| comparator chain | `comp_recovery` | worst decision shift, six cases, and cycle shift | 0.2 LSB, 1 | +0.003 LSB, 0 | -0.019 LSB, 0 | +0.001 LSB, 0 | +0.008 LSB, 0 | yes |
| `poiram_ramp` | `ramp_inl` | INL, endpoint fit, extracted | 2.5 mV | 0.247 mV | 0.145 mV | 0.252 mV | 0.122 mV | yes |

Every block worked at every crossing and met its rows, so no crossing became a row of its own. The two commands took 5 minutes on 4 cores, with two other runs beside them.

## Rerun on the drawn blocks

Until this run, `signoff/long/poiram_long.toml` carried the layout key of the ramp core alone, so the runs outside CI simulated the preamplifier, the latch, its clock shifter and the sampler from their schematics, and, since the estimated wire loads had left the shared decks when those blocks were drawn, without any wiring on their nets. The configuration now has the same five layout keys as `signoff/poiram.toml`. `make crossings JOBS=2` then ran on commit 2dd0b54 with those keys added (the change that records this run) and every drawn block extracted (signoff's own line lists only the bias, the op-amp, the control shifters and the down-shifter as schematics), beside three other long runs on 8 cores.

| block | bench | figure | limit | hot_low | cold_high | ss_bcs | ff_wcs | met |
|---|---|---|---|---|---|---|---|---|
| `poiram_bias` | `bias_startup` | start-up time | 20 us | 2.04 us | 1.61 us | 1.83 us | 1.85 us | yes |
| `poiram_bias` | `bias_startup` | bias current | at least 1 uA | 2.80 uA | 1.66 uA | 2.22 uA | 2.08 uA | yes |
| `poiram_opamp` | `opamp_loop` | phase margin | at least 60 deg | 75.8 deg | 82.5 deg | 78.5 deg | 80.0 deg | yes |
| `poiram_servo` | `servo_step` | step over error, high and low | 0.25 to 0.40 | 0.334, 0.335 | 0.332, 0.333 | 0.335, 0.334 | 0.333, 0.332 | yes |
| `poiram_preamp` | `preamp_headroom` | least margin | at least 0 mV | 103.2 mV | 144.0 mV | 133.5 mV | 115.0 mV | yes |
| `poiram_latch`, `poiram_ls_clk`, `poiram_ls_down` | `comp_polarity` | wrong decisions | 0 | 0 | 0 | 0 | 0 | yes |
| same | `comp_polarity` | latch clock edge to `comp` | 4.5 ns | 2.28 ns | 2.12 ns | 2.58 ns | 1.76 ns | yes |
| comparator chain | `comp_offset` | offset, nominal devices | none | -0.73 mV | -0.62 mV | -0.38 mV | -1.26 mV | |
| `poiram_ls_clk` | `ls_up_crossing` | delay at 100 MHz | 2.5 ns | 0.74 ns | 1.29 ns | 1.17 ns | 0.59 ns | yes |
| `poiram_ls_clk` | `ls_up_crossing` | duty cycle | 40 to 60% | 49.4% | 55.6% | 54.3% | 48.7% | yes |
| `poiram_ls_up` | `ls_up_crossing` | control shifter delay | 2.5 ns | 0.96 ns | 1.44 ns | 1.41 ns | 0.70 ns | yes |
| `poiram_sh` with the comparator | `hold_coupling` | `vhold` change at 1.75 V | 0.3 LSB | 0.246 LSB | 0.185 LSB | 0.228 LSB | 0.197 LSB | yes |
| comparator chain | `comp_recovery` | worst decision shift, six cases, and cycle shift | 0.2 LSB, 1 | +0.001 LSB, 0 | -0.083 LSB, 0 | -0.004 LSB, 0 | +0.002 LSB, 0 | yes |
| comparator chain | `comp_recovery` | comparator delay, 0.30 and 1.75 V at one LSB a period | | 3.13, 3.15 periods | 3.43, 3.45 periods | 2.88, 2.89 periods | 3.65, 3.66 periods | |
| `poiram_ramp` | `ramp_inl` | INL, endpoint fit, extracted | 2.5 mV | 0.156 mV | 0.176 mV | 0.222 mV | 0.083 mV | yes |

Every block met its rows at every crossing. Against the schematic run above, the drawn latch and shifter add 0.35 to 0.51 ns from the clock to `comp`, of which the shifter's own delay is up to 0.13 ns (at cold_high and ss_bcs), and the drawn sampler with the drawn comparator moves `vhold` at 1.75 V by 0.18 to 0.25 LSB instead of 0.07 to 0.11 LSB; hot_low is the closest to the 0.3 LSB limit, 0.054 LSB under it, as `hold_coupling_top` at fast is in CI (0.252 LSB). The largest recovery shift, -0.083 LSB, is at cold_high with a 0.30 V input and four LSB a period, as the CI run's worst case at slow. The comparator's delay stays under four periods at one LSB a period at every crossing; at four LSB a period it reaches 4.25 periods at cold_high with the held input at 1.75 V, which moves that decision by no whole cycle (`cycle_shift` 0).
