# Kick on X when reset is released

In the waveforms of benches/convert.sp at tt, 25 °C, the output of the first integrator falls by about 0.9 V when RST_N rises and X dips to -0.24 V for about 1 µs before A2 pulls both back. During reset A2's own output follows V_BEH onto X while C1's outer plate sits at VREF, so closing the output transmission gate drags that plate from VREF to V_BEH and the step couples through C1 onto X. The charge lost into R2 and the switch junctions during the dip is a few percent of one DAC step, and the same run reads within 0.01 °C of the front end's own reading, so the first cut keeps it. The fix, not applied yet, is to precharge A2's output to VREF before the gate closes, or to release the follower switch one clock phase before the output gate.
