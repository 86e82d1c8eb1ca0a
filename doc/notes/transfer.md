# Transfer over the span

The `transfer` bench converts eleven inputs spread over the span in the whole converter on transistors, each in the frame after one at the same input, with the servo preset near the lock for that input as in `convert`, and reports each code's error and the endpoint-fit INL over those points. It runs outside CI from `signoff/long/poiram_long.toml`, at tt, slow and fast.

## Running it

```
make transfer JOBS=3 TRANSFER_JOBS=2
```

This runs `signoff sim signoff/long/poiram_long.toml transfer --corner tt,slow,fast -j $(JOBS)` into `build/signoff/transfer`. Each corner trims the lock point once and then converts `TRANSFER_JOBS` levels at a time, so up to `JOBS` times `TRANSFER_JOBS` simulations run at once. Set both so that their product fits the cores you may use. To convert other levels, set `TRANSFER_LEVELS` to a comma-separated list in volts (for example `TRANSFER_LEVELS=0.27,0.58,0.92`). Every level must lie inside the span, and the bench stops on a list it cannot read. The `model` bench reads the same variable, so the comparison below follows it.

The default levels are 0.27, 0.41, 0.58, 0.73, 0.92, 1.07, 1.234, 1.26, 1.44, 1.62 and 1.71 V. They are off a regular grid, so each falls at a different place inside its code. 1.234 V once stopped at slow with the time step collapsed (note "A conversion that did not finish").

## Figures

For each level, tagged in units of 10 mV (`092` for 0.92 V) or of 1 mV where it is finer (`1234` for 1.234 V), the bench prints:

| figure | meaning |
|---|---|
| `code_NNN` | the code read on the `valid` strobe |
| `error_NNN_lsb` | code minus the ideal code (level - VRB) / ((VRT - VRB) / 1023), signed |
| `inl_NNN_lsb` | the error less the line through the first and the last level's errors |
| `vhold_change_NNN_lsb` | `vhold` at the crossing minus `vhold` after hold |
| `cpu_NNN_s` | CPU seconds of that conversion |

`inl_peak_lsb` is the INL of largest magnitude with its sign, and `inl_lsb` its magnitude. A conversion that fails, a missing code or fewer than three levels stops the bench.

## Beside the model

`make transfer` then runs the `model` bench at the same three corners and `scripts/transfer_compare.py`, which sets each level's endpoint INL beside the model's. The `model` bench converts the same levels in the fitted model, without noise and without the comparator's offset, since the transistor runs have neither, and takes the endpoint INL of those codes in the same way (`transfer_code_NNN`, `transfer_inl_NNN_lsb`). A level is listed as a miss when its code is more than 4 LSB from ideal or its INL more than 0.5 LSB from the model's, and the script then ends with an error, so `make transfer` fails.

## Results

From `make transfer JOBS=3 TRANSFER_JOBS=2` on commit 74cb284, extracted ramp core and the schematics of the other blocks, no mismatch samples. Each conversion follows a full frame at the same input and the converter's own 32-cycle recovery (note "Conversions frame after frame"). Each cell gives the code, its error against the ideal code and its endpoint INL, in LSB. The model's codes and INL are the same at all three corners.

