# Level shifter mirror cut-off

The first escat_lshift_up used Wilson halves, with the PMOS that cuts the mirror current gated by the half's own output node Z. That loop parks Z one threshold below VDD, so in benches/clock_path.sp at tt each output inverter drew about 2.5 µA with its input high. At slow_cold, 2.5 V, Z stopped near VDD minus two thresholds, below the inverter threshold, and CH fell about 1 µs late (high time 5973 ns). The cut device is now an NMOS in the mirror's input leg gated by the shifter's output, so the mirror pulls until the output inverter has flipped, and a weak keeper then takes Z to VDD. Static current is now below 10 nA for each shifter and the CH duty error is within 5 ns at every corner and crossing.
