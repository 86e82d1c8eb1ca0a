# Servo settling operating point

With the limited preamplifier as the ramp's load, `servo_settle` stopped at tt and slow before its first time point. The operating point of the whole ramp core, servo and logic fails dynamic gmin, true gmin and source stepping, and ngspice then falls back to a transient operating point. With the earlier preamplifier that fallback converged, and with the new one it ended in "timestep too small". Changing only the limiter bias device's finger count (six against seven) made the difference, so the bench was at the edge of convergence before the change.

The bench now sets `.option rshunt=1e12`, which puts 1 TOhm from every node to ground. The operating point then converges directly, without stepping. On C1 (1.5 pF at about 1.9 V) the shunt draws about 2 pA, which moves vctrl by about 0.3 uV over the 200 us run.

The shunt is not negligible against the lock error, though. In `servo_lock` runs at `reltol=1e-4` and `chgtol=1e-16`, schematic, adding it moved the ramp end at lock by +0.19 mV at tt and +0.21 mV at fast. The drift of C1 through the summing node's shunt accounts for only about 0.04 mV, and the rest was not traced. `servo_lock` sets the same shunt, so the two benches stay comparable.
