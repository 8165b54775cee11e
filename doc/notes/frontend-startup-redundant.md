# Front-end start-up is not needed by the I_P loop

The planted fault tests/faults/no_frontend_startup.patch disables the start-up of the I_P loop. It first removed MSP1, MSP2, MSN and MSK from the schematic, and since the core is drawn it ties MSK's gate to VSS in the schematic and in the layout, because the benches simulate the core as extracted. In benches/startup.sp the copy without it reached I_PTAT within 10 µs on the 10 µs ramp and came up on the 1 ms ramp as well, at 2.5 V and 3.6 V at every corner (the faults check of signoff run), exactly as the design with it, so the frontend_startup row does not catch the fault.

The zero-current state of this loop is not stable. With any leakage through the mirror, the low branch carries one unit and the high branch seven, so VR1 − VBEH = I·R1 − VT·ln 7, which is about −50 mV while I·R1 is small. As soon as A1 is biased it drives VG down and the loop starts, whatever the chopper state, because A1's offset is far below 50 mV. The start-up circuit is kept as a guard against a stuck A1, and the fault stays listed as a miss in signoff/pending. A design that needs its start-up would have to be made worse to catch the fault, which is not done.
