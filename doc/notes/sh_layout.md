# Sample-and-hold layout

`layout/poiram_sh.py` draws `poiram_sh` from the kit's PCells (SG13_dev) with klayout.db and writes `build/layout/poiram_sh.gds`. You build it with `$PYTHON_EXE layout/poiram_sh.py`, and `scripts/plot_layout.py` draws `doc/plots/sh_layout.png` from the GDS. The cell is 81 um wide and 54 um high (4374 um2).

## Floorplan

C_H fills a 3 by 2 grid of 27 um places, with three 1 pF MIM units in the lower row and two in the upper row. The bottom plates are joined into one Metal5 sheet on `avss`. The top plates are strapped together on TopMetal1 between neighbouring units, and they carry `vhold`. The kit's LVS expects the top plate as the first terminal of a `cap_cmim`, which is the order of `XCH1` to `XCH5` in the schematic.

The switch takes the sixth place, at the upper right, next to the lower right unit. Its NMOS row (`XMN`, two 1 um fingers, and its dummy `XDN`) lies in the substrate, and its PMOS row (`XMP`, two 2 um fingers, and its dummy `XDP`) lies in one NWell above it, with the well tie on the left. `XMN` and `XMP` stand in one column, so their strips line up. The dummies are placed diagonally, `XDN` on the right of `XMN` and `XDP` on the left of `XMP`. In each row the `trk` gate is then on the left of the `trk_b` gate, so each phase reaches its two gates from one Metal2 track without crossing the other.

The outer strips of both switch devices (`vhold`) and all the dummy strips are joined on a Metal2 bar between the two rows. The top-plate contact is a via stack from that bar to a Metal5 island and one TopVia1, and a 1.64 um TopMetal1 strip runs from it straight down into the top plate of the lower right unit. The `vin` strips of the two rows are joined by a Metal1 link across the bar, and `vin` leaves upward on Metal2 to the top edge.

`vin` and `vhold` leave the switch in opposite directions. They are side by side only inside the gate itself and along the 2.5 um `vin` link between the rows, and they cross once under the bar. Magic extracts 0.61 fF between them, 1.2e-4 of C_H, so a change of 1.5 V on `vin` during hold moves `vhold` by about 0.18 mV (0.12 LSB).

A closed substrate guard ring (0.8 um of p+ Activ, contacted all round to a Metal1 ring on `avss`) encloses the switch, its well and its tie. It separates the switch from the comparator on every side. Four via stacks tie the ring's lower side to the Metal5 sheet. One thick-oxide shape covers the ring and every device, and one NWell shape covers the PMOS row and its tie with at least 0.62 um of enclosure (NW.c1, NW.e1).

## Ports

| port | layer | place |
|---|---|---|
| `vin`, `trk`, `trk_b`, `avdd` | Metal2 | top edge, above the switch |
| `vhold` | TopMetal1 | top plate of the lower right unit, at the right edge |
| `avss` | Metal1 | left side of the guard ring |

## Checks in the script

The script extracts the nets of the drawn metal and vias with `db.LayoutToNetlist`, named by the port labels, and stops with an error unless:

