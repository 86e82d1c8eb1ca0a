# A conversion that did not finish

At slow, a conversion of 1.234 V in the deck of `make transfer` stopped a few cycles after its crossing, 7.107 us in, with "Timestep too small" and the trouble on node `xtop.rst`. It was rerun in a clone of commit 8a84663, the release before the comparator's recovery was reworked (`TRANSFER_LEVELS=1.234,1.26,1.44 signoff sim signoff/long/poiram_long.toml transfer --corner slow`, extracted ramp core), and stopped at the same instant.

## Cause

The crossing is about 671 counts after count 0, and the time step collapsed a few cycles later, where the comparator's decision reaches the logic and the code and `valid` change. `rst` does not move there, so the node that ngspice names is only the one with the largest error at that step. The failure is one of the solver and not of the circuit: small changes of the tolerances let the same deck run through, at the same code. Copies of the 1.234 V deck at slow (clone of 8a84663) and of today's 0.55 V deck at fast, each with one option changed, gave:

| options (besides `reltol=1e-3 rshunt=1e12`) | 1.234 V, slow | 0.55 V, fast |
|---|---|---|
| `method=trap`, as the deck stood | stopped at 7.107 us | code 206, 110 s |
| `method=trap abstol=1e-13` | code 673, 289 s | stopped at 2.406 us |
| `method=trap abstol=1e-13 trtol=1` | not run | stopped |
| `method=gear` | code 673, 380 s | code 206, 142 s |
| `method=trap gmin=1e-13` | code 673, 305 s | code 206, 108 s |

The times are CPU seconds of the run alone.

## Fix

The conversion deck `benches/convert.sp` sets `gmin=1e-13`, which ran both through at about the trapezoidal rule's own CPU time. The minimum conductance of 0.1 pS across each junction leaks under 0.4 pA at AVDD of 3.6 V. Gear integration also ran both through but took about 30% more time, which the longest bench, `convert_full`, cannot spare. The level is among the default levels of `make transfer`, whose run at every corner is recorded in the note "Transfer over the span".
