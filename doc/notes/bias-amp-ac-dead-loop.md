# Bias amplifier gain bench settled with the mirror off

At the crossed corner fast_hot_wcs (ff, 125 °C, 3.6 V, passives and npn at wcs) benches/bias_amp_ac.sp printed a DC gain of -155 dB, and at slow_cold_bcs and slow_cold_high its operating point failed. The bench held the first integrator in reset with the DAC on the dumper. In reset int1's hold switch XMNH joins X to V_BEH, so R2 draws V_BEH/R2 from the high npn group, and near zero current that holds V_BEH below VR1, where A1 keeps the mirror off. The operating point found that state at fast_hot_wcs and no state at the two slow crossings. A1 itself was not at fault.

The first integrator was then replaced in benches/bias_amp_ac.sp and benches/bias_amp_offset.sp by A2's bias diode on IB_A2.

The hold switch was removed (doc/notes/int1-reset-release-glitch.md), and both benches hold int1 in reset again, with both DAC switches closed. bias_amp_ac then read 116.4 dB at tt.
