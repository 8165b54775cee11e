# Start-up kick sustains a limit cycle of the I_P loop

## 1. Case

In benches/bias_ramps.sp at ss, -40 °C, res, cap and hbt wcs, 3.6 V, the 10 µs ramp left the I_P loop in a limit cycle with the chopper held still. A reduced deck with the same circuit, the 10 µs ramp alone and 120 µs or 310 µs of run, reproduced it on the schematic core in both static chopper states, and also with CH and CHB toggled at 100 kHz (30 start-up firings after the ramp, 35 CPU-s), so the chopper state is not the condition. VG swung between 1.75 V and 3.16 V and VCASP between 0.65 V and 2.61 V with a period of about 3.3 µs, and the R1a drop averaged 126 mV over the last 50 µs against 39.8 mV. The same deck settled on the schematic at slow_cold 2.5 V, at tt 3.6 V and at fast_hot 3.6 V. On the extracted core at slow_cold 3.6 V it also settled, because the drawn SU node carries about 30 fF of wiring, which the schematic no longer has, and SU rose to only 0.41 V during the one overshoot. The start-up bench runs the extracted core, which is likely why it settled there.

## 2. Cause

The cycle is a relaxation oscillation between A1 and the front end's start-up. At the end of the fast ramp the mirror carries several times its final current with VG near 1.6 V. A1 then slews VG up with its output stage cut off (LO near 0 V) at the 1.2 µA of XM6 into about 2.5 pF of mirror gates. LO must rise about 0.85 V before XM5 conducts again, and in that time VG overshoots by about 0.6 V to 3.16 V, where the mirror is off. NB then falls to 0.69 V, the MSP1/MSP2 pair lifts SU above 2 V, and MSK, which at l = 2 µm sinks 35 µA to 114 µA at SU = VDD, pulls VG to 1.75 V within 0.5 µs. MSN only turns SU off once NB has recovered, so each kick restores the large current that started the overshoot. The kick grows with VDD because both the pull-up pair and MSK see the full supply, which is why only the 3.6 V supply at ss, -40 °C was affected. A slow ramp lets A1 track the supply without cutting off its output stage, so the start-up never fires after the core has started.

A1 on its own recovers from the overshoot. With the MSK gate tied to VSS, the same case passed through one overshoot and settled 20.2 µs after the start of the ramp. The small-signal phase margin of the loop is not involved.

## 3. Change

MSK is 20 µm long in place of 2 µm, in spice/escat_frontend.spice and in layout/escat_frontend.py. After make extract, the lock, DRC and LVS checks of signoff/escat_core.toml passed and the core's area stayed at 39077 µm². The table below lists the sweep of its length in the reduced case at slow_cold 3.6 V on the schematic core.

| MSK length | Result | Start-up firings after the ramp | CPU time |
|---|---|---|---|
| 2 µm | limit cycle | 34 in 110 µs | 39 s |
| 5 µm | limit cycle, then "timestep too small" at XQA1 at 48.9 µs | several | 19 s |
| 10 µm | settled 16.6 µs after the start of the ramp | 2 | 6 s |
| 15 µm | settled 17.6 µs after the start of the ramp | 1 | 5 s |
| 20 µm | settled 16.9 µs after the start of the ramp | 1 | 6 s |
| MSK off | settled 20.2 µs after the start of the ramp | none | 7 s |

At 20 µm MSK still sinks 3.4 µA at ff, 125 °C, 2.5 V and 4.6 µA at ss, -40 °C, 2.5 V with its gate at VDD and its drain at VDD - 0.5 V (DC operating point of the device alone), above the 2.6 µA that XM6 of A1 sources at fast_hot, so it still outpulls A1 from a dead state.

## 4. Results

The table below lists the runs with MSK at 20 µm. The front end is the extracted core from make extract unless the schematic is named.

| Bench | Corner | VDD | Result | CPU time |
|---|---|---|---|---|
| reduced 10 µs case | slow_cold | 3.6 V | settled, R1a drop 39.6 mV | 8 s |
| reduced 10 µs case, schematic | slow_cold | 3.6 V | settled, R1a drop 39.6 mV | 15 s |
| bias_ramps | slow_cold | 3.6 V | every case settled, slow_ready_us = 7.1 | 133 s |
| bias_ramps, schematic | slow_cold | 3.6 V | every case settled, slow_ready_us = 7.4 | 63 s |
| bias_ramps | slow_cold | 2.5 V | 10 µs, 1 ms and dip settled, 100 ms ramp stopped at the dumper npn at 40.6 ms | 97 s |
| bias_ramps | fast_hot | 3.6 V | every case settled, slow_ready_us = 2.4 | 109 s |
| bias_ramps | fast_hot | 2.5 V | every case settled, slow_ready_us = 4.1 | 97 s |
| loops | tt | 3.3 V | frontend_pm_deg = 74.5 | 92 s |
| loops | slow_cold | 2.5 V | frontend_pm_deg = 74.3 | 105 s |
| loops | fast_hot | 3.6 V | frontend_pm_deg = 73.6 | 89 s |
| startup | tt | 2.5 V | stopped at the dumper npn at 12.06 µs | 14 s |
| startup, schematic | tt | 2.5 V | bias_ready_us = 20, ptat_ready_us = 20 | 31 s |

A1 is unchanged. bias_amp_ac read 116.4 dB at tt, 117.4 dB at slow_cold and 111.5 dB at fast_hot (11 to 12 CPU-s each, run with MSK at 15 µm).

## 5. Open stops

Two runs stopped with "timestep too small" at the npn, with the loop already running or the supply near 1 V. The 100 ms ramp at slow_cold, 2.5 V stopped at 40.6 ms with VDD near 1.0 V, as it did with the former start-up at 49.8 ms. With MSK at 15 µm the same case on the extracted core finished every case (slow_ready_us = 8.9, 124 CPU-s). The start-up bench at tt, 2.5 V on the extracted core stopped at 12.06 µs at the dumper npn with MSK at 10, 15 and 20 µm, and finished with 2 µm (bias_ready_us and ptat_ready_us of 20 µs). In the stopped run SU stayed at 0 V from the start, so MSK was off throughout, the loop had started on A1 alone and DUMP sat at 0.70 V. The stop therefore follows the time grid of the run, as described under "Whole-circuit transient" in the notes on signoff, ngspice and the kit, and not the start-up.
