* Square-law stand-in for a PMOS, linear in VSD: I = 3e-5 * W/L * VSG^2 * VSD, for hand calculation of the review decks
.subckt stand_in_pfet d g s b w=1 l=1
bdrain s d i = 3e-5 * w / l * max(v(s, g), 0) * max(v(s, g), 0) * v(s, d)
.ends
