# Kick on X when reset is released

In the waveforms of benches/convert.sp at tt, 25 °C, the output of the first integrator fell by about 0.9 V when RST_N rose, and X dipped to -0.24 V for about 1 µs before A2 pulled both back. During reset A2's own output followed V_BEH onto X while C1's outer plate sat at VREF, so closing the output transmission gate dragged that plate from VREF to V_BEH and the step coupled through C1 onto X.

A2 now follows VREF in reset instead. Its non-inverting gate is switched to VREF and its inverting gate to its own output, and C1's outer plate is charged from A2's output through the 29 kOhm reset resistor. When reset is released, the output gate joins two nodes that already sit within A2's offset of each other, and A2's inputs return to V_BEH and X together. RSTH and RSTHB are now made by two cross-coupled NOR gates in escat_ctrl, so every reset switch opens before any run switch closes. A first try with overlapping phases shorted VREF to V_BEH through A2's input switches and pulled VREF down by 0.13 V. Charging C1 straight from VREF took 80 µs through VREF's 1.5 MOhm divider, which is why the plate is charged from A2's output.

The first version held X at V_BEH in reset through a switch, which carried the difference of the DAC and R2 currents into the sensed npn group. That moved I_PTAT by up to 60 % while reset was held and left the I_P loop a stable state with the mirror off whenever the DAC ran into the dumper (doc/notes/frontend-reset-zero-current.md, startup-int1-reset-drop.md, bias-amp-ac-dead-loop.md). The switch is gone. escat_comp now drives BSH and BSHB both high in reset, so both DAC switches of every unit are closed and X rests on the dumper, which carries the six DAC units and the keep-alive unit less R2's current. In benches/convert.sp at tt, 25 °C (front end extracted) X then sat 6.2 mV below V_BEH before the release and the R1a drop read 51.2 mV against 50.9 mV for NF·(kT/q)·ln 7, and from the release to the first counted edge OUT1 - VREF stayed within -0.065 to +0.043 V and X - V_BEH within -21.4 to +33.5 mV. The conversion read -0.237 °C (error_c) and -0.439 °C (readout_error_c).

A2's inverting gate (about 0.25 pF) sits at VREF in reset and is joined to X at release, so X now rises by 0.05 to 0.18 V, peaking 0.4 µs after the release and gone within 0.7 µs, while A2 takes the charge onto C1. The charge is 0.25 pC, under 1 % of one DAC step, and it moves OUT1 by about 5 mV for good.

The table gives the excursions from the reset release to the first counted CLK edge, 3 µs later, from the runs of benches/convert.sp with the first version (hold switch on V_BEH) in doc/notes/modulator-timestep.md, section 3 (front end as extracted from its layout, every other block from its schematic). Runs that stopped before the end are left out. The first row is the same window in the deck and circuit as they stood before the change, run at tt, 25 °C to 35 µs.

| Run | OUT1 - VREF (V) | X - V_BEH (mV) |
|---|---|---|
| before the change, tt, 25 °C | -0.910 | -903 |
| tt, -40 °C | -0.052 to 0.050 | -6.7 to 54 |
| tt, 25 °C | -0.112 to 0.076 | -0.2 to 92 |
| tt, 125 °C | -0.207 to 0.102 | 0.1 to 156 |
| slow_cold, -40 °C | -0.047 to 0.054 | -2.2 to 66 |
| slow_cold, 125 °C | -0.188 to 0.117 | -0.9 to 181 |
| fast_hot, 25 °C | -0.132 to 0.079 | -1.0 to 93 |
| fast_hot, 125 °C | -0.245 to 0.104 | -0.5 to 155 |

Most of the OUT1 excursion is the integration of the reset-state DAC current over the 3 µs before the first counted edge (about 30 mV/µs at tt, 25 °C), which the modulator model takes as part of its start state.

## A2's output range

The output range is taken as the span of OUT1 over which A2's open-loop gain stays within 6 dB of its peak. benches/int1_range.sp closes A2 into an inverting gain of 10 with its own bias block, sweeps the input and divides the output step by the step of the error at the inverting gate. The table gives the range at each corner of the conversion bench, from the schematic.

| Corner | VDD (V) | -40 °C | 25 °C | 125 °C |
|---|---|---|---|---|
| slow_cold | 2.5 | 0.308 to 2.335 V | 0.318 to 2.299 V | 0.359 to 2.240 V |
| tt | 3.3 | 0.360 to 3.087 V | 0.365 to 3.042 V | 0.400 to 2.973 V |
| fast_hot | 3.6 | 0.401 to 3.261 V | 0.405 to 3.203 V | 0.437 to 3.123 V |

At tt, 25 °C the range is 0.330 to 2.294 V at 2.5 V and 0.386 to 3.226 V at 3.6 V.
