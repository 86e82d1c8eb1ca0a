# CI time

The whole `.ci/run` in a clean clone of the project, with an empty HOME, took 21.6 minutes on 8 cores (156 CPU minutes). Before the changes below, the landing's run had taken 32 minutes and a clean-clone rerun 26 minutes, against the specification's aim of 30 minutes, and `servo_settle` alone took 24 to 25 CPU minutes a corner.

The longest benches of that run, each timed from its run folder (wall time of one run while the machine ran up to eight simulations at once):

| bench | corner | time |
|---|---|---|
| `convert_full` | tt | 708 s (684 s CPU for the conversion itself) |
| `servo_settle` | slow, fast, tt | 497 s, 487 s, 485 s |
| `convert` | slow, tt, fast | 354 s, 303 s, 303 s |

`servo_settle` now runs the logic's clock as digital events, puts an analog breakpoint ahead of every clock edge and stops after the 16th sample (`doc/notes/servo_settle_cpu_time.md`). The conversion deck now integrates by the trapezoidal rule (`doc/notes/convert_cpu_time.md`). On a machine with few other runs, `servo_settle` took 5 to 6 CPU minutes a corner on the schematic core and 8.5 minutes at tt on the extracted core, and the 1.60 V conversion of `convert_full` took 7.6 CPU minutes plus about 25 s of trim. Under the full load of the CI run, `convert_full` took 11.8 minutes, the only bench over 10 minutes there.

The 40 mismatch samples of `comp_offset` (about 16 s each) and of `servo_lock` (about 1 minute each) are separate runs, so they spread over the cores. On 2 cores the same run would take about 80 minutes, so a machine with fewer cores needs `signoff run` with `-j` set to its cores and a longer wait.

With the converter's model, the ramp without its varactor and five faults added, the whole `.ci/run` in a clean clone took 22.0 minutes on 8 cores (158 CPU minutes). The `model` bench takes 4.3 to 4.6 CPU minutes a corner in ngspice (eight comparator offset samples of about 17 s each are the largest part), plus a few seconds of Python for the code density. `ramp_inl_novar` takes 17 to 26 s a corner and `ramp_node` about 15 s.

The control bits now reach the level shifters through `sg13g2_buf_1`, which made `ctrl_cosim`, `servo_settle` and `convert` 8 to 20% slower at tt in single runs on a loaded machine (see the note "Control bit drivers" for the runs), while `convert_full` did not move. With the latch's share, `noise` takes about 9 CPU seconds a corner instead of 4. Over the three corners that adds about 7 CPU minutes to a whole run, and `convert_full` is still the longest bench.

With the comparator brought under the power budget, its own margin rows and the sampler's pedestal bench, the whole `.ci/run` in a clean clone of commit 9f72d1b, with an empty HOME, took 17.2 minutes on 8 cores (122 CPU minutes), and ended `SIGNOFF PASS` for both configurations. For its first 5 minutes one other simulation ran beside it. `convert_full` took 431 CPU seconds for its conversion, and `sh_pedestal` adds under half a CPU minute over the three corners. A second whole run in a clean clone of commit b49db83, with nothing else running, took 16.5 minutes (120 CPU minutes) and gave every row the same figure.

With the comparator recovery bench, the conversions taken after a full frame, the input steps between frames and `convert_full` at every corner, the whole `.ci/run` in a clean clone of commit 48fbd0b, with an empty HOME, took 29.7 minutes on 8 cores (175 CPU minutes), with nothing else running, and ended `SIGNOFF PASS` for both configurations. `convert_full` now converts two frames at each corner: its conversion took 499, 464 and 452 CPU seconds at tt, slow and fast, plus about two minutes of ramp trims a corner. `convert` takes about 4 CPU minutes of conversions and about 3 of trims a corner. `comp_recovery` runs 24 times (18 at the corners and 6 at ss, -40 C, AVDD 3.6 V), 15 to 30 CPU seconds each, and its fault reruns the 6 runs of `comparator_recovery_crossing`. The signoff scheduler started the three `convert_full` runs late in the run, so the whole run ends about ten minutes after them and stands close to the 30 minutes. The first whole run of this change, on commit e7d5ec6, took 30.3 minutes and failed on `servo_settle` at fast and on the new fault, both mended before the run above.

