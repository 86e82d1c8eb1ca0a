# Transfer over the span

The `transfer` bench converts ten inputs spread over the span in the whole converter on transistors, with the servo preset near lock as in `convert`, and reports each code's error and the endpoint-fit INL over those points. It runs outside CI from `signoff/long/poiram_long.toml`, at tt, slow and fast.

## Running it

```
make transfer JOBS=3 TRANSFER_JOBS=2
```

This runs `signoff sim signoff/long/poiram_long.toml transfer --corner tt,slow,fast -j $(JOBS)` into `build/signoff/transfer`. Each corner trims the lock point once and then converts `TRANSFER_JOBS` levels at a time, so up to `JOBS` times `TRANSFER_JOBS` simulations run at once. Set both so that their product fits the cores you may use. To convert other levels, set `TRANSFER_LEVELS` to a comma-separated list in volts (for example `TRANSFER_LEVELS=0.27,0.58,0.92`). Every level must lie inside the span, and the bench stops on a list it cannot read.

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

## Results

Only the plumbing has been proven so far, with three levels at tt on today's comparator and sampler (`TRANSFER_LEVELS=0.27,0.58,0.92 TRANSFER_JOBS=2 signoff sim signoff/long/poiram_long.toml transfer --corner tt`, no mismatch samples, extracted ramp core and the schematics of the other blocks):

| level | code | error | INL | `vhold` change | CPU |
|---|---|---|---|---|---|
| 0.27 V | 14 | +0.36 LSB | 0 | 0.0165 LSB | 51 s |
| 0.58 V | 226 | +0.94 LSB | +0.246 LSB | 0.1419 LSB | 173 s |
| 0.92 V | 458 | +1.06 LSB | 0 | 0.1564 LSB | 313 s |

The three conversions took 537 CPU seconds and 384 s of wall time after a trim of about 15 s. The ten default levels have not been run at any corner yet. From these times, a corner needs about an hour of CPU for the ten levels, the one at 1.71 V alone about 10 minutes. The full run at tt, slow and fast is to be made on the final comparator and sampler, and its figures recorded here.
