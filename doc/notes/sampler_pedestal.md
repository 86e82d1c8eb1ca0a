# Sample-and-hold pedestal

`poiram_sh` is an hv transmission gate onto C_H, five 1 pF MIM units. The NMOS has two 1 um fingers and the PMOS two 2 um fingers, both 0.45 um long. `trk` and `trk_b` come from a `poiram_ls_up`, which switches `trk_b` about 0.25 ns before `trk` (0.27 ns at slow), so the PMOS opens first and the NMOS last. Each switch has a charge dummy made of one of its own fingers, with source and drain on `vhold` and the opposite phase on its gate. When the switch opens, its dummy turns on and takes back from C_H the half of the channel charge that the switch leaves there. The dummies are the same unit as a switch finger, so the layout can match them to it.

The pedestal is the held `vhold` less the input, read after the hold edge has settled, in LSB of 1.5 V / 1023. The converter sees its straight part as a gain and offset error and its bow as INL.

## Bench

The bench `sh_pedestal` (`benches/sh_pedestal.sp`) feeds the input through 1 kOhm and the 20 fF input wire. `trk` comes from a DVDD source with 150 ps edges through 200 Ohm and a real `poiram_ls_up`. `vhold` carries the 20 fF wire and the real `poiram_preamp`, biased from `poiram_bias`. The preamplifier's ramp input is parked at 0.20 V through 1 kOhm and 8.7 pF, below every held level, which is the state the comparator is in while the reset ramp waits at VRB. Its outputs carry 15 fF each.

Each run holds the input for 20 ns, tracks it for 500 ns (R0 to R50) and then holds it. The held value is read 40 ns after the hold edge while the source still drives `vin`. The deck runs seven levels from 0.25 V to 1.75 V in steps of 0.25 V. It then steps the input over the whole span, from each end, at the start of tracking, and compares `vhold` 1 ns before the hold edge with its value in the steady run at the same level. Every `meas` is checked, and a missing hold edge or value stops the run.

| figure | meaning | row | limit |
|---|---|---|---|
| `pedestal_LLL_lsb` | pedestal at LLL times 10 mV | | |
| `pedestal_bow_lsb` | largest distance from the line through the pedestals at 0.25 V and 1.75 V | `pedestal_bow` | 0.25 LSB |
| `pedestal_peak_lsb` | largest magnitude | `pedestal_peak` | 1.0 LSB |
| `pedestal_spread_lsb` | largest less smallest | | |
| `settle_from_025_lsb`, `settle_from_175_lsb` | tracking error at the hold edge after a full-span step up and down | | |
| `settle_lsb` | the larger magnitude of the two | `track_settling` | 0.1 LSB |

You can run it with `signoff sim signoff/poiram.toml sh_pedestal --corner tt,slow,fast`. One corner takes about 9 CPU seconds.

The deck sets `reltol=1e-5`, because the project's 1e-4 can leave the held charge off by tens of microvolts. At tt, `reltol=2e-6` moved the pedestal by under 0.002 LSB, a 0.1 ns time step instead of 1 ns moved it by under 0.001 LSB, and reading 160 ns after the hold edge instead of 40 ns moved it by under 0.001 LSB. The held values resolve to about 1 uV (0.0007 LSB), the voltage tolerance, which is why the settling figures come in steps of that size.

## Results

Both tables are from `sh_pedestal` at tt, slow and fast, schematic, without mismatch. The first is the plain gate, the second the gate with its dummies.

Plain gate:

| input | tt | slow | fast |
|---|---|---|---|
| 0.25 V | -0.662 | -0.493 | -0.886 |
| 0.50 V | -0.546 | -0.389 | -0.752 |
| 0.75 V | -0.436 | -0.292 | -0.625 |
| 1.00 V | -0.333 | -0.202 | -0.505 |
| 1.25 V | -0.231 | -0.121 | -0.368 |
| 1.50 V | +0.005 | +0.065 | -0.078 |
| 1.75 V | +0.269 | +0.263 | +0.241 |
| bow | 0.190 | 0.132 | 0.234 |
| peak | 0.662 | 0.493 | 0.886 |
| spread | 0.932 | 0.756 | 1.127 |
| tracking error after a step | 0.003 | 0.003 | 0.005 |

With the dummies:

| input | tt | slow | fast |
|---|---|---|---|
| 0.25 V | -0.047 | -0.029 | -0.078 |
| 0.50 V | -0.001 | +0.013 | -0.025 |
| 0.75 V | +0.039 | +0.049 | +0.022 |
| 1.00 V | +0.074 | +0.078 | +0.063 |
| 1.25 V | +0.103 | +0.100 | +0.104 |
| 1.50 V | +0.162 | +0.137 | +0.183 |
| 1.75 V | +0.213 | +0.147 | +0.260 |
| bow | 0.023 | 0.020 | 0.044 |
| peak | 0.213 | 0.147 | 0.260 |
| spread | 0.260 | 0.175 | 0.338 |
| tracking error after a step | 0.003 | 0.003 | 0.005 |