With the reset bench `servo_reset` (six runs of about 40 CPU seconds and the same six again under its fault), the noise at six held levels and the conversion rows moved to the head of the project's own rows, the whole `.ci/run` in a clean clone of commit 41f2add, with an empty HOME, took 28.6 minutes on 8 cores and ended `SIGNOFF PASS` for both configurations. Three layout scripts with their DRC runs ran beside it on the same machine for most of the run. signoff starts each bench's runs in the order of the rows that need them. `convert_full` at slow and fast, which only the project's own rows need, now start 8.7 minutes into the run instead of 16.9 and end at 19.3 minutes, and the specification's part of the run ended at 23.6 minutes. The seven faults then took 3.6 minutes.

With the preamplifier, the latch, its clock shifter and the sampler drawn and simulated extracted, the whole `.ci/run` in a clean clone of commit 148ec1f, with an empty HOME and nothing else running, took 48.7 minutes on 8 cores and ended `SIGNOFF PASS` for all six configurations. That is over the 30 minutes aimed at. The extracted blocks add nodes and capacitors to every bench that holds them, and the conversion of `convert_full` took 648 to 684 CPU seconds a corner against 481 to 513 before, `convert` about 40% more, and `servo_settle` about 16 minutes of wall time a corner against 9. The specification's part of the run ended at 40.4 minutes, and the seven faults took 7.2 minutes, since the preamplifier's fault now rebuilds the layouts. The five block configurations run beside `signoff/poiram.toml` (`make signoff`) and ended within its first 20 minutes. A second whole run in a clean clone of commit 4a112a8, which changed only documents, plots and `signoff/pending`, took 45.7 minutes, ended `SIGNOFF PASS` for all six configurations and gave the same figures.

`convert_full` and `servo_settle` now need more than 10 CPU minutes a corner. Both hold rows of the specification (`convert_160`, `servo_settle`), which must stay in `signoff/poiram.toml`, so they were not moved to make targets. The time is open: the servo benches load the ramp with the whole extracted preamplifier, where a reduced load with the same input capacitance would serve, and the conversion decks could run with a coarser time step between the clock edges.

## Where the time of the drawn blocks goes

The landing run of commit 120e289 took 2633 s and failed on the layout build race of the note "Layout builds at once"; a whole `.ci/run` of the same commit in a clean clone on the CI machine, with an empty HOME and `CI=true`, failed the same way and took 44.5 minutes. Summing the wall time of each run folder of that run's `signoff/poiram.toml` gives 314 minutes on 8 cores, so the run is bound by CPU, not by the order of its runs. The largest benches, as that sum:

| bench | runs | wall time, summed |
|---|---|---|
| `servo_lock` | 40 | 77.0 min |
| `servo_settle` | 3 | 47.3 min |
| `convert_full` | 3 | 38.7 min |
| `convert` | 3 | 31.3 min |
| `comp_recovery` | 24 | 27.2 min |
| `comp_offset` | 40 | 26.1 min |
| `model` | 3 | 25.5 min |
| `ctrl_cosim` | 3 | 12.1 min |

The extracted preamplifier is the largest part. Magic extracts every finger of a multi-finger device as a device of its own, so the preamplifier's 20 schematic devices become 124 (102 fingers and 22 dummies), and ngspice evaluates each. Timed on one thread on a quiet machine, the nominal `servo_lock` run at tt took 111 CPU seconds on the netlist of CI, and 71.5 s with the preamplifier's parallel fingers joined back into one device each (a scratch copy of the run's netlist, made to measure this and not used elsewhere). Its lock error was 0.079 mV in both. ngspice's `rusage` gave 80% of that run's time to loading the devices. With the schematic preamplifier and the extracted ramp core, `signoff sim` of the same run took 66 s of wall time.

So the drawn preamplifier costs the benches that hold it about a third of their time, and no setting of the benches takes that back while each finger is a device. Fewer, wider fingers in the limiters (16 each) and the cascodes (10 each) would remove 36 devices, about 13% of the `servo_lock` run by the figures above; this was not drawn. `convert_full` and `servo_settle` stay over 10 CPU minutes a corner and hold the specification's rows `convert_160` and `servo_settle`, so they stay in CI, and the whole run stays over the 30 minutes aimed at.

With the layout build fix (note "Layout builds at once"), the whole `.ci/run` in a clean clone of commit f1f0e80, with an empty HOME and `CI=true` and nothing else running, ended `SIGNOFF PASS` for all six configurations and gave every row the same figure as the runs above. It took 52.2 minutes: the specification's part of `signoff/poiram.toml` 2590 s and its seven faults 476 s, against 2392 s and 208 s (the latter cut short by the failed build) in the run on commit 120e289.
