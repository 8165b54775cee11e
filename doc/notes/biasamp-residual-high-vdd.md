# Bias amplifier residual grows with the supply

Without mismatch, the bias_amp_offset bench reads 50 uV at tt (3.3 V) and 69 uV at fast_hot (3.6 V), against about 10 uV at slow_cold (2.5 V), where the specification holds the row. The residual follows the chopper gate swing, which points to the charge that the input chopper switches pump between the INP and INN pins each cycle, seen through the unequal source resistances of VR1 and VBEH. The cause has not been isolated by simulation yet, and no fix is in place. Smaller input switches with half-size dummies, or a matched resistance on the VBEH side, are the first candidates.
