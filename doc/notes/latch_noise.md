# Latch noise in the input noise estimate

The `noise` bench used to estimate the input-referred noise from the ramp source, the preamplifier and kT/C alone. It now adds the latch's input noise, referred to the comparator input through the preamplifier's gain, and takes the comparator's part at the held input level where it is largest. ngspice has no periodic noise analysis, so the latch part is an estimate from `.noise` at one operating point, like the others.

## Method

A `poiram_latch` is biased in evaluation with its clock held at `latch_evaluate`, a single `.param`. It is 0, because the latch evaluates while its `clk_b` from `poiram_ls_clk` is low. The first latch, which evaluated while its `clk` was high, had it at `{vdd}`. Both inputs sit at the preamplifier's output level from the same run. The pair's drains (`xlat.da` and `xlat.db`) are held by voltage sources at the middle of their integration, and two current-controlled sources in series give the difference of their currents. `.noise` of that difference, with the latch's positive input as the input source, gives the latch's input-referred density.

A second copy of the latch, clocked from reset into evaluation through 200 Ohm with a 150 ps edge, sets the integration window. It runs from the clock's mid-level until `xa` leaves ground by 0.1 V, at which point the drains drive current through XM3 and XM4 into the cross-coupled stage. The drain level at that moment, halved, is the hold level for the noise run. The inputs of this copy are fed through 50 kOhm, about the preamplifier's output resistance.

The latch's variance is the input density weighted by sinc²(πfT) and integrated, which for white noise gives a bandwidth of 1/(2T). It is then divided by the square of the preamplifier's low-frequency gain from the same run. Like the preamplifier's part, the integral starts at 10 Hz, so the latch's flicker noise counts in full.

## Held input level

The preamplifier's gain changes over the span, and the latch's share goes with the inverse of its square. Both preamplifier inputs therefore hang from one source (`Vlevel`), and the preamplifier's `.noise` runs with it at 0.25, 0.30, 0.55, 1.00, 1.45 and 1.75 V. Each run writes its own spectrum (`preamp_noise_0.25.dat` and so on). `noise_estimate.py` works out the preamplifier's and the latch's variances at every level, each level with its own gain, and takes the level where their sum is largest. It prints that level as `comparator_level_v` and the gain there as `preamp_gain`, and `preamp_uv`, `latch_uv` and `input_uv` are taken at that level. The script stops with an error if a level's file is missing or unreadable, or if a file of a level it does not know is present. The levels are listed in the deck's `foreach` and in `PREAMP_LEVELS` in the script, so if you change them, you must change both.

The latch runs once, with its inputs at the preamplifier's output level for a 1.00 V input. A DC sweep of `Vlevel` over the span shows that the output level moves by no more than 1.6 mV at any corner (`latch_input_spread_mv`). That is under 0.1% of the latch pair's source-gate voltage of about 1.9 V, so one latch run stands for every level. The script refuses a run in which this level moves by more than 10 mV, because the latch would then have to run at each level.

## Results

No mismatch samples, extracted ramp core and the schematics of the other blocks. The first table is from `signoff sim signoff/poiram.toml noise --corner tt,slow,fast` on the first latch (4 um by 0.5 um pair, clocked through its own inverter), with the preamplifier at 1.00 V alone.

First latch:

| corner | window | drain level at regeneration | preamplifier gain | `latch_uv` | `input_uv` without the latch | `input_uv` |
|---|---|---|---|---|---|---|
| tt | 270 ps | 1.83 V | 7.08 | 75.4 uV | 205.8 uV | 219.2 uV |
| slow | 369 ps | 1.77 V | 7.11 | 59.4 uV | 183.4 uV | 192.7 uV |
| fast | 229 ps | 1.87 V | 7.39 | 82.7 uV | 222.6 uV | 237.5 uV |

The second table is from `signoff sim signoff/poiram.toml noise --corner tt,slow,fast` on the latch of today (1.2 um by 1.25 um pair, clocked from `poiram_ls_clk`) with the held levels. The last column is `input_uv` with the comparator's part taken at 1.00 V instead, from the same run.

| corner | level taken | gain there | gain at 1.00 V | window | drain level at regeneration | `preamp_uv` | `latch_uv` | `input_uv` | `input_uv` at 1.00 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.75 V | 7.29 | 7.45 | 482 ps | 1.80 V | 119.2 uV | 142.3 uV | 245.5 uV | 242.2 uV |
| slow | 1.75 V | 7.38 | 7.56 | 607 ps | 1.75 V | 105.4 uV | 115.9 uV | 212.2 uV | 209.1 uV |
| fast | 1.75 V | 7.49 | 7.62 | 385 ps | 1.83 V | 126.0 uV | 161.8 uV | 271.6 uV | 268.6 uV |

In this run the gain is lowest at the top of the span, not near VRB, and it is 1.7% to 2.4% under the gain at 1.00 V. The gains at 0.25 V are 7.485, 7.623 and 7.623 at tt, slow and fast. The estimate rises by about 3 uV at every corner. The row `input_noise_margin` holds `input_uv` to the specification's stretch figure of 300 uV at every corner, and the least margin is 28 uV at fast. The level taken is picked again on every run, so it can move if the preamplifier changes.

Referred to the latch's own input (`latch_uv` times the gain), the noise over the window is 1.04 mV rms at tt against 0.53 mV for the first latch, although the window is 1.8 times longer, so the smaller pair's noise density is several times higher and the latch's share roughly doubled. The bench took about 11 CPU seconds a corner in that run, against about 6.7 for the same command on the deck with the preamplifier at 1.00 V alone.

The `model` bench runs the same deck and takes the comparator's noise at the same level with the same functions, so its `comparator_noise_uv` is the preamplifier's and the latch's parts together (185.6 uV at tt from `signoff sim signoff/poiram.toml model --corner tt`). If the latch's internal nodes `da`, `db`, `xa` and `xb` are renamed, the deck must follow.

## Operating point

The latch's `.noise` operating point once converged at slow only through ngspice's transient fallback, after gmin and source stepping had failed. With the drains held in evaluation, `xa` and `xb` have no DC path. The reset switches and XM5 and XM6 are off, and XM3 and XM4, with their wells on AVDD, are far below threshold, so only leakage sets the two nodes, and at -40 C it is too small to fix them. The deck sets `rshunt=1e12`, as the conversion deck does, and ties `xlat.xa` and `xlat.xb` to ground through noiseless 1 TOhm resistors (`Rlatch_xa`, `Rlatch_xb`). The ties hold the nodes where the reset left them, which is where they stay until the drains pass the threshold of XM3 and XM4. A `.nodeset` on `xa`, `xb` and the SR latch outputs did not help in trials without the shunts, since it only moves the starting point. With the ties, the latch alone converged at the first Newton pass at tt, slow and fast without the shunts, and the figures above did not change with the ties in place.

Every operating point of the deck, the latch's included, still opens with dynamic gmin stepping, which completes. The first Newton pass fails on the bias generator and the preamplifier together, and neither does so alone. In the run of the second table, no corner's log shows a failed gmin stepping, source stepping or a transient operating point. signoff's output notes an operating point that only a fallback carried. The shunts add a thermal noise current of 0.13 fA/√Hz at each node, far under the devices' own.
