# ESCAT

ESCAT is a current-mode BJT temperature sensor macro for IHP SG13G2. Two groups of npn13G2 diodes, biased at a 1:7 current ratio, give V_BE and ΔV_BE. A chopped bias amplifier forces ΔV_BE across R1 to set the PTAT unit current I_P of a cascoded PMOS mirror. The first integrator holds V_BE of the high branch on its positive input and copies it onto R2, so the CTAT current V_BE/R2 is drawn from its virtual ground X without a second amplifier. A current DAC of six mirror units balances the CTAT current at X under control of the bitstream, and a second integrator, a StrongARM comparator and a set-reset latch close a second-order continuous-time ΔΣ loop at 100 kHz. The two npn groups swap roles every 64 cycles, which cancels the kit's per-instance area mismatch to first order. The bitstream average μ is a linear function of X = V_BE/ΔV_BE, and a Python linearizer turns it into a temperature.

The macro runs from 2.5 to 3.6 V on sg13_hv MOS, with a 1.2 V logic supply for its clock, reset, swap and bitstream pins. Every block is a hand-written SPICE subcircuit of kit devices. The front-end core is drawn by a klayout.db script and simulated as extracted from its layout.

## 1 Block diagram

```
 VDDD domain                          VDD domain (2.5 to 3.6 V)
 CLK, RST_N ──┬──────────────────────► lshift_up ──► ctrl ──► CH/CHB, CLKH, SWH/SWHB, RSTH/RSTHB
              │                 SWAP ► lshift_up ──┘
 RANGE ──► escat_dig ───────────┘      bias ──► IB_A1, IB_A2, IB_INT2, VREF = VDD/2
           sequencer, sinc²
 DOUT ◄──  decimator ◄── BS ◄──┐       frontend (drawn): 14 cascoded PMOS units on VG
 DONE ◄──                      │         1 unit  ──► low branch  (R1 + npn group, A or B by SWH)
                               │         7 units ──► high branch (R1 + npn group, B or A by SWH)
                               │         6 units ──► DAC: steered by BSH to X or to the dumper ──► X ◄── R2 to VSS
                               │       biasamp (A1, chopped by CH): VR1 − VBEH ──► VG
                               │
                               │       int1 (A2, C1 = 50 pF) ──► int2 (R_in, C2 + R_z) ──► comp ──► BSH
                               └────── lshift_dn ◄─────────────────────────────────────────────────┘
```

## 2 Results

The table below gives every row of the specification and the figure that the CI run of `make check` named in section 7 printed (signoff run of the three configurations, fixed seeds). doc/datasheet.rst holds the same table with the runs that made each figure. "Schematic" means transistor-level simulation of the hand-written schematics with estimated wire loads. The front-end core is drawn, and every bench that holds it simulates its extracted netlist. "Model" means the real-number model fed by block runs of those netlists at the same corner and sample.

