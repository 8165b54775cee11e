# Headroom bench stops and cost

The headroom command at slow_cold, 30 mismatch samples, took 46 CPU-s a sample and 2 samples (8 and 24) stopped with "timestep too small" at the npn of group A, 13 µs into the first state, while the I_P loop was still starting. Each of the eight swap, BS and chopper states had its own 200 µs transient from a supply ramp, and nearly all time points lay in those eight start-ups.

The command now ramps the supply once and steps one transient through the eight states in Gray order, 50 µs for the first state and 25 µs for each later one, and judges each state at its last point. On the schematic of sample 8 it gives the same least margin as the eight separate runs (208.2 mV) in 9 CPU-s. A state is judged only when A1's input difference is below 20 mV, so the I_P loop regulates, and when VG moved less than 2 mV over the last 10 µs. The settled operating point does not depend on the ramp, so a run that stops is started again on a 13 µs and then a 17 µs ramp, and the command prints the number of attempts. Sample 24 finished on the second ramp with 210.3 mV. A sample whose three ramps all stop fails the row.
