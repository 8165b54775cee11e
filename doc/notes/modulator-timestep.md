# Time step failures at clock edges

The first whole-circuit conversion (benches/convert.sp at tt, 25 °C) stopped with "timestep too small" within 3 to 40 cycles, always a few nanoseconds after a CLK edge. The message named npn13G2 instance XQA1, but the same run with plain diodes in place of the npn groups named the first diode, and the modulator bench of the loop filter alone stopped the same way at node clkh, so the named device was only the first one whose convergence test saw the failure. Options did not cure it (gear or trapezoidal, reltol 1e-4, chgtol, abstol, gmin, rshunt, minbreak, KLU and slower clock edges each moved the failure by some cycles).

A deck with the comparator alone reproduced it, and ngspice's debug output showed a node going to NaN while the StrongARM nodes discharged to 0 V at the end of a decision. The StrongARM core was needed for the failure, its strobe gating alone was not. With every 0.5 µm device of the comparator set to 1 µm the same deck ran 2000 cycles, where with 0.45, 0.5, 0.6 and 0.8 µm it failed within 500. Every hv MOS that was drawn at 0.5 µm (logic, shifters, control and switches) is now 1 µm long, and switches in signal paths were widened two times to keep their on-resistance. Speed is not an issue at 100 kHz. The same change, together with the dumper fix in doc/notes/dumper-floating.md and selft=0 on the npn (the kit's thermal network gave NaN in the temperature limiter), let the 128-cycle conversion at tt, 25 °C run to the end at reltol 1e-3.

The fix is not complete. Over the nine conversion runs (three corners at -40, 25 and 125 °C) about half still stopped at a clock edge with a NaN, with gmin at 1e-11, with 10 ns input edges, with a 0.5 µs step limit, and with output drivers three times longer. Replacing the control block by a playback of its own waveforms made one failing run pass, which points at the clock path but does not prove it. The conversion and supply benches now run at reltol 1e-4 with minbreak 1 ns and rshunt 1e12, the setting under which all three conversions at tt and six of the nine over the corners finish. The three that still stop (slow_cold at -40 °C, fast_hot at -40 °C and 125 °C) keep the conversion row on the pending list.
