# Chopper duty error at slow_cold, 125 °C

Reading the waveforms of the CI conversions (commit 'DAC switch lines rise through quarter-strength pull-ups...', benches/convert.sp, the CH column at VDD/2 over the cycles after 100 µs) gave t_high − t_low of CH as:

| Corner | -40 °C | 25 °C | 125 °C |
|---|---|---|---|
| slow_cold (2.5 V) | 38.4 ns | 37.5 ns | 55.5 ns |
| tt (3.3 V) | 22.7 ns | 16.7 ns | 23.7 ns |
| fast_hot (3.6 V) | 12.1 ns | 16.4 ns | 21.7 ns |

The CLK pin itself was within 1.1 ns of 50 % in the same runs. The architecture holds |t_high − t_low| within 50 ns, so slow_cold at 125 °C is 5.5 ns over that budget.

Cause: escat_lshift_up pulls each of its internal nodes down directly and up through a 1:1 mirror, and the mirror pull-up is the slower edge. CH's falling edge follows a mirror pull-up and its rising edge a direct pull-down, so CH stays high longer than CLK, and CHB likewise. At ss, 2.5 V and 125 °C the mirror is slowest against the pull-down.

Effect: A1's residual offset is its raw offset times (t_high − t_low)/T. With the 5.4 mV (3σ) raw offset of the design review's case 11, 55.5 ns leaves about 30 µV at 3σ, inside the ±50 µV of the residual-offset row, which the specification states at slow_cold, -40 °C (38.4 ns there; the row read -12.7 µV in the same CI run). The budget's 50 ns is therefore exceeded at one corner and temperature without a row being missed.

Not fixed. A set-reset latch that takes both CH edges from the fast pull-downs adds one gate delay to one edge, which is the same kind of error; a mirror of higher ratio would tune the two edges at one corner only. The item stands in signoff/pending as chopper_duty_hot with this figure.