| Row | Limit | Result | Source |
|-----|-------|--------|--------|
| Inaccuracy after one-point trim at 25 °C and 3.3 V (inaccuracy) | ±2.0 °C at 3σ | -1.79 to +1.54 °C at tt (read at 2.5, 3.3 and 3.6 V), -2.15 to +0.49 °C at slow_cold, -0.94 to +1.89 °C at fast_hot, 30 samples each; **not met** | model |
| Fast-mode resolution (resolution_fast) | at most 0.1 °C rms | 0.0320, 0.0221 and 0.0506 °C at tt, slow_cold, fast_hot, the rms of 24 consecutive fast words about their mean at each of five temperatures; slower drift is not included | model, thermal part from .noise |
| Model against transistors (model_agreement) | ±2 counts | 1, 0 and 0 counts; corrected counts -0.049, -0.071 and -0.020 (project goal ±0.1) | model against schematic |
| Conversion at tt, untrimmed (conversion_tt) | ±1.0 °C at -40, 25, 125 °C | +0.17, +0.14, +0.09 °C | schematic |
| Conversion against the front end's own reading (conversion) | ±1.0 °C at -40, 25, 125 °C, every corner | -0.357 to +0.037 °C in nine runs | schematic |
| Supply current at 3.3 V, 27 °C (supply_current) | at most 100 µA | 27.4 µA | schematic |
| Bias amplifier DC gain (bias_amp_gain) | at least 70 dB | 111.4 to 116.6 dB | schematic |
| Residual offset, 2.5 V, slow, -40 °C (bias_amp_offset) | ±50 µV at 3σ, 20 runs | -9.4 to +11.6 µV (mean ± 3σ) | schematic |
| Headroom of the front-end current sources at 2.5 V (headroom) | at least 100 mV in 30 of 30 runs | 197.1 to 427.9 mV in 60 of 60 runs, in both configurations | extracted |
| Loop phase margins (I_P loop, A2, int2) | at least 45° | 65.9 to 73.3°, 67.7 to 71.0°, 90.8 to 92.4° | schematic |
| Bias and I_PTAT start-up | at most 200 µs | bias 10 to 20 µs, I_PTAT 0 to 20 µs, read in whole 10 µs cycles | schematic |
| Logic bench and reset test (logic_bench, logic_reset) | 0 failures, 0 unknown outputs | 0, 0 | logic in Icarus |
| Setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7997.98 ns, 0.132 ns | routed logic |
| Violations after detailed routing (logic_route) | 0 | 0 | routed logic |
| Precise-mode resolution, stretch | at most 0.02 °C rms | 0.0092, 0.0084 and 0.0103 °C, the rms of 6 consecutive precise words (61 ms) about their mean at each of five temperatures; slower drift, such as the flicker noise of the unchopped mirror, is not included, so the stretch row is met over that record only | model |
| Inaccuracy, stretch | ±1.0 °C at 3σ | as above; not met | model |

Every sample is now trimmed once, at 25 °C and 3.3 V, and read at its corner's supply and at tt over the whole supply range, so the inaccuracy row holds the supply between trim and use. It misses at slow_cold, where mean - 3σ lies at -2.15 °C, and lies within ±2.0 °C at tt and fast_hot by 0.21 and 0.11 °C, because the DAC units against the low-branch unit and R2 against R1 spread about three times the share that the budget gives them (doc/notes/inaccuracy-mirror-match.md); it stands in signoff/pending until the mirror is matched. The 25 °C reading at tt is 0.11 °C lower at 2.5 V than at 3.3 V (mean of 30 samples, σ 0.04 °C), about 0.13 °C/V. The fast-mode resolution is met at every corner now that A1's share of the noise is chopped every half cycle and the DAC's share reaches X only on BS = 0 cycles; quantization sets it (doc/notes/noise-estimate-chopper.md). The counts of the model and the transistors, each corrected by the first integrator's residual charge, agree within the project's goal of ±0.1 once the transistor run's OUT1 is read after the kick of each BS change (doc/notes/agreement-corrected-count.md).

The drawn core passed DRC with no error and matched its schematic in LVS (99 devices, 10 ports), with 2009 fF of extracted wiring and an area of 39,077 µm² (signoff run of signoff/escat_core.toml). escat_dig routed in the stock flow to 724 cells, 10,453 µm² of cells on a die of 187.9 by 187.9 µm.

The conversion rows use benches/convert.sp, which ramps the supplies with reset held, releases reset and runs the whole macro with escat_dig in the loop through ngspice's d_cosim, so SWAP comes from the sequencer and the reading is the decimator's first fast word (DONE on edge 127). The reading is compared with the true temperature (error_c, untrimmed, nominal coefficients) and with the reading that V_BEH of the high group over the low-branch R1 drop calls for in the same run under the same window (readout_error_c). When ngspice stops a run on a clock edge, benches/convert_run.py runs it again from the supply ramp on another time grid (doc/notes/convert-logic-in-loop.md). Every conversion of the last CI run finished on its first grid.

