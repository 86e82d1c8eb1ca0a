# Latch and clock shifter layouts

`layout/poiram_latch.py` and `layout/poiram_ls_clk.py` draw the comparator's latch and its clock level shifter from the kit's PCells (SG13_dev) with klayout.db. They write `build/layout/poiram_latch.gds` and `build/layout/poiram_ls_clk.gds`, which are never committed. You build them with `make layout`, or one at a time with `$PYTHON_EXE layout/poiram_latch.py`. `doc/plots/latch_layout.png` and `doc/plots/ls_clk_layout.png` are drawn from the two files by `scripts/plot_layout.py`.

| cell | outline (ring) | extent with implant | wiring |
|---|---|---|---|
| `poiram_latch` | 17.96 um by 12.30 um | 222.7 um2 | 18.44 fF |
| `poiram_ls_clk` | 14.74 um by 10.05 um | 149.6 um2 | 8.12 fF |

## Latch

### Floorplan

The latch is mirror-symmetric about a vertical axis through the tail transistor XMT and the clock. Every device of the right half is placed as a PCell, and its partner on the left is the same PCell mirrored about the axis. Every wire is drawn once in the right half's coordinates and once mirrored, with the nets exchanged (`inp` and `inn`, `da` and `db`, `xa` and `xb`, `s1` and `s2`, `out` and `out_b`).

From the bottom, the cell holds:

- The ptap1 ring on `avss`, which is the cell's only substrate tie.
- The Metal2 tracks of `out`, `clk_b` and `out_b`, under the NMOS row.
- The NMOS row, with XM5 and XM6 next to the axis, then the reset switches XR1 to XR4, then the SR latch NMOS XS3, XS4, XS7 and XS8.
- A short channel with the `xa` and `xb` tracks.
- The first PMOS row, with XM3 and XM4 over XM5 and XM6, and the SR latch PMOS over the SR NMOS.
- The input pair XM1 and XM2, with their gates contacted below and `inp` and `inn` taken to the side edges on Metal2.
- XMT, turned by 90 degrees and centred on the axis, so that its drain strip (`tail`) and its source strip (`avdd`) are each symmetric about the axis. The drain strip runs on as the Metal1 bar to the sources of the input pair.
- The ntap1 strip on `avdd`, which ties the single well of all PMOS.

The cross-coupled nets decide the latch's speed. Each fF of wiring on `xa` and `xb` costs about 0.2 ns at slow, and their mutual capacitance counts twice. The NMOS row and the first PMOS row therefore stand only as far apart as the well needs (NW.d1 and NW.c1, 0.62 um each). The gates of each NMOS and the PMOS above it are joined through the channel, and the `xa` and `xb` tracks lie at the heights of the gate contacts. They run side by side for only 2.2 um, where they pass the axis. `out` and `out_b` are less sensitive. They cross under the NMOS row, on either side of the clock track, so that each has the same neighbours over the same lengths. XS8's gate is contacted at both ends, so `out` reaches its track through the gate.

`clk_b` runs on Metal3 up the axis, from its track under the NMOS row, which clocks XR1 to XR4, through the gate of XMT to the top edge.

### What the script checks

The script extracts the drawn cell with KLayout's netlist extractor (MOS devices from Activ, GatPoly, pSD and NWell, nets through Cont, Metal1 to Metal3 and the port labels). It then matches the drawn devices one by one to `ip/poiram_latch.spice`, by kind, W, L and one-to-one nets, with the port nets fixed by their labels. It stops with an error unless all of the following hold:

- The 19 devices and 14 nets match the schematic.
- In every pair (XM1 and XM2, XM3 and XM4, XM5 and XM6, XR1 and XR2, XR3 and XR4, XS1 to XS4 against XS5 to XS8), the gate and the diffusion of one device are the exact mirror image of the other's about the axis, and the two devices' nets are exchanged by the mirror.
- XMT's gate and diffusion, and every shape of the `clk_b` and `tail` nets, are symmetric about the axis.
- On every layer, the shapes of `out_b` are the mirror image of those of `out`, with the same area and perimeter. The one exception is that the crossing track and its vias lie one step (1.47 um) higher. The same holds for `xb` against `xa`, with a step of 0.45 um.
- Every port has a text on a pin box of its metal, and `clk_b` reaches the top edge on the axis.

