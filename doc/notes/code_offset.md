# Code offset and the logic's latency

The logic takes the code as the count at which the synchronised comparator first reads 1, less `LATENCY`. A ramp that passes the held input in count k is seen by the latch at the edge that ends count k, and by the logic two edges later, so a comparator without delay needs a latency of 3. The preamplifier, however, follows a ramp of one LSB a period with a delay of its own, and the codes came out 1.3 to 2.4 LSB above the ideal ones at every corner.

## Comparator delay

`comp_recovery` now prints `delay_periods`, the time from the ramp passing `vhold` (both read in the half that runs from rest) to the preamplifier's decision (the zero crossing of its output difference, interpolated between the latch's clock edges), in clock periods. It is printed wherever the crossing from rest lies after the skipped cycles, which leaves out the held input of 0.25 V.

From `signoff sim signoff/poiram.toml comp_recovery --corner tt,slow,fast --at held=0.25,0.30,1.75 --at slope=1` (schematic), and the same in the CI run on commit 41f2add:

| held input | tt | slow | fast |
|---|---|---|---|
| 0.30 V | 2.87 | 3.04 | 2.72 |
| 1.75 V | 2.88 | 3.05 | 2.73 |

The delay does not move with the held input, and it spreads by 0.33 period over the corners.

## Setting the latency

A code is the ideal code plus (d + s)/T, rounded down, where d is the comparator's delay and s the time by which the ramp starts after the clock edge of count 0 less the latch clock's own delay. The conversions with a latency of 3 give d + s between about 1.9 and 2.4 periods, depending on the level and the corner, since the ramp's INL and the servo's lock to the previous input move the crossing too. `LATENCY` is now 5 (in `rtl/poiram_ctrl.sv` and its co-simulation wrapper, the testbench and the model), which takes two whole periods back. The codes then sit between 0.7 LSB below and 0.4 LSB above the ideal ones. Over inputs spread evenly across an LSB the mean error is (d + s)/T - 2 - 0.5, between -0.6 and -0.1 LSB, and a latency of 4 would give +0.4 to +0.9 LSB, so 5 centres the errors best.

| conversion | ideal code | latency 3, CI run on 48fbd0b (tt, slow, fast) | latency 5, CI run on 41f2add (tt, slow, fast) |
|---|---|---|---|
| 0.30 V | 34.1 | 36, 36, 36 | 34, 34, 34 |
| 0.55 V | 204.6 | 206, 207, 206 | 204, 205, 204 |
| 0.30 V after 1.75 V | 34.1 | 36, 36, 36 | 34, 34, 34 |
| 1.60 V after 0.25 V | 920.7 | 922, 922, 922 | 920, 920, 920 |
| 0.30 V after the 1.60 V frame | 34.1 | 36, 36, 36 | 34, 34, 34 |
| 0.20 V | 0 | 0, 0, 0 | 0, 0, 0 |

Both runs are the whole `.ci/run` in a clean clone (extracted ramp core, schematics of the other blocks). Before that run, `signoff sim signoff/poiram.toml convert --corner tt` with the new logic gave the same codes at tt.

The skipped counts at the start of a ramp grow with the latency, so counts 0 to 4 are now ignored. An input at or below VRB gives code 0 at count 5, and a frame without a hit strobes 1023 in R5. The window stays inside R0 to R7, as the logic's parameter check requires.

## Drawn comparator

With the preamplifier, the latch and its clock shifter drawn, each output of the preamplifier carries about 35 fF of wiring, and the delay grew by 0.4 to 0.5 periods. It was measured again as described below, in the CI run on commit 148ec1f (extracted blocks):

| held input | tt | slow | fast |
|---|---|---|---|
| 0.30 V | 3.26 | 3.47 | 3.07 |
| 1.75 V | 3.27 | 3.49 | 3.07 |

| conversion | ideal code | latency 5, CI run on 148ec1f (tt, slow, fast) |
|---|---|---|
| 0.30 V | 34.1 | 34, 34, 33 |
| 0.55 V | 204.6 | 205, 205, 204 |
| 0.30 V after 1.75 V | 34.1 | 34, 35, 34 |
| 1.60 V after 0.25 V | 920.7 | 920, 921, 920 |
| 0.30 V after the 1.60 V frame | 34.1 | 34, 34, 34 |
| 0.20 V | 0 | 0, 0, 0 |

The errors lie from 1.1 LSB below to 0.9 LSB above the ideal codes, 0.1 LSB below on average over the 15 conversions. A latency of 6 would put them about 1 LSB lower, so the latency stays at 5.

## Measuring again

If the comparator changes, for example when it is drawn and its extracted netlist is simulated, you can set the latency again as follows:

1. Run `comp_recovery` at held inputs of 0.30 and 1.75 V and one LSB a period at every corner, and read `delay_periods`.
2. Run `convert` at every corner, and take each code less its ideal code, with the signs.
3. Move `LATENCY` by the whole number of periods that brings the mean of those errors closest to zero. A change of the delay in step 1 moves the codes by the same number of periods, so step 1 tells you whether the latency is likely to move before you run step 2.
4. Keep `LATENCY` between 0 and 7, and keep `SKIPPED_CYCLES` in `scripts/comp_recovery.py` and the testbench's default equal to it.
