# Time step failures at clock edges

The first whole-circuit conversion (benches/convert.sp at tt, 25 °C) stopped with "timestep too small" within 3 to 40 cycles, always a few nanoseconds after a CLK edge. The message named npn13G2 instance XQA1, but the same run with plain diodes in place of the npn groups named the first diode, and the modulator bench of the loop filter alone stopped the same way at node clkh, so the named device was only the first one whose convergence test saw the failure. Options did not cure it (gear or trapezoidal, reltol 1e-4, chgtol, abstol, gmin, rshunt, minbreak, KLU and slower clock edges each moved the failure by some cycles).

A deck with the comparator alone reproduced it, and ngspice's debug output showed a node going to NaN while the StrongARM nodes discharged to 0 V at the end of a decision. The StrongARM core was needed for the failure, its strobe gating alone was not. With every 0.5 µm device of the comparator set to 1 µm the same deck ran 2000 cycles, where with 0.45, 0.5, 0.6 and 0.8 µm it failed within 500. Every hv MOS that was drawn at 0.5 µm (logic, shifters, control and switches) is now 1 µm long, and switches in signal paths were widened two times to keep their on-resistance. The same change, together with the dumper fix in doc/notes/dumper-floating.md and selft=0 on the npn (the kit's thermal network gave NaN in the temperature limiter), let the 128-cycle conversion at tt, 25 °C run to the end at reltol 1e-3.

Over the nine conversion runs about half still stopped at a clock edge, and reltol 1e-4 with minbreak 1 ns and rshunt 1e12 left three of nine stopping (slow_cold at -40 °C at its operating point, fast_hot at -40 °C and 125 °C) at about 9 CPU-minutes a run.

## 1. Slow logic and a supply ramp

A short run with every node saved showed logic nets slewing at up to 15 V/ns (StrongARM PA and PB, the DAC switch gates, the strobe). With a first step of about 1 ns at an edge, a device that turns on into a few fF moves its node by tens of volts in the first Newton iterate, and the kit's PSP model has no voltage limiting to pull it back. Every logic stage of escat_ctrl, escat_comp and escat_lshift_dn and the output inverters of escat_lshift_up are now long-channel (l = 4 to 20 µm), with 50 fF MIM on the StrongARM's PA, PB and S and on every stack node. With the shifter's mirror halves long as well, short runs at tt, 25 °C and 125 °C showed no logic net slewing faster than about 0.35 V/ns. Section 3 gives the reason the mirror halves are short again. A stack node of the old strobe NAND was seen at 6.9 V for one time point when RSTHB rose, which the stack capacitors remove. The CLK-to-BS delay grows to about 0.7 µs, well inside the 5 µs half period.

The conversion bench now ramps VDD and VDDD from 0 V in 5 µs with reset held, because slow_cold at -40 °C finds no operating point with the supplies up. Reset is released 47 µs after the ramp, once VREF's divider has settled, and CLK starts one cycle before the release. A tick source with corners every 100 ns up to 12 µs and every 250 ns up to 45 µs holds the step to tens of ns while the bias and the I_P loop start. Without it, steps of 100 to 500 ns stopped the start-up at 5.8, 7.4, 13.9 and 16.9 µs in short runs.

## 2. Recorded attempts

Each attempt was judged on the nine conversions (tt, slow_cold and fast_hot, each at -40, 25 and 125 °C) with `signoff sim signoff/escat.toml convert`. CPU seconds are user time on a machine shared with other ngspice runs. Attempt 3 ran with the front end as extracted from its layout, which the configuration switched to between attempts 2 and 3.

The table lists the settings of each attempt.

| Attempt | Circuit and bench |
|---|---|
| 1 | slow logic, non-overlapping reset phases, A2 follows VREF in reset (doc/notes/int1-reset-release-glitch.md), supply ramp, ticks to 12 µs, reltol 1e-3, trtol 50, tmax 1 µs, CLK from 15 µs |
| 2 | as 1, with tmax 0.25 µs, KLU and CLK from 45 µs |
| 3 | as 2, with the kit's p+ antenna diode from every switching net to its supply and ticks to 45 µs |

The next table gives the outcome of each run.

| Corner | Temp (°C) | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| tt | -40 | stopped at 696.85 µs, 1.9 µs after SWAP | finished, 307 s | stopped at 698.10 µs, 3.1 µs after SWAP |
| tt | 25 | finished, 330 s | finished, 313 s | finished, 452 s |
| tt | 125 | stopped at 1185.88 µs, 0.9 µs after CLK rose | stopped at 485.71 µs, 0.7 µs after CLK rose | finished, 440 s |
| slow_cold | -40 | finished, 354 s | finished, 328 s | finished, 489 s |
| slow_cold | 25 | stopped at 16.86 µs, start-up | stopped at 16.90 µs, start-up | finished, 429 s |
| slow_cold | 125 | finished, 294 s | finished, 272 s | finished, 404 s |
| fast_hot | -40 | not run | stopped at 697.12 µs, 2.1 µs after SWAP | finished, 474 s |
| fast_hot | 25 | not run | finished, 321 s | finished, 467 s |
| fast_hot | 125 | not run | finished, 321 s | not run |

Three kinds of stop are left. The start-up stops were steps of 0.45 µs while the I_P loop was still settling at 2.5 V, and the longer tick train removed them in attempt 3. The stop 0.7 µs after a rising CLK edge at tt, 125 °C was the set-reset latch of the comparator regenerating with 40 to 50 ns steps, close to its own regeneration time, where the implicit step's Jacobian is singular. The stops 2 to 3 µs after the SWAP edge lie in the I_P loop's recovery from the swap, in the front end and A1. None of them began in the first nanoseconds of a CLK edge, where every stop of the earlier runs began.