To make the Metal1 of `out` and `out_b` the same shape, every stub of either net spans both track heights, with a pad at each, and only the via differs.

### Ports

| port | layer | place |
|---|---|---|
| `clk_b` | Metal3 | top edge, on the axis |
| `inp` | Metal2 | left edge |
| `inn` | Metal2 | right edge |
| `out` | Metal2 | its track under the NMOS row, left half |
| `out_b` | Metal2 | its track under the NMOS row, right half |
| `avdd` | Metal1 | well tie, middle |
| `avss` | Metal1 | ring, bottom middle |

## Clock shifter

### Floorplan

The NMOS row hangs from a common top edge and the PMOS row stands on a common bottom edge. The channel between them is only as high as the well needs (1.3 um) and holds only the drain and gate joins of the columns and one poly crossing. From the left, the cell holds the pull-down pair XN1 and XN2 under their cross-coupled loads XP1 and XP2, then the output inverter (XON, XOP), then the input inverter (XIN, XIP).

The two halves of the shifter face each other with their drains, 1.0 um apart, `x` on the left and `x_b` on the right. Each load's gate reaches the other side's drain in poly, which passes under the drain's Metal1 line and ends in a contact on its own net:

- XP1's gate (`x_b`) crosses over XP1's drain above the PMOS row.
- XP2's gate (`x`) crosses under XP2's drain in the channel and runs on in the same poly to the gates of the output inverter.

`x` and `x_b` therefore have no Metal2 at all, and they never run side by side. The gates of XN1 (`in_b`) and XN2 (`in`) are contacted under the NMOS row, and `in` and `in_b` run on Metal2 below the row, away from `x` and `x_b`.

The shifter has two supplies and two grounds. XIP sits in its own well on `dvdd`, tied by an ntap1 strip on its right. XP1, XP2 and XOP share a well on `avdd`. The wells stand 1.85 um apart, because NW.b1 asks 1.8 um between wells on different nets. XIN has its body on the substrate (`avss`) and its source on `dvss`. `dvss` leaves on Metal2 to the right edge and never touches the ptap1 ring, which is on `avss` and is the only substrate tie. The script extracts the cell as the latch script does, matches it to `ip/poiram_ls_clk.spice`, and stops unless every substrate tie is on `avss`, `dvss` has none, each well is on its own supply and every port is labelled.

### Placement beside the latch

XON's drain sits on the middle of the cell, and `out_b` drops from it on Metal3 straight to the middle of the bottom edge. Place the shifter over the latch, centred on the latch's axis, with its ring on the latch's ring. `out_b` then meets the latch's `clk_b` pin, which is at the middle of the latch's top edge, and the two rings (both `avss`) abut. The script checks that `out_b` reaches the middle of the bottom edge.

### Ports

| port | layer | place |
|---|---|---|
| `out_b` | Metal3 | bottom edge, middle |
| `in` | Metal2 | right edge, under the NMOS row |
| `dvss` | Metal2 | right edge, beside XIN |
| `dvdd` | Metal1 | `dvdd` well tie, right |
| `avdd` | Metal1 | `avdd` well tie |
| `avss` | Metal1 | ring, bottom left |

## Results

Both configurations end in SIGNOFF PASS (`signoff run signoff/latch.toml` and `signoff run signoff/ls_clk.toml`). Each lists its block alone, and its testbench includes the schematics of the other blocks it uses. The kit's DRC finds no error in either cell, and LVS matches 19 devices and 7 ports in the latch and 8 devices and 6 ports in the shifter. `scripts/layout_rules.py` finds no LU.b or wide-metal violation in either cell. The kit's density and antenna rules are not run, and mismatch is not simulated.

The wiring on the latch's nets, from the netlist that Magic extracts for the runs in "Power", is given below.

| net | wiring |
|---|---|
| `xa`, `xb` | 2.62 fF, 2.57 fF |
| `out`, `out_b` | 4.28 fF, 4.23 fF |
| `da`, `db` | 0.64 fF each |
| `clk_b` | 4.84 fF |

`out` carries 1.2% more than `out_b`, because its track is the one next to the ring.

The schematic figures come from `signoff sim signoff/poiram.toml comp_polarity ls_up_crossing --corner tt,slow,fast`. The extracted figures come from the two `signoff run` commands above. In each of those, the other block is still simulated from its schematic.

