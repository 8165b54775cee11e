# First run at the crossed corners

`make crossings` was run once on a copy of the working tree in which the shifters and the control block carry antenna diodes on their switching nets. Of 24 runs, the bias amplifier gain passed at all four crossings once its bench was mended (see the note "Bias amplifier gain bench settled with the mirror off"), and the loop gains passed at both fast crossings with phase margins of 70 to 92°. The other runs failed as follows, and none is mended yet.

- frontend_dc failed its operating point at all four crossings, after 266 to 540 CPU-s. The bench holds int1 in reset with the DAC on the dumper, the state in which the I_P loop has a stable state with the mirror off.
- clock_path failed its operating point at both fast crossings, and stopped at 5.2 µs at slow_cold_high on an internal node of an antenna diode in the control block. At slow_cold_bcs it ran and printed a chopper duty error of 275 ns, against the 50 ns that the chopper residual allows.
- startup stopped at the npn XQA1 during the supply ramp at both slow crossings (4.3 µs and 9.0 µs). At both fast crossings it had not finished its 160 µs after 676 and 699 CPU-s and was ended. With the committed clock path the same bench took 25 to 70 CPU-s a run.
- supply failed its operating point at both slow crossings, and at fast_hot_low had not finished after 510 CPU-s and was ended.

The clocked benches are held up by the clock path as it stands, so the crossings must be run again once it settles.
