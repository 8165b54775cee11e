# Conversion reading low at 125 °C

In the CI run of signoff/escat.toml every conversion finished, and the reading against the front end's own reading (readout_error_c) was -0.31, -0.35 and -1.20 °C at slow_cold (-40, 25 and 125 °C), -0.38, -0.44 and -0.96 °C at tt and -0.31, -0.50 and -0.28 °C at fast_hot. The row's limit is ±1.0 °C, so slow_cold at 125 °C misses it. At that run μ was about 0.0016 below the value that V_BEH over the low-branch R1 drop calls for, which means that each BS = 0 cycle put about 0.5 % less charge on X than six unit currents for one period. A2's offset is not the cause: X sat 0.12 mV below V_BEH on average in an earlier run of the same case.

The error is largest at the hot end, where μ is near 0.72, and at the slow corner, and the first transistor-level release, whose comparator drove the DAC switches through 1 µm devices with edges of a few ns, read within 0.21 °C at every corner that finished. The DAC switches are now driven through long-channel gates from the two outputs of the set-reset latch. A run of the same case with BSH and BSHB saved (slow_cold, 125 °C, same readout_error_c of -1.202 °C) measured their mid-swing crossings against the rising CLK edge over 30 changes of BS each. When BS rises, BSH crosses 1026 ns after CLK and BSHB 1157 ns after, and when BS falls, BSHB crosses 1059 ns and BSH 1154 ns after. Both switches of every unit are therefore closed together for about 130 ns and 95 ns at each change of BS, which joins X to the dumper while the unit current is shared between them. That overlap is the likely cause. Note that the two falling edges come within 3 ns of each other.

Attempt 1 gave the BSH and BSHB drivers 12 µm by 1 µm devices again. Both runs tried (slow_cold and tt at 125 °C) stopped with "timestep too small", at 106 µs and 476 µs, so the change was not kept. Attempt 2 made BSH and BSHB non-overlapping with the long-channel gates kept: each output became NOT(RSTHB AND (its latch output OR the other switch line)), so each switch closes only after the other has opened and both are still high in reset. At tt, 25 °C the conversion then read +0.145 °C from the front end's own reading, against -0.440 °C with the overlap, but the runs at slow_cold, 125 °C and tt, 125 °C stopped with "timestep too small" at 127 µs and 826 µs, so the change was not kept.

## Attempt 3: slow rising edges on the switch lines (kept)

benches/dac_charge.sp drives six DAC units, copied from escat_frontend, from escat_comp and its down shifter for 30 cycles of a fixed bit pattern, with X held at V_BEH by an ideal follower and the front end's dumper and keep-alive unit, and prints the charge into X against six keep-alive currents for every cycle with BS = 0 (charge_error_pct). With the drivers as they were it read -0.127 % at slow_cold, 125 °C, -0.083 % at slow_cold, -40 °C, -0.112 % at tt, 25 °C and -0.142 % at fast_hot, 125 °C. The dumper sat 67 mV below X while BS = 0 in a scratch version of that bench (ideal unit bias, same circuit otherwise), so when BS rose both switches of every unit were fully on while X drained into the dumper.

A retiming latch that moved the switch edges to the falling CLK edge was tried first, in a scratch version of the same bench (ideal unit bias, same pattern): with pull-ups of the old strength it read +0.001 % at slow_cold, 125 °C, but in the conversion its half-cycle loop delay raised int1's swing to 1.0 to 1.2 V, read -0.87 °C from the front end's own reading at tt, 25 °C, and the run at tt, 125 °C stopped with "timestep too small". It was not kept.

The change kept gives the pull-ups of the two switch-line NAND gates (XMPO2 and XMPO4) a quarter of their width, 0.5 µm instead of 2 µm. A rising line now reaches the switch threshold about when the falling line leaves it, so the two switches of a unit are seldom both well on, and the edges are slower rather than faster, as the simulator needs. benches/dac_charge.sp then reads +0.068 % at slow_cold, 125 °C, +0.043 % at slow_cold, -40 °C, -0.079 % at tt, 25 °C and -0.085 % at fast_hot, 125 °C.

In the conversions (`signoff sim signoff/escat.toml convert` at each corner and temperature, a run each, with the pull-ups at 0.5 µm and their drain areas still those of 2 µm devices) every run finished, and the reading against the front end's own reading was:

| Corner | -40 °C | 25 °C | 125 °C |
|---|---|---|---|
| slow_cold | -0.136 (was -0.31) | +0.012 (was -0.35) | -0.259 (was -1.20) |
| tt | -0.135 (was -0.38) | +0.005 (was -0.44) | -0.483 (was -0.96) |
| fast_hot | -0.184 (was -0.31) | -0.129 (was -0.50) | +0.040 (was -0.28) |

The figures are in °C; the earlier ones are from the CI run of the circuit with the old drivers.

The final CI run of the committed circuit, with drain areas for 0.5 µm, gives the figures that the README states.
