# Bitstream average outside 0.2 to 0.8

The frontend_dc bench at tt, slow_cold and fast_hot put X = V_BEH/ΔV_BE at 7.52 (fast_hot, 125 °C) to 19.02 (slow_cold, −40 °C). With a = 1, b = 6 and m = 4 that gives μ = 0.82 at 125 °C even at tt, and the first conversions read 0.824 at fast_hot. No choice of m fixes it while a = 1 and b = 6, because μ inside 0.2 to 0.8 needs X/m of at least 2 at the hot end and at most 5 at the cold end, a span of 2.5 against the 2.53 that the front end gives. Every DAC unit is now steered by BS (a = 0), and R2 is nine rppd units (m = 4.5), so μ = 1 − X/27 runs from 0.30 to 0.72. The linearizer was refitted from the same tt sweep. The DAC step grows from 5 to 6 units, which the first integrator's swing has to carry.
