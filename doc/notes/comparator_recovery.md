# Comparator recovery frame after frame

The converter converts in every frame, so each conversion starts from the state that the last frame left: the ramp at VRT, the preamplifier driven hard with its ramp side high, and `vhold` at the previous input. Every conversion bench used to start from a DC operating point instead, and none of them saw that the first release's preamplifier does not come back to rest within the recovery.

## The failure

The limiter gate `glim` hung from the tail through the diode XML0. Once the ramp passed the held input, the tail followed the ramp, and `glim` rode up with it to about 1.76 V at count 1023. After the reset only XMN2's 1 uA, less what XML0 passed, pulled `glim` back down across about 0.9 pF of limiter gates, which took about 4 us at tt. At the next count 0 both limiters still carried equal currents, so the pair steered almost nothing and the latch chattered on its kickback.

The bench `comp_recovery` shows it in a few hundred cycles. It holds the input on the real sampler and runs two copies of bias, preamplifier, clock shifter, latch and down-shifter side by side on one clock. The ramp of the first copy rests at VRB at DC. The ramp of the second stands at VRT at DC, the state after a long ramp, and drops to VRB 32 cycles before count 0. Both ramps then run at one or four LSB a period, and `scripts/comp_recovery.py` takes the shift of the decision between the two copies. The decision is where the preamplifier's output, sampled at the latch clock edges, turns positive, interpolated between edges and given in LSB of the ramp. A held input near VRT is approached from 50 mV below, so the run stays short.

On the first release's preamplifier (`signoff sim signoff/poiram.toml comp_recovery --corner tt`, schematic) the decision at 0.30 V moved by -33.9 LSB at one LSB a period and by -43.6 LSB at four, and comp first read high 38 cycles early. With the held input at 1.75 V it moved by -0.45 LSB at four LSB a period.

## The fix

XML0 now hangs from `s2r`, the source of XMRP, a one-finger copy of the held-side device with its gate on `vhold` and its own 1 uA from the tail mirror. The ramp never moves `s2r`, so `glim` stays put through the whole frame, and no node of the comparator is left to slew back. Above the crossing the held side now takes the whole tail and the ramp-side device turns off, so the tail no longer follows the ramp either.

The input steps between frames still move `glim` across the span, and only XMN2's 0.5 uA pulls it down. The limiters are therefore 16 units of 2.4 um by 0.9 um (38 um² each) with their wells on the tail, so that most of their gate charge moves with the tail. In a copy of the bench whose input steps from 1.75 V to 0.30 V at the start of the 32-cycle recovery, at ss, -40 C, AVDD 3.6 V, `glim` followed `vhold` down within about 60 ns of the step and was within 1 mV of the copy from rest 180 ns after it, and the decision at four LSB a period moved by -0.012 LSB.

The design was reached through the variants below. Each was a copy of the preamplifier netlist that was not kept, run with `signoff sim` at the corners named (schematic): `comp_offset` at tt (40 samples), `noise` at fast, `hold_coupling` at fast and `comp_recovery` at every corner and at ss, -40 C, AVDD 3.6 V.

| variant | offset sigma | noise, fast | worst recovery shift | failure |
|---|---|---|---|---|
| XML0 on `s2`, a 1 uA sink on `s1` for symmetry, limiters 22 units of 1.2 um by 0.45 um with wells on AVDD | 4.79 mV | 275 uV | -0.02 LSB | offset: the limiters near saturation at balance turn their threshold mismatch into source voltage about 2.3 times over |
| the same, limiters of 2.4 um by 0.9 um, wells on the tail | 2.63 mV | 272 uV | -0.25 LSB at the crossing | the held side kept only 2.5 uA while limited at slow, and the output stage came back slowly from the rail it had reached above the crossing |
| the same with 18 limiter units | 2.96 mV | 298 uV | -0.01 LSB | noise: more degeneration, gain 6.5 |
| split tails with a current-limited bridge between the pair's sources | 3.36 mV | 286 uV | -0.04 LSB | noise: the tails' current noise is differential |
| XML0 on the replica, no sink on `s1`, 20 limiter units | 2.59 mV | 250 uV | -0.90 LSB at slow, four LSB a period | gain 8.7: the output stage collapsed deeper in the limited state and came back too slowly |
| the design, 16 limiter units | 2.64 mV | 269 uV | -0.02 LSB | none |

The replica removed the 1 uA sinks from the pair's sources, whose current noise and mismatch went straight into the difference, and it lowered the limiters' degeneration at balance, because `s2` rises with the held-side current while `s2r` does not. With 16 units the gain at 1.0 V is 7.45, 7.56 and 7.62 at tt, slow and fast (`noise`), as in the first release.

## The drain bleeds

Above the crossing the ramp-side device now carries nothing, so its drain `d1` and the output behind the cascode floated on leakage. At slow the operating point of `model_ramp_node` failed with the ramp node held between 1.60 and 1.70 V and the other input at 1.0 V. A bleed of about 50 nA into each pair drain (XMK1 and XMK2) keeps both defined, and the operating point converged at every level and corner. A 1 TOhm shunt on every node also made it converge, but it moved `current_loss_ppm` at slow from 3.8 to 20.2 ppm, so it was not kept in that deck.

## The time step at a held input of VRB

With the held input at 0.25 V the ramp rests on the held input for the whole recovery, and the latch starts every cycle near balance. At the kit's default absolute current tolerance of 1 pA, 4 of 54 runs of the bench stopped with the time step collapsed, at different places from run to run. With `abstol=1e-13` none of the 54 did, in the same CPU time. A tighter `trtol` also ran through but took twice the time, and the trapezoidal rule stopped 7 of the 54.

Under the planted fault the comparator has lost its gain for most of the run, so the latch sits near balance on many cycles. In the whole CI run the fault's run at 1.75 V and one LSB a period stopped in the same way, so the row gave no figure and the fault was not counted as caught. Equal wire loads on the preamplifier's outputs leave the two latch inputs exactly alike. With 5 and 6 fF, as drawn wires would give, none of the six runs of the fault's row stopped, nor any of 54 runs of the design, with the same shifts as before to 0.001 LSB. Under the fault, 6 of 36 runs at the three corners with AVDD 3.0 and 3.6 V still stopped, all at tt, where no row runs at those supplies.

## Results

In the whole CI run the bench's rows are `comparator_recovery` (held input 0.25, 0.30 and 1.75 V, one and four LSB a period, tt, slow and fast), `comparator_recovery_crossing` (the same six cases at ss, -40 C, AVDD 3.6 V) and `comparator_recovery_cycles` (comp's first high cycle, within one, at 0.30 and 1.75 V). At 0.25 V the ramp starts at the held input, so comp resolves a balance in its first cycles and that input has no cycle figure. The planted fault `preamp_limiter_bias_on_tail` hangs XML0 from the tail again and is caught by `comparator_recovery_crossing`. Each run takes 15 to 30 CPU seconds, 24 runs in all. In the whole CI run on commit 48fbd0b the worst shift was +0.003, -0.008 and +0.002 LSB at tt, slow and fast, -0.019 LSB at ss, -40 C, AVDD 3.6 V (0.30 V, four LSB a period), and every cycle shift was 0.
