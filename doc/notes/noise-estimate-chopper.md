# Fast-mode resolution at fast_hot

model_noise read 0.065 °C rms at tt, 0.045 °C at slow_cold and 0.101 °C at fast_hot in fast mode in the CI run (five temperatures ending at the corner's, seeded start states), and 0.063, 0.045 and 0.097 °C in precise mode. The fast_hot figure misses the 0.1 °C of the specification by 1 %.

The thermal part comes from .noise of the front end, A1 and A2 with the chopper held in one state, because ngspice has no periodic noise analysis. A1's flicker noise then reaches X at low frequency, where the decimator passes it, but in the circuit the chopper moves it to 100 kHz, where the sinc² filter rejects it. The estimate is therefore high by A1's flicker share, which was not separated from the flicker noise of the mirror units, which is not chopped. The first noise deck also failed its operating point at fast_hot with noopiter set; reltol 1e-4 with gmin 1e-10 found it.

The row stands in signoff/pending at 0.101 °C until A1's share is taken out of the estimate.
