# Resolution with A1's noise chopped

The model_noise bench estimates the resolution of both ranges from the model of the loop, driven by a noise current into X that is built from .noise of the transistor blocks. A1 is chopped at the CLK rate, so its share of that noise enters the model with the chopper's sign in every half cycle, and everything else enters unchopped. The figures below come from `signoff sim signoff/escat.toml model_noise --corner C -j 2` at tt, slow_cold and fast_hot, run one after the other on this branch without mismatch samples.

## 1 Noise split

The front end runs with A1, A2 and int2 at the corner's temperature, X held at V_BEH by a noiseless source and CLK high, once with BS = 0 and once with BS = 1. Each run gives the noise current into X and, from an AC source in series with A1's positive input, A1's transfer to that current. A1 then runs alone as a follower whose noiseless feedback holds its output at the front end's V_G, which gives its input-referred density. A1's share is that density times the magnitude of its transfer at each BS level. The rest is the total less A1's share in power, plus A2's input noise over R2, and the bench stops if either difference is not positive at any frequency.

The same front-end runs also give every device's contribution. The bench adds up A1's own devices and stops if they depart from the input density times transfer by more than 10 %, or if all devices together miss the total by more than 1 %. The first check held within 0.6 % at tt, 0.9 % at slow_cold and 0.4 % at fast_hot.

The following values at 1 kHz were printed by the three runs.

| Corner    | A1 input (V/√Hz) | Transfer BS = 0 (A/V) | Transfer BS = 1 (A/V) | Into X, BS = 0 (A/√Hz) | A1 share, BS = 0 | Rest, BS = 0 | Rest, BS = 1 |
|-----------|------------------|-----------------------|-----------------------|------------------------|------------------|--------------|--------------|
| tt        | 133 n            | −56.4 µ               | 1.09 µ                | 8.47 p                 | 7.51 p           | 3.96 p       | 0.576 p      |
| slow_cold | 115 n            | −51.7 µ               | 1.00 µ                | 6.77 p                 | 5.95 p           | 3.25 p       | 0.496 p      |
| fast_hot  | 155 n            | −61.4 µ               | 1.19 µ                | 10.7 p                 | 9.54 p           | 4.98 p       | 0.666 p      |

In the BS = 0 state A1 carries 85 % of the noise power into X at 1 Hz (tt) and 77 to 79 % at 1 kHz (all three corners). With BS = 1 the DAC units feed DUMP, so only the resistors, the npn groups, the units of both branches and A2 reach X, and A1 only through V_BEH and R2.

## 2 Model input

The noise reaches the model as one line per 5 µs half cycle, from the half cycle that opens at the first rising CLK edge after reset. A one-sided density S becomes a sequence of half-cycle means with variance S/(2 · 5 µs), shaped in the frequency domain from the interpolated spectrum. Each line holds the four currents described in the table below.

| Column  | Content                                                               | Applied                  |
|---------|-----------------------------------------------------------------------|--------------------------|
| a1_b1   | A1's input sequence times its transfer at BS = 1 (signed, at 1 Hz)    | times +1 while CLK is high and −1 while it is low, on BS = 1 |
| a1_b0   | the same sequence times its transfer at BS = 0                        | as above, on BS = 0      |
| rest_b1 | rest at BS = 1                                                        | on BS = 1                |
| rest_b0 | rest at BS = 1 plus an independent sequence from S0 − S1              | on BS = 0                |

Five temperatures 5 °C apart and ending at the corner's get 24 fast and 6 precise words each, every run from seeded integrator start states. The resolution is the rms about each temperature's mean, pooled, in °C through the linearizer. Each temperature also runs with A1's columns alone, with the rest alone and without noise. The spectra are taken at the corner's temperature only and serve all five points.

The thermal part is an estimate from .noise with the chopper held in one state, because ngspice has no periodic noise analysis. Noise that the chopper switches fold from above 100 kHz, and the switches' charge, are therefore not in it. The shortest sequence has a lowest frequency of 24 Hz (12 Hz in precise mode), and flicker noise below it is left out, but the rms about a run's own mean removes most of it.

## 3 Results

The pooled rms of every run is given in the table below, in °C. A run with noise holds the quantization error too, so the shares do not add.

