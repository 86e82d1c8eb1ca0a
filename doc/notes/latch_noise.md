# Latch noise in the input noise estimate

The `noise` bench used to estimate the input-referred noise from the ramp source, the preamplifier and kT/C alone. It now adds the latch's input noise, referred to the comparator input through the preamplifier's gain. ngspice has no periodic noise analysis, so the latch part is an estimate from `.noise` at one operating point, like the others.

## Method

A `poiram_latch` is biased in evaluation with its clock held at `latch_evaluate`, a single `.param` that is `{vdd}` for today's latch, which evaluates while `clk` is high. A latch that evaluates while its clock is low needs only that parameter set to 0. Both inputs sit at the preamplifier's output level from the same run. The pair's drains (`xlat.da` and `xlat.db`) are held by voltage sources at the middle of their integration, and two current-controlled sources in series give the difference of their currents. `.noise` of that difference, with the latch's positive input as the input source, gives the latch's input-referred density.

A second copy of the latch, clocked from reset into evaluation through 200 Ohm with a 150 ps edge, sets the integration window. It runs from the clock's mid-level until `xa` leaves ground by 0.1 V, at which point the drains drive current through XM3 and XM4 into the cross-coupled stage. The drain level at that moment, halved, is the hold level for the noise run. The inputs of this copy are fed through 50 kOhm, about the preamplifier's output resistance.

The latch's variance is the input density weighted by sinc²(πfT) and integrated, which for white noise gives a bandwidth of 1/(2T). It is then divided by the square of the preamplifier's low-frequency gain from the same run. Like the preamplifier's part, the integral starts at 10 Hz, so the latch's flicker noise counts in full.

## Results

From `signoff sim signoff/poiram.toml noise --corner tt,slow,fast`, no mismatch samples, extracted ramp core and the schematics of the other blocks:

| corner | window | drain level at regeneration | preamplifier gain | `latch_uv` | `input_uv` before | `input_uv` now |
|---|---|---|---|---|---|---|
| tt | 270 ps | 1.83 V | 7.08 | 75.4 uV | 205.8 uV | 219.2 uV |
| slow | 369 ps | 1.77 V | 7.11 | 59.4 uV | 183.4 uV | 192.7 uV |
| fast | 229 ps | 1.87 V | 7.39 | 82.7 uV | 222.6 uV | 237.5 uV |

At tt the latch's density is about 12 nV/√Hz white with its flicker corner near 3 MHz. Its noise at the latch input is 534 uV rms, and the flicker part makes up 7 to 10% of its variance at the three corners. The row `input_noise_margin` holds `input_uv` to the specification's stretch figure of 300 uV at every corner. The bench takes about 9 CPU seconds a corner, against about 4 before.

The `model` bench runs the same deck but still takes the comparator's noise from the preamplifier alone. The latch part was measured on today's latch and must be rerun on a new one. If its internal nodes `da`, `db` and `xa` are renamed, the deck must follow.
