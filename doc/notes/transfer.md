# Transfer over the span

The `transfer` bench converts ten inputs spread over the span in the whole converter on transistors, with the servo preset near lock as in `convert`, and reports each code's error and the endpoint-fit INL over those points. It runs outside CI from `signoff/long/poiram_long.toml`, at tt, slow and fast.

## Running it

```
make transfer JOBS=3 TRANSFER_JOBS=2
```

This runs `signoff sim signoff/long/poiram_long.toml transfer --corner tt,slow,fast -j $(JOBS)` into `build/signoff/transfer`. Each corner trims the lock point once and then converts `TRANSFER_JOBS` levels at a time, so up to `JOBS` times `TRANSFER_JOBS` simulations run at once. Set both so that their product fits the cores you may use. To convert other levels, set `TRANSFER_LEVELS` to a comma-separated list in volts (for example `TRANSFER_LEVELS=0.27,0.58,0.92`). Every level must lie inside the span, and the bench stops on a list it cannot read. The `model` bench reads the same variable, so the comparison below follows it.

The default levels are 0.27, 0.41, 0.58, 0.73, 0.92, 1.07, 1.26, 1.44, 1.62 and 1.71 V. They are off a regular grid, so each falls at a different place inside its code.

## Figures

For each level, tagged in units of 10 mV (`092` for 0.92 V), the bench prints:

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

From `make transfer JOBS=3 TRANSFER_JOBS=2` in a clone of commit 3637f51, extracted ramp core and the schematics of the other blocks, no mismatch samples. Each cell gives the code, its error against the ideal code and its endpoint INL, in LSB. The model's codes and INL are the same at all three corners.

| input | ideal code | tt | slow | fast | model |
|---|---|---|---|---|---|
| 0.27 V | 13.64 | 15, +1.36, 0 | 16, +2.36, 0 | 15, +1.36, 0 | 14, 0 |
| 0.41 V | 109.12 | 111, +1.88, +0.431 | 111, +1.88, -0.472 | 111, +1.88, +0.528 | 110, +0.431 |
| 0.58 V | 225.06 | 227, +1.94, +0.382 | 227, +1.94, -0.403 | 227, +1.94, +0.597 | 226, +0.382 |
| 0.73 V | 327.36 | 329, +1.64, -0.014 | 330, +2.64, +0.306 | 329, +1.64, +0.306 | 328, -0.014 |
| 0.92 V | 456.94 | 459, +2.06, +0.285 | 459, +2.06, -0.264 | 459, +2.06, +0.736 | 458, +0.285 |
| 1.07 V | 559.24 | 561, +1.76, -0.111 | 562, +2.76, +0.444 | 561, +1.76, +0.444 | 560, -0.111 |
| 1.26 V | 688.82 | 691, +2.18, +0.187 | 691, +2.18, -0.125 | 690, +1.18, -0.125 | 690, +0.188 |
| 1.44 V | 811.58 | 813, +1.42, -0.687 | 814, +2.42, +0.125 | 813, +1.42, +0.125 | 812, -0.688 |
| 1.62 V | 934.34 | 936, +1.66, -0.563 | 937, +2.66, +0.375 | 936, +1.66, +0.375 | 935, -0.562 |
| 1.71 V | 995.72 | 998, +2.28, 0 | 998, +2.28, 0 | 997, +1.28, 0 | 997, 0 |
| peak INL | | -0.687 | -0.472 | +0.736 | -0.688 |
| largest error | | +2.28 | +2.76 | +2.06 | |

Every code is within 4 LSB of ideal, the largest error being 2.76 LSB at 1.07 V at slow. `vhold` moved by 0.017 to 0.151 LSB at tt, 0.014 to 0.106 LSB at slow and 0.022 to 0.225 LSB at fast between hold and the crossing, growing with the input. The conversions took 2312, 2317 and 2252 CPU seconds at tt, slow and fast, from 40 s at 0.27 V to 414 s at 1.71 V, and the whole target 25.4 minutes on 6 cores with the model runs.

## Misses

At tt every transistor code is the model's plus one, and the two INL columns agree within 0.001 LSB. At slow and at fast, nine levels differ from the model's INL by more than 0.5 LSB:

| corner | input | INL | model's INL | difference |
|---|---|---|---|---|
| slow | 0.41 V | -0.472 | +0.431 | -0.903 |
| slow | 0.58 V | -0.403 | +0.382 | -0.785 |
| slow | 0.92 V | -0.264 | +0.285 | -0.549 |
| slow | 1.07 V | +0.444 | -0.111 | +0.555 |
| slow | 1.44 V | +0.125 | -0.688 | +0.812 |
| slow | 1.62 V | +0.375 | -0.562 | +0.938 |
| fast | 1.07 V | +0.444 | -0.111 | +0.555 |
| fast | 1.44 V | +0.125 | -0.688 | +0.812 |
| fast | 1.62 V | +0.375 | -0.562 | +0.938 |

None of them is a bend in the transfer. Each transistor code is the model's plus one or plus two at slow, and plus zero or plus one at fast: the transistor codes sit 1.2 to 2.8 LSB above ideal because the comparator decides late on the rising ramp (see the note "Comparator power"), and the model has no such delay. Its `vhold` coupling of up to 0.23 LSB, which the model also leaves out, moves the point where that delay carries a level into the next code. A single conversion is a whole code, so a level whose place inside its code lies near that point comes out one code apart from the model, and its endpoint INL then differs by up to 1 LSB once the line through the two end levels is taken off. At each corner the ten errors lie within a window narrower than one LSB (0.92, 0.88 and 0.88 LSB at tt, slow and fast), which is what a constant delay and the quantization of single conversions give, so no level departs from a straight transfer by more than one conversion can resolve. The code density, which averages over the whole of each code, is left to the model.

To close these misses the model needs the comparator's decision delay on a ramp of one LSB a period, taken from a block run of the comparator at each corner, and the held-voltage change, taken from `hold_coupling`. Neither is in the model yet, and the misses stay listed in `signoff/pending`.
