# Held-voltage coupling in the preamplifier

With a plain PMOS pair on a shared tail, `vhold` rose by 0.61, 1.21 and 1.75 LSB between hold and the crossing for inputs of 0.30 V, 0.55 V and 1.60 V (tt, schematic, a bench of the sample-and-hold, the ramp and the comparator alone). The whole-converter benches gave 1.17 LSB at 0.55 V. The design review's bar is 0.3 LSB. While the ramp is below the held voltage, the ramp-side device carries the whole tail, so the tail follows the ramp and the held-side device is off. Its gate charge then changes with the tail and again when it turns on at the crossing, and a 4 pF C_H takes all of it.

A branch limiter now sits between the tail and each pair device. It is a wide PMOS in weak inversion whose gate follows a 2 uA replica, so a branch takes at most about 13 of the 18 uA. The held-side device keeps about 5 uA, the tail stays one Vsg above `vhold`, and the held-side gate charge hardly moves before the crossing. PMOS cascodes with their gates on AVSS hold the pair drains still, so the output swing near the crossing no longer reaches C_H through the held-side gate-drain overlap.

The limiters also degenerate the pair near balance (gm times the limiter resistance is about 1.3), so the gain roughly halves. The first sizing raised the comparator offset sigma to 4.30 mV over 40 samples (`comp_offset`, tt), over the specification's 4.0 mV, and widening the cross-coupled loads to win the gain back delayed the decision to about 40 ns after the crossing. The runs that followed, each with `comp_offset` at tt, `preamp_headroom` at fast, and the bench above at tt:

| pair | loads (diode, cross-coupled) | offset sigma | vhold change at 0.30, 0.55, 1.60 V | decision delay |
|---|---|---|---|---|
| 28 um by 0.5 um, no limiters | 6/5, 4/5 | 3.09 mV | 0.61, 1.21, 1.75 LSB | 14 to 19 ns |
| 28 um by 0.5 um | 6/5, 4/5 | 4.30 mV | 0.05, 0.18, 0.22 LSB | 14 to 20 ns |
| 28 um by 0.5 um | 4/7.5, 2.67/7.5 | 3.75 mV | 0.05, 0.18, 0.22 LSB | 20 to 28 ns |
| 40 um by 0.7 um | 4/7.5, 2.67/7.5 | 2.95 mV | 0.09, 0.33, 0.40 LSB | 22 to 28 ns |
| 28 um by 0.75 um | 4/7.5, 2.67/7.5 | 3.03 mV | 0.08, 0.31, 0.37 LSB | 24 to 28 ns |
| 28 um by 0.6 um | 4/7.5, 2.67/7.5 | 3.16 mV | 0.06, 0.23, 0.27 LSB | 24 to 27 ns |

Limiting each branch at 16.7 uA instead of 14.3 uA lowered the offset only to 4.07 mV and let the change at 1.60 V grow to 0.37 LSB. Limiting it at 12.5 uA, with the 28 um by 0.75 um pair, raised the offset to 3.91 mV. The pair's gate area sets both the offset and the held-voltage change.

The whole-converter run of the last row (`signoff run signoff/poiram.toml`, schematic) then gave 0.23, 0.16 and 0.33 LSB at 0.55 V at tt, slow and fast, and 0.28 LSB at 1.60 V at tt, so the fast corner missed. Two further runs of `convert` at fast and `comp_offset` at tt followed:

| change from the last row | offset sigma | vhold change at 0.55 V, fast |
|---|---|---|
| pair 28 um by 0.55 um | 3.49 mV | 0.29 LSB |
| limiters at 13.3 uA | 3.67 mV | 0.26 LSB |

The design limits each branch at 13.3 uA with the 28 um by 0.6 um pair, which leaves margin on both bars. In the whole `signoff run` of this design (schematic), `vhold` moved by 0.17, 0.12 and 0.26 LSB at 0.55 V at tt, slow and fast and by 0.22 LSB at 1.60 V at tt, and the offset sigma was 3.59 mV. The loads are long, narrow devices of the same area, which lowers their transconductance against the limited pair's. The delay is the time from the ramp crossing `vhold` to the latch output, counted at the latch's clock edges, so it moves in 10 ns steps. With limiters, `preamp_headroom` at fast gave between 74 and 127 mV.

The bench of the sample-and-hold, ramp and comparator alone took about 12 CPU minutes a run and was not kept. The rows `hold_coupling_055` and `hold_coupling_160` judge the change in the whole-converter benches.

## Over the span and the corners

The converter benches judge the change at 0.55 V at every corner and at 1.60 V at tt only, and it grows with the input level. A whole-converter conversion near the top of the span costs about 11 CPU minutes, so the bench `hold_coupling` was written for the sweep. It holds the input on the real sample-and-hold, clocks the real comparator chain at 100 MHz, and brings the ramp node quickly to 0.3 V below the held level before it runs at one LSB a period through 1 kOhm into 8.7 pF. The coupling builds up only over the last part of the ramp, because the pair's branch currents sit at their limits until then. At tt it gave 0.218 LSB at 1.60 V and 0.174 LSB at 0.55 V, against 0.22 and 0.17 LSB from the whole converter, and a 0.6 V approach changed the 1.60 V figure by under 0.001 LSB. One run took about 35 CPU seconds on the 4 pF C_H and the first comparator, and takes about 52 CPU seconds on five MIM units and today's comparator.

The sweep (`signoff sim signoff/poiram.toml hold_coupling --corner tt,slow,fast --at level=...`, schematic, 4 pF C_H) gave:

| input | tt | slow | fast |
|---|---|---|---|
| 0.30 V | 0.056 | 0.048 | 0.079 |
| 0.55 V | 0.174 | 0.120 | 0.259 |
| 0.80 V | 0.188 | 0.131 | 0.278 |
| 1.05 V | 0.199 | 0.140 | 0.289 |
| 1.30 V | 0.208 | 0.147 | 0.299 |
| 1.55 V | 0.216 | 0.154 | 0.310 |
| 1.70 V | 0.220 | 0.157 | 0.315 |
| 1.75 V | 0.221 | 0.158 | 0.316 |

The change rises steadily with the input and is worst at the top of the span at fast, where it passed 0.3 LSB from about 1.4 V up. C_H is now five 1 pF units. With 5 pF the same bench gave 0.177, 0.127 and 0.254 LSB at 1.75 V at tt, slow and fast. A scratch run of the sample-and-hold alone at slow showed a full-span step settling with a time constant of about 18 ns with 6 pF, so tracking from R0 to R50 is not at risk. The row `hold_coupling_top` judges the bench at 1.75 V at every corner.

## On today's comparator

The preamplifier now runs 12.8 uA from 13 units of its reference device, and each branch limiter holds its branch near 9.9 uA, so the held-side device keeps about 3 uA while the ramp is below the held voltage (see the note "Comparator power"). The bench now holds `vhold` on five 1 pF MIM units as in `poiram_sh`, and clocks the latch from `poiram_ls_clk`. The whole CI run (schematic) gave 0.168, 0.120 and 0.239 LSB at 1.75 V in `hold_coupling`, against 0.177, 0.127 and 0.253 LSB on the first comparator, 0.133, 0.092 and 0.198 LSB at 0.55 V in `convert`, and 0.151 LSB at 1.60 V in `convert_full` (extracted ramp core).
