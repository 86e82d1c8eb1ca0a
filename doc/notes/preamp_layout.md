# Preamplifier layout

`layout/poiram_preamp.py` draws `poiram_preamp` from the kit's PCells (SG13_dev) with klayout.db and writes `build/layout/poiram_preamp.gds`, which is never committed. You build it with `make layout` or with `$PYTHON_EXE layout/poiram_preamp.py`, and `scripts/plot_layout.py` draws `doc/plots/preamp_layout.png` from it. The cell is 69.0 um wide and 87.4 um high (6030 um2). The pair, the limiters and the cascodes are mirror-symmetric about a vertical axis at x = 34.5 um, and so are the two output links.

## Floorplan

The rows run from the supplies at the bottom to the outputs at the top. The output ports are on the top edge, which faces the latch. The latch's clock must therefore reach the latch from its own far side, so that no clock wire runs along `outp` and `outn`.

| row, bottom up | devices | well |
|---|---|---|
| recovery, right corner | XMRP, the sink XMN1 and XMN2 on one three-finger comb, a substrate tie | XMRP on the tail mirror's avdd well |
| tail mirror | one 16-finger comb with drain strips in the order XMS, XMT x3, XMB, XMT x3, XMR, a dummy at each end, the bleeds XMK1 and XMK2 beyond them | avdd, tied by an N+ rail under the row |
| limiters | XML0 on the axis in its own well on s2r, a 16-finger comb on each side with XMLA and XMLB drains alternating, mirrored about the axis, dummies at both comb ends | tail, tied by a strip above each comb |
| input pair | two rows of units of two 3.5 um fingers, D A B B A D over D B A A B D (A is XM1, B is XM2) | avdd, tied at both row ends |
| cascodes | XMC1 left and XMC2 right of the axis, ten fingers each | the pair's well |
| loads | three rows of 1.33 um by 7.5 um units between dummies (see below) | substrate, tied by a strip below and a strip above the array |

The recovery devices (XMRP, XMN1, XMN2, XMK1, XMK2) are kept two rows or more away from the pair. The schematic's pair now has `ng=8` with the same `w=28u l=0.6u`, because the two-dimensional array needs an even finger count.

A 2 by 5 quad of the ten load units can't give XM3 and XM4 (three units each) one centroid: each row would have to hold as many units of XM3 as of XM4 and as many of XM5 as of XM6, which an odd row of five can't. The units therefore form three rows of four in the order `- 3 5 4`, `6 4 3 6`, `- 5 4 3`, where `-` is an extra dummy, with a dummy at each row end. The three rows are placed at one pitch, because XM5 and XM6 only share a centroid then.

Device terminals drop on Metal2 to horizontal Metal3 tracks in the channel beside their row, and vertical Metal4 links join the tracks of one net in different channels. The tracks of a net pair (`outp` and `outn`, `d1` and `d2`, `s1` and `s2`) are drawn over one common span, and the load rows and channels are arranged so that both outputs have the same number of drops of each length. The output tracks are 1.6 um apart instead of 0.8 um, which halves their coupling. The ramp input `inp` leaves on the left edge and the held input `inn` on the right edge, and over the pair their tracks lie between avss shields, so that the ramp's swing doesn't couple into `vhold`.

## Ports

| port | layer | place |
|---|---|---|
| `outn`, `outp` | Metal4 | top edge at x = 30.0 and 39.0 um |
| `inp`, `ibias` | Metal3 | left edge |
| `inn` | Metal3 | right edge |
| `avdd` | Metal1 | left end of the tail mirror's well tie |
| `avss` | Metal1 | left end of the top substrate tie |

## What the script asserts

The script extracts the flat layout with KLayout's netlist extractor, with the nets named by the port labels, and stops with an error unless all of the following hold:

