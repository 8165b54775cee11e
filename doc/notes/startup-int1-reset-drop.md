# R1a drop moved by the first integrator in reset

benches/startup.sp, now gated on an R1a drop within 5 % of NF·(kT/q)·ln 7, printed nothing at fast_hot, 2.5 V. The drop settled at 110.0 mV against 68.0 mV expected, while the bias current was in its window (1.26 µA) and the chopper ran. The bench held RST_N low, and in reset int1's hold switch XMNH ties X to V_BEH. The DAC and R2 difference (six DAC units into X against V_BEH/R2) then flows through the sense switch into the high npn group, which moves ΔV_BE and with it I_PTAT. With the DAC on the dumper the same path pulls V_BEH/R2 out of the group instead, and the clock-free deck read 52.7 mV against 68.0 mV. At tt the error was small, so the old gate (any drop above 20 mV) passed it.

The start-up bench and the clock-free ramp deck now leave int1 out, load IB_A2 with A2's bias diode and steer the DAC into the dumper. Both then read 69.5 to 69.7 mV at fast_hot and 39.6 to 39.8 mV at slow_cold against 68.0 and 39.8 mV. The int1 reset path itself is unchanged: I_PTAT is off by up to 60 % while RST_N is held, and settles only after release, which the conversion bench covers.
