# Corrected counts of the model and the transistors

model_agreement runs escat_afe on transistors and the model from the same reset state for 128 fast-mode cycles and compares the counts corrected by int1's residual charge, which equal 128·μ, against the goal of ±0.1 count. The CI run read +0.172 (tt), +0.282 (slow_cold) and −0.004 (fast_hot), model minus transistors. Most of that gap was in the reading of the transistor run, a smaller part in the block runs that feed the model, and the rest is made of loop effects of a few hundredths of a count each. Every figure below comes from `signoff sim` runs without mismatch: model_agreement at tt, slow_cold and fast_hot (which reproduced the CI figures), the same transistor deck rerun with X, BSH, BSHB, OUT2, VR1 and VBEH saved (the trace runs, which follow the same time grid), and the short benches named in each row. Counts are over the 128 cycles of the run. A positive figure is one that the model lacks and that raises the transistors' corrected count against the model's.

## 1 Reading of the transistor run

Each change of BS kicks OUT1 by about 55 mV (tt), and the kick dies out within some 400 ns. The bench read OUT1 at the median CLK-to-BS delay after the first and the last edge, which is inside the kick, so the corrected count took the kick's charge at both ends. The reading now takes C1's voltage (OUT1 − X) 3 µs after both end edges and adds the charge of the part cycles between the DAC switching at those edges and the reads:

    corrected = n1 − C1·[V_C1(e_N + P) − V_C1(e_0 + P)]/((b − a)·I_P·T) + [i_X(b_0)·(P − d_0) − i_X(b_N)·(P − d_N)]/((b − a)·I_P·T)

