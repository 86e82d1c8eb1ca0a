# Input delay of `comp`

The comparator decides on the rising clock edge. The clock reaches the latch through the clock shifter `poiram_ls_clk`, the latch and the SR latch regenerate, and `poiram_ls_down` brings the decision down to DVDD as `comp`. The logic samples `comp` in the first synchroniser flip-flop on the next rising edge, so the whole path must fit in one 10 ns period less the flop's setup time.

`flow/poiram_ctrl/constraint.sdc` gave every non-clock input (`rst_n`, `servo_init` and `comp`) a maximum input delay of 2.0 ns and a minimum of 0.1 ns. For `comp` the 2.0 ns was an assumption that no bench had checked.

## Measured path

The path is the sum of two bench figures (`delay_ns`), each the slower of the rising and falling edges, on schematics:

| part | bench | slow | slow, `dvss` 50 mV low | worst crossing |
|---|---|---|---|---|
| clock input edge to latch clock edge | `ls_up_crossing` | 1.04 ns | 1.25 ns | 1.16 ns (`cold_high`) |
| latch clock edge to `comp` | `comp_polarity` | 2.04 ns | 2.19 ns | 2.07 ns (`ss_bcs`) |
| total | | 3.08 ns | 3.44 ns | |

The slow and low-`dvss` figures are from the runs in the note "Logic ground of the level shifters" and the crossings from the last rerun in the note "Corner crossings". At each crossing the sum is 3.11 ns or less. If each part's worst crossing is taken together with the low `dvss`, the sum is 3.6 ns.

## Constraint

| input | max | min |
|---|---|---|
| `comp` | 4.0 ns | 0.1 ns |
| `rst_n`, `servo_init` | 2.0 ns | 0.1 ns |

The 4.0 ns on `comp` is 0.6 ns above the 3.4 ns with `dvss` low. It covers the 3.6 ns combination above and leaves about 0.4 ns for the wire from `poiram_ls_down` to the logic beyond the 10 fF that `comp_polarity` puts on `comp`, which no bench includes. Note that the rows on the two benches allow 2.5 ns and 4.5 ns, so a shifter or latch change that uses that room must raise this budget.

`rst_n` and `servo_init` reach the macro's pins from the microcontroller's logic, which no bench of the project models, so they keep their 2.0 ns. `rst_n` is asserted asynchronously and released through the reset synchroniser, and `servo_init` is synchronised too.

The minimum stays at 0.1 ns on every input. The hold check is worst at the earliest arrival, so a minimum below the real path can only understate the hold slack. Both benches time the slower edge only, so the fast corner's shortest path has not been measured, and a larger minimum would rest on a guess. The cost is a hold buffer (`sg13g2_dlygate4sd3_1`, about 0.6 ns at slow) that hold repair places on `comp`, which the setup slack easily absorbs.

## Flow results

The run was `signoff sim signoff/poiram.toml logic_flow` (`scripts/logic_flow.py` on 3 cores) on commit 70103f3 with the constraint above and two uncommitted changes to `rtl/poiram_ctrl.sv`: `LATENCY` of 5 instead of 3, and `samp` and `sbot` reset low.

| figure | this run | CI run of commit 48fbd0b (2.0 ns on `comp`) | limit |
|---|---|---|---|
| setup slack at slow | 5.28 ns | 6.71 ns | 0 ns |
| hold slack at fast | 0.060 ns | 0.063 ns | 0 ns |
| route violations | 0 | 0 | 0 |

The worst setup path is now `comp` to `comp_pipe[0]`. The worst hold path (`comp_pipe[0]` to `comp_pipe[1]`) is between two flip-flops and does not depend on the input delay. An OpenROAD session on the same routed design, Liberty files, parasitics and constraint gave `comp` itself a hold slack of 0.160 ns at fast and 0.315 ns at slow.

## Extracted comparator

With the latch and its clock shifter drawn and extracted, the path at slow is 1.18 ns in the clock shifter and 2.55 ns from the latch clock to `comp`, and 4.25 ns with `dvss` 50 mV low (runs recorded in the note "Latch and clock shifter layouts"). That is over the 4.0 ns budget, so `comp` now has a maximum input delay of 5.0 ns, which leaves 0.75 ns for the wire from the down-shifter to the logic. In the CI run on commit 148ec1f, `logic_flow` gave a setup slack of 4.29 ns at slow, a hold slack of 0.066 ns at fast and no route violations.
