# Ramp varactor too large

The first ramp core used a 10 um by 10 um varactor on the second divider tap. Its endpoint INL at tt was 9.6 mV, four times the limit, with the ramp bowed below the endpoint line.

The cascoded source loses only about 0.085% of its current across the span, so it needs a capacitance fall of the same size. The 100 um² varactor fell by almost 2%. Without the varactor the core gave 0.23 mV, a bow of the other sign.

The varactor was then made 1.5 um by 2 um on the third tap (about 1.375 V), which left 0.14 mV at tt on the core alone with an ideal cascode bias. These runs were scratch ngspice runs of the ramp core with ideal bias, not a signoff bench.

## Retrim on the extracted core

The drawn core adds 42 fF of wiring to the ramp node, and the junctions of the reset switch, its dummy and the steering drain. In the `ramp_inl` bench the 1.5 um varactor on the third tap gave 0.217 mV at tt on the extracted core, against 0.096 mV on the schematic core without estimated wire loads. The extracted error is the bow that the varactor corrects, plus a rise near count 700, where the preamplifier's ramp-side device turns off. No varactor removes that rise, so the size and tap were chosen for the smallest peak error of either sign at tt.

| varactor (l = 2 um) | tap | tt | slow | fast |
|---|---|---|---|---|
| none | | 0.326 mV | 0.290 mV | 0.360 mV |
| w = 1.5 um | 3 | 0.217 mV | 0.238 mV | 0.156 mV |
| w = 2.5 um | 3 | 0.172 mV | 0.213 mV | 0.127 mV |
| w = 2.75 um | 3 | 0.161 mV | 0.207 mV | 0.163 mV |
| w = 2.0 um | 2 | 0.148 mV | 0.186 mV | 0.084 mV |
| w = 2.5 um | 2 | 0.125 mV | 0.165 mV | 0.181 mV |

At tt alone, w = 1.0, 2.0, 3.0 and 3.5 um on the third tap gave 0.241, 0.194, 0.189 and 0.257 mV, and w = 1.5 um gave 0.181 mV on the second tap and 0.255 mV on the fourth. These were scratch runs. Each took the extracted netlist of the first layout from the run folder of `signoff sim signoff/ramp_core.toml ramp_inl --corner CORNER`, resized, moved or removed the varactor in a copy, reran the deck in ngspice and read the waveform with `scripts/ramp_inl.py`.

The varactor is now 2.5 um by 2 um on the second tap (about 1.5 V), and the layout was redrawn to match. The whole `signoff run signoff/ramp_core.toml` on the redrawn core gave the figures below, and a scratch copy of its tt netlist without the varactor gave the last row.

| ramp INL, extracted core | tt | slow | fast |
|---|---|---|---|
| with the varactor | 0.127 mV | 0.161 mV | 0.185 mV |
| varactor removed | 0.323 mV | | |

On the schematic core, which lacks the layout's capacitance, the new varactor overcorrects. `signoff sim signoff/poiram.toml ramp_inl` gave 0.200 mV at tt, 0.193 mV at slow and 0.317 mV at fast, with the ramp bowed below the endpoint line.
