# Substrate ties of the NMOS row too far apart for LU.b

With a substrate tie before every seventh device of the core's NMOS row, the seven devices between two ties that include the two 10 µm long bias NMOS (XMNB, XMNC) left a part of one of them 20.4 µm from the nearest tie, past the 20 µm of latch-up rule LU.b of the kit's layout rules (N+Activ outside NWell to a substrate tie). The kit's DRC deck, which signoff runs, passes a transistor once any part of it lies within 20 µm of a tie, so the sign-off DRC showed no error. The row now also places a tie before any device that would leave more than 30 µm between two ties (layout/escat_frontend.py, TIE_SPAN). tests/test_latchup_ties.py draws the core and grows the ties as octagons in 100 nm steps until they cover all N+Activ: 14.4 µm on the drawn core, 20.4 µm on the layout before the change.
