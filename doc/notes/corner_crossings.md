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
