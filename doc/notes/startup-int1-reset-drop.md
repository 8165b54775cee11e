# R1a drop moved by the first integrator in reset

benches/startup.sp, now gated on an R1a drop within 5 % of NF·(kT/q)·ln 7, printed nothing at fast_hot, 2.5 V. The drop settled at 110.0 mV against 68.0 mV expected, while the bias current was in its window (1.26 µA) and the chopper ran. The bench held RST_N low, and in reset int1's hold switch XMNH ties X to V_BEH. The DAC and R2 difference (six DAC units into X against V_BEH/R2) then flows through the sense switch into the high npn group, which moves ΔV_BE and with it I_PTAT. With the DAC on the dumper the same path pulls V_BEH/R2 out of the group instead, and the clock-free deck read 52.7 mV against 68.0 mV. At tt the error was small, so the old gate (any drop above 20 mV) passed it.

The start-up bench and the clock-free ramp deck then left int1 out, loaded IB_A2 with A2's bias diode and steered the DAC into the dumper. Both then read 69.5 to 69.7 mV at fast_hot and 39.6 to 39.8 mV at slow_cold against 68.0 and 39.8 mV. In the macro I_PTAT was off by up to 60 % while RST_N was held.

The hold switch was removed (doc/notes/int1-reset-release-glitch.md). The start-up bench again holds int1 in reset as its load, with both DAC switches closed as the comparator holds them in reset, and printed both figures at tt 3.6 V, slow_cold 2.5 V and fast_hot 3.6 V.