The conversion at slow_cold, 125 °C read -1.20 °C from the front end's own reading until the DAC switch lines were given pull-ups a quarter as strong as their pull-downs (doc/notes/conversion-hot-readout.md). CH's t_high − t_low is 55.5 ns at slow_cold, 125 °C in the last CI run, over the 50 ns that the plan holds (doc/notes/chopper-duty-hot.md).

Every block's shortest bench was also run once, outside CI, at four crossings of supply, process, temperature and passives (`make crossings`, doc/crossings.rst). Three cases failed there and were mended: the bias amplifier bench's operating point (the first integrator's reset no longer loads V_BE), a limit cycle of the I_P loop after a fast ramp at ss, -40 °C, 3.6 V (the front end's start-up pull-down is 20 µm long), and the supply bench's operating point (it now starts from a supply ramp). The front end's DC sweep, which found no operating point at ff, 125 °C, 3.6 V with the passives at wcs before A1 was recompensated, finished there in the latest run of the crossings.

## 3 Pins

The macro is escat_afe, the analog half, and escat_dig, the logic half, joined by SWAP and BS. Its pins are listed below, and doc/datasheet.rst gives their timing.

| Pin        | Domain | Direction | Function |
|------------|--------|-----------|----------|
| VDD        | 2.5 to 3.6 V | supply | analog supply |
| VDDD       | 1.2 V ± 10 % | supply | supply of escat_dig and of the pin level shifters |
| VSS        | 0 V    | supply | ground |
| CLK        | VDDD   | input  | 100 kHz modulator clock. Its level is A1's chopper state, and the comparator strobes on its rising edge. |
| RST_N      | VDDD   | input  | Low holds the loop at its operating point and clears escat_dig. Counting starts at the first rising CLK edge after RST_N rises. |
| RANGE      | VDDD   | input  | 0 for fast conversions (a result every 128 cycles), 1 for precise ones (every 1024). A change restarts the window. |
| DOUT[23:0] | VDDD   | output | bitstream average μ as an unsigned fraction of 2^24 |
| DONE       | VDDD   | output | high for one cycle with each result of a full window |

Inside the macro, escat_dig drives SWAP, which selects the npn group that carries the low current and toggles every 64 cycles, and takes BS, which holds the comparator's decision for the whole cycle after each rising CLK edge and is high while RST_N is low. CLK high and low times must differ by at most 50 ns, because A1's residual offset is its raw offset times the duty error.

## 4 Operation

With a = 0 and b = 6 DAC units on X for BS = 1 and BS = 0, and m = R2/R1 = 4.5, charge balance gives

    μ = (b − X/m)/(b − a) = 1 − X/27,    X = V_BE/ΔV_BE.

The front end's own sweep puts X between 7.52 (fast_hot, 125 °C) and 19.02 (slow_cold, −40 °C), so μ stays between 0.30 and 0.72 (doc/notes/mu-range.md). The linearizer inverts this relation to X and maps the PTAT ratio α/(X + α) to degrees with a second-order polynomial. Its coefficients (escat/coefficients.json) are fitted by scripts/fit_linearizer.py to the typical front end's own DC sweep over temperature (benches/frontend_dc.sp, both swap and chopper states averaged), never to the conversions that the rows judge. The one-point PTAT trim is a gain on the kelvin reading, taken from one reading at 25 °C.

While RST_N is low, A2 follows VREF on its own output and charges C1's outer plate to it, int2 is held at VREF and the latch is cleared. The comparator drives BSH and BSHB both high in reset, which closes both DAC switches of every unit and rests X on the dumper a few millivolts below V_BE, without drawing on the sense nodes of the I_P loop. When RST_N rises, the output gate of A2 joins two nodes at the same voltage, so the first integrator starts at VREF with no kick (doc/notes/int1-reset-release-glitch.md).

## 5 Layout

