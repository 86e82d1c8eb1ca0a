# Converter operating point and preset

The first whole-converter run failed at its initial time point, and without the `.ic` preset the servo sat at vctrl 1.93 V instead of the lock point.

The operating point is solved before Icarus runs, so every control bit from `d_cosim` is 0 there. With `rst`, `trk`, `samp` and `sbot` low, the ramp node, the held node and both plates of C2 float. The matrix is then singular, the operating point falls back to a transient one, and a transient operating point ignores `.ic`.

The co-simulation wrapper now passes the four bits that are high in the reset state inverted, and XSPICE inverters in the bench fragment restore them. The operating point then sees the reset state, converges, and keeps the preset on C1.

## At slow with the input high

After the preamplifier's reference became two units fed 2 uA by the bias, `make transfer` failed at slow on every input from 0.73 V up: gmin stepping, source stepping and the transient operating point all failed, the last on node `vrt`, and each conversion stopped before its first time point. The inputs of 0.27 to 0.58 V converted, as did every input at tt and fast. Why the solver fails only there was not traced; at the operating point the held input sits well above the ramp, which waits at VRB.

A copy of the 0.92 V deck at slow with only its `.control` section replaced by `op` failed in the same way as it stood and with `gmin=1e-10 itl1=1000`, and converged with `rshunt=1e12`. The conversion deck now sets `rshunt=1e12`, as `servo_settle` already did. The shunts leak about 2 pA from a node at 2 V, which moves C_H by under 4 uV over a frame (0.003 LSB).
