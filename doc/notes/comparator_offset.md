# Comparator offset margin

With a 10 um2 input pair and 6 um2 and 4 um2 loads, `comp_offset` gave an offset sigma of 3.92 mV over 40 samples at tt (schematic), against the specification's limit of 4.0 mV. The hand estimate had been 2.6 mV for the preamplifier. Note that the kit's mismatch model applies 4.5 mV um (hv PMOS) and 7 mV um (hv NMOS) to each device, so a matched pair differs by the square root of two more. DC runs of the preamplifier alone over 100 seeds gave 3.85 mV, while the pair and the loads each run alone added up to only 2.8 mV, so the sample set itself moves the estimate by about 30%.

The pair was widened to 28 um by 0.5 um (14 um2) and the loads lengthened to 30 um2 and 20 um2. The preamplifier alone then gave 2.9 mV over 100 seeds, and `comp_offset` gave 3.09 mV over 40 samples at tt (schematic, biased from `poiram_bias`). The ramp-side gate capacitance grows by about 40%, which the ramp INL bench sees through its preamplifier load.

The larger loads put about 75 fF on each preamplifier output, so the output time constant is several nanoseconds. A 10 mV input step placed 5 ns before a latch clock edge is resolved one cycle later. On the ramp (0.147 mV/ns) this appears as a constant lag of about 1 mV, which counts toward the systematic comparator offset.

## Margin of the 40-sample figure

The 40-sample sigma of 3.59 mV left 10% to the limit, while the standard error of a sigma from 40 samples is about 11%. `make comp-offset-200` runs the same bench with 200 fixed-seed samples at tt (schematic) and then 40 samples with the held input at 1.60 V. It gave the figures below.

| held input | samples | offset sigma | range |
|---|---|---|---|
| 0.30 V | 40 (CI) | 3.59 mV | |
| 0.30 V | 200 | 3.13 mV | -7.24 to 7.35 mV |
| 1.60 V | 40 | 3.10 mV | -6.24 to 5.65 mV |

The first 40 of the 200 samples are the CI set, which lies at the high end of the spread. Sigma stands near 3.1 mV at both ends of the span, so the preamplifier was not resized, and the 0.3 LSB hold-coupling bars keep the pair's gate area where it is.

## Today's comparator

The preamplifier now runs 12.8 uA, with its limiters and loads drawn as counts of one unit device, and the latch is smaller (see the note "Comparator power"). The bench now holds `vhold` on five MIM units and carries the converter's wire loads. The same runs, tt, schematic, first with the preamplifier's reference as one unit fed 1 uA from two bias units in series, then with today's reference of two units fed 2 uA by one bias unit:

| reference | held input | samples | offset sigma | range | run |
|---|---|---|---|---|---|
| one unit | 0.30 V | 40 (CI) | 2.39 mV | -4.66 to 4.54 mV | `signoff sim signoff/poiram.toml comp_offset --corner tt --samples 40` |
| one unit | 0.30 V | 200 | 2.96 mV | -9.17 to 6.88 mV | `make comp-offset-200 JOBS=3` |
| one unit | 1.60 V | 40 | 2.24 mV | -4.78 to 4.72 mV | `make comp-offset-200 JOBS=3` |
| two units | 0.30 V | 40 (CI) | 2.97 mV | -5.30 to 7.06 mV | `signoff sim signoff/poiram.toml comp_offset --corner tt --samples 40` |
| two units | 0.30 V | 200 | 2.80 mV | -9.81 to 7.82 mV | `make comp-offset-200 JOBS=1` |
| two units | 1.60 V | 40 | 2.69 mV | -4.13 to 6.53 mV | `make comp-offset-200 JOBS=1` |

The two references carry the same unit current, and the spread between their runs comes mostly from the sample sets: the kit draws each device's mismatch in turn, so one device more or less in the netlist gives every later device a new draw. The 200-sample sigma stands at 2.8 to 3.0 mV, and each 40-sample figure is under the row `comparator_offset_margin` (3.6 mV), which holds the CI's figure 10% under the specification's 4 mV. The first 200-sample run took 58 CPU minutes for both parts on 3 cores, the second 51 CPU minutes on one.

With the preamplifier's limiters biased from a replica of the held side (note "Comparator recovery frame after frame"), the same runs gave, tt, schematic:

| preamplifier | held input | samples | offset sigma | range | run |
|---|---|---|---|---|---|
| replica-biased | 0.30 V | 40 (CI) | 2.64 mV | -6.01 to 5.42 mV | whole CI run on commit 48fbd0b |
| replica-biased | 0.30 V | 200 | 2.77 mV | -8.12 to 7.00 mV | `make comp-offset-200 JOBS=3` on commit 9b39bf4 |
| replica-biased | 1.60 V | 40 | 2.61 mV | -6.18 to 4.72 mV | `make comp-offset-200 JOBS=3` on commit 9b39bf4 |

Both parts took 58 CPU minutes on 3 cores, beside other runs.


With the preamplifier, the latch, its clock shifter and the sampler drawn and extracted (`make comp-offset-200 JOBS=3` on commit 120e289, beside other long runs; signoff lists only the bias and the down-shifter as schematics):

| comparator | held input | samples | offset sigma | range | run |
|---|---|---|---|---|---|
| extracted | 0.30 V | 40 (CI) | 2.50 mV | | whole CI run on commit 148ec1f |
| extracted | 0.30 V | 200 | 2.57 mV | -8.12 to 6.47 mV, mean -0.53 mV | `make comp-offset-200 JOBS=3` |
| extracted | 1.60 V | 40 | 2.61 mV | -4.95 to 6.53 mV | `make comp-offset-200 JOBS=3` |

The extracted netlist makes each finger a device of its own, so the same seeds give a new set of draws. The 200-sample sigma of 2.57 mV is a little under the 2.77 to 2.96 mV of the schematic runs above, and under the specification's 4 mV and the 3.6 mV of the margin row.
