# A conversion that did not finish

At slow, a conversion of 1.234 V in the deck of `make transfer` stopped at its crossing, 7.107 us in, with "Timestep too small" and the trouble on node `xtop.rst`. It was rerun in a clone of commit 8a84663, the release before the comparator's recovery was reworked (`TRANSFER_LEVELS=1.234,1.26,1.44 signoff sim signoff/long/poiram_long.toml transfer --corner slow`, extracted ramp core), and stopped at the same instant.

## Cause

The time is that of the crossing, about 671 counts after count 0. There the preamplifier's output passes through zero, and on each of the cycles around it the latch starts near balance and regenerates from a difference of well under a millivolt. ngspice then needs very small steps, and at the kit's default absolute current tolerance of 1 pA its step control collapsed. The node it names is only the one with the largest error at that instant: `rst` does not move at the crossing. The same deck with `abstol=1e-13` and nothing else changed ran through at slow and gave code 673 in 289 CPU seconds. The comparator bench `comp_recovery`, whose held input of VRB keeps the latch near balance through a whole recovery, failed in the same way in 4 of 54 runs at 1 pA and in none at 0.1 pA.

## Fix

The conversion deck `benches/convert.sp` sets `abstol=1e-13`. With it and today's comparator, 1.234 V converts at slow to code 673 (`TRANSFER_LEVELS=1.234 signoff sim signoff/long/poiram_long.toml transfer --corner slow`, extracted ramp core). The level is among the default levels of `make transfer`, whose run at every corner is recorded in the note "Transfer over the span".