| row | limit | run | tt | slow | fast |
|---|---|---|---|---|---|
| `latch_delay` | 4.5 ns | schematic | 1.59 ns | 2.06 ns | 1.67 ns |
| | | extracted latch | 1.97 ns | 2.53 ns | 1.91 ns |
| `clock_shifter_delay` | 2.5 ns | schematic | 0.62 ns | 1.04 ns | 0.57 ns |
| | | extracted shifter | 0.57 ns | 1.09 ns | 0.53 ns |

The latch's row is `comp_polarity.delay_ns`, the time from the latch clock edge to `comp`, rather than the polarity count. The delay moves with every fF that the layout adds to the regenerating nodes and the outputs. The polarity count only changes when a decision is wrong, and a wrong connection that would do that is already caught by LVS. `comp_polarity` made no wrong decision at any corner with the extracted latch.

The clock shifter's duty cycle on the extracted shifter is 50.0%, 54.2% and 48.7% at tt, slow and fast, against 49.6%, 53.3% and 48.5% on the schematic.

### Both cells drawn

`signoff sim` on a copy of `signoff/latch.toml` that lists both cells, with both benches, simulates the two extracted cells together. The table below was taken with the first layouts of both cells, before they were redrawn for power (see "Power"). The schematic column is from `signoff sim signoff/poiram.toml`.

| figure | corner | schematics | both extracted |
|---|---|---|---|
| clock shifter delay | slow | 1.04 ns | 1.26 ns |
| latch clock edge to `comp` | slow | 2.06 ns | 2.55 ns |
| sum of the two, `dvss` 50 mV low (`--at dvss_shift=-0.05`) | slow | 3.45 ns | 4.25 ns |
| `latch_clock_uw` in `comp_polarity` | tt | 46.8 uW | 65.2 uW |

The sum with `dvss` low exceeded the 4.0 ns input delay that `flow/poiram_ctrl/constraint.sdc` gave `comp`, which is now 5.0 ns (see the note "Input delay of `comp`"). The 18 uW that the first two layouts added in `comp_polarity` would have taken the row `latch_clock_power` (50 uW, judged on `convert_full`) past its limit, which led to the redraw in "Power". Both cells are now listed in `signoff/poiram.toml`, and the benches no longer carry the 5 fF `Cw_clk_a_b` that stood for the wire from the shifter to the latch. In the CI run on commit 148ec1f, with every drawn block extracted, `convert_full` measured 47.16 uW for the latch and the shifter at tt.

## Power

The row `latch_clock_power` (50 uW at tt on `convert_full`) counts the AVDD power of the latch and the clock shifter. Most of what the layouts add to it is spent in the shifter. `x` and `x_b` are pulled up only through the weak loads XP1 and XP2 (0.3 um by 0.9 um), so every fF on them stretches the time in which a pull-down fights the opposite load and the output inverter conducts from rail to rail. Coupling between `x` and `x_b`, or between `x` and `out_b`, counts more than its value, because those nodes move in opposite directions. Reruns of the extracted netlist with groups of capacitors removed put the cost near 3 uW per fF on `x` or `x_b` and near 7 uW per fF between them. A fF on the latch's `clk_b`, which `out_b` drives, costs about 1.1 uW, which is plain C·V²·f at 3.3 V and 100 MHz.

The first shifter layout ran `in`, `x` and `x_b` on Metal2 tracks 0.75 um apart in a 3 um channel, with long Metal1 stubs to them. The shifter was redrawn as described in "Clock shifter", with no Metal2 on `x` and `x_b`, a 1.3 um channel and `in` and `in_b` below the NMOS row. In the latch, `out` and `out_b` now stand 0.74 um from the clock track instead of 0.6 um, still one on either side. The devices and their sizes are those of the schematics.

| net | first layouts | present layouts |
|---|---|---|
| `x` | 2.50 fF | 1.39 fF |
| `x_b` | 1.57 fF | 0.88 fF |
| `x` to `x_b` | 0.55 fF | 0.22 fF |
| `out_b` of the shifter | 1.55 fF | 0.65 fF |
| `clk_b` of the latch | 5.43 fF | 4.84 fF |

The power figures come from a scratch testbench, `power_split`, in which the shifter drives the latch from a 100 MHz clock with the latch inputs held 20 mV apart, and each cell has its own AVDD source. They are averaged over 200 ns. The schematic rows come from `signoff sim sch.toml power_split --corner tt,slow,fast`, where `sch.toml` lists no drawn latch or shifter, and the extracted rows from the same command on `ext.toml`, which lists both. The two configurations and the testbench are scratch files and are not in the repository.

