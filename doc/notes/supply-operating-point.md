# Supply bench without an operating point at the slow crossing

In `make crossings` the supply bench failed its operating point at ss, −40 °C, 3.6 V (slow_cold_high), the same failure that the conversion bench met at slow_cold, −40 °C with the supplies up. The bench started from a DC solution with VDD at its final value. It now ramps VDD and VDDD from 0 V in 5 µs with reset held and uses the conversion bench's release timing, step limits and solver settings, and averages the supply current over the ten cycles from the 10th after the reset release. At tt it read 27.4 µA in 99 CPU-s, against 27.35 µA and 443 CPU-s for the old bench, and at slow_cold 19.4 µA in 86 CPU-s (schematic, front end extracted).
