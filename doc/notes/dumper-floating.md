# Floating dumper node

With BS = 0 all six DAC units flow into X and the dumper npn of the first front end carries no current, so its node DUMP floated. In the first whole-circuit conversion at tt it drifted to -55 mV by charge injection from the steering switches, and at the next BS = 1 the five steered units had to pull it back up by about 0.7 V, which disturbs the DAC charge of that cycle and left a node with no DC path in the netlist. The dumper now takes one extra mirror unit all the time, so it sits within a few tens of millivolts of X in both states.