| input | ideal code | tt | slow | fast | model |
|---|---|---|---|---|---|
| 0.27 V | 13.64 | 15, +1.36, 0 | 16, +2.36, 0 | 15, +1.36, 0 | 14, 0 |
| 0.41 V | 109.12 | 111, +1.88, +0.431 | 111, +1.88, -0.472 | 111, +1.88, +0.528 | 110, +0.431 |
| 0.58 V | 225.06 | 227, +1.94, +0.382 | 227, +1.94, -0.403 | 227, +1.94, +0.597 | 226, +0.382 |
| 0.73 V | 327.36 | 329, +1.64, -0.014 | 330, +2.64, +0.306 | 329, +1.64, +0.306 | 328, -0.014 |
| 0.92 V | 456.94 | 459, +2.06, +0.285 | 459, +2.06, -0.264 | 458, +1.06, -0.264 | 458, +0.285 |
| 1.07 V | 559.24 | 561, +1.76, -0.111 | 561, +1.76, -0.556 | 561, +1.76, +0.444 | 560, -0.111 |
| 1.234 V | 671.09 | 673, +1.91, -0.064 | 673, +1.91, -0.394 | 672, +0.91, -0.394 | 672, -0.064 |
| 1.26 V | 688.82 | 690, +1.18, -0.813 | 691, +2.18, -0.125 | 690, +1.18, -0.125 | 690, +0.188 |
| 1.44 V | 811.58 | 813, +1.42, -0.687 | 814, +2.42, +0.125 | 813, +1.42, +0.125 | 812, -0.688 |
| 1.62 V | 934.34 | 936, +1.66, -0.563 | 936, +1.66, -0.625 | 936, +1.66, +0.375 | 935, -0.562 |
| 1.71 V | 995.72 | 998, +2.28, 0 | 998, +2.28, 0 | 997, +1.28, 0 | 997, 0 |
| peak INL | | -0.813 | -0.625 | +0.597 | -0.688 |
| largest error | | +2.28 | +2.64 | +1.94 | |

Every code is within 4 LSB of ideal, the largest error being 2.64 LSB at 0.73 V at slow. `vhold` moved by 0.016 to 0.130 LSB between hold and the crossing over the 33 conversions. The conversions took 2613, 2669 and 2738 CPU seconds at tt, slow and fast, and the whole target 31 minutes on 6 cores with the model runs.

The conversions recorded before this note was revised (commit 3637f51) were first frames from rest, on the first release's comparator. They gave the same codes at tt and every code within 2.76 LSB of ideal.

## Misses

At tt every transistor code but that of 1.26 V is the model's plus one, and those INL agree within 0.001 LSB. Ten levels differ from the model's INL by more than 0.5 LSB:

| corner | input | INL | model's INL | difference |
|---|---|---|---|---|
| tt | 1.26 V | -0.813 | +0.188 | -1.000 |
| slow | 0.41 V | -0.472 | +0.431 | -0.903 |
| slow | 0.58 V | -0.403 | +0.382 | -0.785 |
| slow | 0.92 V | -0.264 | +0.285 | -0.549 |
| slow | 1.26 V | -0.125 | -0.812 | +0.688 |
| slow | 1.44 V | +0.125 | -0.688 | +0.812 |
| fast | 0.92 V | -0.264 | +0.285 | -0.549 |
| fast | 1.07 V | +0.444 | -0.111 | +0.555 |
| fast | 1.44 V | +0.125 | -0.688 | +0.812 |
| fast | 1.62 V | +0.375 | -0.562 | +0.938 |

None of them is a bend in the transfer. Each transistor code is the model's plus zero, one or two: the transistor codes sit 0.9 to 2.6 LSB above ideal because the comparator decides late on the rising ramp (see the note "Comparator power"), and the model has no such delay. Its `vhold` coupling of up to 0.13 LSB, which the model also leaves out, moves the point where that delay carries a level into the next code. A single conversion is a whole code, so a level whose place inside its code lies near that point comes out one code apart from the model, and its endpoint INL then differs by up to 1 LSB once the line through the two end levels is taken off. At each corner the eleven errors lie within a window of about one LSB (1.10, 0.98 and 1.03 LSB at tt, slow and fast), which is what a constant delay and the quantization of single conversions give, so no level departs from a straight transfer by more than one conversion can resolve. The code density, which averages over the whole of each code, is left to the model.

To close these misses the model needs the comparator's decision delay on a ramp of one LSB a period, taken from a block run of the comparator at each corner, and the held-voltage change, taken from `hold_coupling`. Neither is in the model yet, and the misses stay listed in `signoff/pending`.

## Rerun on the drawn blocks

