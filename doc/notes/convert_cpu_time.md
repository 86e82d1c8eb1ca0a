# Whole-converter CPU time

One whole-converter clock cycle first cost 1.6 s of CPU at tt with the block benches' settings (`reltol=1e-4` and a 0.1 ns print step, which also caps the time step). A 10.88 us frame would have taken about 30 minutes.

The conversion deck now sets `reltol=1e-3` and a 1 ns print step, which brought a cycle to about 0.6 s. The logic publishes each code as soon as the comparator trips, so the conversions at 0.30 V and 0.55 V run only until just past the crossing. Only the 1.60 V conversion and the power figure run a whole frame.

With these settings one whole-converter frame (the 1.60 V conversion of `convert_full`, 11.3 us simulated) took 731 s of CPU at tt and 766 s at slow, on one thread (`signoff sim signoff/poiram.toml convert_full --corner tt` and `--corner slow`, schematic). The same slow run converted 1.60 V to code 923 (2.3 LSB) and drew 212 uW from AVDD. The conversions at 0.30 V and 0.55 V took 61 s and 184 s at tt, 85 s and 179 s at slow, and 81 s and 180 s at fast. The servo settling run, 17 frames of the ramp core and servo with the logic, took about 28 CPU minutes at tt.

## Time points of a frame

The whole CI run on 8 cores measured `convert_full` at 11 CPU minutes, the longest bench after `servo_settle`. Scratch runs of its generated tt deck, timed with ngspice's `rusage`, showed that device evaluation takes 83% of the time and that 27% of the time points were rejected. A longer print step changed nothing, because the clock edges set the step, and a looser `trtol` did nothing either, because ngspice drops it to 1 in a deck with XSPICE devices. Gear integration, which the block benches use, took 28% more time points than the trapezoidal rule, so the conversion deck now sets `method=trap`.

| deck options (1.60 V frame, tt, extracted ramp core) | CPU | code | `vhold` change | AVDD power |
|---|---|---|---|---|
| `reltol=1e-3`, gear | 632 s | 922 | 0.255 mV | 283.4 uW |
| `reltol=1e-3 method=trap` | 456 s | 922 | 0.255 mV | 283.9 uW |
| `reltol=1e-3 method=trap xtrtol=7` | 336 s | 922 | 0.256 mV | 286.0 uW |
| `reltol=2e-3 method=trap` | 513 s | 922 | 0.256 mV | 284.7 uW |

`xtrtol` restores the truncation tolerance for XSPICE decks, and with 7 it cut the frame to 336 s. It was dropped, because the 0.30 V conversion then aborted without a message, at slow with `xtrtol=7` and at tt with `xtrtol=3`, while `xtrtol=5` and the trapezoidal rule alone ran through. The abort depends on the step sequence, so no value of it could be trusted at every corner. The `convert` bench with the trapezoidal rule alone ran clean at tt, slow and fast twice.

These CPU figures come from runs with up to five other simulations on the machine, and the `reltol=2e-3` run shared it with another conversion. The trim before the conversion adds about 25 s. Under the full load of a CI run on 8 cores, the conversion alone took 684 s of CPU with the trapezoidal rule, so the bench needs about 8 CPU minutes on a quiet machine and 12 under that load.
