# Conversion with escat_dig in the loop

benches/convert.sp now runs rtl/escat_dig.sv in Icarus through d_cosim. CLK, RST_N and RANGE reach it through an ADC bridge at VDDD/2, BS comes from the macro's pin, and SWAP goes back to the macro through a DAC bridge with 10 ns edges and 1 kΩ. The deck compiles the wrapper benches/escat_dig_cosim.sv with the RTL into the run folder with `shell iverilog` before `tran`, so a fresh clone needs no build step. The reading is DOUT at the first DONE.

## XSPICE lowers trtol

The first deck with the bridges and d_cosim printed "Reducing trtol to 1 for xspice 'A' devices". ngspice does this for every circuit that holds an A device, which would have replaced the deck's trtol 50 (about 110 time points a cycle) by a value below the default of 7 (about 320). `set xtrtol = 50` before `tran` keeps the tuned value, and the log then reads "Override trtol to 50 for xspice 'A' devices". The run at tt, 25 °C then took 17,926 time points and 8 min 8 s of user time for the whole `signoff sim`. The same netlist with SWAP from a PWL source and no logic, run by ngspice alone on the same machine at the same time, took 17,899 points and 8 min 18 s, so the co-simulation costs nothing measurable.

## Stop at fast_hot, -40 °C

The nine runs with the logic in the loop (`signoff sim ... convert`, one at each corner and temperature) took 394 to 504 s of user time each. Eight finished. fast_hot at -40 °C stopped with "timestep too small" at 1015 µs, on the rising CLK edge of cycle 96, with the npn of the front end named as the last device. The same netlist with SWAP from a PWL source, no bridges and no co-simulation, run by ngspice alone, finished all 1341 µs (18,222 time points, 507 s). The ADC bridges put an event, and so a time point, 1 ns after every CLK and BS crossing, which moves the time grid at every edge, and doc/notes/modulator-timestep.md shows that the time grid alone can decide whether an edge passes. A setting that passes this one run would not be shown on the other eight, so the grid is not tuned. The convert bench is now a command, benches/convert_run.py, which runs the same deck with signoff's header and cells and, when ngspice stops, starts it again from the supply ramp on another time grid (time step and step limit 17 ns and 0.24 µs, then 23 ns and 0.26 µs), keeps each attempt's deck and log and prints the number of attempts. At fast_hot, -40 °C the first attempt stopped at the same 1015 µs, and the second finished with DONE on edge 127, readout_error_c -0.183 °C and error_c +0.496 °C, about 7 minutes an attempt.

## Co-simulation ticks

The wrapper's time precision is 1 ns, and d_cosim printed "XSPICE time is behind vtime" at the SWAP and DONE edges of the three fast_hot runs: Icarus gave each of those events the next whole nanosecond, about 0.45 ns past the analog time. SWAP still rose on edge 64 and DONE on edge 127, and the word check below passed in every finished run. A precision of 1 ps would remove it but moves the time grid again.

## Window check

The post script takes the window of the first fast word as the 126 cycles centred on the CLK edge on which SWAP first rises, recomputes the word from the bits that it samples in the middle of each cycle, and fails when the two differ. The reference of readout_error_c uses the same weights, so a decimator whose window is one cycle off fails the bench. Every run so far gave the recomputed word exactly, with DONE on edge 127.

## Segmented runs

benches/convert_segments.py restarted the deck in 20-cycle segments from the last node voltages. Icarus cannot be restarted from a saved state, so the sequencer and the decimator would start again from reset in every segment, and the script was removed with its test. It had been the stand-in for runs that ngspice stopped. The rerun of the whole deck on a shifted time grid described above takes its place, because every attempt starts from reset, the logic included.