with P = 3 µs, b_0 and b_N the bits that the first and the last edge decide, d_0 and d_N the delays of their BS changes (the run's median delay where BS holds), and i_X(b) the block run's current into X in that state with CLK high. OUT1 − X is read rather than OUT1 because X stands some millivolts off V_BEH while C1 charges (section 2.2), by an amount that follows the bit. The table gives the figures of the same waveforms read three ways. model_agreement with the new reading, run again at all three corners, printed the last row and met the goal.

| Reading | tt | slow_cold | fast_hot |
|---|---|---|---|
| OUT1 at the median delay (CI) | +0.172 | +0.282 | −0.004 |
| OUT1 after the kick, part cycles added | −0.011 | +0.059 | −0.012 |
| OUT1 − X after the kick, part cycles added | −0.023 | +0.045 | −0.012 |

## 2 Candidates

### 2.1 Figures

The table lists every effect measured, each in counts at tt and slow_cold and in % of μ (the counts over 128·μ, which is 67.19 and 37.93). The loop rows (changes in the loop, X, A1 in the loop, chopping and gmin) add up to +0.023 at tt and −0.034 at slow_cold, against differences of −0.023 and +0.045 in section 1, although A1's residual in the loop and the chopping row overlap in part.

| Effect | Run | tt | slow_cold |
|---|---|---|---|
| DAC charge at the switch edges, ideal bias | dac_charge.sp, then its 18 changes scaled to the run's 78 and 66 | −0.051 (−0.08 %) | +0.024 (+0.06 %) |
| The same with A1 in its loop, X held at V_BEH | switch_charge | −0.033 (−0.05 %) | +0.045 (+0.12 %) |
| DAC charge at the changes in the loop | trace runs | +0.034 (+0.05 %) | +0.115 (+0.30 %) |
| X's excursion through A2's bandwidth | trace runs | +0.004 (+0.01 %) | +0.001 (0.00 %) |
| Decision delay against the chopper phase | block runs, trace runs | below 10⁻⁴ | below 10⁻⁴ |
| R2's nonlinearity over X's swing | block runs, trace runs | below 0.001 | below 0.001 |
| A1's residual, clocked in reset | a1_residual (23.6 and −2.3 µV) | +0.028 (+0.04 %) | −0.005 (−0.01 %) |
| A1's residual in the loop | trace runs (9.0 and −7.5 µV) | +0.011 (+0.02 %) | −0.017 (−0.04 %) |
| Chopping on the DAC current | clocked_dac | +0.008 (+0.01 %) | −0.047 (−0.12 %) |
| gmin of the block runs | block runs at gmin 1e-10 and 1e-11 | −0.034 (−0.05 %) | −0.086 (−0.23 %) |

The last row is an error of the model's inputs, not a loop effect. It is the amount by which the model's 128·μ falls when its block runs use the header's gmin.

### 2.2 What each run shows

The DAC switch edges were taken three ways. dac_charge.sp, with ideal bias and a 20 mV comparator overdrive, read −0.079 % (tt) and +0.043 % (slow_cold) of the DAC charge of its pattern. switch_charge drives the comparator with the same kind of pattern while A1 runs its chopped loop and an ideal source holds X at V_BEH. It compares the charge into X with the clocked state currents over the times that the DAC spent on X, taking the DAC to join X when BSH falls through VDD/2 and to leave it when BSHB falls through VDD/2. It read +46 and −124 fC at a join and a leave (tt) and +48 and −59 fC (slow_cold), with the DAC joining 560 and 694 ns and leaving 577 and 713 ns after the rising CLK edge. In the trace runs a regression of the charge of every cycle on the state currents and the changes, with the same switch instants, left +2 and +22 fC a pair of changes, and the DAC left X 8 ns (tt) and 25 ns (slow_cold) later after its decision than it joined X after its own. The loop's changes follow larger overdrives than the benches' 20 mV, and in the loop X moves at each change, so the charge a pair differs in sign between the benches and the loop at tt.

X sits off the V_BEH that the model holds it at by +3.5 and −3.2 mV (tt) and +1.5 and −3.6 mV (slow_cold) while the DAC is on X and off it, about 2.3 kΩ times the current into X, because A2 needs an input error to ramp OUT1. R2 then takes 0.45 to 0.48 % of the net current in both states, which leaves μ unchanged, and the excursions at the changes add −0.8 and −1.2 fC a change. Both together come to under 0.005 count. The same excursion moved the reading after the kick by 0.012 (tt) and 0.014 (slow_cold) count through X at the reads, which OUT1 − X removes.

The DAC moves 550 to 710 ns after the rising CLK edge, while A1's chopper state follows the CLK level. Each DAC window still holds one high and one low half of the chopper, and the block runs' currents into X differ by 54 pA (tt) between the chopper states, so the phase itself moves the count by less than 10⁻⁴. The delays do matter through their difference between joins and leaves, which is in the rows of the switch edges. They follow the overdrive, about −8 to −17 ns per e-fold of |V_OUT2 − VREF|.

R2 reads 469.7 kΩ as V_BEH over its current and 479.0 kΩ in slope at tt. That curvature gives under 1 pA over X's steady excursion of ±3.5 mV and under 0.1 fC over a kick of X by up to 63 mV for 400 ns, which is under 0.001 count over the run's changes.

A1's residual moves I_P by the residual over the R1 drop (51.6 mV at tt, 39.6 mV at slow_cold), and the count by (1 − μ) times that. In the loop the residual differs from the clocked run in reset, because X is held by A2 and the DAC switches.

clocked_dac holds X at V_BEH as the block runs do and compares the current into X with A1 chopping through escat_lshift_up and escat_ctrl against the mean of both static chopper states. Chopping moves the DAC-on current by +0.385 nA (+0.013 % of the DAC current) at tt and −1.099 nA (−0.054 %) at slow_cold, and the DAC-off current by under 0.02 nA.

The closed-loop transient block runs that fed the model until the opened runs replaced them set gmin to 1e-10, ten times the header's. The opened runs use the header's value. They read the DAC-on current 1.70 nA (tt), 2.00 nA (slow_cold) and 1.25 nA (fast_hot) above the same deck at 1e-11, and the DAC-off current within 0.03 nA, so the extra current flows through the DAC path into X. The device that carries it was not isolated. The static operating points of clocked_dac agree with the runs at 1e-11 within 0.1 nA. The 1e-11 deck stopped with "timestep too small" after the swap step at tt and fast_hot, so the unswapped states stand in for both there.

## 3 Equation for the model

What closed the gap is the reading of section 1. The model's inputs and two loop terms bring the corrected counts closer still. In the loop's own quantities the current into X in a half cycle is

    i_X = inet(s, c, b_DAC) + Δi_chop·[b_DAC = 0] − x_shift/R2

where b_DAC follows the decided bit t_join after the strobe when the bit falls (the DAC joins X) and t_leave after it when the bit rises (the DAC leaves X). OUT1 for the corrected count is read where the DAC moves, or (t_join + t_leave)/2 after a strobe that holds the bit. The parameters are measured as follows.

| Parameter | How it is measured | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| t_join | rising CLK edge to BSH falling through VDD/2, mean over the changes of a transistor loop run | 550.4 ns | 685.8 ns | 638.2 ns |
| t_leave | rising CLK edge to BSHB falling through VDD/2, the same way | 558.3 ns | 710.3 ns | 650.0 ns |
| Δi_chop | clocked_dac: clocked minus static current into X with the DAC on X | +0.385 nA | −1.099 nA | not run |
| inet | block runs at the header's gmin | | | |

A prototype of the earlier model that took t_join and t_leave as plusargs was run on the kept transistor waveforms, and is not kept. The table gives the model's corrected count minus the transistors' (OUT1 − X reading) from the model rerun on the kept transistor waveforms, with the terms added in turn.

| Model | tt | slow_cold | fast_hot |
|---|---|---|---|
| As in CI | −0.023 | +0.045 | −0.012 |
| Delays only | +0.014 | +0.135 | +0.027 |
| Block values at gmin 1e-11 | −0.057 | −0.041 | −0.022 |
| Block values at gmin 1e-11 and Δi_chop | −0.049 | −0.089 | not run |
| Block values at gmin 1e-11, Δi_chop and delays | −0.012 | +0.004 | +0.015 (without Δi_chop) |

The delays alone make slow_cold worse, because there the block runs' gmin and the chopping offset them. The three together hold all corners within 0.015 count. The delays come from the transistor loop and depend on its overdrives, so a block-run measure for them is still open.

The model keeps its equations without these terms. The reading of section 1 alone brings every corner within the goal, Δi_chop needs a clocked run of about 30 CPU-s that fails its operating point at fast_hot, and the two delays are measured only in the transistor loop. With the equation model and its opened block runs at the header's gmin, `signoff sim signoff/escat.toml model_agreement` read the corrected differences below, with count_diff 0, 0 and +1.

| Corner | Model | Transistors | Difference |
|---|---|---|---|
| tt | 67.158 | 67.217 | −0.059 |
| slow_cold | 37.846 | 37.891 | −0.045 |
| fast_hot | 92.370 | 92.393 | −0.023 |

## 4 Benches

Every short bench below is a design bench read by no row.

| Bench | What it prints | CPU at tt |
|---|---|---|
| a1_residual | A1's residual in the clocked reset configuration, described in the note Clocked residual run of the bias amplifier | 8.5 s |
| clocked_dac | currents into X with A1 chopping and static, for both DAC states | about 30 s |
| switch_charge | charge into X at a join and a leave beyond the clocked currents, and the delays | 277 s |
| dac_charge.sp | DAC charge error with ideal bias | 68 s |

clocked_dac fails at fast_hot: the operating point of its static decks does not converge with X held and the DAC on X, and the chopped deck stopped the same way, so Δi_chop is not measured there. The opened block runs avoid the same failure by driving VG.
