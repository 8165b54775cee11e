# I_P loop phase margin and A1's compensation

## 1. Case

The loops bench gave the I_P loop 73.6 to 74.5° of phase margin in the CI run on commit 'Pending: CI time of the last run, per stage'. The loop is broken between A1's output and the mirror gates, with voltage injection in one copy and current injection in the other. In the current-injection copy Iinji drives the load side (vgi), and A1 takes i(Vinji) of it, so the current return ratio is T_i = i/(1 − i). The deck used −i/(1 − i). With the sign corrected, and the bench extended to both BS states, `signoff sim` of loops on the commit 'Loops bench: current return ratio of the I_P loop with its correct sign, every BS state; probe test on a known loop' read the margins below.

| Corner | Phase margin, worst state | Crossover |
|---|---|---|
| tt | 24.5° | 557 to 564 kHz |
| slow_cold | 25.5° | 503 to 509 kHz |
| fast_hot | 22.3° | 596 to 604 kHz |

Both chopper states give the same loop without mismatch. SWAP = 1 reads about 0.8° more than SWAP = 0, and BS moves the margin by less than 0.1°. tests/test_loop_probe.py takes the probe elements, the loop-gain expressions and the crossover measures from the bench and runs them on two transconductors in a ring, each node loaded by an RC, whose loop gain is known in closed form. The corrected expression returns it within 0.1 % from 1 kHz to 100 MHz, and a reversed sign or a factor of 2 in the current return ratio misses by more than 5 %.

## 2. Cause

The second pole of the loop sits at A1's output. XM5 runs at 1.9 µA with a g_m of 13.0 to 15.6 µS at the three corners (operating point of the design deck below), against about 2.5 pF of mirror gates on VG, which put that pole near the crossover. XRZ was 10 kΩ, below 1/g_m of XM5 (64 to 77 kΩ), so the zero of XCC (0.6 pF) lay in the right half plane and took phase away as well.

## 3. Change

A design deck held the I_P loop part of benches/loops.sp with the same cells and probe, in both swap states at CH = 1 and BS = 1. XRZ and XCC were swept at the three corners. The table below gives the worst phase margin, with XRZ on the LO side of XCC as it was drawn.

| XRZ | XCC | tt | slow_cold | fast_hot | Crossover | Gain margin, worst |
|---|---|---|---|---|---|---|
| 10 kΩ | 0.6 pF | 24.5° | 25.5° | 22.3° | 509 to 603 kHz | 5.6 dB |
| 80 kΩ | 0.6 pF | 30.9° | 32.7° | 27.7° | 511 to 605 kHz | 7.8 dB |
| 150 kΩ | 0.6 pF | 36.6° | 39.1° | 32.6° | 522 to 615 kHz | 10.0 dB |
| 120 kΩ | 1.0 pF | 54.0° | 56.1° | 50.2° | 365 to 444 kHz | 14.5 dB |
| 150 kΩ | 1.0 pF | 57.4° | 59.8° | 53.1° | 371 to 450 kHz | 15.6 dB |
| 200 kΩ | 1.0 pF | 62.6° | 65.4° | 57.7° | 388 to 465 kHz | 15.6 dB |
| 80 kΩ | 1.2 pF | 55.5° | 57.0° | 52.3° | 311 to 384 kHz | 13.8 dB |
| 120 kΩ | 1.2 pF | 60.6° | 62.6° | 56.9° | 315 to 388 kHz | 16.5 dB |
| 150 kΩ | 1.2 pF | 64.3° | 66.6° | 60.2° | 321 to 393 kHz | 17.4 dB |
| 200 kΩ | 1.2 pF | 70.1° | 72.8° | 65.3° | 337 to 407 kHz | 16.6 dB |
| 250 kΩ | 1.2 pF | 75.0° | 78.1° | 69.8° | 363 to 430 kHz | 14.6 dB |
| 150 kΩ | 1.5 pF | 71.8° | 73.7° | 68.1° | 264 to 327 kHz | 19.3 dB |
| 200 kΩ | 1.5 pF | 78.2° | 80.6° | 73.8° | 278 to 340 kHz | 17.3 dB |

XCC alone cannot do it, because a larger XCC moves XM5's pole only towards g_m/(C_LO + C_VG). XRZ above 1/g_m moves the zero into the left half plane, where it adds phase at the crossover. Beyond about 200 kΩ the gain margin falls again (14.6 dB at 250 kΩ), which these runs show but do not trace to a node. XRZ = 200 kΩ with XCC = 1.2 pF was chosen, which keeps the crossover near 0.4 MHz, far above the 100 kHz chopper, and leaves A1's currents and the supply unchanged. Doubling the output stage (XM6 at 4 µA, XM5 twice as wide) was also tried with 40 to 100 kΩ and 0.8 pF, but the design deck found no operating point in 7 of its 9 runs, so it was not taken further.

