# Comparator latch hysteresis

In the first modulator_dev run at tt the bitstream came in runs of four and five equal bits, and int1 swung 0.69 V on either side of VREF. The comparator kept its previous decision for inputs up to 30 mV past VREF, so it had about 40 mV of hysteresis. The StrongARM outputs DP and DN drove the gates of the NAND latch directly, and the load that those gates present depends on the latch state. DP and DN now each drive an equal two-inverter buffer ahead of the NAND latch, and the same run gives the expected bit pattern with int1 within 0.47 V of VREF.