- C_H holds five units, at the grid places (0, 0), (1, 0), (2, 0), (0, 1) and (1, 1), each with its top plate on `vhold` and its bottom plate on `avss`.
- One TopVia1 lies on `vhold`, and each of `XMN`, `XMP`, `XDN` and `XDP` lies within 6 um of it (as drawn, 0.84, 0.63, 3.00 and 0.63 um from the PCell's outline).
- The strips and gates of the four devices are on the nets of the schematic, the well tie is on `avdd` and the ring is on `avss`.
- Every port has a text on a pin box of its metal in the top cell.

`scripts/layout_rules.py build/layout/poiram_sh.gds poiram_sh` finds no wide-metal violation, and the farthest N+ point outside the well is 3.2 um from the ring (LU.b allows 20 um).

## Results

The layout figures come from `signoff run signoff/sh.toml`, which simulates `hold_coupling` on the netlist that Magic extracts from the layout (capacitance only), with the bias, level shifters, preamplifier and latch as schematics. The schematic figures come from `signoff sim signoff/poiram.toml hold_coupling sh_pedestal --corner tt,slow,fast`. Both were run on the preamplifier with eight input fingers.

| check | limit | result |
|---|---|---|
| kit DRC errors | 0 | 0 |
| LVS | match | 9 devices and 6 ports match |
| wiring capacitance | | 34.4 fF, 23.8 fF of it from `vhold` to `avss` |

| `hold_coupling` at 1.75 V (`hold_coupling_top`) | limit | tt | slow | fast |
|---|---|---|---|---|
| schematic | -0.3 to 0.3 LSB | 0.0846 LSB | 0.0614 LSB | 0.1207 LSB |
| extracted sampler | -0.3 to 0.3 LSB | 0.0839 LSB | 0.0607 LSB | 0.1200 LSB |

The pedestal was run on the extracted sampler with `signoff sim` on a copy of `signoff/sh.toml` that holds the bench `sh_pedestal` and its three rows, and on a copy of `benches/sh_pedestal.sp` that includes the bias, level shifter and preamplifier schematics. Neither copy is kept. The figures are in LSB.

| input | tt, schematic | tt, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| 0.25 V | -0.047 | -0.137 | -0.029 | -0.101 | -0.078 | -0.193 |
| 0.50 V | -0.001 | -0.090 | +0.013 | -0.057 | -0.025 | -0.138 |
| 0.75 V | +0.039 | -0.048 | +0.049 | -0.020 | +0.022 | -0.089 |
| 1.00 V | +0.074 | -0.013 | +0.079 | +0.011 | +0.063 | -0.047 |
| 1.25 V | +0.103 | +0.017 | +0.100 | +0.031 | +0.104 | -0.005 |
| 1.50 V | +0.162 | +0.067 | +0.137 | +0.061 | +0.183 | +0.063 |
| 1.75 V | +0.213 | +0.108 | +0.147 | +0.065 | +0.261 | +0.127 |
| bow (`pedestal_bow`, 0.25 LSB) | 0.024 | 0.009 | 0.020 | 0.029 | 0.044 | 0.025 |
| peak (`pedestal_peak`, 1 LSB) | 0.213 | 0.137 | 0.147 | 0.101 | 0.261 | 0.193 |
| tracking error after a step (`track_settling`, 0.1 LSB) | 0 | 0 | 0 | 0 | 0 | 0 |

The extracted pedestal lies about 0.1 LSB below the schematic one at every level. Most of that shift comes from the device model and not from the wiring. Extracted devices carry `pre_layout=0`, which shortens the kit model's gate overlap and drops its fringe term, because the extraction supplies the wiring itself. Scratch runs of `sh_pedestal` at tt, with copies of the sampler netlist given as its schematic, separated the parts. The extracted devices without any wiring capacitance gave -0.182, -0.063 and +0.076 LSB at 0.25, 1.00 and 1.75 V. The schematic devices with all the extracted wiring gave -0.006, +0.117 and +0.235 LSB. The wiring from `trk` (0.33 fF) and `trk_b` (0.28 fF) to `vhold` nearly cancels, because the two phases swing in opposite directions.

Note that the benches still carry their 20 fF wire estimates on `vin` and `vhold`, so the extracted `vhold` wiring is counted on top of its estimate.

## Extraction details

Magic splits each two-finger switch device into two single-finger devices, which simulate the same. For a dummy, whose source and drain are both `vhold`, Magic gives the junction of one terminal and leaves the other at zero (`XDN`, as=0). On `XDP` it gives the other terminal 4.224 um2 and 50.4 um of perimeter, more than all the p+ area on `vhold`. This adds a few fF of junction capacitance to a 5 pF node, under 0.1% of C_H.

## Failures met

The first layout passed the kit's DRC and LVS in `signoff run signoff/sh.toml --only drc,lvs`, and no change was needed.
