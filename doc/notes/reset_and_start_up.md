# Resets and the servo's start-up

`rst_n` resets the logic but not the integrator, so a short reset of a locked converter costs nothing but the frame it cuts: the sequence parks at R32, the next frame has 32 cycles of recovery, and its code is valid. Two cases are not covered by that, and in both you must pulse `servo_init` after `rst_n` is released.

## Reset during the settling frames

`rst_n` clears the start-up state of the logic: the integrator reset `srst`, a `servo_init` still pending and the count of the 16 settling frames. A reset during those frames therefore lets the next frame strobe `valid` from a servo that has settled only partly. The logic is left as it is, because a reset must bring the logic to one known state whatever it was doing, and the port table now asks for a `servo_init` pulse after an `rst_n` that falls during the settling frames.

`tests/ctrl_tb.sv` has the case "reset in a settling frame". It pulses `servo_init`, asserts `rst_n` in the fifth settling frame, releases it and pulses `servo_init` 50 ns later. The testbench checks that no `valid` comes between the reset and the integrator reset, that `srst` rises at the next count 0, that 16 frames follow without `valid`, and that the first frame after them converts. A `servo_init` pulse while `rst_n` is low is lost, because the logic's synchroniser for it is held in reset too.

## Long reset

During a reset C2 is isolated and the integrator holds vctrl on C1 alone, so leakage into the summing node drifts vctrl. The bench `servo_drift` (in `signoff/long/poiram_long.toml`, run by `make reset-drift`) holds the servo, op-amp, bias and four up-shifters in the reset state for 1 ms with vctrl preset, and has no `rshunt`, because 1 TOhm on the summing node alone would drift vctrl by about 1 mV/ms.

| corner | vctrl preset | drift over 1 ms |
|---|---|---|
| fast (ff, 85 C, 3.6 V) | 1.1 V and 1.7 V | -0.558 mV |
| tt | 1.1 V and 1.7 V | +0.010 mV |

These are from `signoff sim signoff/long/poiram_long.toml servo_drift --corner fast,tt --at vstart=1.1,1.7` (schematic). At fast the drift is linear, about -0.56 mV/ms, and does not depend on vctrl. A vctrl error of 0.5 mV moves the top of the ramp by about 1 mV (dVend/dvctrl is about 2.1), so after a reset longer than 1 ms you must pulse `servo_init`, as the port table says.
