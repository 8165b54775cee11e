# Start-up bench stopped on the npn at low supply

The startup_frontend bench stopped with "timestep too small" on the npn13G2 instance XQA1 at 310 us of the 1 ms ramp, at tt with VDD 2.5 V and 3.6 V. At that point the supply is near 1 V and the npn groups carry a few nanoamperes, where the kit's self-heating model is poorly conditioned. The kit's model was left as it is, and the bench now sets gmin to 1e-10 S. That adds at most 0.1 nA at any node against the 0.5 uA unit current, and both ramps then run to the end at every corner.
