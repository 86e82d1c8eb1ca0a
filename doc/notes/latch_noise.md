# Latch noise in the input noise estimate

The `noise` bench used to estimate the input-referred noise from the ramp source, the preamplifier and kT/C alone. It now adds the latch's input noise, referred to the comparator input through the preamplifier's gain. ngspice has no periodic noise analysis, so the latch part is an estimate from `.noise` at one operating point, like the others.

## Method

A `poiram_latch` is biased in evaluation with its clock held at `latch_evaluate`, a single `.param`. It is 0, because the latch evaluates while its `clk_b` from `poiram_ls_clk` is low. The first latch, which evaluated while its `clk` was high, had it at `{vdd}`. Both inputs sit at the preamplifier's output level from the same run. The pair's drains (`xlat.da` and `xlat.db`) are held by voltage sources at the middle of their integration, and two current-controlled sources in series give the difference of their currents. `.noise` of that difference, with the latch's positive input as the input source, gives the latch's input-referred density.

A second copy of the latch, clocked from reset into evaluation through 200 Ohm with a 150 ps edge, sets the integration window. It runs from the clock's mid-level until `xa` leaves ground by 0.1 V, at which point the drains drive current through XM3 and XM4 into the cross-coupled stage. The drain level at that moment, halved, is the hold level for the noise run. The inputs of this copy are fed through 50 kOhm, about the preamplifier's output resistance.

The latch's variance is the input density weighted by sinc²(πfT) and integrated, which for white noise gives a bandwidth of 1/(2T). It is then divided by the square of the preamplifier's low-frequency gain from the same run. Like the preamplifier's part, the integral starts at 10 Hz, so the latch's flicker noise counts in full.

## Results

No mismatch samples, extracted ramp core and the schematics of the other blocks. The first table is from `signoff sim signoff/poiram.toml noise --corner tt,slow,fast` on the first latch (4 um by 0.5 um pair, clocked through its own inverter), the second from the whole CI run on the latch of today (1.2 um by 1.25 um pair, clocked from `poiram_ls_clk`) with the preamplifier on 12.8 uA.

First latch:

| corner | window | drain level at regeneration | preamplifier gain | `latch_uv` | `input_uv` without the latch | `input_uv` |
|---|---|---|---|---|---|---|
| tt | 270 ps | 1.83 V | 7.08 | 75.4 uV | 205.8 uV | 219.2 uV |
| slow | 369 ps | 1.77 V | 7.11 | 59.4 uV | 183.4 uV | 192.7 uV |
| fast | 229 ps | 1.87 V | 7.39 | 82.7 uV | 222.6 uV | 237.5 uV |

Latch of today:

| corner | window | drain level at regeneration | preamplifier gain | `preamp_uv` | `latch_uv` | `input_uv` |
|---|---|---|---|---|---|---|
| tt | 449 ps | 1.80 V | 7.42 | 123.1 uV | 143.9 uV | 248.3 uV |
| slow | 584 ps | 1.75 V | 7.53 | 108.8 uV | 115.4 uV | 213.6 uV |
| fast | 385 ps | 1.83 V | 7.70 | 128.9 uV | 157.5 uV | 270.4 uV |

Referred to the latch's own input (`latch_uv` times the gain), the noise over the window is 1.07 mV rms at tt against 0.53 mV for the first latch, although the window is 1.7 times longer, so the smaller pair's noise density is several times higher and the latch's share roughly doubled. The row `input_noise_margin` holds `input_uv` to the specification's stretch figure of 300 uV at every corner, and the least margin is 30 uV at fast. The bench takes about 9 CPU seconds a corner, against about 4 without the latch.

The `model` bench runs the same deck and adds the latch's part to the comparator's noise with the same function, so its `comparator_noise_uv` (189.3 uV at tt in the CI run) is the preamplifier's and the latch's parts together. If the latch's internal nodes `da`, `db` and `xa` are renamed, the deck must follow.

## Operating point at slow

The latch's `.noise` operating point never converged as an operating point at slow. gmin and source stepping failed, and ngspice's transient fallback carried it. With the preamplifier whose limiters hang from a replica of the held side (note "Comparator recovery frame after frame"), the fallback failed too, and the bench gave no figure at slow. The deck now sets `rshunt=1e12`, as the conversion deck does, and the operating point of every analysis converged at tt, slow and fast with no failed gmin or source stepping and no transient fallback (`signoff sim signoff/poiram.toml noise --corner tt,slow,fast`, schematic preamplifier). The shunts add a thermal noise current of 0.13 fA/√Hz at each node, far under the devices' own.
