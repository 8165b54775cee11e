# Conversion reading low at 125 °C

In the CI run of signoff/escat.toml every conversion finished, and the reading against the front end's own reading (readout_error_c) was -0.31, -0.35 and -1.20 °C at slow_cold (-40, 25 and 125 °C), -0.38, -0.44 and -0.96 °C at tt and -0.31, -0.50 and -0.28 °C at fast_hot. The row's limit is ±1.0 °C, so slow_cold at 125 °C misses it. At that run μ was about 0.0016 below the value that V_BEH over the low-branch R1 drop calls for, which means that each BS = 0 cycle put about 0.5 % less charge on X than six unit currents for one period. A2's offset is not the cause: X sat 0.12 mV below V_BEH on average in an earlier run of the same case.

The error is largest at the hot end, where μ is near 0.72, and at the slow corner, and the first transistor-level release, whose comparator drove the DAC switches through 1 µm devices with edges of a few ns, read within 0.21 °C at every corner that finished. The DAC switches are now driven through long-channel gates (2 µm by 10 µm PMOS against about 0.5 pF), so BSH and BSHB take about 100 ns at slow_cold, and they come from the two outputs of the set-reset latch, which change one after the other. Unequal timing of the X and dumper switches on rising and falling BS moves charge between X and the dumper at each change of BS, which is the suspected cause. It has not been shown in a waveform yet.

Attempt 1 gave the BSH and BSHB drivers 12 µm by 1 µm devices again. Both runs tried (slow_cold and tt at 125 °C) stopped with "timestep too small", at 106 µs and 476 µs, so the change was not kept. The next step is to drive both switches of a unit from one latch output through matched stages, so that both edges of BS cross at the same time after the strobe, and to read the crossing in the waveform.
