# ESCAT

ESCAT is a current-mode BJT temperature sensor macro for IHP SG13G2. Two groups of npn13G2 diodes, biased at a 1:7 current ratio, give V_BE and ΔV_BE. A chopped bias amplifier forces ΔV_BE across R1 to set the PTAT unit current I_P of a cascoded PMOS mirror. The first integrator holds V_BE of the high branch on its positive input and copies it onto R2, so the CTAT current V_BE/R2 is drawn from its virtual ground X without a second amplifier. A current DAC built from mirror units balances the CTAT current at X under control of the bitstream, and a second integrator, a StrongARM comparator and a set-reset latch close a second-order continuous-time ΔΣ loop at 100 kHz. The two npn groups swap roles every 64 cycles, which cancels the kit's per-instance area mismatch to first order. The bitstream average μ is a linear function of X = V_BE/ΔV_BE, and a Python linearizer turns it into a temperature.

The macro runs from 2.5 to 3.6 V on sg13_hv MOS, with a 1.2 V logic supply for its clock, reset, swap and bitstream pins. Every block is a hand-written SPICE subcircuit of kit devices.

## 1 Block diagram

```
 VDDD domain           VDD domain (2.5 to 3.6 V)
 CLK   ──► lshift_up ─┐
 RST_N ──► lshift_up ─┼─► ctrl ──► CH/CHB, CLKH, SWH/SWHB, RSTH/RSTHB
 SWAP  ──► lshift_up ─┘
                       bias ──► IB_A1, IB_A2, IB_INT2, VREF = VDD/2

                       frontend: 14 cascoded PMOS units on VG
                         1 unit  ──► low branch  (R1 + npn group, A or B by SWH)
                         7 units ──► high branch (R1 + npn group, B or A by SWH)
                         6 units ──► DAC: 1 always + 5 steered by BSH ──► X ◄── R2 to VSS
                       biasamp (A1, chopped by CH): VR1 − VBEH ──► VG

                       int1 (A2, C1 = 50 pF) ──► int2 (R_in, C2 + R_z) ──► comp ──► BSH
 BS    ◄── lshift_dn ◄──────────────────────────────────────────────────────────┘
```

## 2 Results

The table below gives every row of the specification and the figure that the last recorded run printed. Figures marked "schematic" come from transistor-level simulation of the hand-written schematics with estimated wire loads, at the corner named. Nothing has been drawn or extracted yet, and the modulator model does not exist yet.

