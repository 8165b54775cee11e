# Front-end loop held at zero current in reset

The headroom row of signoff/escat_core.toml on the extracted core at slow_cold, 2.5 V, read -253.4 mV in mismatch sample 2, on mirror unit 10 with swap 0, BS = 1 and chopper 0, while sample 1 read 241.5 mV. A deck of that one state and sample showed that the I_P loop never settles. VG swings between 1.16 V and 2.5 V with a period near 7 µs, and SU of the start-up rises to 1.36 V once a period. The same happens with selft=1, in the other chopper state, and with the schematic core under the same seed (VG from 0.97 V to 2.5 V), so the layout is not the cause. Each such state cost about 55 CPU-s for its 200 µs transient.

The headroom bench holds int1 in reset, where the hold switch XMNH joins X to V_BEH. With BS = 1 the DAC units flow into DUMP, so R2 draws V_BEH/R2 from BB, the node of the high-branch npn group. Near zero current R2 takes all that the high branch gives, V_BEH falls below VR1, and A1 holds the mirror off. That state is stable until the start-up pulls VG down, and the loop then overshoots and returns to it. With A2's output driving X in reset in place of XMNH, the same state and sample settle at VR1 = V_BEH = 0.75 V in 10 CPU-s.

In the macro the comparator's latch forces QB high in reset, which gives BS = 0, so the DAC feeds X and the state arises from the bench, which sets BS = 1 while int1 is held in reset.

The hold switch was removed. In reset escat_comp now closes both DAC switches of every unit, so X rests on the dumper and draws nothing from V_BEH, and the headroom bench takes BS = 0 in that state (doc/notes/int1-reset-release-glitch.md). The headroom command at slow_cold, two samples, then read 206.2 and 210.1 mV with every state regulating.