The front-end core escat_frontend is drawn by layout/escat_frontend.py, which places the kit's PCells one at a time and joins them with straight wires. The two npn groups sit in a common-centroid array with the dumper and a ring of dummies, the 16 mirror units with their cascodes in two matched rows with dummy pairs at the ends and dummy rows above and below, and the 13 rppd units of R1a, R1b and R2 interdigitated with two dummies at each end. Every port and the nets VCASP, PC1 to PC16 and PD1 to PD16 are labelled on metal in the top cell. The NMOS row has a substrate tie before every seventh device and wherever two ties would otherwise lie more than 30 µm apart, so that every part of its N+Activ lies within the 20 µm of latch-up rule LU.b of the kit's layout rules. The kit's DRC deck that signoff runs passes a transistor once any part of it lies within that distance, so tests/test_latchup_ties.py draws the core and grows the ties until they cover all N+Activ: the farthest part lies 14.4 µm from a tie (doc/notes/latchup-tie-span.md). The core measures 252.0 by 155.1 µm.

![front-end core](doc/escat_frontend_layout.png)

`make extract` draws the GDS, has `signoff extract` write Magic's netlist, and adds selft=0 to each npn13g2 with layout/selft_off.py, because Magic writes the npn with only we and le and the kit's default self-heating network stops transients. Every bench that holds the front end simulates that netlist.

## 6 Sign-off

The project is judged by `signoff`, the sign-off tool installed on this machine, which the project needs and does not contain. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While any row, part or fault is still open it stands in signoff/pending with its reason, and the verdict is SIGNOFF OPEN. signoff/escat.limits.toml and signoff/escat_core.limits.toml are copies of the locked limits and must not be edited. Three configurations are run, as listed below.

| Configuration | Kind | Contents |
|---------------|------|----------|
| signoff/escat.toml | models | every block, every bench, the model and the logic, three circuit faults and one logic fault; the core as extracted |
| signoff/escat_core.toml | analog | the drawn core: DRC, LVS, extraction, headroom on the extracted netlist, and one layout fault |
| signoff/escat_crossed.toml | models | the project's own rows at the crossed corners: the bias amplifier gain where its bench was mended |

The benches are listed below.

| Bench | Deck | Figures |
|-------|------|---------|
| convert | benches/convert_run.py (command) runs benches/convert.sp with escat_dig in the loop, then benches/convert_post.py | error_c, readout_error_c, word, mu, int1_swing_v |
| supply | benches/supply.sp | idd_ua |
| startup | benches/startup.sp | bias_ready_us, ptat_ready_us |
| loops | benches/loops.sp | frontend_pm_deg, int1_pm_deg, int2_pm_deg |
| bias_amp_ac | benches/bias_amp_ac.sp | dc_gain_db |
| bias_amp_offset | benches/bias_amp_offset.sp | offset_uv |
| headroom | benches/headroom.py (command) | margin_mv |
| frontend_dc | benches/frontend_dc.sp | sweep for the linearizer fit |
| clock_path | benches/clock_path.sp | control-path timing, no row |
| dac_charge | benches/dac_charge.sp | charge_error_pct, the DAC charge that the switch edges lose or add, no row |
| bias_ramps | benches/bias_ramps.sp | 100 ms ramp and brown-out without the clock, recorded in doc/notes/bias-static-startup.md |
| int1_range | benches/int1_range.sp | A2's output range, recorded in doc/notes/int1-reset-release-glitch.md |
| model_accuracy | benches/model_accuracy.py (command) | inaccuracy_c, the signed worst trimmed error of the model in precise mode over the supplies read, and supply_shift_c |
| model_noise | benches/model_noise.py (command) | fast_rms_c, precise_rms_c, and the share of A1, of the rest and of quantization in each range |
| model_agreement | benches/model_agreement.py (command) | count_diff, and the corrected counts of both runs |
| a1_residual | benches/a1_residual.py (command) | A1's residual offset after chopping from a short clocked run, no row |
| clocked_dac, switch_charge | benches/clocked_dac.py, benches/switch_charge.py (commands) | current into X with A1 chopping, and the charge at each change of BS, no row |
| logic_bench | benches/logic_bench.py (command) runs benches/logic_bench.sv in Icarus | failures, unknown_outputs |
| logic_flow | benches/logic_flow.py (command) runs flow/escat_dig/run.sh | setup_slack_ns, hold_slack_ns, route_violations |

