# Clocked residual run of the bias amplifier

benches/a1_residual.py runs A1 chopping in the front end from its DC operating point with CLK low, clocked through escat_lshift_up and escat_ctrl, with int1 held in reset and both DAC switches closed as in the bias_amp_offset bench. It returns the mean of VR1 − VBEH over the last of three whole-cycle windows, each half a cycle after the one before, and fails when the last two differ by more than 1 µV (2 µV a cycle). model_accuracy calls it once a supply at the corner's temperature. It is also a design bench read by no row, which `signoff sim signoff/escat.toml a1_residual --corner tt` runs.

## 1 Instance order and start

Every instance draws its mismatch from the seed in turn, so the bias, the front end and A1 are placed first, in the order of the block runs of benches/model_params.py, and the clock path, int1 and the bias load follow. In a mismatch sample the clocked run then holds the same draw of A1 and the front end as the static chopper states whose mean it replaces. The run no longer shares a draw with the bias_amp_offset bench, whose instances start with the shifters. Without mismatch it read within 0.8 µV of that bench at tt, slow_cold and fast_hot (23.63 against 23.64 µV at tt), and the changes below leave those figures as they were.

Within model_accuracy the run starts from the block runs' crossing in swap state 0, chopper state 0 at the corner's temperature. Without mismatch (`--samples 0` at each corner) the residual from the held start of section 2 equals the one from the earlier closed-loop start within 0.01 µV at every corner and supply.

| Corner | Supply | Earlier start (µV) | Held start (µV) |
|---|---|---|---|
| tt | 2.5 V | −6.40 | −6.41 |
| tt | 3.3 V | 23.63 | 23.63 |
| tt | 3.6 V | 39.63 | 39.63 |
| slow_cold | 2.5 V | −2.34 | −2.34 |
| slow_cold | 3.3 V | 40.52 | 40.52 |
| fast_hot | 3.3 V | 33.62 | 33.62 |
| fast_hot | 3.6 V | 44.48 | 44.48 |

## 2 Operating point and attempts

The closed loop's operating point always needs gmin stepping, and whether it arrives is luck of rounding. In op-only decks of 12 tt samples at 3.3 V, gmin stepping failed in 3 samples with a factor of 2 and in 2 with the factor of 10, never in the same sample, and a factor of 3 failed even without mismatch. A `.nodeset` of VG and six front-end nodes from the crossing did not help: dynamic gmin stepping clears the node voltages before its first step, and the direct Newton try failed even from a converged solution of every node. In a trial where the trim supply's runs at slow_cold and fast_hot started from the corner supply's crossing with the loop closed, the first attempt failed in 3 of 8 samples and both attempts in one.

VG is therefore held at the crossing through the operating point with `.ic` and let go when the transient starts. The operating point is then an open-loop problem. It passed in the 5 failed cases above and in every residual run of sections 1 and 3, in 210 to 710 Newton iterations against 840 to 1,180 with the loop closed. The crossing comes from runs with X held at V_BEH and one DAC switch closed a state, while the clocked run rests X on the dumper, and it missed the clocked run's VG by 6 µV in tt sample 1 at 3.3 V. With VG 6 µV off the first window read 3.2 µV high and the third within 0.01 µV of the closed-loop start; with VG 0.5 mV off the run failed the settling check.

Source stepping and ngspice's transient operating point are switched off (`optran 0 1 0 0 10u 0`), so a failed operating point stops after 2,300 to 3,500 iterations (4 to 10 CPU-s) rather than 35,000 to 38,000 (about 60 CPU-s). A transient operating point that finishes is not a DC solution, so its note counts as a stop. An attempt that stops, or whose loop has not settled, is followed by the next, and each attempt keeps its own deck and log (`a1_residual_3.3v_1.sp`, `_2`, and so on). The attempts are the following.

| Attempt | Start | gmin factor | First step |
|---|---|---|---|
| 1 | VG held | 2 | 10 ns |
| 2 | VG held | 10 | 17 ns |
| 3 | VG held | 4 | 7 ns |
| 4 | `.nodeset` of the front end | 10 | 13 ns |

The first step changes the whole time grid, so a run that stops in the transient is tried again on another grid. The bench prints the attempt that finished and the number tried, and fails with every attempt's reason when all of them fail. Without block runs (the design bench alone) only attempt 4 runs.

## 3 Mismatch samples