`make transfer JOBS=3 TRANSFER_JOBS=1` ran on commit 2dd0b54 with the layout keys of every drawn block added to `signoff/long/poiram_long.toml` (the change that records this run): the ramp core, the preamplifier, the latch, its clock shifter and the sampler extracted, the logic's latency of 5, and the model fitted in `signoff/poiram.toml` at the same corners. Each cell gives the code, its error and its endpoint INL in LSB; "miss" marks a level whose INL lies more than 0.5 LSB from the model's.

| input | ideal code | tt | slow | fast | model INL, tt, slow, fast |
|---|---|---|---|---|---|
| 0.27 V | 13.64 | 14, +0.36, +0.000 | 14, +0.36, +0.000 | 13, -0.64, +0.000 | +0.000, +0.000, +0.000 |
| 0.41 V | 109.12 | 109, -0.12, -0.472 (miss) | 110, +0.88, +0.528 | 109, -0.12, +0.528 (miss) | +0.431, +0.431, -0.569 |
| 0.58 V | 225.06 | 225, -0.06, -0.403 (miss) | 226, +0.94, +0.597 | 225, -0.06, +0.597 | +0.382, +0.382, +0.382 |
| 0.73 V | 327.36 | 327, -0.36, -0.694 (miss) | 328, +0.64, +0.306 | 327, -0.36, +0.306 | -0.014, -0.014, -0.014 |
| 0.92 V | 456.94 | 457, +0.06, -0.264 (miss) | 457, +0.06, -0.264 (miss) | 456, -0.94, -0.264 (miss) | +0.285, +0.285, +0.285 |
| 1.07 V | 559.24 | 559, -0.24, -0.556 | 560, +0.76, +0.444 (miss) | 559, -0.24, +0.444 (miss) | -0.111, -0.111, -0.111 |
| 1.234 V | 671.09 | 671, -0.09, -0.394 | 671, -0.09, -0.394 | 670, -1.09, -0.394 | -0.064, -0.064, -0.064 |
| 1.26 V | 688.82 | 689, +0.18, -0.125 (miss) | 689, +0.18, -0.125 (miss) | 688, -0.82, -0.125 (miss) | -0.812, -0.812, -0.812 |
| 1.44 V | 811.58 | 811, -0.58, -0.875 | 812, +0.42, +0.125 (miss) | 811, -0.58, +0.125 (miss) | -0.688, -0.688, -0.688 |
| 1.62 V | 934.34 | 934, -0.34, -0.625 | 935, +0.66, +0.375 (miss) | 934, -0.34, +0.375 (miss) | -0.562, -0.562, -0.562 |
| 1.71 V | 995.72 | 996, +0.28, +0.000 | 996, +0.28, +0.000 | 995, -0.72, +0.000 | +0.000, +0.000, +0.000 |

Every code is within 1.09 LSB of ideal (1.234 V at fast); the errors run from -0.58 to +0.36 LSB at tt, -0.09 to +0.94 LSB at slow and -1.09 to -0.06 LSB at fast, where they ran +0.9 to +2.6 LSB before the latency moved to 5. The endpoint INL peaks at -0.875, +0.597 and +0.597 LSB at tt, slow and fast. `vhold` moved by 0.014 to 0.212 LSB between hold and the crossing over the 33 conversions. The conversions took 3645, 3763 and 3686 CPU seconds at tt, slow and fast (against about 2700 on the schematic comparator), beside up to six other long runs on 8 cores, and `scripts/transfer_compare.py` ended the target with its listed misses, as it must while any level misses.

Sixteen of the 33 levels now lie 0.55 to 1.10 LSB from the model's INL, against ten before. The model still carries a comparator delay of two whole periods, while `comp_recovery` measures 2.9 to 3.7 periods on the drawn comparator at one LSB a period over the corners and crossings, and it leaves out the `vhold` coupling, which the drawn sampler and comparator raise to 0.21 LSB. A single conversion is a whole code, so a fraction of a period or of an LSB that the model lacks moves a level into the next code or not, and the endpoint fit turns that into an INL step of up to one LSB; at each corner the eleven errors still lie within a window of about one LSB, and no bend shows. The misses stay listed in `signoff/pending` with these figures.