XRZ was first one 385 µm device of rppd at 0.5 µm. On the LO side of XCC its far node CZ reaches DC only through that resistor, and bias_amp_ac at tt failed its operating point in the crossed chopper state (singular matrix at xa1.cz and rppd voltage warnings during gmin stepping, then "timestep too small" in the transient operating point). With XCC on the LO side and the single XRZ on the OUT side, both chopper states of bias_amp_ac converged with no warning at the three corners, but in the CI run of that version the opened front-end DC run of model_accuracy at tt, sample 12, found no operating point at -40 °C on both attempts, so that sample gave no value. The failing deck converged with the same resistor on the LO side, with the old 10 kΩ, and with XRZ as four units in series, and failed with the old XCC and the long XRZ, so the single long device was the trigger. XRZ is now four 96 µm units (about 50 kΩ each) on the OUT side. With them `signoff sim` of model_accuracy at tt gave all 30 samples, bias_amp_ac converged at the three corners, and the CI run below gave all 90 samples.

The same design deck, with XRZ as one device on the OUT side, read the margins below at the three corners and at 20 crossings: ss, ff, sf and fs at -40 and 125 °C with 2.5 and 3.6 V (passives and npn at wcs for ss and sf, bcs for ff and fs), and the four crossings of `make crossings`.

| Cases | Phase margin | Crossover | Gain margin |
|---|---|---|---|
| tt, slow_cold, fast_hot | 65.8 to 73.2° | 338 to 410 kHz | 16.4 to 16.5 dB |
| ss (four) | 73.2 to 75.0° | 296 to 347 kHz | 16.2 to 17.4 dB |
| ff (four) | 63.5 to 65.8° | 399 to 467 kHz | 15.4 to 16.6 dB |
| sf (four) | 71.2 to 73.3° | 313 to 367 kHz | 15.8 to 17.0 dB |
| fs (four) | 65.8 to 67.9° | 381 to 444 kHz | 15.9 to 17.1 dB |
| the four crossings of make crossings | 65.2 to 74.2° | 328 to 430 kHz | 16.2 to 16.6 dB |

## 4. Results

`signoff sim` of loops on the recompensated amplifier with the four-unit XRZ, in all eight swap, chopper and BS states, read 70.6° at tt, 73.3° at slow_cold and 65.9° at fast_hot, at crossovers of 332 to 409 kHz. `make crossings` then read 65.3 to 74.3° at its four crossings, and the front end's DC sweep at ff, 125 °C, 3.6 V with the passives at wcs, which had found no operating point in the earlier runs of the crossings, finished there. The cause of that earlier failure was not traced.

The table below compares the rows that the change could move, from the CI run before it (commit 'Pending: CI time of the last run, per stage') and the CI run after it (commit 'Crossings run again with the four-unit zero resistor: I_P loop 65.3 to 74.3 deg'). Both are runs of .ci/run in a fresh clone with an empty HOME on 8 cores.

| Row | Before | After |
|---|---|---|
| frontend_loop_phase_margin | 73.6 to 74.5°, read with the reversed sign | 65.9 to 73.3° |
| bias_amp_gain | 111.5 to 117.4 dB | 111.4 to 116.6 dB |
| bias_amp_offset (mean ± 3σ) | -12.7 to +7.2 µV | -9.3 to +11.5 µV |
| bias_startup, frontend_startup | 10 to 20 µs | 0 to 20 µs |
| headroom | 191.8 to 430.7 mV | 191.8 to 430.7 mV |
| supply_current | 27.4 µA | 27.4 µA |
| conversion_tt | +0.08, +0.16, +0.09 °C | +0.17, +0.09, +0.09 °C |
| conversion | -0.40 to -0.01 °C | -0.357 to -0.015 °C |
| model_agreement | 0, 0, +1 counts | 0, 0, 0 counts |
| resolution_fast | 0.0291, 0.0226, 0.0528 °C | 0.0323, 0.0212, 0.0506 °C |
| inaccuracy (not met, mean ± 3σ) | -2.03 to +2.12 °C at tt, -2.19 to +0.64 °C at slow_cold, -0.97 to +2.12 °C at fast_hot | -2.01 to +2.05 °C at tt, -2.15 to +0.63 °C at slow_cold, -1.05 to +2.12 °C at fast_hot |

The start-up bench reads in whole 10 µs cycles, and 0 µs at fast_hot, 3.6 V means that the first cycle's R1 drop already lay within 5 % of its final value. At tt the fast-mode resolution rose from 0.0291 to 0.0323 °C. In `signoff sim` of model_noise at tt, A1's share stayed at 0.026 °C (0.0258 before, 0.0255 after) and the rest fell from 0.027 to 0.021 °C, each with the quantization in it, so the rise of the total was not traced to one share. The supply shift of the 25 °C reading from 3.3 to 3.6 V at fast_hot fell from +0.043 to +0.012 °C (mean of 30 samples), and at tt and slow_cold it moved by less than 0.02 °C.
