# Servo step testbench

The first `servo_step` deck preset vctrl with `.ic` and left `srst` low from the start. The operating point failed at every corner (gmin and source stepping, then "timestep too small"). With `xfer` and `srst` off, the summing node sees only the off switches, so it has no DC path and the matrix is singular. A `.nodeset` or `tran uic` did not help either.

The bench now holds `srst` high for the first 0.2 us, so vctrl starts at VRT, and runs two frames with the ramp clipped 0.5 V above VRT. Each of them moves vctrl down by about 167 mV, which leaves it near 1.42 V before the three test frames. This is also the path from `servo_init` that the converter takes.

The first reading of vctrl was taken 10 ns after `xfer` fell, while the op-amp was still settling, and showed a false 1.2 mV top offset. vctrl is now read just before each count 1023.

The deck used to stop with an error when a ratio fell outside 0.25 to 0.40. A run that stops gives no value, so a servo with the wrong sign showed up as a failed run rather than as a missed `servo_sign_high` and `servo_sign_low`. The deck now prints the ratios whatever they are, and the rows judge them. It still stops when a measurement does not run.
