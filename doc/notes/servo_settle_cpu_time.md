# Servo settling CPU time

`servo_settle` runs the ramp core, the servo, six level shifters and the co-simulated logic from `servo_init` through 16 conversions. It used to cost about 24 CPU minutes a corner and set the CI time alone. It now costs 5 to 6 CPU minutes a corner, and its figure is more accurate than before.

## Where the time went

Almost all the time points came from the analog 100 MHz clock. Each of its four corners a period is a breakpoint, after which ngspice cuts the step to a tenth and has to grow it again, and ngspice lowers `trtol` to 1 in any deck with XSPICE devices. The table gives scratch runs of the generated tt deck cut to 25 us (two frames), schematic, timed by ngspice's `rusage`.

| deck | time points | CPU |
|---|---|---|
| previous deck | 111612 | 190 s |
| with `xtrtol=7` | 70674 | 131 s |
| with a 10 ns step limit | 110317 | 190 s |
| with KLU | 111611 | 178 s |
| clock as digital events | 13897 | 24 s |

A whole run with the clock as digital events failed, because ngspice reported "time reversal in Icarus Shim VPI" at the rising edge of `xfer` in every frame from the third. An analog step that spans a clock edge is cut back by the output bridge of the bit that changes, after Icarus has already taken the edge. A clock with a 150 ps rising edge and a falling edge over the rest of the period, with `xtrtol=7` and KLU, ran clean in 527 s, but its ramp end still scattered by 0.1 to 0.3 mV from frame to frame.

## The deck now

- The clock is a NAND gate with 5 ns delays fed back on itself. Its only load in this deck was the logic's input bridge, and the control bits still reach the level shifters through the logic's output bridges with 150 ps edges.
- A triangle source on an unconnected node puts a breakpoint 0.1 ns ahead of every rising clock edge, so no step spans an edge. A misplaced breakpoint shows up as the time-reversal error, which voids the run.
- The run stops 0.5 us after the 16th sample instead of at 200 us.
- `reltol=1e-4` (the block benches' value) and `chgtol=1e-16` replace `reltol=1e-3`. With the clock as digital events, `reltol=1e-3` ended 0.13 mV away from the tighter run at tt, and the tighter run costs about half as much time again.

The row's meaning is unchanged: the 16th conversion after the integrator reset that `servo_init` starts, from the reset state, with the real level shifters and the logic.

## Results

Every run is schematic and on one thread. CPU is user plus system time of the whole `signoff sim` command, from `/usr/bin/time`. The figure is the ramp end at count 1023 of the 16th conversion minus VRT.

| deck | servo cell | corner | CPU | figure |
|---|---|---|---|---|
| previous | previous | tt | 1446 s | -0.559 mV |
| new | previous | tt | 299 s | -0.608 mV |
| new | previous | slow | 303 s | +0.592 mV |
| new | previous | fast | 296 s | -1.364 mV |
| new | after R17 | tt | 347 s | -0.017 mV |
| new | after R17 | slow | 346 s | +0.794 mV |
| new | after R17 | fast | 338 s | -0.181 mV |
| previous | after R17 | slow | 1543 s | +0.795 mV |
| previous | after R17 | fast | 1568 s | -0.392 mV |

The previous deck at tt ran with `signoff sim signoff/poiram.toml servo_settle --corner tt` before the ramp core had a layout, and the new deck with `signoff sim signoff/poiram.toml servo_settle --corner CORNER --schematic`. The other runs of the previous servo cell or the previous deck used the same commands on a copy of the deck that included the previous file. The runs after R17 took about 15% more CPU than those before it. The servo cell gained eight transistors, and the three runs shared the machine. The new deck's figure at tt lies 0.05 mV from the previous deck's, and at slow and fast, with the servo cell after R17 in both, 0.001 mV and 0.21 mV. In the previous deck the ramp end of conversions 9 to 16 wandered by 0.17 to 0.26 mV at every corner (-0.46 to -0.68 mV at tt, -0.22 to -0.39 mV at fast), while the new deck settles to within 0.001 mV by conversion 14.

Note that `signoff/poiram.toml` now simulates the drawn ramp core extracted, as CI does. With the extracted core and the servo after R17, `signoff sim signoff/poiram.toml servo_settle --corner tt` took 512 s and gave -0.018 mV. That run printed no verdict for the row, because signoff took 0.018 against the 4 mV limit for a figure that lacks its unit's prefix, so the bench sets `as_printed = ["top_error_mv"]`.

In the whole CI run that followed, with the extracted ramp core, the figure was 0.015, 0.795 and 0.179 mV at tt, slow and fast, and each run took 485 to 497 s while the machine ran up to eight simulations at once.
