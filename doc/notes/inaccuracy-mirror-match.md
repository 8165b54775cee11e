# Inaccuracy after trim and the mirror match

model_accuracy was run with mismatch at tt (6 samples) and slow_cold (6 samples) through `signoff sim`. The signed worst trimmed error ranged from -1.24 to +0.62 °C at tt and from -1.91 to +0.08 °C at slow_cold, which puts the 3-sigma band at -2.43 to +1.97 °C and -3.10 to +1.38 °C, outside the ±2.0 °C of the specification. Without mismatch the model read -0.06 °C at tt and +0.33 °C at fast_hot.

Every sample's error grows linearly away from the trim point and changes sign across it, which is the shape of a gain error in X. To separate the causes, the product G = (I_DAC/I_CTAT)·X was formed from each tt sample's parameters at 25 °C. It is 27 by design (b·m) and carries the DAC units against the low-branch unit and R2 against R1. It spread 0.54 % (sigma) over the six samples, against the 0.3 % of unit match for which the budget gives the mirror 0.65 °C at 3 sigma, while X itself spread 0.27 %. The mirror and resistor share is therefore close to three times its budget, and the npn and A1 shares are within theirs.

The CI run took 30 samples at each corner. The signed worst errors ranged from -1.26 to +1.14 °C at tt, -1.91 to +0.59 °C at slow_cold and -0.83 to +1.47 °C at fast_hot, with means of +0.09, -0.60 and +0.48 °C and sigmas of 0.64, 0.58 and 0.53 °C. Mean ± 3 sigma is -1.82 to +1.99 °C at tt, which meets the row, and -2.33 to +1.14 °C and -1.11 to +2.07 °C at the other two corners, which do not.

Not fixed. The mirror units are 3 by 15 µm (45 µm²). Four times the gate area would halve the spread, at the cost of the core layout, its extraction and every headroom figure. Dynamic element matching of the mirror is later work in the specification. The row stands in signoff/pending with the figures of the CI run.