The loops bench breaks the I_P loop between A1 and the mirror gates and takes its gain from voltage injection in one copy and current injection in another, in every swap, chopper and BS state; tests/test_loop_probe.py runs the same probe and expressions on a loop of known gain (doc/notes/ip-loop-phase-margin.md). The start-up figures are printed only when the final R1a drop lies within 5 % of NF·(kT/q)·ln 7 at the run's temperature, the bias current lies between 0.4 and 2.0 µA and the chopper runs. A copy with A1's bias removed printed nothing at tt, 2.5 V, on the bench as first gated. The headroom command steps one transient through every swap, BS and chopper state, judges a state only when the I_P loop regulates and VG has settled, and starts again on another supply ramp when ngspice stops (doc/notes/headroom-bench-stops.md).

The modulator model (model/escat_modulator.sv) is written in the loop's own quantities. For each swap and chopper state it takes V_BEH, the low-branch R1 drop, R1 as a large-signal ratio and the DAC unit current over the low-branch unit current (k), with R2 as a large-signal ratio, A2's gain and offset, C1, VREF, int2's time constant and zero and the limits of both integrators. The current into X is b·k·ΔV/R1 or a·k·ΔV/R1 less R2's current at X, and each interval between clock edges is integrated in closed form. benches/model_params.py takes these values from DC runs with the I_P loop opened at the mirror gate (VG driven, A1 nulled), at the point where the R1 drop meets A1's offset in each chopper state (doc/notes/model-params-operating-point.md). A1's residual after chopping comes from a short clocked run of A1 in the front end at each supply (benches/a1_residual.py, doc/notes/a1-residual-clocked-run.md). model_accuracy trims every sample once, at 25 °C and 3.3 V, and reads it from -40 to 125 °C at the corner's supply, and at tt at 2.5, 3.3 and 3.6 V. model_noise applies A1's share of the noise with the chopper's sign every half cycle and the DAC's share only on BS = 0 cycles (doc/notes/noise-estimate-chopper.md).

Five faults are planted, each a patch applied to a copy. The beta multiplier without its start-up (tests/faults/no_bias_startup.patch) is caught by the bias_startup row, one npn of group A wired into group B in the layout (tests/faults/npn_group_swap.patch) is caught by LVS, and a RANGE change that leaves the window sum running (tests/faults/decimator_range_sum.patch) is caught by logic_bench. One high-branch unit left out of the front end (tests/faults/missing_high_unit.patch) moves the model's trimmed error by several degrees, but the inaccuracy row fails without it, so the fault is aimed at the untrimmed reading at tt (conversion_tt). The front end's start-up with its pull-down tied off (tests/faults/no_frontend_startup.patch) is not caught, because the I_P loop has no stable zero-current state (doc/notes/frontend-startup-redundant.md), and it stands in signoff/pending as a listed miss.

## 7 Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Magic, KLayout with its Python module, the IHP SG13G2 kit under PDK_ROOT and signoff are already installed there). Both install the Python packages that they use (pytest, numpy, matplotlib).

- `make sim` draws and extracts the core, then runs the whole macro converting at the typical corner at 25 °C and prints the reading.
- `make check` runs what CI runs: the Python tests, a print of signoff/pending, the layout and its extraction, then `signoff run` on the core and crossed configurations side by side and on the whole macro after them, never more runs at once than cores.
- `make layout`, `make extract` and `make layout-picture` draw the core, extract it, and redraw doc/escat_frontend_layout.png.
- `make fit` refits the linearizer coefficients from the typical front-end sweep.
- `make crossings` runs each block's shortest bench at the crossed corners, outside CI, and writes doc/crossings.rst.
- `make flow` runs the stock OpenROAD flow on escat_dig, and `make flow-picture` redraws doc/escat_dig_layout.png.
- `make plots` redraws the datasheet's curves from the run folders of the last `signoff run`.

