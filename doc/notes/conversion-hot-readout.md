# Conversion reading low at 125 °C

In the CI run of signoff/escat.toml every conversion finished, and the reading against the front end's own reading (readout_error_c) was -0.31, -0.35 and -1.20 °C at slow_cold (-40, 25 and 125 °C), -0.38, -0.44 and -0.96 °C at tt and -0.31, -0.50 and -0.28 °C at fast_hot. The row's limit is ±1.0 °C, so slow_cold at 125 °C misses it. At that run μ was about 0.0016 below the value that V_BEH over the low-branch R1 drop calls for, which means that each BS = 0 cycle put about 0.5 % less charge on X than six unit currents for one period. A2's offset is not the cause: X sat 0.12 mV below V_BEH on average in an earlier run of the same case.

The error is largest at the hot end, where μ is near 0.72, and at the slow corner, and the first transistor-level release, whose comparator drove the DAC switches through 1 µm devices with edges of a few ns, read within 0.21 °C at every corner that finished. The DAC switches are now driven through long-channel gates from the two outputs of the set-reset latch. A run of the same case with BSH and BSHB saved (slow_cold, 125 °C, same readout_error_c of -1.202 °C) measured their mid-swing crossings against the rising CLK edge over 30 changes of BS each. When BS rises, BSH crosses 1026 ns after CLK and BSHB 1157 ns after, and when BS falls, BSHB crosses 1059 ns and BSH 1154 ns after. Both switches of every unit are therefore closed together for about 130 ns and 95 ns at each change of BS, which joins X to the dumper while the unit current is shared between them. That overlap is the likely cause. Note that the two falling edges come within 3 ns of each other.

Attempt 1 gave the BSH and BSHB drivers 12 µm by 1 µm devices again. Both runs tried (slow_cold and tt at 125 °C) stopped with "timestep too small", at 106 µs and 476 µs, so the change was not kept. Attempt 2 made BSH and BSHB non-overlapping with the long-channel gates kept: each output became NOT(RSTHB AND (its latch output OR the other switch line)), so each switch closes only after the other has opened and both are still high in reset. At tt, 25 °C the conversion then read +0.145 °C from the front end's own reading, against -0.440 °C with the overlap, but the runs at slow_cold, 125 °C and tt, 125 °C stopped with "timestep too small" at 127 µs and 826 µs, so the change was not kept.

The next step is still to make BSH and BSHB non-overlapping, as RSTH and RSTHB already are, so that each switch closes only after the other has opened. The charge that a unit stores on its drain during the gap then goes to the side that closes, and the pulse on X is timed by the two falling edges, which already match within 3 ns.
