# Clocked residual run of the bias amplifier

benches/a1_residual.py runs A1 chopping in the front end from its DC operating point with CLK low, clocked through escat_lshift_up and escat_ctrl, with int1 held in reset and both DAC switches closed as in the bias_amp_offset bench. It returns the mean of VR1 − VBEH over the last of three whole-cycle windows, each half a cycle after the one before, and fails when the last two differ by more than 1 µV (2 µV a cycle). It is a design bench read by no row; `signoff sim signoff/escat.toml a1_residual --corner tt` runs it, and `--samples N` gives each sample the seed of the offset bench.

## 1 Agreement with the offset bench

The figures below were read from `signoff sim` runs of both benches on the extracted front end. Each residual from the short run agrees with the offset bench within 0.8 µV.

| Corner, sample | bias_amp_offset (µV) | a1_residual (µV) | Difference (µV) | CPU (s) |
|---|---|---|---|---|
| tt | 23.639 | 23.628 | −0.011 | 10.1 |
| slow_cold | −1.866 | −2.343 | −0.477 | 9.0 |
| fast_hot | 43.689 | 44.479 | +0.790 | 8.1 |
| slow_cold, seed 1 | −5.808 | −6.199 | −0.391 | 9.1 |
| slow_cold, seed 2 | 2.324 | 2.057 | −0.267 | 10.4 |
| slow_cold, seed 3 | −3.604 | −3.987 | −0.383 | 9.8 |

The CPU times were taken with two runs side by side and other simulations on the machine. The tt deck alone took 8.5 CPU-s, against 37 to 53 CPU-s for a run of the offset bench.

## 2 Cost

The 5 CPU-s aimed at was not reached. Parsing the cells takes about 1.1 s, and the operating point about 920 Newton iterations (1.3 to 1.6 s), because the front end fails the direct try and needs gmin stepping even with its nodes set from a converged solution. Each CLK edge then costs about 700 iterations at reltol 1e-4, and every iteration loads some 400 devices, the layout dummies of the front end among them. The instances cannot be thinned, because each draws its mismatch from the seed in turn. Looser settings were tried at tt against the offset bench's 23.64 µV: reltol 1e-3 read 26.9 µV, trtol 50 read 25.9 µV, chgtol 1e-13 read 25.6 µV, a 1 µs step limit between the edges read 19.1 µV, and the trapezoidal method read 24.2 µV at tt but 1.5 µV off at slow_cold and fast_hot.

## 3 Settling

With two windows (three half cycles), the second slow_cold sample failed the settling check: its windows read 4.22 and 1.98 µV, because the first holds the step from the static offset of one chopper state to the chopped loop. A third window was added. Without mismatch at tt the first window is 0.47 µV off and the second 0.02 µV.