The 128-cycle run at tt, 25 °C takes 313 CPU-s in attempt 2 and 452 CPU-s in attempt 3, against 4 CPU-minutes set for it. About 110 time points a cycle remain at trtol 50, at 4.2 Newton iterations each and 3.9 ms an iteration, 80 % of it in the PSP and r3_cmc loads of about 330 OSDI instances. Tighter truncation (trtol 7) needs about 320 points a cycle.

## 3. Final circuit

The long devices in the mirror halves of escat_lshift_up gave CH 176 ns of duty error at tt, 25 °C (278 ns at slow_cold, 152 ns at fast_hot, benches/clock_path.sp), against the 50 ns that A1's residual offset allows. The mirror halves and the VDDD input inverter are back at 1 µm with no edge capacitors, and only the shifter's output inverters stay long. The clock path bench then gives 33, 38 and 35 ns at the three corners, and CH's high and low times differ by 16 ns in the conversion at tt, 25 °C. The nine conversions were run once more on this circuit (front end extracted), with the deck of attempt 3.

The table gives the outcome of each run of the final circuit.

| Corner | Temp (°C) | Outcome | count | error_c | readout_error_c | int1_swing_v | mu | CPU-s |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | finished | 39 | -0.107 | -0.321 | 0.437 | 0.2990 | 469 |
| tt | 25 | finished | 66 | -0.327 | -0.538 | 0.514 | 0.5185 | 468 |
| tt | 125 | finished | 92 | -0.484 | -0.815 | 0.740 | 0.7185 | 443 |
| slow_cold | -40 | finished | 38 | -1.215 | -0.480 | 0.363 | 0.2942 | 426 |
| slow_cold | 25 | stopped at 14.63 µs, start-up | | | | | | 20 |
| slow_cold | 125 | finished | 92 | -3.013 | -0.889 | 0.565 | 0.7147 | 417 |
| fast_hot | -40 | stopped at 1295.000 µs, on a rising CLK edge | | | | | | 507 |
| fast_hot | 25 | finished | 67 | 0.488 | -0.598 | 0.663 | 0.5207 | 433 |
| fast_hot | 125 | finished | 92 | 1.434 | -0.444 | 0.867 | 0.7214 | 423 |

The stop at fast_hot, -40 °C fell exactly on a CLK edge, the kind of stop that attempt 3 with the slow shifter core did not show, so the faster shifter core brings that risk back at this corner. The start-up stop at slow_cold, 25 °C fell inside the 250 ns tick train, which attempt 3 passed. int1's output stayed 324 mV or more inside A2's output range (doc/notes/int1-reset-release-glitch.md) and mu between 0.294 and 0.722 in every run that finished.

## 4. Segmented run

Because three attempts left runs that stop, benches/convert_segments.py runs the same deck in segments of 20 cycles. Each segment starts from the previous segment's node voltages (as .ic, so the operating point is solved with every node held), and a segment that stops is run again with the step limit scaled by 0.9, 1.13 and 0.71, which moves the time grid. It keeps every attempt's deck and log, prints the number of segments and attempts and the figures of escat/convert_post.py, and exits non-zero when a segment stops on every attempt.

The table gives the segmented runs, each with `signoff sim` through a private configuration that lists the command bench with cell escat_frontend. The first three ran on the circuit of attempt 3, the others on the final circuit, for the runs that stopped there.

| Circuit | Corner | Temp (°C) | Segments, attempts | count | error_c | readout_error_c | int1_swing_v | CPU-s |
|---|---|---|---|---|---|---|---|---|
| attempt 3 | tt | -40 | 8, 8 | 39 | 1.349 | 0.277 | 0.442 | 457 |
| attempt 3 | tt | 25 | 8, 8 | 67 | 0.670 | -0.173 | 0.528 | 500 |
| attempt 3 | fast_hot | 125 | 8, 8 | 93 | 1.756 | -0.414 | 1.167 | 474 |
| final | slow_cold | 25 | 8, 9 | 66 | -1.677 | -0.530 | 0.453 | 458 |
| final | fast_hot | -40 | 8, 8 | 39 | 0.339 | -0.382 | 0.524 | 574 |

The segment that stopped at slow_cold, 25 °C was the start-up segment, and its second attempt finished. Restarting costs about 3 s of netlist parsing a segment. The stops that remain in the plain deck depend on the time grid: the start-up segment at slow_cold, 25 °C passed from the same starting state on a shifted grid, and the fast_hot, -40 °C run passed the CLK edge at 1295 µs on the segments' grid. They belong on the pending list with a reason that starts with 'tool:', and this bench stands in for the conversion rows until they are gone.

## 5. After the reset change

The first integrator's reset was then changed once more (A2 follows VREF while both DAC switches rest X on the dumper, doc/notes/int1-reset-release-glitch.md), the front end's start-up pull-down was lengthened, and the start-up and offset benches got the same tick train through their start-up. In the CI run of signoff/escat.toml on that circuit all nine conversions finished in 407 to 551 s of wall time each, with eight runs sharing the 8 cores, so the plain deck judged every row and the segmented stand-in was not needed. Whether a run stops still depends on the time grid, so a later change can bring a stop back. The 4 CPU-minute aim is not met.

