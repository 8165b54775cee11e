# Bias amplifier mirror offset was not chopped

The first cut of escat_biasamp swapped the input pair's drains between the diode and the output side of a fixed NMOS mirror. The bias_amp_offset bench at tt with 20 mismatch samples then read a residual offset of several hundred microvolts to 2.2 mV, close to the raw offset. With the swap placed there the mirror sits after the demodulating switches, so its mismatch stays at DC along with the signal. The mirror is now wired to the pair drains, and the load chopper selects which half is diode connected and which half drives the second stage, so both the pair and the mirror mismatch are modulated.
