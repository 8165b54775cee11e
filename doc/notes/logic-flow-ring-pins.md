# Stock flow of escat_dig: routing and hold buffers

The first run of flow/escat_dig/run.sh (NUM_CORES=2) routed escat_dig clean but took 7.9 minutes of wall time and 537 CPU-s, of which detailed routing took 228 s. One Metal3 spacing violation between clk and VDD stayed from the 3rd to the 26th iteration. The place stage had put the clk pin on the right edge at y = 29.8 µm, beside the via stacks that join the Metal1 rails to the core ring on the left and right edges. The same run added 109 hold buffers after the clock tree, because the 0.25 ns clock uncertainty in the SDC applied to hold as well as to setup.

The pins are now kept off the left and right edges (PLACE_PINS_ARGS), ABC maps for area, and the hold uncertainty is 0.05 ns, since jitter does not act between launch and capture on the same edge. The next run routed clean in the 3rd iteration, in 5.0 minutes of wall time and 348 CPU-s, with 724 cells instead of 971 and a worst hold slack of 0.132 ns at the fast corner.