- The devices whose terminals reach the nets of XM1, XM2, XMLA, XMLB and XM3 to XM6 add up to each device's total width in `ip/poiram_preamp.spice`.
- The centroids of the matched groups coincide to 2 nm: XM1 and XM2, XMLA and XMLB, XM3 and XM4, XM5 and XM6. The groups are found from the gate and source/drain nets (XMLA is the limiter whose drain is XM1's source), and the centroid is the width-weighted mean of the gate positions.
- `outp` and `outn` use the same metals, with areas within 3% on each (they come out equal).
- No two Metal2 drops of different nets overlap, and no two pads on one track are closer than 0.61 um.
- Every port is on exactly one net and has a text on a pin box of its metal in the top cell.

## Results

The layout checks come from `signoff run signoff/preamp.toml` and from `python3 scripts/layout_rules.py build/layout/poiram_preamp.gds poiram_preamp`.

| check | result |
|---|---|
| kit DRC errors | 0 |
| LVS | match, 20 devices and 7 ports |
| LU.b, worst N+ to tie distance (layout_rules) | 14.6 um, no violation |
| wide-metal violations (layout_rules) | 0 |
| extracted wiring | 254 fF in all, 24.4 fF from each output to avss, 6.1 fF between the outputs |
| `inp` to `inn` wiring | 0.73 fF |

The recovery figures come from the `comp_recovery` bench at a slope of one LSB a period. The extracted figures are from `signoff run signoff/preamp.toml` (the extracted preamplifier with the other blocks as schematics), and the schematic figures from `signoff sim signoff/poiram.toml comp_recovery --corner tt,slow,fast --at held=0.30,1.75 --at slope=1`. Both runs keep the bench's estimated 5 and 6 fF loads on `pre_p` and `pre_n`.

| corner | held (V) | shift_lsb, extracted | shift_lsb, schematic | delay_periods, extracted | delay_periods, schematic | decision_lsb, extracted | decision_lsb, schematic |
|---|---|---|---|---|---|---|---|
| tt | 0.30 | 0.0008 | 0.0013 | 3.310 | 2.867 | 39.295 | 38.850 |
| tt | 1.75 | 0.0000 | 0.0000 | 3.314 | 2.881 | 39.711 | 39.152 |
| slow | 0.30 | 0.0004 | 0.0011 | 3.520 | 3.040 | 39.509 | 39.034 |
| slow | 1.75 | 0.0000 | 0.0001 | 3.547 | 3.053 | 39.847 | 39.233 |
| fast | 0.30 | 0.0008 | 0.0014 | 3.114 | 2.715 | 39.073 | 38.681 |
| fast | 1.75 | 0.0000 | 0.0000 | 3.118 | 2.725 | 39.606 | 39.083 |

The row `comparator_recovery` (within 0.2 LSB) holds with a wide margin, and `cycle_shift` is 0 in every run. The pair's change from seven to eight fingers was also run through `signoff sim signoff/poiram.toml servo_settle --corner tt,slow,fast` (schematic), whose operating point had once failed on a change of finger count in this block. It converged at every corner with the ramp-end errors that the datasheet records. The preamplifier's delay on the ramp grows by 0.39 to 0.49 periods on the extracted cell, because each output carries about 35 fF of wiring that the schematic lacks. By estimate, most of it is the output tracks across the 52 um load array, the cascodes' drain strips beside their avss gates, and the long gate bars of the 7.5 um loads. Note that the converter's latency counts two periods of this delay, and its figure of 2.7 to 3.1 periods comes from the schematic. With the drawn preamplifier the codes are expected to sit about 0.4 LSB higher, unless the latency or the loads change.

From 0.30 V to 1.75 V, the decision less the delay (the held input's own shift) grows 0.12 to 0.14 LSB more on the extracted cell than on the schematic. It is the ramp's 1.5 V swing coupled through the remaining 0.73 fF into `vhold` (5 pF), mostly where gate drops of one input cross the track of the other inside the pair array.

## Failures met

- The first load arrangement, a 2 by 5 quad, failed the script's centroid check for XM3 and XM4. A search over small grids showed that no 2 by 5 order works, and the three-row order above was taken. It then failed for XM5 and XM6 until the three rows were put at one pitch.
- The first `signoff run signoff/preamp.toml --only drc,lvs` matched in LVS and had five DRC rule failures. pSD.b came from 0.6 um gaps between the dummies and the tail and limiter combs, which leave the implants 0.24 um apart, so the gaps are now 0.7 um. LU.a came from the limiter wells tied only at their outer ends, so that the inner fingers were over 20 um from a tie, and each comb now has a tie strip along its length. NBL.b came from XMRP's 3.1 um wide well spur, which made the buried layer that the deck derives from wide wells into a sliver 0.23 um from the main well's. The spur is now 2.5 um wide and derives none. M3.b came from two via pads 0.75 um apart on the tail track, which left a 0.15 um notch, and V2.a from two avss vias that overlapped. The links and the cascode gate drops were moved, and the script now checks the pad spacing on every track.
- On the first extracted run (`signoff run signoff/preamp.toml`) the held input moved 0.81 LSB more at 1.75 V than at 0.30 V at tt, against the schematic. `inp` and `inn` ran side by side to the left edge, with 4.2 fF between them. `inn` now leaves on the right edge and shields separate the two over the pair, which left 0.73 fF.
- On the same run the delay was 0.62 periods longer than the schematic's at tt, with 12.2 fF between the outputs. Spacing the output tracks by 1.6 um halved that coupling and took 0.18 periods off the delay.
- The taller load array put the first load row over 20 um from the top substrate tie, and the kit's LU.b failed. A tie strip between the cascodes and the loads was added.
- Once the drawn preamplifier was listed in `signoff/poiram.toml`, `preamp_headroom` found none of the devices that it probed by name (`@n.xdut.xm1.nsg13_hv_pmos[vds]` and the like), because the extracted netlist names its devices `X0`, `X1` and so on and splits each by finger. ngspice left the margin at its initial value and printed `margin_mv = 1E+06`, and signoff reported the row as not measured from the errors in the log. The bench now reads the pair's, the tail's and the reference's operating point from probe devices of the same sizes, held by voltage copies at the terminals of the extracted devices (`s1`, `d1`, `s2`, `d2`, `tail`, `ibias` and the inputs), and stops with an error when no margin was read. On the extracted preamplifier it gave 123.6, 137.9 and 110.0 mV at tt, slow and fast (`signoff sim signoff/poiram.toml preamp_headroom --corner tt,slow,fast`), the figures of the schematic, since the devices and their DC voltages are the same.
