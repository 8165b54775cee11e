# Retry of the opened I_P loop from a cold start

In the CI run on the commit that spaced the substrate ties of the core's NMOS row, model_accuracy at fast_hot, mismatch sample 26, gave no value. Its first opened-loop deck at 3.6 V failed, and the retry at -40 °C, whose sweep began from a cold start at the first point of its wide grid (VG 2.523 V), found no operating point: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with a singular matrix at a node of A1's zero resistor. The same deck with the previous extracted netlist, which differs in the order of its devices and in parasitic capacitances by under 1 %, solved in 2 s, so the cold start at that point was a matter of pivot order. The search deck of the same retry had found an operating point at VDD - 0.8 V, the first point of its coarse sweep.

The retry now starts its sweep there: VG is led in from VDD - 0.8 V to the first point of the wide grid in steps of at most 50 mV, in the state of the first segment (benches/model_params.py, LEAD_STEP), and lead-in points are not read. Run outside CI on that sample's header and netlist, the bench printed a value (inaccuracy_c -0.6916 °C, 50.7 CPU-s), with all four temperatures at 3.6 V and both at 3.3 V retried.
