# Varactor benefit

The bench `ramp_inl_novar` shows what the varactor on the ramp node buys. At each corner `scripts/ramp_no_varactor.py` takes the netlist that signoff builds for the bench, in which `poiram_ramp` is extracted from its layout, and writes a copy into the run folder with one device removed from the `poiram_ramp` subckt: the `sg13_hv_pmos` whose gate is `ramp` and whose drain, source and bulk are one net (in the present layout `X38 tap2 ramp tap2 tap2 ... w=2.5u l=2u`). The script stops unless it finds exactly one such device. Everything else stays, the divider tap and the extracted wire capacitance between `ramp` and `tap2` included. It then runs the body of `benches/ramp_inl.sp` on that copy, which trims vctrl so that the ramp ends on VRT at count 1023, and reads the endpoint INL from `ramp.dat` with the functions of `scripts/ramp_inl.py`. No product switch is involved, and the core is built from the same sources as in `ramp_inl`. The row `ramp_inl_without_varactor` holds the figure to 2.5 mV.

| ramp INL, endpoint fit, extracted core | tt | slow | fast | run |
|---|---|---|---|---|
| varactor removed | 0.323 mV (count 444) | 0.288 mV (count 460) | 0.356 mV (count 422) | `signoff sim signoff/poiram.toml ramp_inl_novar --corner tt,slow,fast -j 1 --out build/signoff/helper_novar` |
| with the varactor | 0.127 mV (count 320) | 0.161 mV (count 780) | 0.185 mV (count 511) | `signoff sim signoff/poiram.toml ramp_inl --corner tt,slow,fast -j 1 --out build/signoff/helper_novar_ref` |
| vctrl at lock, varactor removed | 1.401 V | 1.623 V | 1.185 V | `ramp_inl_novar`, as above |
| CPU time of `ramp_inl_novar` | 17 to 18 s | 24 to 26 s | 22 to 24 s | `ramp_inl_novar`, as above and one corner at a time |

Both rows come from the extracted core of the same layout (`make layout`), loaded by the preamplifier, with every other block as its schematic. Signoff's table labels them "met on the schematic", as it does every figure of this configuration (see the README). The varactor takes the peak error down by a factor of 2.5 at tt, 1.8 at slow and 1.9 at fast. Without it the error is one bow above the endpoint line at every corner, largest near mid-ramp. With it, the error at tt and slow lies below the line in the first half and above it from about count 600, where the preamplifier's ramp-side device turns off (`ramp_varactor_size.md`), and at fast it stays below the line, largest at count 511, where the varactor overcorrects. The shapes were read from each run's `ramp.dat` with `scripts/ramp_inl.py`'s functions. The figures without the varactor agree with that note's scratch run (0.323 mV at tt) and with its row for the first layout (0.326, 0.290 and 0.360 mV).

`ramp.dat` stays in each corner's run folder, `build/signoff/helper_novar/spec/ramp_inl_novar/CORNER/ramp.dat` for these runs. Like `convert`, the deck's own `.include` lines for the preamplifier, the up-shifter and the bias are kept, so ngspice warns that their subckts are redefined and uses signoff's copies, which are the same schematics.
