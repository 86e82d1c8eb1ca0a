# Servo systematic error

The servo locks the charge that C2 samples at count 1023, not the ramp itself, so every charge that a switch leaves on C2 or C1 moves the ramp end away from VRT. Before this change the 16th conversion of `servo_settle` ended 0.61 mV below VRT at tt, 0.59 mV above at slow and 1.36 mV below at fast. With the op-amp's random offset of 0.88 mV sigma, the worst corner plus three sigma came to about 4 mV against the 4 mV of the specification's row. This note separates the causes and records the fix (design review R17).

## Separation runs

Each run below is a variant of the `servo_lock` deck at one corner, schematic, with one part of the servo replaced by an ideal element. The deck was made with `signoff sim signoff/poiram.toml servo_lock --corner CORNER --samples 0`, the servo cell was edited in the generated deck, and ngspice ran it with `reltol=1e-4 chgtol=1e-16` and seven frames. An ideal switch is an ngspice `sw` of 2.5 kOhm with no channel charge, switched at AVDD/2 of the same gate signal. The ideal op-amp is a voltage-controlled source with 120 dB of gain and no offset. The figure is the ramp end at count 1023 minus VRT in the last frame.

| servo as run | tt | slow | fast |
|---|---|---|---|
| as drawn | -0.57 mV | +0.44 mV | -1.91 mV |
| bottom-plate switch ideal | +2.65 mV | +2.52 mV | +2.91 mV |
| ramp-side switch ideal | -4.12 mV | -2.45 mV | -6.00 mV |
| transfer and bottom-reset switches ideal | +0.82 mV | +1.57 mV | -0.22 mV |
| op-amp ideal | -1.07 mV | +0.06 mV | -2.55 mV |
| every switch ideal | +0.51 mV | +0.52 mV | +0.53 mV |
| every switch and the op-amp ideal | +0.12 mV | +0.19 mV | +0.05 mV |

The slow and fast rows with one part ideal ran five frames, so they may still move by up to 0.05 mV. The contributions follow as the difference from the first row.

| cause | tt | slow | fast |
|---|---|---|---|
| bottom-plate switch charge | -3.2 mV | -2.1 mV | -4.8 mV |
| ramp-side switch charge | +3.6 mV | +2.9 mV | +4.1 mV |
| transfer switch charge | -1.4 mV | -1.1 mV | -1.7 mV |
| op-amp systematic offset and finite gain | +0.5 mV | +0.4 mV | +0.7 mV |
| tracking lag, timing and the ramp itself | +0.1 mV | +0.2 mV | +0.1 mV |

## Cause

The switch charges dominate. Each control pair comes from `poiram_ls_up`, whose inverted output switches before the true one, so every transmission gate turns its PMOS off first and its NMOS last. The NMOS channel charge, which grows with AVDD - VRT - Vt, is then left behind uncompensated. After the bottom-plate switch opens, the ramp-side switch dumps its charge on the floating C2 island, which fell by about 0.5 V in the tt run. The charge on the ramp-side plate is what the transfer delivers, so bottom-plate sampling does not reject this charge. The bottom-plate and ramp-side charges have opposite signs and nearly cancel, but their balance moves from +0.8 mV at slow to -0.7 mV at fast. The transfer switch leaves part of its charge on the ramp-side plate when it opens, and that part is lost when the plate returns to the ramp, which takes 1.1 to 1.7 mV off the ramp end. The op-amp's systematic offset (0.39 mV at tt in `opamp_loop`) and its finite gain add about 0.5 mV, and the tracking lag of C2 and the timing of the sample add about 0.1 mV.

Note that the separation needs the tighter tolerances. With `reltol=1e-3` and the default `chgtol` the same runs scattered by 0.2 to 0.4 mV from frame to frame.

## Fix

The transfer switch now opens about 0.7 ns after the bottom-reset switch, through two slow inverters like those of the ramp-side switch, so the bottom plate is back on VRT when the plate leaves the summing node. The sampling switches are half as wide (0.7 um NMOS, 0.5 um PMOS), which halves both opposing charges and so their corner spread. The transfer switch is 0.9 um wide, so its charge balances the positive offset of the op-amp and the tracking lag. The phase margin and the sign rows hold, because the gain per transfer is set by C2/C1 alone.

Other variants that were run, in the same lock runs:

| variant | tt | slow | fast |
|---|---|---|---|
| NMOS and PMOS gates from one local inverter and pass gate each | -0.65 mV | no operating point | -1.81 mV |
| every pair driven to turn its PMOS off last | -2.11 mV | -0.87 mV | -3.07 mV |
| bottom-reset switch opens after the transfer switch | -0.04 mV | +1.05 mV | -1.45 mV |
| transfer switch opens after the bottom-reset switch | +0.32 mV | +0.96 mV | -0.61 mV |
| transfer switch of 0.3 um | +0.17 mV | +1.09 mV | -1.00 mV |
| late transfer switch, half sampling switches | +0.67 mV | +1.34 mV | +0.42 mV |
| as the last, transfer switch of 0.8 um | +0.14 mV | +0.88 mV | -0.17 mV |
| as the last, transfer switch of 0.9 um (chosen) | -0.11 mV | +0.65 mV | -0.45 mV |

## Results

`servo_settle` at the 16th conversion, schematic, with `signoff sim signoff/poiram.toml servo_settle --corner CORNER --schematic` (the figures before the fix are from the same deck with the previous servo cell):

| run | tt | slow | fast |
|---|---|---|---|
| before | -0.608 mV | +0.592 mV | -1.364 mV |
| after | -0.017 mV | +0.794 mV | -0.181 mV |

The worst corner went from 1.36 mV to 0.79 mV. The other servo rows after the fix, schematic, from `signoff sim signoff/poiram.toml opamp_loop servo_step --corner CORNER --schematic`:

| row | tt | slow | fast |
|---|---|---|---|
| `opamp_loop.phase_margin_deg` (before 79.1, 83.2, 75.6) | 79.0 deg | 82.9 deg | 75.5 deg |
| `servo_step.ratio_high` | 0.3331 | 0.3322 | 0.3354 |
| `servo_step.ratio_low` | 0.3337 | 0.3315 | 0.3341 |
| `servo_step.top_offset_mv` (before 0.84, 1.54, -0.05) | -0.45 mV | -0.35 mV | -0.49 mV |

`servo_step` holds the ramp with an ideal source and drives the switches from pulse sources, so its top offset leaves out the level shifters' skew and the tracking lag, and it does not match the ramp end of `servo_settle`.