| Row | Limit | Result | Source | Run |
|-----|-------|--------|--------|-----|
| Conversion at tt, untrimmed (conversion_tt) | ±1.0 °C at -40, 25, 125 °C | 0.29, 0.24, 0.45 °C | schematic, whole macro | convert at tt |
| Conversion against the front end's own reading (conversion) | ±1.0 °C at -40, 25, 125 °C, every corner | 0.00 to 0.21 °C in the six runs that finished | schematic, whole macro | convert at tt, slow_cold, fast_hot; slow_cold at -40 °C and fast_hot at -40 and 125 °C stop in ngspice (pending) |
| Supply current at 3.3 V, 27 °C (supply_current) | at most 100 µA | 25.9 µA | schematic, whole macro | supply at tt |
| Bias amplifier DC gain (bias_amp_gain) | at least 70 dB | 111.5 to 117.4 dB | schematic | bias_amp_ac at tt, slow_cold, fast_hot |
| Residual offset, 2.5 V, slow, -40 °C (bias_amp_offset) | ±50 µV at 3σ, 20 runs | 15 to 33 µV over 20 samples | schematic | bias_amp_offset at slow_cold, mismatch |
| Headroom of the front-end current sources at 2.5 V (headroom) | at least 100 mV in 30 of 30 runs | least 189.6 mV in the 58 runs that finished, 2 stop in ngspice (pending) | schematic (not drawn yet) | headroom at slow_cold and fast_hot, mismatch |
| I_P loop phase margin (frontend_loop_phase_margin) | at least 45° | 64.2 to 65.3° | schematic | loops at tt, slow_cold, fast_hot |
| A2 phase margin (integrator1_phase_margin) | at least 45° | 69.5 to 72.9° | schematic | loops |
| int2 OTA phase margin (integrator2_phase_margin) | at least 45° | 90.8 to 92.4° | schematic | loops |
| Bias start-up (bias_startup) | at most 200 µs | 10 µs at every corner and supply (one clock cycle, the bench's resolution) | schematic | startup at 2.5 and 3.6 V, every corner |
| I_PTAT start-up (frontend_startup) | at most 200 µs | 10 µs at every corner and supply (one clock cycle, the bench's resolution) | schematic | startup at 2.5 and 3.6 V, every corner |
| Inaccuracy after one-point trim (inaccuracy) | ±2.0 °C at 3σ | not built | model | pending |
| Fast-mode resolution (resolution_fast) | at most 0.1 °C rms | not built | model | pending |
| Model against transistors (model_agreement) | ±2 counts | not built | model | pending |
| Logic bench, reset, slack, routing | 0 failures, 0 unknowns, no negative slack, 0 violations | not built | logic | pending |

The conversion rows use benches/convert.sp, which runs the whole macro for 128 cycles from reset with SWAP toggled at cycle 64 and weights the bitstream with a 128-cycle triangular window. The reading is compared with the true temperature (error_c, untrimmed, nominal coefficients) and with the reading that the front end's own currents call for in the same run (readout_error_c).

## 3 Pins

The macro's pins are listed below.

| Pin   | Domain | Direction | Function |
|-------|--------|-----------|----------|
| VDD   | 2.5 to 3.6 V | supply | analog supply |
| VDDD  | 1.2 V ± 10 % | supply | logic supply of the pin buffers |
| VSS   | 0 V    | supply | ground |
| CLK   | VDDD   | input  | 100 kHz modulator clock. Its level is A1's chopper state, and the comparator strobes on its rising edge. |
| RST_N | VDDD   | input  | Low holds the loop at its operating point. Counting starts at the first rising CLK edge after RST_N rises. |
| SWAP  | VDDD   | input  | Selects which npn group carries the low current. Toggle it every 64 cycles. |
| BS    | VDDD   | output | Bitstream, valid for the whole cycle after each rising CLK edge |

The CLK duty cycle must be 50 % within 0.5 %, because A1's residual offset is its raw offset times the duty error.

## 4 Operation

While RST_N is low, A2 follows V_BE onto X, C1 is charged to VREF minus V_BE, int2 is held at VREF and the latch is cleared, so the loop starts at its operating point. With a = 1 and b = 6 DAC units on X for BS = 1 and BS = 0, and m = R2/R1 = 4, charge balance gives

    μ = (b − X/m)/(b − a),    X = V_BE/ΔV_BE.

The linearizer inverts this relation to X and maps the PTAT ratio α/(X + α) to degrees with a second-order polynomial. Its coefficients (escat/coefficients.json) are fitted by scripts/fit_linearizer.py to the typical front end's own DC sweep over temperature (benches/frontend_dc.sp, both swap and chopper states averaged), never to the conversions that the rows judge. The one-point PTAT trim is a gain on the kelvin reading, taken from one reading at 25 °C.

## 5 Sign-off

The project is judged by `signoff`, the sign-off tool installed on this machine, which the project needs and does not contain. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While any row, part or fault is still open it stands in signoff/pending with its reason, and the verdict is SIGNOFF OPEN. signoff/escat.limits.toml is a copy of the locked limits and must not be edited. signoff/escat.toml lists the leaf blocks, the benches and the planted fault.

| Bench | Deck | Figures |
|-------|------|---------|
| convert | benches/convert.sp, then escat/convert_post.py | error_c, readout_error_c |
| supply | benches/supply.sp | idd_ua |
| startup | benches/startup.sp | bias_ready_us, ptat_ready_us |
| loops | benches/loops.sp | frontend_pm_deg, int1_pm_deg, int2_pm_deg |
| bias_amp_ac | benches/bias_amp_ac.sp | dc_gain_db |
| bias_amp_offset | benches/bias_amp_offset.sp | offset_uv |
| headroom | escat/headroom.py (command) | margin_mv |
| frontend_dc | benches/frontend_dc.sp | sweep for the linearizer fit |
| clock_path | benches/clock_path.sp | control-path timing, no row |

The planted fault (tests/faults/no_frontend_startup.patch) removes the start-up of the I_P loop. It is not caught, because the loop starts without it (doc/notes/frontend-startup-redundant.md), and it stands in signoff/pending as a listed miss.

The start-up figures are timed on the 10 µs supply ramp from its start. A 1 ms ramp cannot give any circuit a ready time under 200 µs from its start, so the bench runs it as well and prints no figure unless both loops come up on it and agree with the fast ramp within 5 %.

## 6 Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, the IHP SG13G2 kit under PDK_ROOT and signoff are already installed there). Both install the Python packages that they use (pytest, numpy, matplotlib).

- `make sim` runs the whole macro converting at the typical corner at 25 °C and prints the reading.
- `make check` runs what CI runs: the Python tests, then `signoff run signoff/escat.toml`.
- `make fit` refits the linearizer coefficients from the typical front-end sweep.

The 128-cycle transient of the whole macro at tt and 25 °C took 586 s of wall time with the CPU shared by nine such runs on 8 cores (signoff run of the convert bench, reltol 1e-4), and 536 s alone. That is over four times the 2 CPU-minute budget of the plan. The conversion bench runs at reltol 1e-4 because ngspice stops on a NaN at clock edges in about half of the runs at 1e-3 (doc/notes/modulator-timestep.md). The spec stage of `signoff run` took 22 minutes of wall time on 8 cores and the planted fault another 6 minutes, so CI runs a little over its 30-minute aim.

## 7 Repository

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| spice/ | one subcircuit a block, and the top escat_afe |
| benches/ | ngspice testbenches |
| escat/ | readout package: bitstream decoding, linearizer, conversion post-processing, headroom measurement |
| scripts/ | linearizer fit |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tests of the readout package, test cases and planted faults |
| doc/ | design review and design notes |
