# AVDD power by block

`convert_full` prints the macro's AVDD power over one frame of the 1.60 V conversion at tt, and with it the power of each block from the same run and the same loads. Before each run, `scripts/convert.py` writes `poiram_top_power.spice` into the run folder, a copy of `ip/poiram_top.spice` in which every instance on `avdd` gets its own supply node, fed from `avdd` through a 0 V source. The deck averages each source's current over the frame, from count 0 for 10.88 us. The copy is made anew from the product file on every run and exists only in the run folder.

The script adds the instances up in the groups below. An instance on `avdd` that is in no group, a group member that the top no longer has, or a device of the top itself on `avdd` stops the bench. The groups must add up to `avdd_uw` within 0.5 uW, or the bench fails.

| figure | instances | budget line |
|---|---|---|
| `preamp_uw` | `xpre` | 60 uW |
| `latch_clock_uw` | `xlatch`, `xls_clk` | 50 uW |
| `bias_uw` | `xbias` | 30 uW |
| `ramp_uw` | `xramp` | 21 uW |
| `servo_uw` | `xservo` | 30 uW |
| `control_shifters_uw` | the seven other `xls_*` shifters | 5 uW with the switches |
| `sampler_uw` | `xsh` | |

The down-shifter `xls_comp` has no `avdd` pin and is left out. The rows `preamp_power`, `latch_clock_power`, `bias_power` and `power_budget` hold the first three figures and the whole to their budget lines at tt.

## Results

From `convert_full` at tt, no mismatch samples, extracted ramp core and the schematics of the other blocks, with the control bits driven through `sg13g2_buf_1`. The first column is a `signoff sim signoff/poiram.toml convert_full --corner tt` run on the first release's comparator (latch clocked from a `poiram_ls_up`), the second the whole CI run on today's comparator (see the note "Comparator power"), where `xls_clk` is a `poiram_ls_clk`.

| figure | first comparator | today | row |
|---|---|---|---|
| `preamp_uw` | 84.44 uW | 56.40 uW | `preamp_power` (60 uW): met |
| `latch_clock_uw` | 123.77 uW (latch 61.17, clock shifter 62.60) | 44.73 uW | `latch_clock_power` (50 uW): met |
| `bias_uw` | 24.98 uW | 24.98 uW | `bias_power` (30 uW): met |
| `ramp_uw` | 20.89 uW | 20.89 uW | |
| `servo_uw` | 29.63 uW | 29.63 uW | |
| `control_shifters_uw` | 0.28 uW | 0.29 uW | |
| `sampler_uw` | 0.00 uW | 0.00 uW | |
| `avdd_uw` | 284.00 uW | 176.93 uW | `power_budget` (200 uW) and `analog_power` (330 uW): met |

The groups add up to `avdd_uw` to within 0.001 uW in both runs. The first run took 707 CPU seconds, 679 of them for the conversion, against 726 and 695 seconds for the same bench before the supply was split, so the 14 extra sources cost no measurable time. In the CI run the conversion took 431 CPU seconds.
