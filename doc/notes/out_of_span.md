# Inputs outside the span

An input at or below VRB keeps `comp` high from count 0, and an input above VRT never trips the comparator. The logic ignores the first observations of a frame and saturates the code at 0 and 1023, and `valid` strobes once in every frame. These runs check the same on transistors, with the servo preset near lock as in the other conversions.

| input | code | `valid` | run |
|---|---|---|---|
| 0.20 V | 0 | strobed | `convert` in the CI run at tt, slow and fast, extracted ramp core, 48 to 62 CPU seconds; the row `out_of_span_low` holds it |
| 1.80 V | 1023 | strobed in R3 | `make out-of-span` at tt, extracted ramp core, with the servo cell as it was before design review R17, 630 CPU seconds |
| 1.80 V | 1023 | strobed in R3 (10.635 us) | `make out-of-span` at tt, extracted ramp core, rerun on today's comparator and sampler with the deck before its 1 TOhm node shunt, 463 CPU seconds |
| 1.80 V after a frame at 1.80 V | 1023 | strobed | `make out-of-span` at tt on commit 9b39bf4, extracted ramp core, the replica-biased preamplifier and the conversion deck that starts after a full frame, 461 CPU seconds |
| 0.20 V after a frame at 0.20 V | 0 | strobed | `convert` in the CI run on commit 48fbd0b at tt, slow and fast |
| 1.80 V after a frame at 1.80 V | 1023 | strobed | `make out-of-span` at tt on commit 2dd0b54 with every drawn block extracted (the ramp core, the preamplifier, the latch, its clock shifter and the sampler) and the logic's latency of 5, 635 CPU seconds beside three other long runs |

The 1.80 V conversion needs a whole frame, because its strobe comes after count 1023, so it runs outside CI from `signoff/long/poiram_long.toml`. The deck has no crossing to measure for either input, so the held-voltage change is not reported for them.