The runs below (`signoff sim signoff/escat.toml model_accuracy --corner C --samples N -j 2`, with 6 samples at tt and 4 at slow_cold and fast_hot) ran the code of commit 2835ebf. All 34 residual runs finished on their first attempt. The tt sample 2 whose run at 3.3 V stopped before held another draw of A1 and the front end, because its deck placed the shifters first, so that case is not repeated here; the op-only decks of section 2 stand for it. The residuals are listed in the order of the supplies (2.5, 3.3 and 3.6 V at tt, 2.5 and 3.3 V at slow_cold, 3.3 and 3.6 V at fast_hot). Other simulations shared the machine, so the CPU times scatter by about a quarter between runs of the same deck.

| Corner | Sample | Residual (µV) | inaccuracy_c | supply_shift_c | CPU, sample (s) | CPU, residual runs (s) |
|---|---|---|---|---|---|---|
| tt | 1 | −9.23, 15.31, 30.17 | −1.243 | −0.086 | 45.2 | 30.2 |
| tt | 2 | −12.42, 6.58, 22.06 | +0.283 | −0.084 | 46.5 | 31.0 |
| tt | 3 | −7.60, 19.88, 35.61 | −0.259 | −0.105 | 38.1 | 24.1 |
| tt | 4 | −4.35, 30.04, 46.06 | −0.999 | −0.137 | 40.8 | 27.8 |
| tt | 5 | −8.54, 15.51, 31.18 | −0.193 | −0.072 | 45.2 | 30.7 |
| tt | 6 | −7.52, 21.06, 37.37 | +0.761 | −0.108 | 39.8 | 26.8 |
| slow_cold | 1 | −5.72, 27.21 | −1.938 | −0.117 | 34.2 | 21.8 |
| slow_cold | 2 | −7.50, 22.85 | −0.491 | −0.072 | 29.5 | 18.2 |
| slow_cold | 3 | −3.81, 35.77 | −0.609 | −0.158 | 27.8 | 17.5 |
| slow_cold | 4 | −1.01, 45.33 | −1.652 | −0.160 | 31.7 | 19.5 |
| fast_hot | 1 | 26.21, 36.68 | −0.781 | +0.025 | 26.1 | 17.5 |
| fast_hot | 2 | 15.99, 26.37 | +0.639 | +0.071 | 22.9 | 15.4 |
| fast_hot | 3 | 29.71, 40.45 | +0.511 | +0.042 | 27.5 | 19.9 |
| fast_hot | 4 | 40.59, 51.82 | −0.441 | +0.024 | 30.1 | 21.0 |

## 4 Cost

A call costs about 1 CPU-s to read the cells, 0.5 to 1.6 CPU-s for the operating point and 6 to 8 CPU-s for 2,700 to 3,250 transient iterations over 780 to 940 time points, 6 to 13 CPU-s in all in the runs of section 3. About 85 % of the time points lie within 0.5 µs after one of the four CLK edges. The 5 CPU-s aimed at was not reached. Looser settings were tried at tt against the offset bench's 23.64 µV: reltol 1e-3 read 26.9 µV, trtol 50 read 25.9 µV, chgtol 1e-13 read 25.6 µV, a 1 µs step limit between the edges read 19.1 µV, and the trapezoidal method read 24.2 µV at tt but moved the residual by 3.9 µV at tt, 2.5 V and by 5.0 µV at slow_cold, 3.3 V. trtol 25 saved 15 % of the iterations but moved fast_hot at 3.6 V by 1.6 µV and left its last two windows 0.58 µV apart. Three half cycles instead of four would save a quarter of the edges, but the first window holds the step from a static chopper state. In one trial with three half cycles (and the static shifters of RST_N and SWAP replaced by sources) the windows from 3 and 5.5 µs read 2.1 µV apart at tt, 2.5 V, so the settling check would fail.

## 5 Settling

With two windows (three half cycles), the second slow_cold sample failed the settling check: its windows read 4.22 and 1.98 µV, because the first holds the step from the static offset of one chopper state to the chopped loop. A third window was added. Without mismatch at tt the first window is 0.47 µV off and the second 0.02 µV from the closed-loop start, and 3.2 µV and 0.01 µV from the held start.

## 6 Reset configuration against the running loop

The clocked run holds both DAC switches closed, as the comparator holds them in reset, so the DAC's edges play no part in it. In the transistor runs of model_agreement, traced with VR1 and VBEH saved, the mean input difference of A1 over the 128 cycles was 9.0 µV at tt and −7.5 µV at slow_cold, against 23.6 and −2.3 µV from this run without mismatch (doc/notes/agreement-corrected-count.md). The model therefore takes a residual that differs from the running loop's by about 15 µV at tt and 5 µV at slow_cold, about 0.03 and 0.01 count over 128 cycles. A clocked run with the DAC switching by a pattern (benches/switch_charge.py) costs about 277 CPU-s at tt, far beyond a model_accuracy sample, so the reset configuration stays.
