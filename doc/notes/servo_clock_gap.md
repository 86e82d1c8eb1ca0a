# Servo relock after a clock stop

While the clock stops, the ramp keeps running, so the frame that holds the stop ends high and its transfer pulls vctrl away from lock. After a clock stop you must pulse `servo_init`, which resets the integrator for one frame, and `valid` then stays low for 16 frames (design review R10). This note records how fast the servo relocks in that case.

## Testbench

`benches/servo_clock_gap.sp` holds the ramp core, the servo, the bias, the preamplifier as the ramp's load, six `poiram_ls_up` level shifters and the co-simulated control logic, as `servo_settle` does. The comparator input is held low, so every frame without `srst` and outside the 16 settling frames strobes `valid` at R3 with code 1023.

1. `servo_init` is pulsed after reset, frame 0 resets the integrator, and frames 1 to 16 settle.
2. Frame 17 is the first that strobes `valid`. The clock stops low for 1 us after its count 500 (the gate closes and opens 7 ns after a rising edge, so no edge is cut short).
3. `servo_init` is pulsed 110 ns after the clock restarts, so frame 18 resets the integrator again.
4. The deck prints the ramp end at count 1023 and `valid` at R3 for frames 17 to 35.

| figure | meaning |
|---|---|
| `gap_error_mv` | ramp end minus VRT in the frame that holds the stop |
| `relock_frames` | first frame after the stop's frame from which the ramp end stays within 4 mV |
| `relock_conversions` | the same frame, counted as a conversion after the second integrator reset |
| `strobes_off` | `valid` strobes in frames whose ramp end is 4 mV or more from VRT |

## Result

Run once at tt, schematic, with the servo after R17. The command was `signoff sim CONFIG servo_clock_gap --corner tt`, where CONFIG held the [[bench]] entry that is proposed for `signoff/long/poiram_long.toml` (which simulates the drawn ramp core extracted instead). It took 641 CPU seconds.

| frame after the stop's frame | ramp end minus VRT | `valid` at R3 |
|---|---|---|
| 0 (clock stopped) | +146.6 mV | 1 |
| 1 (integrator reset) | +695.2 mV | 0 |
| 2 (conversion 1) | +705.4 mV | 0 |
| 3 | +223.1 mV | 0 |
| 4 | +73.0 mV | 0 |
| 5 | +24.1 mV | 0 |
| 6 | +8.0 mV | 0 |
| 7 (conversion 6) | +2.7 mV | 0 |
| 8 | +0.89 mV | 0 |
| 9 | +0.30 mV | 0 |
| 10 | +0.10 mV | 0 |
| 11 | +0.03 mV | 0 |
| 12 | +0.01 mV | 0 |
| 13 to 17 | 0.000 to -0.003 mV | 0 |
| 18 (conversion 17) | -0.003 mV | 1 |

The ramp end is back within 4 mV of VRT seven frames after the stop's frame, at the sixth conversion after the second reset (`relock_frames = 7`, `relock_conversions = 6`), well inside the 16 frames without `valid`.

Note that the frame that holds the stop still strobes `valid` (`strobes_off = 1`), with its ramp 147 mV high. Its conversion is wrong, and `servo_init` cannot suppress it, because the pulse arrives after the stop. This is why the clock must run whenever `rst_n` is high. A stop under `rst_n` parks the sequence at R32 and starts no conversion. That case was not run.

## Rerun on the drawn blocks

`make clock-gap` ran again at tt on commit 2dd0b54, with the layout keys of every drawn block added to `signoff/long/poiram_long.toml` (the ramp core and the preamplifier, the two drawn blocks this deck holds, extracted) and the logic's latency of 5.

The first attempt printed `valid 0` for every frame, the stop's frame included, and `strobes_off = 0`. The deck read `valid` at a fixed time, 45 ns after each sample, which is R3, where a frame without a crossing strobed while the logic's latency was 3. With the latency of 5 that strobe comes in R5, so the deck read `valid` between strobes and its `strobes_off` could never count one. The deck now finds the strobe by its rising edge between the sample and the next frame's count 0, whatever the latency, and the bench lists `t_strobe` as a measure that may fail, since the settling frames have no strobe.

The second run took 19 minutes of wall time beside other long runs:

| frame after the stop's frame | ramp end minus VRT | `valid` |
|---|---|---|
| 0 (clock stopped) | +146.6 mV | 1 |
| 1 (integrator reset) | +701.5 mV | 0 |
| 2 (conversion 1) | +711.9 mV | 0 |
| 3 | +224.8 mV | 0 |
| 4 | +73.4 mV | 0 |
| 5 | +24.3 mV | 0 |
| 6 | +8.1 mV | 0 |
| 7 (conversion 6) | +2.7 mV | 0 |
| 8 to 12 | +0.95 to +0.08 mV | 0 |
| 13 to 17 | +0.07 mV | 0 |
| 18 (conversion 17) | +0.07 mV | 1 |

`relock_frames = 7`, `relock_conversions = 6` and `strobes_off = 1` (the stop's frame), as in the first run; the ramp settles 0.07 mV above VRT instead of within 0.003 mV of it, which is the lock point of the extracted ramp core and preamplifier with this deck's servo.
