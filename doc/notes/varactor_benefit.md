# Varactor benefit

The bench `ramp_inl_novar` (`scripts/ramp_no_varactor.py`) reruns the ramp INL bench on the extracted core without its varactor. At each corner it copies the netlist that signoff builds for the bench into the run folder and removes one device from the `poiram_ramp` subckt, the `sg13_hv_pmos` whose gate is `ramp` and whose drain, source and bulk are one net (in the present layout `X38 tap2 ramp tap2 tap2 ... w=2.5u l=2u`). The script stops unless it finds exactly one such device. Everything else stays, including the divider tap and the extracted wire capacitance between `ramp` and `tap2`. It then runs the body of `benches/ramp_inl.sp` on that copy, which trims vctrl so that the ramp ends on VRT at count 1023, and reads the endpoint INL with the functions of `scripts/ramp_inl.py`. No product switch is involved, and the core comes from the same sources as in `ramp_inl`.

| ramp INL, endpoint fit, extracted core | tt | slow | fast |
|---|---|---|---|
| varactor removed (`ramp_inl_novar`) | 0.323 mV (count 444) | 0.288 mV (count 460) | 0.356 mV (count 422) |
| with the varactor (`ramp_inl`) | 0.127 mV (count 320) | 0.161 mV (count 780) | 0.185 mV (count 511) |
| vctrl at lock, varactor removed | 1.401 V | 1.623 V | 1.185 V |

The figures are from the whole `.ci/run` in a clean clone that the README's table comes from. Each run of `ramp_inl_novar` took 17 to 26 CPU seconds.

The varactor takes the peak error down by a factor of 2.5 at tt, 1.8 at slow and 1.9 at fast. Without it the error is one bow above the endpoint line at every corner, largest near mid-ramp. With it, the error at tt and slow lies below the line in the first half and above it from about count 600, where the preamplifier's ramp-side device turns off (`ramp_varactor_size.md`). At fast it stays below the line and is largest at count 511, where the varactor overcorrects. The model (`model.md`) reproduces both curves within 0.03 mV at every corner, and it shows that the bow comes from the ramp node's other capacitance rather than from the source's output conductance.

Like `convert`, the deck keeps its own `.include` lines for the preamplifier, the up-shifter and the bias, so ngspice warns that their subckts are redefined and uses the copies that come first, which are signoff's copies of the same schematics.
