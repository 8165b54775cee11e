# High-branch cascodes short of headroom at fast_hot

The headroom command at fast_hot, 2.5 V, four mismatch samples, read a least margin of 97 mV, below the 100 mV row, on the cascodes of the high branch (XMC3 to XMC7), while the mirror units kept about 670 mV. The cascode bias diode XMPC (1 µm by 40 µm) set VSG near 1.6 V, which gave the units far more drain voltage than they need and left the cascodes above the top of R1 with too little. XMPC is now 25 µm long, which moves about 0.15 V from the units to the cascodes. The same command then read 327.6 to 430.9 mV over 30 samples at fast_hot and at least 189.6 mV at slow_cold.