All figures are in LSB.

## Cause

In the plain gate the NMOS, which opens last, leaves about half of its channel charge on C_H, -0.97 mV at 0.25 V and tt. That charge shrinks as the input rises and the NMOS overdrive falls. Between 1.25 V and 1.5 V the PMOS starts to add charge of the other sign, so the pedestal bends upward there and crosses zero near 1.5 V. The bend made a bow of 0.234 LSB at fast, within 0.016 LSB of the row's limit, and the pedestal spanned 1.13 LSB of gain and offset error.

## Fix

The dummies cancel each switch's charge at every level, because a dummy's channel charge follows the input the same way as that of its switch. The remaining pedestal is mostly a straight 0.18 to 0.34 LSB over the span, and the bow is at most 0.044 LSB. The dummies add no resistance in the signal path, so tracking is unchanged.

The variants below were run with an earlier revision of the same bench (0.1 ns time step, same pedestal within 0.001 LSB) at tt, slow and fast, schematic. The NMOS dummy gate "inverter" is a slow inverter on AVDD driven by `trk` (0.5 um NMOS, 0.5 um by 4 um PMOS), which turns the dummy on only after `trk` has fallen.

| NMOS dummy | PMOS dummy | NMOS dummy gate | bow | peak |
|---|---|---|---|---|
| 1 um | 2 um | `trk_b` | 0.023, 0.020, 0.044 | 0.213, 0.147, 0.260 |
| 1 um | 3 um | `trk_b` | 0.059, 0.085, 0.052 | 0.200, 0.151, 0.270 |
| 1.5 um | 2 um | `trk_b` | 0.024, 0.018, 0.044 | 0.442, 0.318, 0.586 |
| 1 um | 2 um | inverter | 0.025, 0.021, 0.045 | 0.216, 0.149, 0.261 |

A wider PMOS dummy flattened the slope but bent the curve the other way, and a wider NMOS dummy moved every level up by about 0.4 LSB. Delaying the NMOS dummy until after `trk` falls changed nothing beyond 0.004 LSB. C_H cannot follow the switch within the 0.25 ns between the two edges, so the dummy takes its charge from C_H either way. The design uses one finger of each switch as its dummy, on the plain opposite phase.

## Tracking

A full-span step at the start of tracking leaves `vhold` within 0.005 LSB of its steady value at the hold edge at every corner (`track_settling`). In a scratch run of the same deck at tt, the step from 0.25 V to 1.75 V was within 0.06 LSB 120 ns after tracking started and within 0.002 LSB after 170 ns. The held value after that step, read 40 ns after the hold edge, was 0.016 LSB above that of the steady run at tt. The preamplifier's limiter node (`xpre.s2`) was still rising by about 0.5 V/us at the hold edge after the step, and it couples to `vhold` through the held-side gate. That drift belongs to the hold coupling that `hold_coupling` measures, so the settling figure is taken before the hold edge.

## Hold coupling and noise

The first runs below are on the first release's comparator (schematic), the last column from the whole CI run on today's comparator, whose preamplifier runs on 12.8 uA (see the note "Comparator power").

| run | plain gate | with dummies | with dummies, today's comparator |
|---|---|---|---|
| `hold_coupling` at 1.75 V, tt, slow, fast (`hold_coupling_top`, 0.3 LSB) | 0.1773, 0.1269, 0.2537 LSB | 0.1766, 0.1262, 0.2530 LSB | 0.1678, 0.1200, 0.2394 LSB |
| `noise` at tt, C_H read by the deck | 5.0158 pF | 5.0206 pF | 5.0206 pF |
| `noise` at tt, input-referred estimate | 205.8 uV rms | 205.8 uV rms | 248.3 uV rms, with the latch's part |

The dummies add about 5 fF to `vhold`, so the preamplifier's coupling falls by under 0.001 LSB and the kT/C of C_H does not move. A `hold_coupling` run took about 84 CPU seconds on the first comparator and 52 CPU seconds on today's. `sh_pedestal` on today's comparator, whose preamplifier is the bench's load, gave the same pedestals to within 0.001 LSB at all three corners.

## Not covered

The sampler has no layout yet, so every figure is from its schematic, and the match between a dummy and its switch finger is not checked on extracted parasitics. No mismatch run of the pedestal was made. The corner crossings were not rerun with the dummies. The whole-converter benches were rerun with the dummies and today's comparator together (`convert` at slow and fast, `convert_full` at tt; the figures are in the note "Comparator power"), so the dummies' own share of those figures is not separated.
