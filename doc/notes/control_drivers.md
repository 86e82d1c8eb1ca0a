# Control bit drivers

The co-simulated logic reaches the analog blocks through `dac_bridge` outputs, which are ideal voltage sources with 150 ps edges. Until now they drove the inputs of the level shifters directly, so the shifters saw a source with no output impedance, which no standard cell has.

Each bit that goes to a level shifter (`rst`, `src_en`, `trk`, `samp`, `sbot`, `xfer` and `srst`) now leaves the bridge on an internal node and reaches its port through the kit's own `sg13g2_buf_1`, supplied from `dvdd` and `dvss`. The buffer's netlist is included from the kit's standard-cell SPICE file, and the signoff header already loads the lv MOS models that it needs. The buffer does not invert, so the bits that cross the bridge inverted on purpose keep their polarity, and the operating point still sees the reset state. `valid` and the code bits drive only the bench and keep their bridges.

The drivers sit in `poiram_ctrl_cosim_core`, so every bench that includes `benches/ctrl_cosim.inc` gets them: `ctrl_cosim`, `servo_settle`, `convert`, `convert_full`, the transfer bench and `servo_clock_gap`.

## Runs

Every run below is from `signoff sim signoff/poiram.toml BENCH --corner tt` with no mismatch samples, on the extracted ramp core and the schematics of the other blocks. The runs before the change used a copy of the project at the previous commit. CPU is user plus system time of the whole `signoff sim` command from `/usr/bin/time`, while the machine ran four to six other simulations.

| bench | figures before | figures after | CPU before | CPU after |
|---|---|---|---|---|
| `ctrl_cosim` | `ramp_periods` 1023, `reset_state_ok` 1, codes 300 and 700 | the same | about 240 s | 288 s |
| `servo_settle` | `top_error_mv` 0.015 | 0.025 | about 558 s | 602 s |
| `convert` | codes 0, 34 and 205, errors 0.1 and 0.4 LSB, `vhold` change 0.1405 LSB at 0.55 V | the same | 296 s | 334 s |
| `convert_full` | code 922, error 1.3 LSB, `vhold` change 0.1746 LSB, 283.99 uW | the same, 284.00 uW | 726 s | 707 s |

The runs of `ctrl_cosim` and `servo_settle` before the change shared one `signoff sim` command of 796 CPU seconds, and the split in the table follows the wall time of each run folder. The first run of `convert` before the change failed on a deck fault that the drivers do not touch (see the note "Reading the code bits"), so both columns of that row come from the deck with that fault mended.

The drivers add 3.6% more time points to `servo_settle` (203,651 against 196,532) and none to `ctrl_cosim`, where they add about a fifth of the devices. `servo_settle` needed about 10 CPU minutes after the change and about 9.3 before it on this loaded machine. On a quiet machine it needed 8.5 minutes before, so it now runs slightly over 8 minutes a corner.

`servo_clock_gap` in `signoff/long/poiram_long.toml` was started at tt to check that it parses with the drivers. It reached its transient with the reset state at the operating point, and was stopped there, so its figure was not rerun.

These figures were taken on the comparator and the sampler as they are now, and must be rerun once those blocks change.
