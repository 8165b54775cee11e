# Operating point of the model's block runs

The model's parameters come from runs of the front end, A1 and bias with X held at V_BEH through a 0 V probe, in every swap, chopper and BS state, and from small decks of A2, int2 and C1 (benches/model_params.py).

## DC sweeps

The first version swept temperature in one DC deck with the states as the outer steps. A nested sweep restarts the operating point at every outer step, 560 to 900 Newton iterations each, or up to 40,000 when it falls back to a transient. At tt without mismatch the deck took 37 CPU-s, and in every mismatch sample tried the operating point that opens an outer step failed at 125 °C. Gmin stepping, source stepping, ngspice's transient operating point (optran), rshunt 1e12, itl2 up to 400 and either reltol (1e-3 or 1e-5) did not cure it, and which points converged changed with reltol in no consistent direction. A sweep with the states inside and temperature outside (`dc vu 0 7 1 temp 125 -40 -15`) was tried once at tt without mismatch: it stopped after 57 of 96 points in 68 CPU-s, and the order used before stopped after 73 points in 148 CPU-s.

## Transients from a supply ramp

The front end now runs as a transient at each block temperature. The supply ramps from 0 V, so no operating point is searched for, and the controls step through the eight states and a ninth with X 10 mV lower, 10 µs apart and 25 µs after the swap step. Each value is read 0.5 µs before the state ends. reltol 1e-3 read within 0.2 µV and 6 ppm of the currents read at 1e-4. Runs at 125 °C and -15 °C first stopped with "timestep too small" early in the 5 µs ramp, near zero current. The ramp is now 10 µs, the step is held to 100 ns for the first 12 µs by a breakpoint source, as in the conversion bench, and a run that stops is tried again on a 13 µs and then a 17 µs ramp.

A run costs about 8 CPU-s, so model_accuracy runs the front end at four temperatures (-40, 10, 60 and 125 °C) and takes the values at the model's eight temperatures from the cubic through them. At tt without mismatch the trimmed errors from the cubic were within 0.018 °C of those from a run at each of the eight temperatures (signoff sim of model_accuracy at tt, -0.058 °C worst at 125 °C against -0.061 °C). A sample takes about 40 CPU-s with the eight model conversions in Icarus, against the 10 s that the CI budget gives it.

Deriving the BS = 1 currents from V_BEH and the conductance at X instead of running those states was tried once and moved the worst error to -1.07 °C at 125 °C. The conductance from a 10 mV step differs from V_BEH/R2 by 0.7 %, so every state is run.
