# Reset during the charge transfer

C2 samples the ramp at count 1023 and hands its charge to the integrator from R2 to R29, with `xfer` high and `samp` and `sbot` low. It must never meet the ramp and the summing node at the same time.

## Failure

The logic's asynchronous reset used to put the phase outputs straight into the R32 state, so an `rst_n` while `xfer` was high dropped `xfer` and raised `samp` and `sbot` on the same instant. The up-shifter's rising edge is 0.68 ns (tt) to 1.04 ns (its crossing) faster than its falling one, and the reset also pulls the ramp to VRB. C2 therefore met the ramp at VRB while its plate was still on the summing node, and vctrl was kicked up by 51 to 78 mV in a deck of the servo, op-amp, bias and four up-shifters. That puts the top of the next ramp 107 to 164 mV high, and the first frame after the reset reads 1.60 V 65 to 100 LSB low with `valid` high.

## Fix

Reset is now break-before-make for C2. On `rst_n`, `xfer`, `samp` and `sbot` all fall at once, so C2 is isolated with its charge. The sequence still parks at R32, and `samp` and `sbot` rise on the first clock edge after the synchronised release, the third edge after `rst_n` rises, when `xfer` has been low for at least two periods. The reset state of the outputs is now `rst` and `trk` high, and `src_en`, `samp`, `sbot` and `xfer` low.

The co-simulation wrapper still passes `samp` and `sbot` inverted, so the operating point, which ngspice solves before Icarus runs, sees C2 on the ramp and on VRT rather than floating. In every co-simulated deck `samp` and `sbot` therefore fall once as the logic starts in reset. `ctrl_cosim` counts the ramp to the second fall of `samp`, and `servo_clock_gap` counts the falls of `sbot` from 20 ns.

## Cut transfer

A transfer cut short at R10 has run for eight periods. The op-amp has not quite settled by then, and the summing node's remaining error stays on C2, so a cut transfer loses part of its correction. The bench `servo_reset` runs the logic in d_cosim with the servo, op-amp, bias and the four up-shifters, on an ideal ramp that ends `ramp_error` above VRT whatever vctrl does. It converts one frame whole and cuts the transfer of the next at R10, and compares the two vctrl steps. The row `servo_reset_transfer` holds the difference within 0.5 mV with the ramp ending 4 mV above and below VRT, the most that the top-of-ramp row lets a locked servo leave.

Runs of `signoff sim signoff/poiram.toml servo_reset --corner tt,slow,fast --at ramp_error=-0.02,-0.004,0.004,0.02` (schematic):

| ramp end less VRT | tt | slow | fast |
|---|---|---|---|
| -3.1 mV | -0.051 mV | -0.112 mV | -0.009 mV |
| +4.9 mV | +0.113 mV | +0.097 mV | +0.108 mV |
| -19.1 mV | | -0.534 mV | -0.250 mV |
| +20.9 mV | +0.437 mV | +0.511 mV | +0.340 mV |

The ramp end is read at the edge of count 1023, about 0.9 mV above the ideal source's target. The loss is 6 to 8% of the step, so at 20 mV from lock it reaches 0.53 mV at slow. A servo that far from lock is still settling, and after a reset in the settling frames `servo_init` must be pulsed anyway (note "Resets and the servo's start-up"). The next frame corrects the rest, since the loop gain per frame is about 0.7.

The planted fault `ctrl_reset_make_before_break` restores the old reset values of `samp` and `sbot`. With it, the cut transfer's step was +49.4 and +46.9 mV against +1.1 and -1.6 mV for the whole one at tt, a shift of +48.4 and +48.5 mV.

## Logic

`tests/ctrl_tb.sv` has the case "reset during the transfer". It asserts `rst_n` 3 ns after the edge of R10 and checks the reset state at once, that `samp` and `sbot` rise together on the third edge after release, that no second transfer comes before a full ramp, and that the next frame converts. A monitor in the testbench fails any instant at which `xfer` is high with `samp` or `sbot`.
