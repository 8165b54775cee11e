# Static start-up of the bias

The beta multiplier in escat_bias first started from a 0.2 pF cap_cmim that set a keeper latch on the supply ramp. On a 100 ms ramp that kick is about 5 pA, and at ff, 125 °C the subthreshold leakage of the 16 µm core NMOS is of that order or more, so the start depended on a race between two leakages. The latch and capacitor were replaced by a static start-up: two 0.3 µm by 100 µm PMOS in series, gated by VGN, pull the start node SU up while the core is dead, and MS1 then joins VGP and VGN. Once the core runs, MS3 (1.5 times the core density) holds SU within 12 mV of VSS, and the pair's current, which the running VGN reduces, flows to VSS. A DC operating point of the bias block with its loads read 33 to 129 nA in that path over tt, slow_cold and fast_hot at 2.5 V and 3.6 V.

A first static version had four such PMOS in series with their gates on VSS (32 to 107 nA). In benches/startup.sp at slow_cold its channel charge held SU low until after the 10 µs ramp, the core then started abruptly at full supply, and the run stopped at the npn at 12.7 µs (3.6 V). Gating a pair of the same devices with VGN gives the same running current with half the channel charge and twice the drive at start, and the slow_cold runs then start within the ramp (bias_ready_us = 10).

The dip and slow-ramp cases run in benches/bias_ramps.sp, which holds the bias, the front end and A1 with the chopper static (CH high) and no clock. Each case ends 300 µs after the supply is back, and prints the bias current, the R1a drop against NF·(kT/q)·ln 7 and the time after the supply last passed 95 % at which either was last off by more than 5 %. The dip goes to 1.0 V for 100 µs with 10 µs edges. The table below lists that time for each case, from runs on the schematic with the committed clock path, front end and A1 and this bias (573 CPU-s for the six corners).

| Corner | VDD | 10 µs | 1 ms | 100 ms | Dip to 1.0 V | Bias current |
|---|---|---|---|---|---|---|
| tt | 2.5 V | 10.6 µs | 0 | 0 | 1.0 µs | 0.886 µA |
| tt | 3.6 V | 7.8 µs | 0 | 0 | 1.5 µs | 0.907 µA |
| slow_cold | 2.5 V | 7.7 µs | 0 | stopped at 49.8 ms | 1.3 µs | 0.665 µA |
| slow_cold | 3.6 V | I_P not settled | 0 | 0 | not run | 0.683 µA |
| fast_hot | 2.5 V | 5.7 µs | 0 | 0 | 0.9 µs | 1.261 µA |
| fast_hot | 3.6 V | 3.3 µs | 0 | 0 | 1.0 µs | 1.288 µA |

A zero means that both were within 5 % before the supply reached 95 %. The bias reached its final current in every case that ran to its end. The 100 ms ramp at slow_cold, 2.5 V stopped with "timestep too small" at the npn XQA1 at 49.8 ms, with VDD at 1.24 V, so that case is not shown. At slow_cold, 3.6 V after the 10 µs ramp the bias ran, but the I_P loop with the chopper held high went into a limit cycle: VG swung between 1.8 V and 3.2 V, the cascode bias VCASP between 0.7 V and 2.5 V, and the R1a drop read 116 mV after 300 µs against 39.8 mV. On the 1 ms and 100 ms ramps the same corner settled at 39.6 mV. The start-up bench, in which the chopper runs, settled there (bias_ready_us and ptat_ready_us of 10 and 20 µs) with the clock path of the working tree. With the committed clock path, whose shifter does not flip at ss, -40 °C, 3.6 V with VDDD at 1.08 V, CH stayed high, the same limit cycle appeared and the run stopped at 14.8 µs. The limit cycle belongs to the I_P loop and its cascode bias, not to the bias block, and is open.

Without any start-up the core needs none at fast_hot, where the start-up bench copy without it still reached its operating point by leakage (bias_ready_us of 50 µs at 2.5 V and 30 µs at 3.6 V). At tt, 2.5 V and at slow_cold at both supplies the bias stayed between 0.03 pA and 7 pA for the whole run and nothing was printed.

The earlier capacitor start-up was run in the same deck before it was replaced, at slow_cold, 2.5 V and fast_hot, 3.6 V. It started in all four cases at both corners, so no failure of it was seen, and the change rests on the size of its kick against leakage, not on a failed run.

The limit cycle at slow_cold, 3.6 V was traced to the front end's start-up and mended there (doc/notes/frontend-startup-limit-cycle.md).

With A1 recompensated (XCC 1.2 pF, XRZ 200 kΩ, doc/notes/ip-loop-phase-margin.md), the 100 ms ramp at tt, 3.6 V stopped with "timestep too small" at the dumper npn at 19.9 ms, with VDD near 0.72 V, where the deck with the old compensation had finished, and slow_cold, 2.5 V still stopped at 40.6 ms. With the 100 ms ramp's steps held to 5 µs in place of 10 µs, every case finished at all six corners. The bench is now listed in signoff/escat.toml as a design bench that no row reads, and the table below is from `signoff sim` of bias_ramps at tt, slow_cold and fast_hot at 2.5 and 3.6 V on the schematic with the extracted core (92 s of wall time for the six runs side by side).

| Corner | VDD | 10 µs | 1 ms | 100 ms | Dip to 1.0 V | Bias current |
|---|---|---|---|---|---|---|
| tt | 2.5 V | 5.5 µs | 0 | 0 | 1.6 µs | 0.886 µA |
| tt | 3.6 V | 3.9 µs | 0 | 0 | 1.6 µs | 0.907 µA |
| slow_cold | 2.5 V | 6.5 µs | 0 | 0 | 1.8 µs | 0.665 µA |
| slow_cold | 3.6 V | 5.1 µs | 0 | 0 | 2.0 µs | 0.683 µA |
| fast_hot | 2.5 V | 1.4 µs | 0 | 0 | 1.4 µs | 1.261 µA |
| fast_hot | 3.6 V | 1.2 µs | 0 | 0 | 1.3 µs | 1.288 µA |
