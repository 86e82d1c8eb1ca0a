# Converter model

The model (`model/poiram_model.py`) integrates the ramp from the source current and the ramp-node capacitance, steps the servo once per conversion, and converts inputs with the sampler's pedestal, the comparator's offset and noise and the kT/C of C_H and C0. The bench `model` (`model/bench.py`) fits it at each corner from block runs on the same netlist that signoff builds for the corner, in which `poiram_ramp` is extracted from its layout, and then compares it with the transistor ramp.

## Equations

| quantity | equation | fitted from |
|---|---|---|
| source current | I(V, vctrl), a bicubic spline over 161 levels from 0.2 to 1.8 V and 11 vctrl from 1.0 to 2.0 V | `benches/model_ramp_node.sp`, ramp node held by a source, source on, reset open |
| ramp-node capacitance | C(V) = C0(V) + Cvar(V) + Cother(V) | the same deck, small-signal at 10 kHz, with and without the varactor |
| ramp | dV/dt = I(V, vctrl) / C(V) from VRB when the reset opens, sampled at counts 0 to 1023 | |
| servo | vctrl(n+1) = vctrl(n) - k (Vend(n) - VRT) + s | `benches/servo_step.sp`: k is the mean of `ratio_high` and `ratio_low`, s is `step_rest_mv` |
| comparator | offset from a normal law, noise on every decision | offset sigma from eight fixed-seed mismatch samples of `benches/comp_offset.sp`, noise from `benches/noise.sp` |
| ramp source noise | sigma(k) = sigma_end sqrt(k / 1023) | `benches/noise.sp` with `scripts/noise_estimate.py` |
| sampler pedestal | p(Vin) added to the held input, linear between the bench's seven levels from 0.25 to 1.75 V and constant beyond them | `benches/sh_pedestal.sp`, the `pedestal_LLL_lsb` lines |
| kT/C | sqrt(kT/C_H) on the held input, sqrt(kT/C(VRB)) on the ramp's start | C_H from `benches/noise.sp`, C(VRB) from the ramp-node deck |
| logic | the ramp passes the held input at count k, the comparator decides two periods later, the latch and two synchroniser flip-flops follow, and the code is the count read less the logic's latency of 5 | `rtl/poiram_ctrl.sv` |

