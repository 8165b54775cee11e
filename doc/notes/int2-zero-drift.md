# Drift of the second integrator's zero

In modulator_dev at fast_hot (125 °C, μ = 0.785) the loop fell into a limit cycle with runs of up to 15 ones, int1 swung from 0.31 V to 3.06 V and int2 clipped at VDD. R_z and R_in were rhigh, whose -2300 ppm/K and bcs corner moved R_z C2 from 1.5 T to about 0.95 T, which leaves the loop too little damping near full scale. R_z and R_in are now rppd (+170 ppm/K), C2 is 20 pF, and R_z C2 is set to 18 µs so that the bcs corners (R_z C2 × 0.82) still leave 1.5 T. The same run now keeps int1 within 0.84 V of VREF.
