# Conversions frame after frame

Every conversion that `convert`, `convert_full` and `make transfer` judged used to be the first frame after a DC operating point, with the ramp and the comparator at rest. On the first release's comparator that hid the failure in the note "Comparator recovery frame after frame". The design review of continuous operation (row R28) found it with a copy of the conversion deck that read the second `valid` strobe, in which 0.30 V converted to code 0 at tt, slow and fast where the first frame gave 36; that copy was not kept in the project. The conversion figures recorded before this change are therefore figures of first frames from rest.

## How a conversion starts now

Each conversion starts where a full frame leaves the converter. The logic parks the sequence at R32 while `rst_n` is low, so the operating point sees `rst`, `trk`, `samp` and `sbot` high. The deck puts the ramp at VRT and `vhold` at the previous frame's input with `.ic`, and presets C1 near the lock point as before. `rst_n` rises at t = 0. The reset switch then pulls the ramp down, the sampler tracks the new input for 18 cycles, and count 0 follows 32 cycles after the reset, through the converter's own recovery. No bench element acts after that, so this recovery is the two-step mode's own and stricter than the normal mode's 64 cycles. With the two clock edges of the reset synchroniser, count 0 comes about 335 ns in.

The servo's lock point comes from a trim of the ramp core with the preamplifier holding the previous frame's input, because the preamplifier's ramp-side input capacitance steps at the held input. The trim deck is `benches/ramp_inl.sp` with `.param held` set, and `scripts/convert.py` trims once for each previous input in a bench run.

| bench | frames | previous input |
|---|---|---|
| `convert` | 0.20 V, 0.30 V and 0.55 V, each in its own run | the same input |
| `convert` | 0.30 V (`175_030`) | 1.75 V |
| `convert_full` | 1.60 V (`160`), then 0.30 V (`160_030`) in the next frame | 0.25 V |
| `make transfer` | each level in its own run | the same level |
| `make out-of-span` | 1.80 V | 1.80 V |

In `convert_full` the input steps from 1.60 V to 0.30 V at R2 of the first frame, and the second frame follows the first frame's reset, servo transfer and tracking with nothing preset. The AVDD power is averaged over the first frame, from its count 0, as before.

## The lock to the previous input

The preamplifier's ramp-side input capacitance is larger while the ramp is above the held input, so a servo locked with a low input holds more charge on the ramp than one locked with a high input. In the frame after a step up, the ramp then passes the new input early. `scripts/convert.py` measures this on the ramp core alone: it runs the ramp with the new input held and the vctrl trimmed with the previous input held, and prints the counts by which it passes the new input later than on its own lock (`lock_shift_160_lsb` after 0.25 V, `lock_shift_175_030_lsb` after 1.75 V). The step rows convert the same steps on the whole converter.

## Results

From the whole CI run on commit 48fbd0b (extracted ramp core, schematics of the other blocks), errors against the ideal code and the held-voltage change from hold to the crossing, in LSB:

| conversion | tt | slow | fast |
|---|---|---|---|
| 0.30 V after 0.30 V (`convert_030`) | 1.9, 0.043 | 1.9, 0.036 | 1.9, 0.054 |
| 0.55 V after 0.55 V (`convert_055`) | 1.4, 0.088 | 2.4, 0.063 | 1.4, 0.130 |
| 0.20 V after 0.20 V | code 0 | code 0 | code 0 |
| 0.30 V after 1.75 V (`step_down_030`) | 1.9, 0.043 | 1.9, 0.036 | 1.9, 0.054 |
| 1.60 V after 0.25 V (`convert_typical`, `step_up_160`) | 1.3, 0.070 | 1.3, 0.047 | 1.3, 0.107 |
| 0.30 V in the frame after the 1.60 V frame (`next_frame_030`) | 1.9, 0.043 | 1.9, 0.036 | 1.9, 0.054 |
| lock shift, 1.60 V after 0.25 V | -0.39 | -0.32 | -0.47 |
| lock shift, 0.30 V after 1.75 V | +0.02 | +0.02 | +0.02 |

The lock to the previous input costs under half an LSB at 1.60 V, against 0.82 LSB that the design review found for the first release's preamplifier at tt (R29). The first release gave 2.3 LSB at 1.60 V, in a first frame from rest with the servo trimmed at a held input of 1.0 V; the replica-biased preamplifier gives 1.3 LSB at every corner, with the lock to 0.25 V in it. The second frame of `convert_full`, which follows the first frame's reset, servo transfer and tracking with nothing preset, converts 0.30 V to the same code as the conversions that start in the R32 state.