In the CI run whose figures the tables give (a fresh clone with a copy of shared beside it and an empty HOME, on commit 'Opened I_P loop: a retry leads VG in from where its search found an operating point') `.ci/run` took 24 min 38 s of wall time on 8 cores, within the 30 minutes that CI aims at. signoff/escat.toml ended SIGNOFF OPEN (open: the inaccuracy row and the listed start-up miss), and signoff/escat_core.toml and signoff/escat_crossed.toml SIGNOFF PASS. The stages took the wall times below.

| Stage | Wall time | Cores |
|-------|-----------|-------|
| Python tests, layout and extraction | 0.2 min | 1 |
| escat_core and escat_crossed, side by side | 1.2 min | 6 and 2 |
| spec stage of escat.toml | 16.3 min | 8 |
| fault stage of escat.toml | 6.9 min | 2 a fault |
| whole run | 24.6 min | |

The runs of each bench took the times below in the same CI run, each the wall time of one single-threaded run with eight runs on the machine, and about 146 run-minutes in all. The spec stage kept the eight cores close to full (121 run-minutes in 16.3 minutes), and every conversion finished on its first time grid. The missing-unit fault's three conversions on the two cores that signoff gives each of the four faults set the fault stage. Every longest run below is under a third of its bench's time-out.

| Bench | Runs | Longest run | Run-minutes | Time-out |
|-------|------|-------------|-------------|----------|
| model_accuracy | 90 | 70 s | 44.6 | 15 min |
| model_noise | 3 | 39 s | 1.8 | 10 min |
| bias_amp_ac | 3 | 7 s | 0.2 | 30 min (signoff's default) |
| bias_amp_offset | 20 | 70 s | 19.2 | 20 min |
| headroom | 60 | 10 s | 6.0 | 3 min |
| supply | 1 | 43 s | 0.7 | 10 min |
| model_agreement | 3 | 196 s | 9.5 | 90 min |
| convert | 9 | 247 s | 29.1 | 60 min |
| loops | 3 | 103 s | 4.6 | 10 min |
| startup | 6 | 51 s | 3.7 | 10 min |
| logic_bench, logic_flow | 2 | 114 s | 1.9 | 3 and 30 min |
| faults: missing unit (convert), two start-up faults (startup), decimator (logic_bench) | 3, 12, 1 | 207 s | 18.1 | as above |
| escat_core: headroom | 60 | 14 s | 6.8 | 10 min |

A model_accuracy sample took 38.8 CPU-s on average at tt (three supplies), 27.2 s at slow_cold and 22.4 s at fast_hot in that run (the bench's cpu_s), against the 10 s of the CI budget. In the `signoff sim` runs recorded in doc/notes/a1-residual-clocked-run.md, A1's clocked residual run took 7 to 12 s of a sample a supply (model_accuracy_cpu in signoff/pending).

## 8 Repository

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| spice/ | one subcircuit a block, and the top escat_afe |
| layout/ | klayout.db script of the front-end core, and the script that adds selft=0 to its extraction |
| model/ | real-number model of the modulator loop |
| rtl/ | escat_dig, the sequencer and sinc² decimator |
| flow/ | stock OpenROAD flow settings and script of escat_dig |
| benches/ | ngspice testbenches, the model and logic benches, and their measurements |
| escat/ | readout package: bitstream decoding, linearizer and trim |
| scripts/ | linearizer fit, crossed-corner runs, datasheet curves |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | tests of the readout package, test cases and planted faults |
| doc/ | datasheet, design review, crossed corners, design notes, pictures |