| run | cell | tt | slow | fast |
|---|---|---|---|---|
| schematics | shifter | 23.3 uW | 21.1 uW | 27.9 uW |
| | latch | 17.9 uW | 12.8 uW | 24.5 uW |
| | sum | 41.2 uW | 33.9 uW | 52.4 uW |
| first layouts, extracted | shifter | 35.7 uW | 32.1 uW | 42.3 uW |
| | latch | 21.4 uW | 15.1 uW | 29.7 uW |
| | sum | 57.1 uW | 47.2 uW | 71.9 uW |
| present layouts, extracted | shifter | 29.2 uW | 25.8 uW | 34.9 uW |
| | latch | 21.2 uW | 15.0 uW | 29.3 uW |
| | sum | 50.4 uW | 40.8 uW | 64.1 uW |

The two layouts now add 9.3 uW at tt over the schematics, against 16.0 uW before, and the shifter accounts for 6.0 uW of it. The sum is still above the 45 uW that was aimed for on this testbench, and `convert_full`, which judges the row, has not been run with the two cells extracted. The rest of the shifter's share sits on the poly and Metal1 of `x` and `x_b` and on the drain strips of the kit's PCells, so a further cut needs another floorplan rather than wider spacing. In the latch, `clk_b` still carries 4.8 fF, most of it on the Metal3 run up the axis and on the Metal2 track of the reset switches.

## Failures met

The first latch layout had eight errors in the kit's DRC (`signoff run signoff/latch.toml --only drc,lvs`). Four were M1.d, on the Metal1 pads of XMT's gate contacts and of the input vias, 0.29 um square (0.084 um2). Those pads were widened. The other four were M1.b notches, where the `out_b` stub left the Metal1 bar between the two SR drain strips below the strips' top ends. The bar now reaches the strip tops. LVS matched at the first run, and the shifter passed DRC and LVS at its first run.

The first latch that passed signoff spread the SR latch to the outer ends of the rows. It ran all four crossing tracks through one channel 4.1 um high, between the clock track of the reset switches and a second clock track that shielded `xb` as the first shielded `xa`. Its extracted delay was 3.93 ns at slow (3.00 ns at tt), against 2.06 ns on the schematic, with 7.0 fF on each of `xa` and `xb` and 7.2 fF on each of `out` and `out_b`. Runs of the extracted netlist with groups of its capacitors removed gave 2.22 ns without those of `xa` and `xb`, and 2.84 ns without those of `out` and `out_b`. The layout was then redrawn in three steps, each checked at slow:

| step | `xa` wiring | `out` wiring | delay at slow |
|---|---|---|---|
| first layout | 6.98 fF | 7.22 fF | 3.93 ns |
| cross-coupled pairs at the axis, no shield tracks | 4.36 fF | 3.93 fF | 2.98 ns |
| `out` and `out_b` crossing under the NMOS row | 3.05 fF | 4.91 fF | 2.68 ns |
| channel only as high as the well needs | 2.60 fF | 4.49 fF | 2.55 ns |

In the last step the kit's DRC found twelve M1.b notches between the two pads of each `xa` and `xb` stub, which stand only 0.45 um apart. Pads that close are now drawn as one.

In the shifter, the `out_b` jog to the middle of the cell first ran 0.23 um beside the `in` track, which coupled 0.77 fF between the clock input and output. It now runs over the NMOS row, 1.9 um from the `in` track. That cut the wiring on `out_b` from 2.21 fF to 1.52 fF and the delay at slow from 1.20 ns to 1.18 ns.

KLayout's extractor at first found no device at all in the latch script, because it extracts each PCell's device inside the PCell's own cell. The scripts now extract a flattened copy of the cell.

The first attempt to shorten `clk_b` in the latch moved its Metal2 track up to the gate contacts of the reset switches, with `out` and `out_b` both below it. That cut `clk_b` to 3.6 fF and the power sum by 3.5 uW at tt. However, `clk_b` then coupled 0.59 fF into `out_b` and almost nothing into `out`, and 0.32 fF into `xa` against 0.19 fF into `xb`, and `comp_polarity` made 3 wrong decisions out of 15 at fast. The clock track is back between `out` and `out_b`, so that its edges reach both sides equally.
