# Comparator power

## Failure

The first release drew 284.0 uW from AVDD over a frame at tt (`convert_full`, extracted ramp core, schematics of the other blocks), against the plan's budget of 200 uW. Per block: the preamplifier 84.4 uW, the latch 61.2 uW and its clock shifter, a `poiram_ls_up`, 62.6 uW (the note "AVDD power by block" gives the method). The plan's lines are 60 uW for the preamplifier and 50 uW for the latch, the SR latch and the clock shifter together. With the clock stopped the latch and the shifter draw under 1 nA, so their whole share is charge per clock edge.

## Cause

- The latch had its own clock inverter (1 um and 2 um devices) driven from the shifter's `out`, while the shifter's `out_b` inverter switched a wire and nothing else. Both inverters and 20 fF of clock wire were charged to 3.3 V every cycle.
- The latch's devices (4 um tail, 4 um by 0.5 um pair, 2 um and 1 um regenerative devices, 2 um and 1 um SR latch devices) were sized for speed that the 100 MHz clock does not need.
- The preamplifier ran 18 uA in its pair and 2 uA in each of its two reference branches from a 2 uA sink.

## Fix

- The latch evaluates while its clock is low and takes it straight from a new cell, `poiram_ls_clk`: the `poiram_ls_up` circuit with only the output inverter that the latch uses. Its pull-down pair is 2 um wide and its cross-coupled PMOS 0.3 um by 0.9 um. The latch has lost its clock inverter, and its port is now `clk_b`. `poiram_ls_clk` sits beside the latch in `poiram_top`, so the clock wire is 5 fF instead of 20 fF.
- The latch's devices were narrowed, and it still decides within the timing budget at slow (below): 0.45 um tail, 1.2 um by 1.25 um pair (1.5 um², 3.7 mV sigma a device, so under 1 mV at the comparator input after the preamplifier's gain of about 7), 0.6 um and 0.3 um regenerative devices and SR latch devices, 0.3 um reset switches.
- The preamplifier's reference is two units of 4 um by 2 um, fed 2 uA by the bias, so each unit carries 1 uA. Its tail is 13 of the same units (12.8 uA at tt), and its limiter bias branch one unit (1 uA). A first version fed a one-unit reference from two bias sink units in series, which halved the bias current and took the bias current after start-up to 0.81 uA at slow, under the specification's 1 uA (`bias_startup`); the two-unit reference keeps the same tail on the bias's own 2 uA.

The plan's further estimates, the bias's cascode replica halved (-3 uW) and the latch clock gated off in R0 to R49 (-4 uW), were not taken, since the total is under the budget without them.

## Results

`convert_full` at tt (extracted ramp core, schematics of the other blocks), before from a `signoff sim` run on the first release, after from the whole CI run:

| figure | before | after | line |
|---|---|---|---|
| `preamp_uw` | 84.44 uW | 56.40 uW | 60 uW |
| `latch_clock_uw` | 123.77 uW | 44.73 uW | 50 uW |
| `bias_uw` | 24.98 uW | 24.98 uW | 30 uW |
| `ramp_uw` | 20.89 uW | 20.89 uW | 21 uW |
| `servo_uw` | 29.63 uW | 29.63 uW | 30 uW |
| `control_shifters_uw` | 0.28 uW | 0.29 uW | 5 uW |
| `avdd_uw` | 284.00 uW | 176.93 uW | 200 uW |

In `comp_polarity` at tt, with its own loads, the latch draws 18.4 uW, the clock shifter 28.4 uW and the preamplifier 56.5 uW.

The margins of the project's own, each on the schematic comparator:

| figure | run | result | bar |
|---|---|---|---|
| offset sigma, 40 samples at 0.30 V | `comp_offset` at tt | 2.97 mV | 3.6 mV |
| offset sigma, 200 samples at 0.30 V | `make comp-offset-200` | 2.80 mV (-9.81 to +7.82 mV) | 4 mV |
| offset sigma, 40 samples at 1.60 V | `make comp-offset-200` | 2.69 mV | 4 mV |
| latch clock edge to `comp`, after a 10 mV step | `comp_polarity` at tt, slow, fast | 1.58, 2.04, 1.55 ns | 4.5 ns |
| wrong decisions 5 mV either side | `comp_polarity` at tt, slow, fast | 0, 0, 0 | 0 |
| clock shifter delay, duty | `ls_up_crossing` at slow | 1.04 ns, 53.3% | 2.5 ns, 40 to 60% |
| clock shifter delay, duty at AVDD 3.6 V | `ls_up_crossing --corner slow --at vdd=3.6` | 1.16 ns, 54.5% | 2.5 ns, 40 to 60% |
| preamplifier headroom, least margin | `preamp_headroom` at tt, slow, fast | 124, 138, 110 mV | 0 mV |
| `vhold` change at 1.75 V | `hold_coupling` at tt, slow, fast | 0.168, 0.120, 0.239 LSB | 0.3 LSB |
| input-referred noise with the latch | `noise` at tt, slow, fast | 248, 214, 270 uV | 300 uV |

The timing budget for the latch decision at 100 MHz is 2 ns of regeneration, 0.5 ns of SR latch and 2 ns of down-shift, 4.5 ns in all, which the row `latch_delay` holds at every corner. In a scratch copy at slow with AVDD 3.6 V, the clock shifter's pull-down pair at 1 um still toggled with a delay of 3.53 ns, and at 0.7 um it stopped, so the 2 um pair has twice the width at which it works.

## What it costs

The preamplifier's outputs settle more slowly on the smaller current, so the comparator decides one to two clock periods later on a rising ramp, and every conversion error grew by the same sign. From the whole CI run after the change (`.ci/run` in a clean clone, extracted ramp core) against the run before it:

| conversion | tt | slow | fast |
|---|---|---|---|
| 0.30 V (`convert`) | 1.9 LSB, was 0.1 | 1.9 LSB, was 0.9 | 1.9 LSB, was 0.1 |
| 0.55 V (`convert`) | 2.4 LSB, was 0.4 | 2.4 LSB, was 1.4 | 1.4 LSB, was 0.4 |
| 1.60 V (`convert_full`) | 2.3 LSB, was 1.3 | | |

The rows' limit is 4 LSB, so 1.6 LSB remain. A common delay is an offset that the endpoint fit of the transfer removes, and the note "Transfer over the span" shows that it stays within one code of constant over the span. The logic's latency constant of 3 could take one period of it back; it was left as it is, since the delay is one period at some corners and levels and two at others.
