Design review
=============

The plan was reviewed before design by working concrete cases through it, and was reviewed again later for the logic's reset behaviour and, after the first complete converter, for its corners, margins and CI time. Rows R18 to R20 are disagreements between the converter's model and the transistors. Rows R21 to R27 come from a review of the comparator's and the sampler's netlists before they are drawn, rows R28 to R32 from a review of continuous operation, frame after frame, rows R33 to R39 from the review of the servo across resets and of the smaller repairs that followed it, and rows R40 to R48 from the drawing of the comparator and the sampler and a review of the drawn ramp core and of the project's own rule script. Each finding below gives the failing case, its severity, the fix, and the test or run that covers it. A run named as ``signoff sim BENCH`` is a run of the project's configuration ``signoff/poiram.toml``, in which every drawn block is the netlist extracted from its layout and every other block is its schematic. The ramp core was drawn first, and the preamplifier, the latch, its clock shifter and the sampler from row R40 on. Figures from before the ramp core was drawn are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - ``rst`` fell four periods before counting began, so the servo set VRT 1027 periods after the ramp began and the codes near both ends were off by 3 to 4 LSB.
     - high
     - ``rst`` falls on the edge that is count 0 and C2 is sampled exactly 1023 periods later. The latency constant covers only the comparator pipeline.
     - ``tests/test_ctrl.py`` (1023 periods from ``rst`` falling to ``samp`` falling), ``ctrl_cosim`` (``ramp_periods = 1023`` through the bridges), ``convert`` and ``convert_full``.
   * - R2
     - With a small hold capacitor, the preamplifier's tail follows the ramp and couples through the held-side device onto C_H, which moves ``vhold`` by several LSB before the crossing.
     - high
     - C_H of 4 pF and the pair's wells on AVDD. These left 1.17 LSB at 0.55 V, so each pair branch now has a limiter that keeps about 5 uA in the held-side device, and drain cascodes hold the pair drains still.
     - Rows ``hold_coupling_055`` (``convert``, every corner) and ``hold_coupling_160`` (``convert_full``, tt), each within 0.3 LSB. ``convert`` also prints ``vhold_change_030_lsb``.
   * - R3
     - The textbook bottom-plate integrator is non-inverting here, so the error grows by 1.7 each frame and vctrl runs to the rail.
     - high
     - During ``xfer`` the ramp-side plate of C2 meets the inverting input and the bottom plate returns to VRT. ``sbot`` opens the bottom plate first.
     - ``servo_step``, with rows ``servo_sign_high`` and ``servo_sign_low``: the ramp node held 20 mV above VRT moves vctrl by -6.81 mV and 20 mV below by +6.53 mV at tt, toward lock at all three corners. The planted fault ``servo_transfer_plate`` (the transfer switch on the bottom plate) turns both rows to -0.33.
   * - R4
     - The converter could not be preset, since ``rst_n`` reset the integrator, and relocking from VRT would have cost 13 to 50 CPU minutes a corner.
     - high
     - ``servo_init`` is its own port. ``rst_n`` leaves the integrator alone. The ``convert`` bench trims the lock point on the ramp core, presets C1 with ``.ic`` and converts from the reset state.
     - ``convert`` and ``convert_full`` print the CPU time of each conversion. Figures are in ``doc/notes/convert_cpu_time.md``.
   * - R5
     - The op-amp's random offset adds straight to the top of the ramp, about 2.4 mV sigma with 20 um² devices.
     - medium
     - Input pair of 144 um² a device and long mirror loads.
     - A 40-sample fixed-seed mismatch run of ``opamp_loop`` at tt gives 0.88 mV sigma. ``servo_lock`` (trimmed preset, six frames) runs 40 fixed-seed samples at tt in CI with the row ``servo_lock``: every sample within 4 mV, sigma 0.93 mV, worst +2.07 mV (schematic, ``doc/notes/servo_lock_mismatch.md``).
   * - R6
     - The preamplifier's ramp-side device changes the ramp capacitance by about 14 fF when it turns off, about 1.1 mV of INL on a 4.6 pF ramp.
     - medium
     - C0 of 8 pF. The ramp INL bench loads the ramp with the real preamplifier, its other input at mid-span.
     - ``ramp_inl``: 0.10, 0.13 and 0.05 mV at tt, slow and fast on the schematic core, against 0.42 to 0.46 mV with the first preamplifier, and 0.13, 0.16 and 0.18 mV on the extracted core. The branch limiters keep the ramp-side device on with at least 5 uA, so it never turns off.
   * - R7
     - At 0.30 V the PMOS pair stays saturated only with its drains below 0.8 V, so diode loads cap the gain near 4 and the comparator offset would reach 5.6 mV sigma.
     - medium
     - Diode loads with cross-coupled devices for a gain of 10 to 11 over the span. The headroom row is judged at both ends of the span.
     - ``preamp_headroom`` (102 mV least margin, at fast), ``comp_offset`` at 0.30 V (3.59 mV sigma over 40 samples).
   * - R8
     - ``poiram_ls_down`` inverts, so a latch output that is high for a ramp above ``vhold`` would reach the logic low and every input would convert to 0.
     - medium
     - ``comp`` is 1 when the ramp is above ``vhold``. The down-shifter is driven from ``out_b``.
     - ``comp_polarity`` at every corner, with the ramp 5 mV above and below ``vhold``: 0 wrong decisions.
   * - R9
     - An input at or below VRB gives 0 minus the latency, which wraps to about 1020. An input above VRT leaves the code stale.
     - medium
     - The first L observations are ignored, the code saturates at 0 and 1023, and ``valid`` strobes once every frame.
     - ``tests/test_ctrl.py`` with ``comp`` high from count 0 and never high. On transistors, ``convert`` converts 0.20 V to code 0 with its strobe at every corner (row ``out_of_span_low``), and ``make out-of-span`` converted 1.80 V to code 1023 with its strobe at tt (``doc/notes/out_of_span.md``).
   * - R10
     - A 1 us clock stop or a reset at the fast corner leaves several frames more than 4 LSB off while ``valid`` still strobes.
     - medium
     - ``valid`` is low for 16 frames after ``servo_init``. The clock must run while ``rst_n`` is high, and ``servo_init`` must be pulsed after a clock stop.
     - ``tests/test_ctrl.py`` (one frame of ``srst``, then 16 frames without ``valid``). ``make clock-gap`` (``servo_clock_gap`` at tt, schematic): after a 1 us stop at count 500 and a ``servo_init`` pulse, the ramp end is back within 4 mV at the sixth conversion. The frame that holds the stop still strobes ``valid`` with its ramp 147 mV high (``doc/notes/servo_clock_gap.md``).
   * - R11
     - The up-shifter is weakest at ss, -40 C, DVDD 1.08 V with AVDD 3.6 V, a crossing that no locked corner runs.
     - medium
     - ``poiram_ls_up`` is sized at that crossing with 2.3 times the pull-down width at which it stops toggling.
     - ``signoff sim signoff/poiram.toml ls_up_crossing --corner slow --at vdd=3.6``: 1.45 ns delay, 58.7% duty.
   * - R12
     - A logic reset during a ramp started the recovery at R0, so the next transfer fed a partial-ramp sample to the locked servo. The next ramp ended about 0.5 V high, and several frames were wrong while ``valid`` kept strobing.
     - high
     - Reset parks the sequence in the R32 state (``rst``, ``trk``, ``samp`` and ``sbot`` high, ``xfer`` and ``src_en`` low), so no transfer precedes the first full ramp. After a reset long enough for C1 to droop, ``servo_init`` must be pulsed.
     - ``tests/test_ctrl.py`` (``rst_n`` asserted at count 512: R32 state at once, no ``xfer`` before the next full ramp, that frame converts), ``ctrl_cosim`` (``reset_state_ok = 1``, ``xfer_after_reset = 0``).
   * - R13
     - CI took 32 minutes at the landing and 26 minutes in a clean clone on 8 cores, against the aim of 30, and ``servo_settle`` (24 to 25 CPU minutes a corner) set it alone. The extracted benches and faults would add to it.
     - medium
     - ``servo_settle`` runs the logic's clock as digital events with an analog breakpoint ahead of every edge, and stops after the 16th sample. The conversion deck integrates by the trapezoidal rule.
     - ``.ci/run`` in a clean clone: 21.6 minutes on 8 cores. ``servo_settle`` took 5 to 6 CPU minutes a corner on the schematic core, within 0.05 mV of the previous deck at tt. ``convert_full`` took 8 CPU minutes on a quiet machine and 11.8 minutes under the CI run's load. Recorded in ``doc/notes/ci_time.md``.
   * - R14
     - The comparator offset sigma of 3.59 mV from 40 samples left 10% to the 4 mV limit, about the standard error of a 40-sample sigma, and only the held input of 0.30 V was judged.
     - medium
     - None needed. 200 fixed-seed samples at 0.30 V gave 3.13 mV and 40 samples at 1.60 V gave 3.10 mV (tt, schematic), so the preamplifier keeps its size.
     - ``make comp-offset-200``, recorded in ``doc/notes/comparator_offset.md``.
   * - R15
     - The varactor was trimmed on the schematic core, where it corrects about 14 fF on 8 pF. The drawn core adds junction and wire capacitance of the same order on the ramp node, so the trim no longer holds there (0.217 mV at tt on the first extracted core against 0.096 mV on the schematic).
     - medium
     - The varactor was resized to 2.5 um by 2 um and moved to the second divider tap on the extracted core.
     - ``signoff run signoff/ramp_core.toml`` (extracted): 0.127, 0.161 and 0.185 mV at tt, slow and fast, and 0.323 mV at tt with the varactor removed in a scratch copy. Recorded in ``doc/notes/ramp_varactor_size.md``.
   * - R16
     - The held-voltage change was judged at 0.55 V at every corner but at 1.60 V only at tt, while it grows with the input. A sweep over the span put the worst case at the top of the span at fast, 0.316 LSB at 1.75 V against the 0.3 LSB bar.
     - medium
     - C_H of five 1 pF units (5 pF).
     - ``hold_coupling`` with the row ``hold_coupling_top`` at 1.75 V at every corner: 0.177, 0.127 and 0.254 LSB at tt, slow and fast. The sweep is in ``doc/notes/hold_coupling.md``.
   * - R17
     - Without mismatch the 16th ramp ended 1.36 mV below VRT at fast, so with the op-amp's 0.88 mV sigma three sigma reached about 4.1 mV against 4 mV. Every switch pair turns its NMOS off last, because ``poiram_ls_up`` switches its inverted output first. The charges of the bottom-plate and ramp-side switches nearly cancel, but their balance swings by 0.8 mV either way over the corners, and the transfer switch's charge left on the plate takes 1.1 to 1.7 mV off the ramp end.
     - medium
     - The transfer switch opens after the bottom-reset switch, through two slow inverters. The sampling switches are half as wide (0.7 um NMOS, 0.5 um PMOS), and the transfer switch is 0.9 um wide so that its charge balances the op-amp's systematic offset.
     - Separation runs with one part ideal, in ``doc/notes/servo_systematic_error.md``. ``servo_settle`` (schematic): -0.017, +0.794 and -0.181 mV at tt, slow and fast, against -0.608, +0.592 and -1.364 mV before. Phase margin 79.0, 82.9 and 75.5 deg.
   * - R18
     - The model's first ramp INL at tt was 0.33 mV against the extracted core's 0.127 mV, and its error bowed the other way. It took the ramp node's capacitance from a small-signal run at 1 MHz, where the preamplifier's input adds 6 to 8 fF above 1.2 V. That part falls away below about 100 kHz and vanishes with the preamplifier's ramp-side input moved off the ramp node, and the ramp, at 0.147 V/us, only sees the low-frequency value.
     - medium
     - The model's block deck reads the capacitance at 10 kHz, where it no longer depends on frequency.
     - ``model`` at tt, slow and fast: the model's INL within 0.007, 0.014 and 0.026 mV of the transistors, and its error curve within 0.019, 0.019 and 0.028 mV. Recorded in ``doc/notes/model.md``.
   * - R19
     - The plan has the varactor make up for the source's output conductance. On the extracted core the cascoded source loses only 3.3 to 4.2 ppm of its current from VRB to VRT, so doubling its conductance moves the ramp by about 1 uV. The bow of 0.29 to 0.36 mV without the varactor comes from the ramp node's other capacitance, which changes by about 13 fF over the span (junctions, wiring and the preamplifier's input). No comparison with the transistors can therefore tell a doubled output conductance from the right one.
     - low
     - None needed in the circuit, since the varactor is trimmed on the extracted core and corrects whatever sets the bow. The model's own rows are aimed at the capacitance, and the new row ``source_current_loss`` (at most 100 ppm, ``ramp_node`` bench) holds the output conductance directly.
     - ``model`` prints ``double_conductance_end_mv`` and ``double_varactor_end_mv`` at every corner. The fault ``bias_cascode_gate_low`` (vcas on avss) raises the loss to 593 to 792 ppm and is caught by ``source_current_loss``.
   * - R20
     - The model's servo locks the ramp end 0.45, 0.35 and 0.48 mV below VRT at tt, slow and fast, from the servo's step at zero error in ``servo_step``, where a source holds the ramp still at VRT. In ``servo_settle`` the 16th ramp ends 0.02, 0.79 and 0.18 mV from VRT (extracted core, schematic servo). The difference, 0.5 to 1.1 mV, is not explained yet. In the converter the ramp still rises while C2's switches open, which ``servo_step`` does not reproduce, but this was not separated by a run.
     - low
     - None yet. Both figures lie well inside the 4 mV limit, and the model's servo is used only for the settling curve and the code density, where a common offset of the ramp's end changes neither DNL nor INL.
     - ``model`` (``servo_offset_mv``, ``settle_16_mv``) against ``servo_settle``. Recorded in ``doc/notes/model.md``.
   * - R21
     - The first release drew 284 uW from AVDD over a frame at tt against the plan's 200 uW: the preamplifier 84 uW, the latch 61 uW and its clock shifter 63 uW. With the clock stopped the latch and the shifter draw under 1 nA, so their share is charge per clock edge.
     - high
     - The latch evaluates while its clock is low and takes it from a new cell, ``poiram_ls_clk``: the ``poiram_ls_up`` circuit with only the output inverter that the latch uses, placed beside the latch (5 fF of clock wire). The latch has lost its own clock inverter, so its port is ``clk_b`` where the plan's Blocks table has ``clk``. The latch's devices are narrowed, and the preamplifier's tail is 13 units of a reference of two units, fed 2 uA by the bias. The bias replica and the gated latch clock were not needed.
     - ``convert_full`` at tt with the rows ``power_budget`` (176.9 uW, 200 uW), ``preamp_power`` (56.4 uW, 60 uW), ``latch_clock_power`` (44.7 uW, 50 uW) and ``bias_power`` (25.0 uW, 30 uW). ``comp_polarity`` with ``latch_delay`` (at most 4.5 ns: 1.58, 2.04 and 1.55 ns at tt, slow and fast), ``ls_up_crossing`` with ``clock_shifter_delay`` and ``clock_shifter_duty`` (1.16 ns and 54.5% at slow with AVDD 3.6 V). Recorded in ``doc/notes/comparator_power.md``.
   * - R22
     - The preamplifier's ratios could not be drawn as matched units: the branch limiters (50 fingers of 8 um) copied XML0 (6 fingers of 10 um), and the cross-coupled loads (2.67 um) were two thirds of the diode loads (4 um). The limiters' current sets both the offset and the hold coupling, and the load ratio sets the gain.
     - medium
     - Every ratio in the comparator and the sampler that matters is a count of one unit device: the tail 13 units of the 4 um by 2 um reference device, the limiters 37 units of XML0's 10 um by 1 um finger against its 4, the loads 3 and 2 units of 1.33 um by 7.5 um, C_H five 1 pF MIM units, and each sampler dummy one finger of its switch.
     - ``comp_offset`` at tt, 40 samples: 2.97 mV sigma, held by the row ``comparator_offset_margin`` (3.6 mV). ``make comp-offset-200``: 2.80 mV over 200 samples at 0.30 V and 2.69 mV over 40 at 1.60 V. ``preamp_headroom`` 110 mV least margin, at fast. ``hold_coupling`` below R16's bar (R26).
   * - R23
     - ``poiram_ls_up`` returned its DVDD input inverter to ``avss`` and ``poiram_ls_down`` its NMOS, while the macro has a ``dvss`` port, so a logic ground bounce would reach the shifters' input threshold without a path of its own.
     - medium
     - Both shifters and ``poiram_ls_clk`` have a ``dvss`` port, brought to the macro's ``dvss``. ``poiram_ls_down`` keeps an ``avss`` port for its NMOS body, which is the substrate, so its ports are ``in out dvdd dvss avss`` where the plan's table lists ``in out dvdd dvss``. Every bench ties ``dvss`` to ground through 1 Ohm and supplies DVDD from ``dvss``.
     - ``ls_up_crossing`` at slow with ``dvss`` 50 mV above and below ``avss`` (``--at dvss_shift=0.05`` and ``-0.05``): clock shifter delay 0.93 and 1.25 ns, duty 52.6% and 54.3%, control shifter delay 1.31 and 1.59 ns. ``comp_polarity`` at slow, the same shifts: 0 wrong decisions, 1.94 and 2.19 ns. Recorded in ``doc/notes/logic_ground.md``.
   * - R24
     - The sampler's pedestal was neither measured nor modelled. On the plain gate it was -0.66 LSB at 0.25 V and +0.27 LSB at 1.75 V at tt, and it bent where the PMOS takes over, a bow of 0.234 LSB at fast.
     - medium
     - A charge dummy of one switch finger on each side of the gate, on the opposite phase. The model adds the measured pedestal to the held input.
     - ``sh_pedestal`` with the rows ``pedestal_bow`` (0.25 LSB: 0.023, 0.020 and 0.044 LSB at tt, slow and fast), ``pedestal_peak`` (1 LSB: 0.213, 0.147 and 0.260 LSB) and ``track_settling`` (0.1 LSB). ``model`` prints ``pedestal_bow_lsb``. Recorded in ``doc/notes/sampler_pedestal.md``.
   * - R25
     - The converter's transfer was judged on transistors at three inputs only (0.30, 0.55 and 1.60 V), so no run showed the transfer's shape over the span, and the model's code-density INL had nothing on transistors to stand beside.
     - medium
     - A ``transfer`` bench converts ten inputs off a regular grid, from 0.27 V to 1.71 V, in the whole converter at tt, slow and fast, and ``make transfer`` runs it outside CI with the model's codes for the same inputs beside it.
     - ``make transfer``: every code within 2.76 LSB of ideal, endpoint INL peak -0.69, -0.47 and +0.74 LSB at tt, slow and fast. At tt the codes are the model's plus one. At slow and fast 9 of 20 levels lie 0.55 to 0.94 LSB from the model's INL, a whole code of quantization of a comparator delay and a hold coupling that the model lacks; they stay listed in ``signoff/pending``. Recorded in ``doc/notes/transfer.md``.
   * - R26
     - The comparator benches held the ramp's other input on an ideal 4 pF capacitor while C_H is five 1 pF MIM units, loaded the comparator with wires other than the converter's, and the co-simulated logic drove the level shifters from ideal sources.
     - low
     - ``comp_offset``, ``comp_polarity``, ``preamp_headroom`` and ``hold_coupling`` hold ``vhold`` on five MIM units and carry the converter bench's wire loads. The control bits reach the shifters through the kit's ``sg13g2_buf_1``. Each block's power comes from ``convert_full`` itself, through a measurement copy of the top.
     - ``hold_coupling`` at 1.75 V: 0.168, 0.120 and 0.239 LSB at tt, slow and fast (0.3 LSB). ``ctrl_cosim``, ``servo_settle``, ``convert`` and ``convert_full`` with the drivers, in ``doc/notes/control_drivers.md``; the power split in ``doc/notes/block_power.md``.
   * - R27
     - The input-referred noise estimate left out the latch, whose input pair integrates its own noise over the regeneration window.
     - low
     - The ``noise`` bench runs ``.noise`` of the latch's pair at its evaluating operating point with its drains held at mid-integration, integrates it over the window from the clock edge to regeneration, and divides it by the preamplifier's gain squared. It is labelled an estimate, since ngspice has no periodic noise analysis. The model takes the same latch part into its comparator noise.
     - ``noise`` with the row ``input_noise_margin`` (300 uV at every corner): 248, 214 and 270 uV rms at tt, slow and fast, of which the latch 144, 115 and 157 uV. Recorded in ``doc/notes/latch_noise.md``.
   * - R28
     - Every conversion bench converted the first frame after a DC operating point, with the ramp and the comparator at rest. Frame after frame the first release failed: its limiter gate ``glim`` hung from the tail, rode up with the ramp to about 1.76 V, and after the reset only about 1 uA pulled it back across 0.9 pF of gates, about 4 us at tt against 640 ns to count 0. Both limiters then carried equal currents, the latch chattered, and in a copy of the conversion deck that read the second frame 0.30 V converted to code 0 at tt, slow and fast. A full-span input step also let ``vhold`` drift by 0.81 LSB while ``glim`` recovered.
     - high
     - The limiter gate hangs from ``s2r``, a one-finger replica of the held-side device with its own 1 uA, which only the held input moves. The limiters are 16 units of 2.4 um by 0.9 um with their wells on the tail, so ``glim`` follows an input step within the tracking cycles, and bleeds of about 50 nA keep the pair drains defined above the crossing. Every conversion now starts in the R32 state with the ramp at VRT and ``vhold`` at the previous input, and converts through the converter's own 32-cycle recovery. ``convert`` adds the step from 1.75 V to 0.30 V, and ``convert_full`` converts 1.60 V after 0.25 V and then 0.30 V in the next frame with nothing preset, at every corner. The ports of ``poiram_preamp`` are unchanged.
     - ``comp_recovery`` with the rows ``comparator_recovery`` (worst +0.003, -0.008 and +0.002 LSB at tt, slow and fast against 0.2 LSB; the first release gave -33.9 LSB at 0.30 V at tt), ``comparator_recovery_crossing`` (-0.019 LSB) and ``comparator_recovery_cycles`` (0); the fault ``preamp_limiter_bias_on_tail``. Offset sigma 2.64 mV (40 samples), noise estimate 269 uV at fast, preamplifier 56.9 uW at tt. ``convert`` and ``convert_full`` with the rows ``step_down_030``, ``step_down_030_hold``, ``step_up_160``, ``hold_coupling_160``, ``next_frame_030`` and ``next_frame_030_hold``: every conversion 1.3 to 2.4 LSB from ideal and every ``vhold`` change 0.036 to 0.130 LSB at tt, slow and fast, in the CI run on commit 48fbd0b. Recorded in ``doc/notes/comparator_recovery.md`` and ``doc/notes/convert_frame_after_frame.md``.
   * - R29
     - The preamplifier's ramp-side input capacitance is larger while the ramp is above the held input, so the servo locks the ramp's charge to the last frame's input, and the first frame after a step from 0.25 V to 1.60 V read 1.60 V 0.82 LSB low at tt. The trim search loaded the ramp with the preamplifier held at mid-span whatever the previous input.
     - medium
     - The trim search holds the previous frame's input on the preamplifier, and ``scripts/convert.py`` measures the lock's effect on the ramp core at every corner. The model still takes the capacitance at a held input of 1.0 V, listed in ``signoff/pending``.
     - ``convert`` (``lock_shift_175_030_lsb``: +0.02 LSB) and ``convert_full`` (``lock_shift_160_lsb``: -0.39, -0.32 and -0.47 LSB at tt, slow and fast, against 0.82 LSB found at tt on the first release), with the step rows of R28.
   * - R30
     - The first wording of the recovery criterion (gain within 10% and offset within 0.2 LSB at count 0) named no held input, missed a change of the comparator's delay (1 ns is 0.1 LSB), left out the two-step mode's four-times slope and the first frame after ``rst_n``, and tied the 10% to no budget.
     - medium
     - The measure is the shift of the decision on the real slope against a run from rest, at most 0.2 LSB, with the held input at 0.25, 0.30 and 1.75 V, at one and four LSB a period, at every corner and at ss, -40 C, AVDD 3.6 V, after 32 cycles of recovery.
     - ``comp_recovery`` (R28).
   * - R31
     - At slow a conversion of 1.234 V in the deck of ``make transfer`` stopped a few cycles after its crossing, 7.107 us in, with the time step collapsed on ``xtop.rst``.
     - medium
     - The conversion deck sets ``gmin=1e-13``. The node named is only the one with the largest error there. A current tolerance of 0.1 pA also ran 1.234 V through at slow but stopped 0.55 V at fast, so it was not kept.
     - The 1.234 V deck at slow in a clone of commit 8a84663 stopped at 7.107 us as it stood and gave code 673 with ``gmin=1e-13``. 1.234 V is among the levels of ``make transfer``. Recorded in ``doc/notes/unfinished_conversion.md``.
   * - R32
     - With the preamplifier of R28, the ``noise`` bench's operating point for the latch's ``.noise`` failed at slow through gmin stepping, source stepping and ngspice's transient fallback, which had carried it before.
     - low
     - The noise deck sets ``rshunt=1e12``, as the conversion deck does, and its operating point converges at every corner without the fallback.
     - ``noise`` at tt, slow and fast.
   * - R33
     - An ``rst_n`` while ``xfer`` is high (R2 to R29) dropped ``xfer`` and raised ``samp`` and ``sbot`` on the same instant. The up-shifter's rising edge is 0.68 ns (tt) to 1.04 ns (its crossing) faster than its falling one, so C2 met the ramp at VRB while its plate was still on the summing node. vctrl ended 51 to 78 mV high, the ramp's top 107 to 164 mV high, and 1.60 V read 65 to 100 LSB low in the first frame with ``valid`` high.
     - high
     - Reset is break-before-make for C2. ``xfer``, ``samp`` and ``sbot`` all fall on ``rst_n``, the sequence parks at R32, and ``samp`` and ``sbot`` rise on the first edge after the synchronised release. The co-simulation wrapper still passes ``samp`` and ``sbot`` inverted, so that the operating point sees C2 on the ramp and on VRT.
     - ``tests/test_ctrl.py`` case "reset during the transfer" (``rst_n`` at R10, reset state at once, ``samp`` and ``sbot`` on the third edge after release, no ``xfer`` high with either at any time). ``servo_reset`` with the row ``servo_reset_transfer``: a transfer cut at R10 against a whole one, with the ramp ending 3.1 mV below and 4.9 mV above VRT, -0.112 to +0.113 mV at tt, slow and fast against 0.5 mV in the CI run on commit 41f2add. The fault ``ctrl_reset_make_before_break`` gave +48.4 and +48.5 mV at tt. ``ctrl_cosim`` (``reset_state_ok``). Recorded in ``doc/notes/reset_during_transfer.md``.
   * - R34
     - ``rst_n`` clears the start-up state (``srst``, a pending ``servo_init`` and the 16 settling frames), so a reset during start-up released codes from a servo that had settled only partly. During a long reset the integrator drifts, and the first frame after a reset has only 32 cycles of recovery.
     - medium
     - The port table, the README and the datasheet say to pulse ``servo_init`` after an ``rst_n`` that falls during the settling frames or lasts over 1 ms. The logic is unchanged, so a reset still brings it to one known state. The recovery criterion of R30 holds in 32 cycles.
     - ``tests/test_ctrl.py`` case "reset in a settling frame" (``rst_n`` in the fifth settling frame, then ``servo_init``: no ``valid`` before the integrator reset, 16 frames without ``valid``, then a code). ``make reset-drift``: vctrl drifts by -0.558 mV over 1 ms at fast and 85 C and by +0.010 mV at tt. Recorded in ``doc/notes/reset_and_start_up.md``.
   * - R35
     - The codes sat 1.3 to 2.4 LSB above the ideal ones at every corner. The logic's latency of 3 counted the latch and the two synchroniser stages but not the preamplifier's delay on a ramp of one LSB a period.
     - medium
     - ``comp_recovery`` prints ``delay_periods``, the time from the ramp passing the held input to the preamplifier's decision: 2.87, 3.04 and 2.72 periods at tt, slow and fast at 0.30 V. ``LATENCY`` is 5, which takes two whole periods back and puts the mean error between -0.6 and -0.1 LSB. The 0.20 V row stays at code 0.
     - ``convert`` and ``convert_full`` in the CI run on commit 41f2add: every conversion 0.7 LSB below to 0.4 LSB above the ideal code at tt, slow and fast (0.30 V gives 34 against 34.1, 0.55 V 204 or 205 against 204.6, 1.60 V 920 against 920.7), and 0.20 V gives 0. ``tests/test_ctrl.py`` at latencies 5, 3 and 7, ``logic_flow``. Recorded in ``doc/notes/code_offset.md``, with the steps to measure a drawn comparator again.
   * - R36
     - The ``noise`` bench took the comparator's part with the preamplifier's inputs at 1.0 V, but its gain, and so the latch's share, moves with the held input.
     - low
     - The preamplifier's ``.noise`` runs at six held levels from 0.25 V to 1.75 V, and ``noise_estimate.py`` takes the level where the comparator's part is largest. In the runs so far that is 1.75 V at every corner, where the gain is 1.7 to 2.4% under its value at 1.0 V. The gain at 0.25 V came out no lower than at 1.0 V.
     - ``noise`` with the row ``input_noise_margin``: 245.5, 212.2 and 271.6 uV at tt, slow and fast in the CI run on commit 41f2add, about 3 uV above the figures at 1.0 V. Recorded in ``doc/notes/latch_noise.md``.
   * - R37
     - The latch's ``.noise`` operating point converged at slow only through ngspice's transient fallback (R32), because with the pair's drains held the latch's regenerative nodes ``xa`` and ``xb`` see nothing but leakage.
     - low
     - The noise deck ties ``xlat.xa`` and ``xlat.xb`` to ground through noiseless 1 TOhm resistors. A ``.nodeset`` at the symmetric point did not help, since it only moves the starting point of nodes without a DC path. With the ties the latch alone converges on the first Newton pass at every corner, and every operating point of the deck converges through dynamic gmin stepping with no transient fallback.
     - ``noise`` at tt, slow and fast, each corner's log read for gmin stepping, source stepping and transient operating points. Recorded in ``doc/notes/latch_noise.md``.
   * - R38
     - ``flow/poiram_ctrl/constraint.sdc`` assumed 2.0 ns from the clock to ``comp``. The benches give 1.04 ns in the clock shifter and 2.04 ns from the latch clock to ``comp``, 3.1 ns at slow and 3.4 ns with ``dvss`` 50 mV low.
     - low
     - ``comp`` has its own maximum input delay of 4.0 ns, which covers each part's worst crossing with ``dvss`` low (3.6 ns) and leaves about 0.4 ns for the wire to the logic. ``rst_n`` and ``servo_init`` keep 2.0 ns, and every input keeps a minimum of 0.1 ns.
     - ``logic_flow``: setup slack 5.28 ns at slow (worst path from ``comp``), hold slack 0.060 ns at fast, no route violations, in the CI run on commit 41f2add. Recorded in ``doc/notes/logic_input_delay.md``.
   * - R39
     - ``.ci/run`` installed its Python packages with pip into the system's ``python3``. On a current Debian, whose Python is externally managed (PEP 668), pip refuses, and CI stopped before any test.
     - low
     - ``.ci/run`` installs ``python3-venv``, creates ``build/venv``, installs the packages there and puts it first on PATH for every ``python3`` that make and the benches call. The README gives the two commands for a fresh machine.
     - The install lines of ``.ci/run`` with an empty HOME on Debian's ``python3`` 3.13.5 and on the development machine's 3.11.7, then ``make pytest`` under the venv. The whole ``.ci/run`` in a clean clone of commit 41f2add with an empty HOME, which created the venv, ended ``SIGNOFF PASS``. Recorded in ``doc/notes/python_environment.md``.
   * - R40
     - Only the ramp core was drawn. The preamplifier, the latch, its clock shifter and the sampler were simulated from their schematics with estimated wire loads (5 fF on each preamplifier output and on the latch clock, 20 fF on ``vhold`` and ``vin``).
     - high
     - Each of the four is drawn by a klayout.db script under ``layout/`` that asserts its matching from the drawn geometry and nets, has its own kind-analog configuration with one row on it alone, and gets its layout key in ``signoff/poiram.toml``, whose benches drop the estimated loads on their nets. The preamplifier's pair has eight fingers a side instead of seven, for its two-dimensional common-centroid array.
     - ``signoff/preamp.toml`` (``comparator_recovery``, +0.001 LSB worst), ``signoff/latch.toml`` (``latch_delay``, 2.53 ns worst), ``signoff/ls_clk.toml`` (``clock_shifter_delay``, 1.09 ns worst) and ``signoff/sh.toml`` (``hold_coupling_top``, 0.12 LSB worst): zero DRC errors, LVS match and ``SIGNOFF PASS`` for each, and every row of ``signoff/poiram.toml`` met with the blocks extracted, in the CI run on commit 148ec1f. Recorded in ``doc/notes/preamp_layout.md``, ``doc/notes/latch_layout.md`` and ``doc/notes/sh_layout.md``.
   * - R41
     - On the drawn preamplifier each output carries about 35 fF of wiring, and the comparator's delay on the ramp grows by 0.4 to 0.5 periods. The first drawing also ran ``inp`` beside ``inn`` (4.2 fF, 0.81 LSB more ``vhold`` change at 1.75 V) and the outputs 0.8 um apart (12.2 fF between them).
     - medium
     - ``inn`` leaves on the other edge and avss shields separate the inputs over the pair (0.73 fF left), and the output tracks are 1.6 um apart (6.1 fF). The latency of 5 is kept: with the extracted comparator the conversions sit 1.1 LSB below to 0.9 LSB above the ideal codes over the three corners, 0.1 LSB below on average, and a latency of 6 would put them about 1 LSB lower.
     - ``comp_recovery`` (``delay_periods`` 3.26, 3.47 and 3.07 periods at tt, slow and fast) and ``convert`` and ``convert_full`` on the extracted blocks in the CI run on commit 148ec1f, measured again as ``doc/notes/code_offset.md`` describes. ``hold_coupling_top`` 0.252 LSB at fast against 0.3.
   * - R42
     - With the latch and its clock shifter drawn, their AVDD power over a frame rose from 44.5 uW to 55.4 uW at tt, against the row ``latch_clock_power`` of 50 uW. Wiring on the shifter's cross-coupled nodes and on the latch clock switches 3.3 V every cycle, and coupling between the shifter's nodes, which swing in opposite directions, counts about twice.
     - medium
     - The shifter was redrawn with no Metal2 on its cross-coupled nodes and a 1.3 um channel, and the latch's output tracks were moved away from its clock track. Wider track spacing alone had saved 1.8 uW, and a shorter latch clock track that coupled unequally into the outputs gave 3 wrong decisions in 15 at fast and was dropped.
     - ``convert_full`` (``latch_clock_power``): 47.2 uW at tt in the CI run on commit 148ec1f. Recorded in ``doc/notes/latch_layout.md``.
   * - R43
     - With the latch and its clock shifter extracted, ``comp`` follows the clock by 4.25 ns at slow with ``dvss`` 50 mV low, over the 4.0 ns that the logic's constraint gave it.
     - low
     - ``comp`` has a maximum input delay of 5.0 ns.
     - ``logic_flow``: setup slack 4.29 ns at slow, hold slack 0.066 ns at fast, in the CI run on commit 148ec1f. Recorded in ``doc/notes/logic_input_delay.md``.
   * - R44
     - The drawn ramp core had no guard ring: the reset switch and its charge dummy, whose N+ is the ramp node, sat bare in the substrate, and the steering pair, whose drain is the ramp, shared an NWell with the reset inverter.
     - medium
     - A substrate guard ring surrounds the reset switch and its dummy, and the steering pair has a well and a tie of its own. The fault ``ramp_layout_dropped_tie`` now leaves the ring out.
     - ``signoff/ramp_core.toml`` (DRC, LVS, ``ramp_inl`` 0.22 mV worst), ``layout_rules`` with the fault, in the CI run on commit 148ec1f. Recorded in ``doc/notes/ramp_layout.md``.
   * - R45
     - The ramp core's centroid check took each mirror unit's role from the order string that placed it, so a swap of one A drain and one B drain in the wiring would have passed the check and LVS alike.
     - medium
     - The script connects the drawn metal stack with KLayout's netlist extraction and takes each unit's role from the net its drain reaches.
     - A copy of the script with one A drain and one B drain swapped stopped with the centroids at 68.04 and 61.04 um. Recorded in ``doc/notes/ramp_layout.md``.
   * - R46
     - The ramp core's rppd bank had no end dummies.
     - low
     - A dummy segment at each end, its heads shorted and tied to the bank's substrate tie, so LVS drops it.
     - ``signoff/ramp_core.toml`` (LVS match, ``ramp_inl``).
   * - R47
     - ``scripts/layout_rules.py`` measured the wide-metal parallel run edge pair by edge pair, so a run that a jog split was never measured whole (a Metal2 line 0.215 um from a 0.5 um line over two 0.9 um pieces gave 0), and it took any p+ Activ outside NWell as a tie, so a tie in an isolated p-well or an uncontacted p+ island hid an N+ area 30 um from the only real tie.
     - medium
     - The run is the union of the projections of every facing edge pair closer than the space, counted once for each pair of lines; a tie must be contacted to Metal1 and lie outside nBuLay. The script takes several blocks, and CI runs it on every drawn block.
     - ``tests/test_layout_rules.py`` with the jogged runs and the isolated and uncontacted ties, each just inside and just outside, and the combined figures in both orders. Recorded in ``doc/notes/layout_rules.md``.
   * - R48
     - With the drawn preamplifier in ``signoff/poiram.toml``, ``preamp_headroom`` found none of the devices that it probed by name, since the extracted netlist names them ``X0``, ``X1`` and so on and splits each by finger, and it printed a margin of 1e6 mV.
     - medium
     - The bench reads the operating point from probe devices of the same sizes, held at the extracted devices' terminal voltages, and stops when no margin was read. The planted fault ``preamp_limiter_bias_on_tail`` now changes the layout script as well as the schematic, so the extracted preamplifier carries it.
     - ``preamp_headroom`` on the extracted preamplifier: 123.6, 137.9 and 110.0 mV, as on the schematic. The fault gave a shift of 0.374 LSB at ss, -40 C, AVDD 3.6 V. Recorded in ``doc/notes/preamp_layout.md``.
   * - R49
     - Two faults rebuild the layouts (``preamp_limiter_bias_on_tail`` and ``ramp_layout_dropped_tie``), and signoff runs faults side by side. The kit's PCell library writes and deletes files of fixed names in the temporary folder as it loads, so two builds at once could delete each other's files; one did in the CI run of commit 120e289, and the fault counted as not caught.
     - medium
     - ``make layout`` gives each layout script a temporary folder of its own (``mktemp -d``) and removes it after.
     - Eight processes importing the library at once, three times: 3 of 24 failed with the shared folder and 0 of 24 with one folder each. The whole CI run on commit f1f0e80 caught all seven faults. Recorded in ``doc/notes/layout_build_race.md``.
   * - R50
     - ``signoff/long/poiram_long.toml`` kept the layout key of the ramp core alone after the preamplifier, the latch, its clock shifter and the sampler were drawn, so ``make crossings``, ``make transfer``, ``make out-of-span`` and ``make clock-gap`` would have simulated those blocks from their schematics, and without the estimated wire loads that had left the shared decks.
     - medium
     - The long configuration has the same five layout keys as ``signoff/poiram.toml``.
     - ``make crossings``, ``make out-of-span``, ``make clock-gap`` and ``make transfer`` on the drawn blocks (signoff's own line lists only undrawn blocks as schematics), each recorded in its note (``corner_crossings.md``, ``out_of_span.md``, ``servo_clock_gap.md``, ``transfer.md``).
   * - R51
     - ``servo_clock_gap`` read ``valid`` at R3, where a frame without a crossing strobed with the logic's latency of 3. With the latency of 5 the strobe moved to R5, so the deck saw no strobe at all and its count of strobes in frames off lock could not count one.
     - low
     - The deck finds each frame's strobe by its rising edge between the sample and the next frame's count 0.
     - ``make clock-gap`` at tt: the stop's frame strobes (``strobes_off = 1``), the settling frames do not, the 17th conversion does. Recorded in ``doc/notes/servo_clock_gap.md``.
