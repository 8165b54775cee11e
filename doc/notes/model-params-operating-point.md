# Operating point of the model's block runs

## 1 Method

The model's parameters come from DC runs of the front end, A1 and bias with the I_P loop opened at the mirror gate (benches/model_params.py). VG is driven by a source and A1 is nulled by an ideal source at its input, which holds A1's output at VG, so each point is a plain DC solution with A1 at the output level and input common mode of the closed loop. X is held at V_BEH through a 0 V probe, as before. The operating point of a state is the VG where the sensed R1 drop (VR1 - VBEH at A1's inputs) meets A1's input offset in that chopper state, and every quantity is taken there from the cubic through the four grid points around it.

One DC sweep a temperature runs four segments of seven points, 8 mV apart. A segment holds a swap state with either chopper 0 and BS 0 or chopper 1 and BS 1. The front end does not see the chopper and A1 does not see BS, so the two segments of a swap state give all four of its states on one grid, centred between the two chopper states' crossings. The first temperature of a deck (125 °C, the hottest) is swept on a grid three times wider, centred 1.12 V below VDD, because the crossing lay 1.09 to 1.15 V below VDD there at every corner and within 7 mV of that in the mismatch samples; each later temperature is centred on the crossings before it. A temperature that misses is run again from a coarse search of its own, on the wide grid, with VG led in from where the search began (doc/notes/model-params-retry-lead-in.md). The other supplies of a sample take their centres from the first deck, moved with VDD.

The low-branch current is read by a 0 V source inserted in a copy of the netlist between TA (or TB) and the R1 unit that touches it. On mismatch sample 1 at tt the inserted sources changed no node voltage of an operating point by more than 2 pV, and the expanded decks listed the same drawn values for the devices compared. The parameters then follow from the crossing:

| Parameter | Taken as |
|---|---|
| vbeh, drop | V_BEH and TA - BA (TB - BB once swapped) at the state's crossing |
| r1 | drop over the low-branch current, large-signal |
| k | the step of the current into X between BS = 0 and BS = 1, over (b - a) times the low-branch current |
| r2 | V_BEH over the current into X on BS = 1 less a·k·I_low, averaged over the four states |
| A2, C1, int2 | one DC sweep of A2 and int2 lifted past both limits at each supply, and C1 and int2 at 1 kHz once a sample |

A1's residual after chopping comes from a clocked run at the corner's temperature at each supply (benches/a1_residual.py, described in its own note). The clocked mean less the mean of the four static chopper states' offsets at the corner's temperature is added to the R1 drop in every state. The clocked run places the bias, the front end and A1 first, in the order of the block runs, so in a mismatch sample both runs hold the same draw of those blocks. It starts from the block runs' crossing in swap state 0, chopper state 0 at the corner's temperature.

At tt the supplies other than the corner's run at -40 and 125 °C only. Between them each parameter follows the corner supply's cubic, moved by a difference that is linear in temperature. A2, C1 and int2 are probed at the V_BEH of the corner supply's block run nearest the corner's temperature, as a run at every block temperature would do. The trim supply at slow_cold and fast_hot runs at 25 °C and at the corner's temperature, so that its static chopper states and the clocked run's start are taken at the corner's temperature.

## 2 Earlier attempts

The first version swept temperature in one DC deck with the loop closed. The operating point failed at 125 °C in every mismatch sample tried, whatever the gmin stepping, source stepping, rshunt, itl2 or reltol. Transients from a supply ramp then replaced it, at about 8 CPU-s a block temperature, and a model_accuracy sample took 40 to 45 CPU-s alone. A closed loop through an ideal gain source of 100 or 1e6 failed its operating point in the same way, which is why the gate is driven and the crossing is interpolated.

## 3 Hazards of the opened runs

These were met while the runs were brought up and each has a guard in the code.

| Hazard | Seen | Handling |
|---|---|---|
| A cold operating point needs gmin stepping | 350 to 500 iterations a temperature | noopiter and gminfactor 2: 130 to 150 |
| Newton's result depends on the path at reltol 1e-3 | 10 µV in V_BEH, 0.16 % in the DAC current between grids | reltol 1e-5 in these decks: 50 nV and 0.4 ppm |
| An operating point reached from the end of the coarse sweep at slow_cold, -40 °C held the low group's V_BE 12 mV high at its own current | the sensed R1 drop 86 µV off in one segment | the two segments of a swap state must agree within 20 µV at every VG, or that temperature is run again from a search of its own |
| The coarse search over 0.6 to 1.8 V below VDD in 0.1 V steps | 12.7 CPU-s at slow_cold | 0.8 to 1.4 V below VDD |
| The two swap states' crossings lay 56 mV of VG apart in one sample, and the retry centred both on the first swap state's search | the crossing in the outer step of the grid twice, at 125 °C in sample 18 of slow_cold and of fast_hot (CI run on commit 'Pending: resolution rows and the corrected-count goal met...') | the search finds each swap state's crossing and the retry centres each on its own; both samples then ran (`signoff sim` with `--samples 18`) |
| A2 and int2 lifted 3 V past VREF drove the bias block out of its operating point at 2.5 V | the probe sweep stopped at node xbias.vgn in samples 20 and 23 of tt at 2.5 V (the same CI run) | each lift ends 0.5 V past its rail, and a sweep that stops runs once more 0.25 V past; both samples then ran (`signoff sim` with `--samples 23`) |

## 4 Against the closed-loop transients

The code of commit 5f84d4c was run beside the new code without mismatch at tt, 27 °C and at fast_hot, 125 °C, each at one block temperature (scratch scripts outside the repository). The old deck set gmin to 1e-10 where the header sets 1e-11, and gmin alone moves the R1 drop by 20 to 38 µV, so the new runs were repeated with gmin 1e-10. The table gives the largest difference, new less old, over the eight states.

| Quantity | tt, 27 °C, gmin 1e-10 | tt, header gmin | fast_hot, 125 °C, gmin 1e-10 | fast_hot, header gmin |
|---|---|---|---|---|
| V_BEH | -3.8 µV | -13.7 µV | 9.6 µV | -9.8 µV |
| R1 drop | -7.7 µV | -37.5 µV | 19.9 µV | -26.8 µV |
| current into X, BS = 0 | -0.027 % | -0.136 % | -0.012 % | -0.052 % |
| current into X, BS = 1 | 0.0002 % | 0.0017 % | -0.002 % | 0.0014 % |

The old transient drops scatter by up to 19 µV between the two BS states of one swap and chopper state, which share a crossing, so most of the remaining difference is the old runs' own. A2's gain and offset, C1, int2 and the output limits agree within 0.01 %. VREF differs by 1 mV because the transient read it before the divider had settled. r2 is now the large-signal V/I and lies 1.9 % below the old small-signal value, as intended.

Over 128 fast cycles (benches/model_count_top.sv) the old model on the old parameters and the new model on the new parameters gave the same counts, and the corrected counts below.

| Corner | Count | Corrected, old | Corrected, new, gmin 1e-10 | Corrected, new, header gmin |
|---|---|---|---|---|
| tt, 27 °C | 68 | 67.1945 | 67.1928 | 67.1585 |
| fast_hot, 125 °C | 93 | 92.3806 | 92.3797 | 92.3698 |

model_accuracy with gmin 1e-10 and the residual set to zero, at the corner's supply, matched the old bench's trimmed errors within 0.004 °C at tt (-0.0624 against -0.0661 °C at 125 °C) and within 0.005 °C at fast_hot (0.3278 against 0.3286 °C at 125 °C). With the header's gmin the worst errors at 125 °C move to +0.017 °C (tt) and +0.400 °C (fast_hot).

## 5 Supply range

A part is trimmed once, at 25 °C and 3.3 V. The bench reads eight temperatures from -40 to 125 °C at the corner's supply, and at tt at 2.5, 3.3 and 3.6 V. The figures below come from `signoff sim signoff/escat.toml model_accuracy --corner C --samples 0 -j 2`, once with the residual and once with ESCAT_A1_RESIDUAL=zero.

| Corner | inaccuracy_c | supply_shift_c | inaccuracy_c, no residual | supply_shift_c, no residual |
|---|---|---|---|---|
| tt | -0.108 | -0.107 | +0.022 | -0.004 |
| slow_cold | -0.787 | -0.152 | -0.605 | -0.006 |
| fast_hot | +0.367 | +0.030 | +0.400 | +0.001 |

Three mismatch samples a corner (`--samples 3`) read as follows, with the residual, on the code before the changes of section 6.

| Corner | inaccuracy_c | supply_shift_c | CPU a sample |
|---|---|---|---|
| tt | -1.247 and -0.251 (sample 2 failed) | -0.070 and -0.091 | 48 to 51 s |
| slow_cold | -1.922 to -0.598 | -0.184 to -0.106 | 27 to 36 s |
| fast_hot | -0.768 to +0.555 | +0.030 to +0.049 | 20 to 22 s |

In tt sample 2 the clocked residual run at 3.3 V stopped at its operating point ("timestep too small" at an npn), so the sample failed. Without the residual the same three samples read -1.183 to +0.268 °C at tt, -1.814 to -0.421 °C at slow_cold and -0.782 to +0.583 °C at fast_hot. With the residual run of the note Clocked residual run of the bias amplifier, 6 samples at tt and 4 at slow_cold and fast_hot all finished; their figures are listed in section 3 of that note.

The clocked means were -6.4, 23.6 and 39.6 µV at tt (2.5, 3.3 and 3.6 V, 27 °C), -2.3 and 40.5 µV at slow_cold (2.5 and 3.3 V, -40 °C) and 33.6 and 44.5 µV at fast_hot (3.3 and 3.6 V, 125 °C). The static chopper states' mean was about 6 µV, so the residual itself moves the 2.5 V readings by about -0.1 °C against the trim at 3.3 V.

## 6 Cost

The model now integrates each interval between clock edges in closed form, because the current into X is constant there apart from A2's leak through R2. One precise conversion takes 0.07 CPU-s in Icarus (0.28 s with the earlier five Euler steps a half cycle), and the words are the same to the last bit. The CPU time of a sample alone, from the runs of section 5, on the code before the changes below:

| Corner | Block runs and model | A1 residual runs | Sample |
|---|---|---|---|
| tt, three supplies | 14.3 s | 3 × 9 to 11 s | 49.2 s |
| slow_cold, 2.5 V and the trim at 3.3 V | 10.1 s | 2 × 10 to 12 s | 35.0 s |
| fast_hot, 3.6 V and the trim at 3.3 V | 6.4 s | 2 × 9 to 11 s | 25.2 s |

Three mismatch samples without the residual took 14.1 to 15.9 s at tt, 8.4 to 9.2 s at slow_cold and 7.4 to 8.1 s at fast_hot. A front-end deck costs about 0.65 s to read and 1.9 ms a Newton iteration.

### 6.1 Changes

Three changes were made. The clocked residual run now holds VG at the crossing through its operating point, which takes 210 to 710 Newton iterations instead of 840 to 1,180 (note Clocked residual run of the bias amplifier). At tt the supplies other than the corner's run at -40 and 125 °C only and take the corner supply's curvature (section 1). Over the tt runs without mismatch of section 5 this moved no R1 drop or V_BEH by more than 0.42 µV and no ratio by more than 3 ppm, and tt sample 1 read -1.2434 °C both ways. The trim supply at slow_cold and fast_hot runs at the corner's temperature as well, which costs one temperature but takes its static chopper states where the clocked run is. That moved the trim reading by +0.002 °C at slow_cold and by -0.008 °C at fast_hot without mismatch, and by -0.008 to +0.010 °C in three fast_hot samples. In fast_hot sample 4 the errors at -40 and 125 °C were +0.447 and -0.428 °C before, so the move of +0.010 °C made 125 °C the worst point and inaccuracy_c read -0.441 instead of +0.447 °C.

The table compares both codes without mismatch. Each pair was run at the same time, one run each (`signoff sim signoff/escat.toml model_accuracy --corner C --samples 0 -j 1`, commit 0f4c14b against commit 2835ebf), with other simulations on the machine.

| Corner | inaccuracy_c, before | inaccuracy_c, after | supply_shift_c, before | supply_shift_c, after | cpu_s, before | cpu_s, after |
|---|---|---|---|---|---|---|
| tt | -0.1081 | -0.1085 | -0.1065 | -0.1069 | 44.5 | 35.6 |
| slow_cold | -0.7868 | -0.7899 | -0.1515 | -0.1538 | 33.1 | 33.1 |
| fast_hot | +0.3668 | +0.3772 | +0.0300 | +0.0377 | 25.5 | 23.4 |

The residual runs took 7.3 to 11.8 CPU-s each in these runs, and the mismatch samples of that note took 38 to 47 s at tt, 28 to 34 s at slow_cold and 23 to 30 s at fast_hot. The 20 s aimed at a sample is met at no corner, and the residual runs alone exceed it at tt.

### 6.2 Where the block runs spend their time

The decks of the new code without mismatch were run again alone with `rusage`. At tt the 3.3 V deck (four temperatures) took 1,941 iterations, the 2.5 V deck (two) 1,914 and the 3.6 V deck (two) 1,118. At slow_cold the 2.5 V deck took 3,831 iterations (7.0 CPU-s) and the trim deck at 25 and -40 °C 1,124. Each deck of A2, C1 and int2 took 0.8 to 1.4 CPU-s.

The first point of a temperature costs about 370 iterations, in a sweep of one point as well as in one of 28 (469). ngspice starts each sweep with its junction initialisation, from which the Newton try fails after 100 iterations (its floor for itl2) even at a converged solution of the same temperature, and gmin stepping then takes about 270. At -40 °C a point right after a segment's step of the chopper, BS or swap state sometimes misses as well and starts gmin stepping again: -40 °C took 1,744 iterations with three gmin steppings in the slow_cold 2.5 V deck, and about 1,300 in the tt 2.5 V deck. gmin factors of 3 and 4 took more iterations than 2, and spice3 gmin stepping (gminsteps of 6 and 12) failed. Sweep points between the segments with the switch controls ramped, and the crossings measured within each segment's range of the sweep, would avoid most of those restarts; that has not been tried.
