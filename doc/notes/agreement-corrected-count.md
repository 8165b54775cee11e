# Corrected counts of the model and the transistors

model_agreement ran escat_afe on transistors and the model from the same reset state for 128 fast-mode cycles at each corner (`signoff sim`, no mismatch). The counts agreed: the model's minus the transistors' was 0 at tt, 0 at slow_cold and +1 at fast_hot. The counts corrected by int1's residual charge, which equal 128·μ, differed by +0.172 at tt, +0.282 at slow_cold and -0.006 at fast_hot, so the project's goal of ±0.1 count is missed at the two colder corners.

The sign of the correction is minus in this circuit, because BS = 1 takes the DAC off X and OUT1 rises, and OUT1 is read 597 ns after the CLK edge, the CLK-to-BS delay measured in the run. In the CI run the model's corrected count equalled 128·μ of its own block parameters within 0.002 count at every corner (67.193, 37.934 and 92.379), so the gap lies between the block runs and the transistors' loop, whose μ reads 0.13 % (tt) and 0.22 % (slow_cold) lower. A gap of 0.28 count is 0.22 % of μ. The DAC charge that the switch edges lose or add is at most 0.08 % (benches/dac_charge.sp), and the model's currents are taken with X held at V_BEH, so the rest is not yet traced. The goal stands in signoff/pending.
