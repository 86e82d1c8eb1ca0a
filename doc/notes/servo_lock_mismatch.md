# Servo lock error with mismatch

The ramp end at lock is VRT plus the servo's own offset. Mismatch moves that offset through the op-amp's input pair and loads, the charge of each sampling and transfer switch, and C1 and C2 (the last two change the loop gain more than the lock point). `servo_settle` takes 16 conversions from the reset state and costs 5 to 6 CPU minutes, too long for 40 samples in CI. `servo_lock` therefore starts near lock and measures only the lock point (design review R5).

## Testbench

`benches/servo_lock.sp` holds the ramp core, the servo, the bias, the preamplifier as the ramp's load and six `poiram_ls_up` level shifters. Pulse sources on DVDD drive the control bits with 150 ps edges through 200 Ohm, with the frame timing of the control logic (1023 counts from `rst` falling to `samp` and `sbot` falling, `xfer` from R2 to R29). The deck works in two steps:

1. It trims the integrator preset (`.ic` on vctrl, with the summing node at VRT) by secant steps until the first ramp ends within 1 mV of VRT. Each trim run stops just after count 1023 of the first frame, before any transfer.
2. It runs six frames from the trimmed preset with the servo closed and prints the ramp end at count 1023 of each frame.

| figure | meaning |
|---|---|
| `lock_error_mv` | ramp end minus VRT in frame 6, signed |
| `lock_change_mv` | frame 6 minus frame 5, which shows how much settling is left |
| `preset_vctrl_v` | the trimmed preset |

The deck uses `reltol=1e-4`, `chgtol=1e-16` and a 1 TOhm shunt on every node, as `servo_settle` does. A trim run, a frame and the operating point each keep the sample's mismatch, because signoff draws it once for the run.

## Results

The 40-sample run at tt, schematic, with the servo after R17, ran with `signoff sim CONFIG servo_lock --corner tt --samples 40 -j 3`, where CONFIG held the [[bench]] and [[spec]] entries of `servo_lock` as they are proposed for `signoff/poiram.toml`. It took 2346 CPU seconds, 59 s a sample.

| figure | value |
|---|---|
| samples within 4 mV of VRT | 40 of 40 |
| mean | -0.17 mV |
| sigma | 0.93 mV |
| worst sample | +2.07 mV (sample 14) |
| least and most | -1.82 mV and +2.07 mV |
| nominal run without mismatch (`--samples 0`) | +0.08 mV |

The op-amp alone gave 0.88 mV sigma in the 40-sample `opamp_loop` run, so the switches and capacitors add about 0.3 mV in quadrature. With the worst corner of `servo_settle` after R17 (+0.79 mV at slow), the systematic error plus three sigma is about 3.6 mV.

Note that in three samples the first transfer kicked the ramp end of frame 2 to -2.6, -4.6 and -13.8 mV, and frame 6 was still moving. Their last change was 0.40 mV (sample 14), 0.16 mV (sample 4) and 0.10 mV (sample 28), so the settled lock point of sample 14 lies about 0.2 mV further out, near +2.3 mV. The other 37 samples changed by 0.06 mV or less. The cause of the kick was not traced. Two more frames would settle these samples to about 0.02 mV at about 12 s more a sample.

A 10 ns step limit in the frames, without the breakpoints ahead of the control edges, failed in 6 of 40 samples with "timestep too small" at a level shifter output. With the breakpoints, sample 4 gave the same lock error as with a 2 ns limit (1.566 mV against 1.567 mV) at 62 s instead of 104 s.

The CI run of the row `servo_lock` simulates the extracted ramp core. In the whole `.ci/run` in a clean clone, its 40 samples gave a mean of +0.20 mV, a sigma of 1.08 mV and a worst sample of +2.14 mV (sample 14), every sample within 4 mV.