C0 is read alone from eight MIM units in the same deck. Cvar is the difference between the runs with and without the varactor, and Cother is the rest (the steering drain, the reset switch and its dummy, C2, the preamplifier's input and the extracted wiring). The core without the varactor is the same netlist with that one device removed (`strip_varactor` of `scripts/ramp_no_varactor.py`). No parameter comes from the ramp waveform that the model is compared with. The model takes only the transistor ramp's trimmed vctrl, so that both ramps run at the same source current.

The converter part runs a coherent sine that overranges the span by 10 mV at each end, 2^21 conversions with phases on a uniform grid and the noise drawn from a fixed seed (20261225). Every code then gets about 1240 hits or more (1259, 1250 and 1239 at tt, slow and fast in the last CI run), so one hit is 0.0008 LSB of DNL. The transition levels come from the cumulative histogram, T(k) = centre - amplitude cos(pi H(k)/N), and DNL and INL are read against the endpoint line. The SNR comes from a separate coherent record of 4096 conversions and 67 cycles, 0.1 dB below full span, with harmonics 2 to 5 left out.

## Capacitance read at 1 MHz

The first fit read the ramp node's capacitance at 1 MHz. The model's ramp INL at tt was then 0.33 mV, against 0.127 mV from the transistors, and its error bowed above the line where the transistor ramp's error is S-shaped. Dividing the transistor ramp's slope into the swept source current showed the two agree below 1.05 V, while above 1.2 V the ramp behaves as if the node had 6 to 8 fF less capacitance than the 1 MHz run gave. An AC sweep from 1 kHz to 10 MHz at 0.8 to 1.6 V put that part above about 100 kHz (8.6273 pF at 10 kHz and 8.6349 pF at 1 MHz at 1.4 V), and it vanished with the preamplifier's ramp-side input moved to a separate held node. The ramp moves slowly enough to see only the low-frequency value, so the deck now reads the capacitance at 10 kHz. These runs were made once on the tt netlist of a CI run and were not kept as benches.

## Agreement with the transistors

The figures below are from the whole `.ci/run` in a clean clone that the README's table comes from (extracted ramp core, every other block from its schematic). An earlier `signoff sim signoff/poiram.toml model ramp_node --corner tt,slow,fast` on the same sources gave the same figures.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| ramp INL, model | 0.134 mV | 0.176 mV | 0.210 mV | |
| ramp INL, transistors | 0.127 mV | 0.161 mV | 0.185 mV | |
| difference (`model_agreement`) | 0.007 mV | 0.014 mV | 0.026 mV | 0.5 mV |
| largest difference of the error curves (`model_ramp_error`) | 0.019 mV | 0.019 mV | 0.028 mV | 0.1 mV |
| ramp at count 1023, model less transistors (`model_ramp_end`) | -0.36 mV | -0.37 mV | -0.31 mV | ±1 mV |
| ramp INL without the varactor, model | 0.306 mV | 0.293 mV | 0.332 mV | |
| ramp INL without the varactor, transistors | 0.323 mV | 0.288 mV | 0.356 mV | |
| largest difference of the error curves without the varactor (`model_ramp_error_without_varactor`) | 0.019 mV | 0.019 mV | 0.028 mV | 0.1 mV |

The model starts its ramp at VRB when the reset opens and leaves out how the reset switch turns off. The transistor ramp ends about 0.35 mV higher at every corner, as if it had started about 2.5 ns earlier at the slope of 0.147 mV/ns. When `rst` crosses half the supply, the transistor ramp still reads about 1.4 mV below VRB, so the switch's charge and its turn-off time both enter that offset, and they were not separated.

## Sampler pedestal

The bench runs `benches/sh_pedestal.sp` on the same netlist and reads the pedestal at its seven levels. The fit checks that the levels cover the span, that every `pedestal_LLL_lsb` line parses, that no value passes 20 LSB (a unit slip), and that the deck's own `pedestal_bow_lsb` agrees with the bow of the points, so that a run cut short fails. The pedestal is interpolated linearly between the levels. It bends where the PMOS starts to conduct, between 1.25 V and 1.5 V, and a least-squares quadratic through the seven levels misses them by up to 0.012, 0.007 and 0.016 LSB at tt, slow and fast (0.052, 0.041 and 0.058 LSB for the gate without its dummies), which is a third of the bow it should carry. Linear interpolation keeps every level of the bench and adds nothing between them. The sine of the code density overranges the span by 10 mV, and the pedestal there stays at its value at the nearest end.

The bench prints the fitted pedestal at VRB, mid-span and VRT and its bow against the line through the two ends. At tt (`signoff sim signoff/poiram.toml model --corner tt`, extracted core, every other block from its schematic):

| figure | tt |
|---|---|
| `pedestal_bottom_lsb` | -0.047 LSB |
| `pedestal_mid_lsb` | +0.074 LSB |
| `pedestal_top_lsb` | +0.213 LSB |
| `pedestal_bow_lsb` | 0.023 LSB |
| DNL, largest | 0.033 LSB |
| INL, largest, code density | 0.112 LSB |
| SNR, SINAD | 61.02 dB, 60.92 dB |

The code-density INL was 0.104 LSB at tt without the pedestal (the table below). The ramp rows held at the same values as before: `model_agreement` 0.007 mV, `model_ramp_end` -0.36 mV, `model_ramp_error` 0.019 mV and `model_ramp_error_without_varactor` 0.019 mV. A run takes about 4 CPU minutes, of which the pedestal deck takes 8 s. The model was not rerun at slow and fast with the pedestal.

## Why these limits

A factor of two in the varactor moves the ramp's end by -2.2, -1.8 and -2.7 mV and its error curve by 0.42, 0.35 and 0.49 mV at tt, slow and fast. The limits of ±1 mV on the end and 0.1 mV on the curve both break under it at every corner, while the model meets them with at least 0.6 mV and 0.07 mV to spare. The limit of 0.5 mV on the INL difference alone would not see such an error at slow, where the doubled varactor moves the INL by less.

No limit can see a factor of two in the output conductance. The cascoded source loses 3.3 to 4.2 ppm of its current from VRB to VRT, so doubling its conductance moves the ramp's end by about 1 uV and its error curve by under 1 uV at every corner. The bench prints these figures (`double_conductance_end_mv`, `double_conductance_curve_mv`). The ramp's bow comes from the capacitance instead: the ramp node's capacitance without the varactor changes by about 13 fF over the span, and the varactor's by about the same amount in the other direction. The source's output conductance is held by its own row, `source_current_loss` (at most 100 ppm), on the same block deck.

## Converter figures from the model

These figures are from the CI run of the README's table, before the model carried the pedestal.

| figure | tt | slow | fast |
|---|---|---|---|
| DNL, largest | 0.032 LSB | 0.035 LSB | 0.036 LSB |
| INL, largest, code density | 0.104 LSB | 0.132 LSB | 0.158 LSB |
| missing codes | 0 | 0 | 0 |
| SNR | 61.05 dB | 61.19 dB | 60.97 dB |
| SINAD | 60.97 dB | 61.08 dB | 60.87 dB |
| comparator offset sigma, eight samples | 3.69 mV | 2.51 mV | 3.99 mV |

Eight samples give the offset sigma to within about 25%. The 40-sample row `comparator_offset` holds the limit. The offset moves every code alike, so it changes neither DNL nor INL.

## On today's comparator

The comparator's noise in the model now adds the latch's part, from the `noise` bench's latch spectrum and integration window through the same function as the noise estimate, to the preamplifier's. The preamplifier and the latch changed for power (see the note "Comparator power"). The whole CI run on that comparator, with the pedestal, gave:

| figure | tt | slow | fast |
|---|---|---|---|
| comparator noise, preamplifier and latch | 189.3 uV | 158.6 uV | 203.5 uV |
| DNL, largest | 0.038 LSB | 0.032 LSB | 0.039 LSB |
| INL, largest, code density | 0.119 LSB | 0.129 LSB | 0.101 LSB |
| missing codes | 0 | 0 | 0 |
| least hits a code | 1259 | 1250 | 1239 |
| SNR | 60.66 dB | 61.00 dB | 60.44 dB |
| SINAD | 60.59 dB | 60.89 dB | 60.40 dB |
| comparator offset sigma, eight samples | 2.49 mV | 1.98 mV | 3.29 mV |
| `model_agreement` | 0.016 mV | 0.015 mV | 0.042 mV |
| `model_ramp_end` | -0.33 mV | -0.34 mV | -0.29 mV |
| `model_ramp_error`, without the varactor | 0.034, 0.034 mV | 0.031, 0.031 mV | 0.043, 0.043 mV |

The SNR is 0.2 to 0.5 dB below that of the run before the pedestal and the latch's noise were added. The ramp rows moved with the new preamplifier, which loads the ramp node in the ramp decks, and every one stays well within its limit.

The preamplifier's limiters then took their bias from a replica of the held side (note "Comparator recovery frame after frame"), and its ramp-side input capacitance now steps when the ramp passes the held input of the ramp decks, 1.0 V. The whole CI run on commit 48fbd0b gave:

| figure | tt | slow | fast |
|---|---|---|---|
| comparator noise, preamplifier and latch | 181.3 uV | 152.5 uV | 201.2 uV |
| DNL, largest | 0.039 LSB | 0.032 LSB | 0.048 LSB |
| INL, largest, code density | 0.163 LSB | 0.151 LSB | 0.172 LSB |
| missing codes | 0 | 0 | 0 |
| least hits a code | 1254 | 1253 | 1252 |
| SNR | 60.68 dB | 61.09 dB | 60.42 dB |
| SINAD | 60.55 dB | 60.97 dB | 60.33 dB |
| comparator offset sigma, eight samples | 2.13 mV | 2.24 mV | 2.29 mV |
| `model_agreement` | 0.001 mV | 0.008 mV | 0.010 mV |
| `model_ramp_end` | -0.42 mV | -0.42 mV | -0.37 mV |
| `model_ramp_error`, without the varactor | 0.012, 0.012 mV | 0.011, 0.011 mV | 0.012, 0.012 mV |

The code-density INL grew with the capacitance step, which the model takes from the same ramp-node deck as the transistors, and the model's ramp follows the transistors' more closely than before. The model still takes the capacitance at a held input of 1.0 V only, so it has no lock to the previous frame's input; that item stands in `signoff/pending`.

The bench also converts the eleven input levels of the `transfer` bench without noise and without the comparator's offset, and prints their codes and endpoint INL (`transfer_code_NNN`, `transfer_inl_NNN_lsb`, `transfer_inl_peak_lsb`), so that `make transfer` can set the transistors' INL beside the model's. The model has no comparator delay, so its codes sit one to two below the transistors'; the note "Transfer over the span" compares the two.
