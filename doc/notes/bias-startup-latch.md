# Bias start-up latch

The first start-up of escat_bias was a latch whose pull-up of the sense node Q was a copy of the core's PMOS. In benches/startup_bias.sp at tt, 2.5 V, the subthreshold current of that copy lifted Q along with the supply ramp, the latch settled in its released state with the core dead, and the core started only by leakage hundreds of microseconds later. The start node S is now a keeper latch that a 0.2 pF cap_cmim from VDD sets on the ramp and that MS3 clears once VGN rises, so its state at power-up no longer depends on leakage. The next run at slow_cold, 2.5 V and 3.6 V left S stuck at 1.7 V with the kick still on and 2.5 µA in the outputs, because MS3 at the running VGN could not beat the keeper. MS3 was widened to five times the core density and the keeper lengthened to 40 µm, after which every corner settles at its operating point with both ramps.

The latch and its capacitor were later replaced by a static start-up, because on a 100 ms ramp the capacitor gives only a few picoamperes (see the note "Static start-up of the bias").
