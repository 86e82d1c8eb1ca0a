# Ramp core layout

`layout/poiram_ramp.py` draws `poiram_ramp` from the kit's PCells (SG13_dev) with klayout.db and writes `build/layout/poiram_ramp.gds`, which is never committed. You build it with `make layout` or with `$PYTHON_EXE layout/poiram_ramp.py`. `scripts/plot_layout.py` draws `doc/plots/ramp_core_layout.png` from that GDS. The cell is 109 um wide and 118 um high.

## Floorplan

C0 fills the lower half as a 4 by 2 array of 1 pF MIM units. Their bottom plates form one Metal5 sheet on avss, and their top plates are strapped together on TopMetal1. The ramp leaves the top row of C0 on a short TopMetal1 riser and steps down to its Metal3 track, which lies directly under the reset row.

The reset row holds the local inverter, the dump diode, the steering pair, the reset switch (four 2 um fingers) with its half-size charge dummy, and the varactor in its own well on the divider tap. The reset switch and its dummy, whose N+ is the ramp node, sit inside a substrate guard ring of their own (0.5 um p+ Activ contacted to a Metal1 ring on avss). The reset inverter's PMOS and the steering pair each have a well and an ntap1 of their own, so the steering pair's drain, which is the ramp, shares its well with no switching device. All gates of the row are contacted on its upper side, so `rst`, `rst_b`, `src_en` and `src_en_b` run in the channel above the row while the ramp track runs below it. The ramp track crosses no clocked wire.

The mirror row holds the V-to-I transistor, the reference cascode (eight 2 um fingers), the ten 2u/4u mirror units and the source cascode (two 2 um fingers). The units stand in the order D A A B A A A A B A A D, each its own instance, with a dummy at each end. Gate, source, drain and well of each dummy are on avdd, so LVS drops them. An ntap1 strip under the row ties the well and carries the avdd port.

The resistor bank at the top holds the four degeneration segments and the twelve divider segments side by side, joined end to end on Metal1, with a dummy segment at each end of the bank. Each dummy has its two heads shorted over its body and tied to the bank's substrate tie, so LVS drops it. The divider starts at vrt on the right end of RV1, and the varactor takes its bias from tap2, between RV2 and RV3.

Device terminals drop on Metal2 to one Metal3 track for each net in the channel next to their row, and Metal4 links join the tracks of one net in different channels. The script stops with an error unless the A units and the B units share one centroid and every port has a text on a pin box of its metal. It takes each unit's role from the drawn wiring, not from the order it placed them in: it connects the metal stack with KLayout's netlist extraction and asks which net the unit's drain reaches, the reference cascode's source (A), the source cascode's source (B) or the well rail (dummy). A unit on none of these nets, or a count other than 8, 2 and 2, stops it too. With one A drain and one B drain swapped in a copy of the script, it stopped with the A centroid at 68.04 um and the B centroid at 61.04 um.

## Ports

| port | layer | place |
|---|---|---|
| `ramp` | TopMetal1 | riser above C0 |
| `avdd` | Metal1 | mirror well tie, left end |
| `avss`, `rst`, `src_en`, `src_en_b`, `vcas`, `vctrl` | Metal3 | left edge |
| `vrt`, `vrb` | Metal3 | right edge |

## Ties

Every N+ area outside a well must lie within 20 um of a substrate tie (LU.b). Two ptap1 ties serve the transistors, one beside the V-to-I transistor and one left of the inverter, the guard ring ties the substrate around the reset switch and its dummy, and a further ptap1 ties the substrate under the resistor bank. As drawn, the farthest N+ point is the right edge of the V-to-I transistor, 11.8 um from its tie. Each well has an ntap1 tie, enclosed by 0.62 um of well (NW.e1).

## Results

The figures come from `signoff run signoff/ramp_core.toml`, whose ramp INL is simulated on the netlist that Magic extracts from the layout (capacitance only), with the preamplifier, level shifters and bias as schematic loads.

| check | limit | tt | slow | fast |
|---|---|---|---|---|
| kit DRC errors | 0 | 0 | | |
| LVS | match | match | | |
| ramp INL, endpoint fit, extracted core | 2.5 mV | 0.127 mV | 0.161 mV | 0.185 mV |

The extracted ramp node carries 42 fF of wiring, 37 fF of it to avss. The run does not simulate mismatch, and the kit's density and antenna rules are not run on this cell.

The guarded layout gave zero DRC errors and an LVS match at its first run (`signoff run signoff/ramp_core.toml --only drc,lvs`). Its ramp INL from `signoff sim signoff/poiram.toml ramp_inl --corner tt,slow,fast` was 0.185, 0.219 and 0.176 mV at tt, slow and fast, against 0.178, 0.213 and 0.170 mV before the ring, so the varactor was not trimmed again.

## Failures met

The first drawn core had no guard ring: the reset switch and its dummy sat bare in the substrate, with one ptap1 beside them, and the steering pair shared its well with the reset inverter's PMOS, whose drain swings with every reset. Its centroid check took each unit's role from the order string that placed them, so a swap of one A drain and one B drain in the wiring would have passed the check and LVS alike. The rppd bank had no end dummies. Each is repaired as described above.


The first layout had five errors in the kit's DRC (`signoff run signoff/ramp_core.toml --only drc,lvs`). Three were NW.e1, because the drawn well rectangles enclosed the ntap1 ties of the varactor and of the mirror by only 0.4 to 0.6 um inside thick oxide. The wells were widened to 0.62 um or more. The other two were M3.b, a 0.2 um notch between the two via pads at the foot of the ramp riser. One Metal3 and Metal4 pad now covers both vias. LVS matched at the first run.

On the extracted core the varactor that had been sized on the schematic left 0.217 mV at tt, twice the schematic figure. The varactor was then resized and moved to tap2, as the note "Ramp varactor too large" describes under its retrim section.