| Corner    | Fast, all | Fast, A1 | Fast, rest | Fast, quantization | Precise, all | Precise, A1 | Precise, rest | Precise, quantization | cpu_s |
|-----------|-----------|----------|------------|--------------------|--------------|-------------|---------------|-----------------------|-------|
| tt        | 0.0282    | 0.0241   | 0.0283     | 0.0239             | 0.0094       | 0.0024      | 0.0086        | 0.00016               | 70.8  |
| slow_cold | 0.0262    | 0.0204   | 0.0232     | 0.0192             | 0.0093       | 0.0023      | 0.0081        | 0.00011               | 63.9  |
| fast_hot  | 0.0471    | 0.0483   | 0.0527     | 0.0460             | 0.0088       | 0.0032      | 0.0090        | 0.00030               | 72.2  |

Both ranges meet the specification's resolution rows at the three corners with at least 53 % to spare. Fast mode is set by quantization, which is largest at fast_hot where dμ/dT is smallest. Precise mode is set by the rest, while A1 adds only its white noise once chopped. The device contributions of the fast_hot run, added up by a one-off script, put the rest in the front end's PMOS devices at low frequency (all of it at 1 Hz and 56 % at 1 kHz) and half of it in the resistors at 100 kHz, with the npn groups at 15 % or less, so the flicker noise of the unchopped mirror units sets the precise-mode resolution.

## 4 Quantization against an ideal loop

The quantization runs are checked against an ideal discrete-time loop with the noise transfer function (1 − 1/z)² and one-bit feedback, which holds no circuit parameter. It is run through escat_dig's windows (a sinc² of ratio 32 averaged over 64 outputs, and of 256 over 512), at the μ of each of the model's quantization runs, from start states spread over the same span in DAC steps as the model's, 64 times. The model's quantization runs are longer than the noise runs (96 fast and 12 precise words) to narrow the spread. With the 24 words of the noise runs the check failed at fast_hot, where the model read 5.94e-5 against 7.64e-5 with a spread of 5.7e-6. The bench fails if the model's rms lies more than twice the spread of one such measurement below the ideal loop's mean.

The following values in μ were printed by the three runs.

| Corner    | Fast, model | Fast, ideal | Fast, spread | Precise, model | Precise, ideal | Precise, spread |
|-----------|-------------|-------------|--------------|----------------|----------------|-----------------|
| tt        | 6.68e-5     | 5.63e-5     | 1.8e-6       | 4.53e-7        | 2.91e-7        | 2.6e-8          |
| slow_cold | 7.64e-5     | 6.99e-5     | 2.4e-6       | 4.49e-7        | 3.71e-7        | 4.0e-8          |
| fast_hot  | 7.22e-5     | 7.63e-5     | 2.2e-6       | 4.69e-7        | 5.14e-7        | 4.2e-8          |

At fast_hot in fast mode the model lies 1.9 spreads below the ideal loop and passes by a small margin. The ideal loop is not a strict floor for this loop, whose coefficients (C1, R_in·C2 and R_z/R_in of int2) differ. A discrete-time form of the loop with the fast_hot parameters at 125 °C gave 7.4e-5 over 96 words, 3 to 4 % below the ideal loop, and ten further seeds of the model gave 6.9e-5 to 7.8e-5 with a mean of 7.3e-5 and a standard deviation of 3.0e-6, wider than the ideal loop's spread. Both came from one-off scripts on that run's parameter files, which are not kept. A change of seed or of the model can therefore fail the check at fast_hot without a fault in the model or the windows.

## 5 Earlier estimate

The first version of the bench applied the .noise of the BS = 0 state in every cycle with A1's noise unchopped. It read 0.065, 0.045 and 0.101 °C rms in fast mode at tt, slow_cold and fast_hot, and 0.063, 0.045 and 0.097 °C in precise mode. A1's flicker noise, which is most of the noise into X below 1 kHz, then passed the sinc² windows, and the DAC and I_P noise was counted in cycles with BS = 1, when it does not reach X. The split of sections 1 and 2 removes both errors. The first front-end noise deck also failed its operating point at fast_hot with noopiter set, and reltol 1e-4 with gmin 1e-10 finds it.

To keep the bench within 1.5 CPU-minutes a corner, the front end's parameter runs are made at the first and last of the five temperatures, and the three between take the straight line through them.
